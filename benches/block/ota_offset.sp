wimsense-tia block bench: ota and class_ab input offset, both static phases, oa held at VCM by a DC servo
.csparam vdd={vdd}
.include ../../ip/ota.spice
.include ../../ip/class_ab.spice

* SUPPLIES AND BIAS
vdd_ota vdd_ota 0 {vdd}
vdd_ab vdd_ab 0 {vdd}
ibp_ota ibp_ota 0 1u
ibn_ota 0 ibn_ota 1u
ibp_ab ibp_ab 0 1u
ibn_ab 0 ibn_ab 1u
vph1 PH1 0 {vdd}
vph2 PH2 0 0

* AMPLIFIER
xota vdd_ota 0 ga gb PH1 PH2 gp gn ibp_ota ibn_ota abp abn ota
xab vdd_ab 0 gp gn oa ibp_ab ibn_ab abp abn class_ab

* DC SERVO
* Drives the inverting gate of the phase (sel_a or sel_b at 1) and holds the other at VCM
vsel_a sel_a 0 1
vsel_b sel_b 0 0
bservo_a ga 0 v = {vcm} + v(sel_a) * (v(oa) - {vcm})
bservo_b gb 0 v = {vcm} + v(sel_b) * (v(oa) - {vcm})

* The phase latch has two states, so the operating point starts from phase 1
.nodeset v(xota.ctl1)={vdd} v(xota.ctl2)=0 v(xota.delay1)={vdd} v(xota.delay2)=0 v(xota.ctl1b)=0 v(xota.ctl2b)={vdd}

.control
op
let offset_1 = v(ga) - v(gb)
alter vph1 dc = 0
alter vph2 dc = $&vdd
alter vsel_a dc = 0
alter vsel_b dc = 1
op
let offset_2 = v(gb) - v(ga)
let chopped_mv = (op1.offset_1 - offset_2) / 2 * 1e3
let residual_uv = (op1.offset_1 + offset_2) / 2 * 1e6
print chopped_mv residual_uv
.endc

.end
