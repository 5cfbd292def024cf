wimsense-tia block bench: ota and class_ab in a chopped stand-in TIA loop, 100 kOhm range, shunt cell, zero input
.param rscale=1.0 rf=100k iin=0
.csparam vdd={vdd}
.include ../rig.spice
.include ../../ip/ota.spice
.include ../../ip/class_ab.spice

* SUPPLIES AND BIAS
vdd_ota vdd_ota 0 {vdd}
vdd_ab vdd_ab 0 {vdd}
ibp_ota ibp_ota 0 1u
ibn_ota 0 ibn_ota 1u
ibp_ab ibp_ab 0 1u
ibn_ab 0 ibn_ab 1u
cbias_po ibp_ota 0 100f ; bias block drain and route
cbias_no ibn_ota 0 100f
cbias_pa ibp_ab 0 100f
cbias_na ibn_ab 0 100f
xvcm VCM 0 rig_vcm
xclock PH1 PH2 0 rig_clock

* CHOPPER STAND-IN
xs_we_a WE PH1 ca 0 sg13_hv_nmos w=1u l=0.45u
xs_vcm_b VCM PH1 cb 0 sg13_hv_nmos w=1u l=0.45u
xs_we_b WE PH2 cb 0 sg13_hv_nmos w=1u l=0.45u
xs_vcm_a VCM PH2 ca 0 sg13_hv_nmos w=1u l=0.45u
vga ga ca 0
vgb gb cb 0

* AMPLIFIER
xota vdd_ota 0 ga gb PH1 PH2 gp gn ibp_ota ibn_ota abp abn ota
xab vdd_ab 0 gp gn oa ibp_ab ibn_ab abp abn class_ab

* FEEDBACK STAND-IN
rforce oa top 2k
rfeedback top WE {rf * rscale}
rsense top sense 2k
cfeedback WE sense 47p
rlowpass sense lowpass {1meg * rscale}
clowpass lowpass 0 20p

* CELL AND STIMULUS
xcell WE VEL rig_randles
xvel VEL 0 rig_vel
iin WE 0 {iin}

* Both clock phases are low at t = 0, so the gates and the phase latch start from here
.ic v(ga)={vcm} v(gb)={vcm} v(WE)={vcm} v(oa)={vcm} v(xota.ctl1)={vdd} v(xota.ctl2)=0 v(xota.delay1)={vdd} v(xota.delay2)=0

* Some mismatch seeds stop with 'timestep too small' at a clock edge without rshunt and the bias capacitors
.option method=gear reltol=1e-4 rshunt=1e12
.save v(oa) v(WE) v(VCM) v(PH1) v(PH2) v(xota.ctl1) v(xota.ctl2) v(xota.ctl1b) v(xota.ctl2b) i(vdd_ota) i(vdd_ab)

.control
tran 2n 200u 0 10n
let error = v(WE) - v(VCM)
meas tran we_error_v avg error from=100u to=200u
meas tran oa_mean_v avg v(oa) from=100u to=200u
meas tran oa_max_v max v(oa) from=100u to=200u
meas tran oa_min_v min v(oa) from=100u to=200u
meas tran idd_ota_a avg i(vdd_ota) from=100u to=200u
meas tran idd_ab_a avg i(vdd_ab) from=100u to=200u

* largest oa excursion within 300 ns of the end of each phase, gap included
let step = 0
let period = 0
while period < 10
  let half = 0
  while half < 2
    let t0 = 100e-6 + period * 10e-6 + half * 5e-6 + 4.88e-6
    let t1 = t0 + 0.3e-6
    meas tran ref find v(oa) at=$&t0
    meas tran top max v(oa) from=$&t0 to=$&t1
    meas tran bottom min v(oa) from=$&t0 to=$&t1
    let rise = abs(top - ref)
    let fall = abs(bottom - ref)
    if rise > step
      let step = rise
    end
    if fall > step
      let step = fall
    end
    let half = half + 1
  end
  let period = period + 1
end

* latch overlap at the start of phase 2 and of phase 1, positive for make-before-break
let half_vdd = vdd / 2
meas tran on2 when v(xota.ctl2)=$&half_vdd rise=1 from=185u
meas tran off1 when v(xota.ctl1)=$&half_vdd fall=1 from=185u
meas tran on1 when v(xota.ctl1)=$&half_vdd rise=1 from=190u
meas tran off2 when v(xota.ctl2)=$&half_vdd fall=1 from=190u
meas tran on2b when v(xota.ctl2b)=$&half_vdd fall=1 from=185u
meas tran off1b when v(xota.ctl1b)=$&half_vdd rise=1 from=185u
meas tran on1b when v(xota.ctl1b)=$&half_vdd fall=1 from=190u
meas tran off2b when v(xota.ctl2b)=$&half_vdd rise=1 from=190u
let overlap_n_ns = min(off1 - on2, off2 - on1) * 1e9
let overlap_p_ns = min(off1b - on2b, off2b - on1b) * 1e9

let we_error_uv = we_error_v * 1e6
let oa_ripple_mv = (oa_max_v - oa_min_v) * 1e3
let oa_step_mv = step * 1e3
let idd_ota_ua = -idd_ota_a * 1e6
let idd_ab_ua = -idd_ab_a * 1e6
echo "we_error_uv = $&we_error_uv"
echo "oa_mean_v = $&oa_mean_v"
echo "oa_ripple_mv = $&oa_ripple_mv"
echo "oa_step_mv = $&oa_step_mv"
echo "overlap_n_ns = $&overlap_n_ns"
echo "overlap_p_ns = $&overlap_p_ns"
echo "idd_ota_ua = $&idd_ota_ua"
echo "idd_ab_ua = $&idd_ab_ua"
.endc

.end
