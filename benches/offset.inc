* Body of the offset benches. The deck sets fs (full scale, A), rng (1 selects 1 MOhm) and the clock gap.
.include ../ip/tia.spice
.include rig.spice
.param phase = 1

.include transient.inc

* CIRCUIT
* The ADC's first acquisition comes after the run, so its sampler only loads OUT. The offset is read as three
* means over whole chopping periods, from which the measurement extrapolates the settled value. The run's
* own transimpedance comes from operating points at zero and +FS/2 after the transient, with the clock standing
* in phase 1.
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
istim we stim dc 0
.csparam half = {fs / 2}

.control
save v(out) v(vcm) v(xdut.oa) i(vstim)
tran 0.5u 300u 0 0.1u
let output = v(out) - v(vcm)
meas tran zero1 avg output from=150u to=200u
meas tran zero2 avg output from=200u to=250u
meas tran zero3 avg output from=250u to=300u
let out = v(out)
let oa = v(xdut.oa)
set wr_singlescale
set wr_vecnames
wrdata wave.txt out oa

* STATIC TRANSIMPEDANCE
* Two op runs, not a DC sweep, because the sweep found no first point for one ss mismatch sample that op solves
op
let static_zero = v(out) - v(vcm)
let zero_current = i(vstim)
alter istim dc = $&half
op
let static_point = v(out) - v(vcm)
let static_current = i(vstim) - op1.zero_current
echo "zero1 zero2 zero3 static_zero static_point static_current" > points.txt
echo "$&tran1.zero1 $&tran1.zero2 $&tran1.zero3 $&op1.static_zero $&op2.static_point $&op2.static_current" >> points.txt
.endc
