* Body of the offset benches. The deck sets fs (full scale, A), rng (1 selects 1 MOhm) and the clock gap.
.include ../ip/tia.spice
.include rig.spice
.param phase = 1

.include transient.inc

* CIRCUIT
* The ADC's first acquisition comes after the run, so its sampler only loads OUT. Each point is read
* as three means over whole chopping periods, from which the measurement extrapolates the settled value.
xdut vdd 0 we vcm ph1 ph2 range out tia
xsupply vdd 0 rig_supply
xvcm vcm 0 rig_vcm
xvel vel 0 rig_vel
xclock ph1 ph2 0 rig_clock gap={gap}
xrange range 0 rig_range rng={rng}
xsensor we node vel rig_sensor series=0
xadc out held vdd 0 rig_adc tstart=1
.include nodeset.inc
vstim stim vel 0
istim we stim pwl(0 0 300u 0 301u {fs / 2})

.control
save v(out) v(vcm) v(xdut.oa) i(vstim)
tran 0.5u 600u 0 0.1u
let output = v(out) - v(vcm)
meas tran zero1 avg output from=150u to=200u
meas tran zero2 avg output from=200u to=250u
meas tran zero3 avg output from=250u to=300u
meas tran point1 avg output from=450u to=500u
meas tran point2 avg output from=500u to=550u
meas tran point3 avg output from=550u to=600u
meas tran amps avg i(vstim) from=550u to=600u
echo "zero1 zero2 zero3 point1 point2 point3 current" > points.txt
echo "$&zero1 $&zero2 $&zero3 $&point1 $&point2 $&point3 $&amps" >> points.txt
let out = v(out)
let oa = v(xdut.oa)
set wr_singlescale
set wr_vecnames
wrdata wave.txt out oa
.endc
