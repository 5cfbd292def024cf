* Body of the conversion benches. The deck sets fs (full scale, A) and rng (1 selects 1 MOhm); signoff sets level,
* the input as a share of full scale.
.include ../ip/tia.spice
.include rig.spice
.param phase = 1

.include transient.inc

* CIRCUIT
* Each level is a run of its own that starts from the operating point at its input current, so no step has to
* settle. OUT is read as three means over whole chopping periods, from which the measurement extrapolates the
* settled value. The means are taken against the ideal output, because echo keeps six digits only.
xdut vdd 0 we vcm ph1 ph2 range out tia
xsupply vdd 0 rig_supply
xvcm vcm 0 rig_vcm
xvel vel 0 rig_vel
xclock ph1 ph2 0 rig_clock
xrange range 0 rig_range rng={rng}
xsensor we node vel rig_sensor series=0
xadc out held vdd 0 rig_adc tstart=1
.include nodeset.inc
vstim stim vel 0
istim we stim dc {level * fs}
.csparam ideal = {level * fs * (rng > 0 ? 1e6 : 1e5)}

.control
save v(out) v(vcm) i(vstim)
tran 0.5u 300u 0 0.1u
let output = v(out) - v(vcm) - ideal
meas tran mean1 avg output from=150u to=200u
meas tran mean2 avg output from=200u to=250u
meas tran mean3 avg output from=250u to=300u
meas tran current avg i(vstim) from=150u to=300u
echo "mean1 mean2 mean3 current ideal" > level.txt
echo "$&mean1 $&mean2 $&mean3 $&current $&ideal" >> level.txt
.endc
