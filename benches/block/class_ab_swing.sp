* ota and class_ab open-loop gain at the ends of the oa range, 139 kOhm to VCM, static phase 1

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.temp -20
.param vdd=3.0 vcm=1.5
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
rload oa vcm_load 139k
vload vcm_load 0 {vcm}

* DC SERVO
* Closes the loop at DC only, so that oa sits at vset and the AC run sees the open loop
vgb gb 0 dc {vcm} ac 1
vset set 0 dc 1.5
bservo servo 0 v = {vcm} + v(oa_slow) - v(set)
esense sense 0 oa 0 1
rslow sense oa_slow 1
cslow oa_slow 0 1e6
vga servo ga 0

* The phase latch has two states, so the operating point starts from phase 1
.nodeset v(xota.ctl1)={vdd} v(xota.ctl2)=0 v(xota.delay1)={vdd} v(xota.delay2)=0 v(xota.ctl1b)=0 v(xota.ctl2b)={vdd}

.control
let points = vector(7)
let points[0] = 0.09
let points[1] = 0.2
let points[2] = 0.6
let points[3] = 1.5
let points[4] = 2.4
let points[5] = 2.8
let points[6] = 2.91
let gain_ends_db = 1000
let gain_mid_db = 1000
let k = 0
while k < 7
  let vpoint = points[k]
  alter vset dc = $&vpoint
  op
  let iload_ua = (v(oa) - 1.5) / 139e3 * 1e6
  let idd_ota_ua = -i(vdd_ota) * 1e6
  let idd_ab_ua = -i(vdd_ab) * 1e6
  let vds_p = v(vdd_ab) - v(oa)
  let vdsat_p = @n.xab.xout_p.nsg13_hv_pmos[vdss]
  let vds_n = v(oa)
  let vdsat_n = @n.xab.xout_n.nsg13_hv_nmos[vdss]
  let offset_uv = (v(ga) - v(gb)) * 1e6
  ac lin 1 1m 1m
  let gain_db = db(-v(oa) / (v(ga) - v(gb)))
  echo "oa_v $&op1.v(oa) iload_ua $&op1.iload_ua gain_db $&gain_db vds_n $&op1.vds_n vdsat_n $&op1.vdsat_n vds_p $&op1.vds_p vdsat_p $&op1.vdsat_p offset_uv $&op1.offset_uv idd_ota_ua $&op1.idd_ota_ua idd_ab_ua $&op1.idd_ab_ua"
  if k = 0 | k = 6
    if gain_db < gain_ends_db
      let gain_ends_db = gain_db
    end
  else
    if gain_db < gain_mid_db
      let gain_mid_db = gain_db
    end
  end
  destroy all
  let k = k + 1
end
echo "gain_ends_db $&gain_ends_db"
echo "gain_inner_db $&gain_mid_db"
.endc

.end
