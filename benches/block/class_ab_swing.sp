wimsense-tia block: ota and class_ab open-loop gain and its sign across the oa range, 139 kOhm to VCM, static phase 1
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
* Closes the loop at DC only (a pole near 0.2 uHz), so that oa sits at vset and the sweep from 1 mHz sees
* the open loop. An amplifier whose gain is negative at DC still has this operating point, and the sweep
* then shows the wrong sign below its right half-plane pole.
vgb gb 0 dc {vcm} ac 1
vset set 0 dc {vcm}
bservo servo 0 v = {vcm} + v(oa_slow) - v(set)
esense sense 0 oa 0 1
rslow sense oa_slow 1
cslow oa_slow 0 1e6
vga servo ga 0

* The phase latch has two states, so the operating point starts from phase 1
.nodeset v(xota.ctl1)={vdd} v(xota.ctl2)=0 v(xota.delay1)={vdd} v(xota.delay2)=0 v(xota.ctl1b)=0 v(xota.ctl2b)={vdd}

* The ends of the range are 90 mV from the rails. The gain is -v(oa) / v(ga - gb), positive for an inverting
* amplifier, and its sign is that of the real part at 1 mHz.
.control
let vdd = @vdd_ota[dc]
let points = vector(7)
let points[0] = 0.09
let points[1] = 0.2
let points[2] = 0.6
let points[3] = @vload[dc]
let points[4] = vdd - 0.6
let points[5] = vdd - 0.2
let points[6] = vdd - 0.09
let gain_ends_db = 1000
let gain_inner_db = 1000
let gain_sign = 1
let vds_float_v = 0
let k = 0
while k < 7
  let vpoint = points[k]
  alter vset dc = $&vpoint
  op
  let oa_v = v(oa)
  let iload_ua = (v(oa) - v(vcm_load)) / 139e3 * 1e6
  let idd_ota_ua = -i(vdd_ota) * 1e6
  let idd_ab_ua = -i(vdd_ab) * 1e6
  let vds_n = v(oa)
  let vdsat_n = @n.xab.xout_n.nsg13_hv_nmos[vdss]
  let vds_p = vdd - v(oa)
  let vdsat_p = @n.xab.xout_p.nsg13_hv_pmos[vdss]
  let vds_ab_n = v(xab.drop_n) - v(gn)
  let offset_uv = (v(ga) - v(gb)) * 1e6
  if vds_ab_n > vds_float_v
    let vds_float_v = vds_ab_n
  end
  set line = "oa $&oa_v V, load $&iload_ua uA, Vds out_n $&vds_n (sat $&vdsat_n), out_p $&vds_p (sat $&vdsat_p), Vds ab_n $&vds_ab_n V, offset $&offset_uv uV, ota $&idd_ota_ua uA, class_ab $&idd_ab_ua uA"
  ac lin 1 1m 1m
  let gain = -v(oa) / (v(ga) - v(gb))
  let gain_db = db(gain)
  let gain_phase_deg = 180 / pi * ph(gain)
  echo "* $line, gain $&gain_db dB at $&gain_phase_deg deg"
  if real(gain) < 0
    let gain_sign = -1
  end
  if k = 0 | k = 6
    if gain_db < gain_ends_db
      let gain_ends_db = gain_db
    end
  else
    if gain_db < gain_inner_db
      let gain_inner_db = gain_db
    end
  end
  destroy all
  let k = k + 1
end
echo "gain_ends_db = $&gain_ends_db"
echo "gain_inner_db = $&gain_inner_db"
echo "gain_sign = $&gain_sign"
.endc
