* OTA with its output stage, bias and the running chopper as a unity-gain follower of VCM, with the
* specification's Randles cell on WE, whose double layer is what the input switches' charge meets in
* the whole circuit. The mean of oa less VCM over whole chopping periods is the offset voltage that
* chopping leaves (the switches' charge on the folding nodes and gates). It is read as a voltage:
* the chopped benches' abstol of 100 pA is too coarse for the pumped current, which chopper_pump
* measures with tolerances of its own.
.csparam vdd = {vdd}
.csparam vcm = {vcm}

* HOST AND CELL
xsupply VDD 0 rig_supply
xvcm VCM 0 rig_vcm
xclock PH1 PH2 0 rig_clock
vvel VEL 0 {vcm}
xcell WE VEL rig_randles

* AMPLIFIER
* WE is oa through a 0 V source, so the pumped charge returns through the output stage and not through
* a string. The 100 kOhm load is the lower range's string, returned to a source of its own.
xchopper VDD 0 WE VCM PH1 PH2 ca cb chopper
xbias VDD 0 ibp_ota ibn_ota ibp_ab ibn_ab bias
xota VDD 0 ca cb PH1 PH2 gp gn ibp_ota ibn_ota abp abn ota
xab VDD 0 gp gn oa ibp_ab ibn_ab abp abn class_ab
vfeed oa WE 0
vload load 0 {vcm}
rload oa load 100k

* Starting guesses in amplifier_start.inc

* The chopped benches' numerics (benches/transient.inc) come with the deck (model/bench.py)

.control
save v(oa) v(VCM)
* five periods to the periodic state, then five whole periods averaged
tran 0.5u 100u 0 0.1u
let residual = v(oa) - v(VCM)
meas tran residual_offset avg residual from=50u to=100u
echo "residual_offset = $&residual_offset"
.endc
