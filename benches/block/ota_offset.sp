* ota and class_ab input offset under mismatch, both static phases, oa held at VCM by a DC servo

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 vcm=1.5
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
let samples = 30
let chopped = vector(samples)
let residual = vector(samples)
let k = 0
while k < samples
  let seed = k + 1
  setseed $&seed
  mc_source
  alter vph1 dc = $&vdd
  alter vph2 dc = 0
  alter vsel_a dc = 1
  alter vsel_b dc = 0
  op
  let offset_1 = v(ga) - v(gb)
  alter vph1 dc = 0
  alter vph2 dc = $&vdd
  alter vsel_a dc = 0
  alter vsel_b dc = 1
  op
  let offset_2 = v(gb) - v(ga)
  let chopped[k] = (op1.offset_1 - offset_2) / 2
  let residual[k] = (op1.offset_1 + offset_2) / 2
  destroy all
  let k = k + 1
end
let chopped_mean = mean(chopped)
let chopped_sigma = sqrt(mean((chopped - chopped_mean) ^ 2))
let residual_mean = mean(residual)
let residual_sigma = sqrt(mean((residual - residual_mean) ^ 2))
let chopped_3sigma_mv = (abs(chopped_mean) + 3 * chopped_sigma) * 1e3
let residual_3sigma_uv = (abs(residual_mean) + 3 * residual_sigma) * 1e6
print chopped residual
let chopped_mean_uv = chopped_mean * 1e6
echo "chopped_mean_uv $&chopped_mean_uv"
echo "chopped_3sigma_mv $&chopped_3sigma_mv"
echo "residual_3sigma_uv $&residual_3sigma_uv"
.endc

.end
