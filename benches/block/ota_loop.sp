wimsense-tia block: ota and class_ab in a stand-in TIA loop, loop gain at the WE gate in eight static cases
.param rscale=1.0
.csparam vdd={vdd}
.csparam rscale={rscale}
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
xvcm VCM 0 rig_vcm
vph1 PH1 0 {vdd}
vph2 PH2 0 0

* CHOPPER STAND-IN
xs_we_a WE PH1 ca 0 sg13_hv_nmos w=1u l=0.45u
xs_vcm_b VCM PH1 cb 0 sg13_hv_nmos w=1u l=0.45u
xs_we_b WE PH2 cb 0 sg13_hv_nmos w=1u l=0.45u
xs_vcm_a VCM PH2 ca 0 sg13_hv_nmos w=1u l=0.45u

* INJECTION
* Voltage injection gives pm_deg. The gate (about 1.2 pF) is not a high impedance against the
* 4 kOhm switch at a few MHz, so a second run with current injection gives the full loop gain
* (Tian's combination) and pm_full_deg.
vga ga ca dc 0 ac 0
vgb gb cb dc 0 ac 0
iinj_a 0 ga dc 0 ac 0
iinj_b 0 gb dc 0 ac 0

* AMPLIFIER
xota vdd_ota 0 ga gb PH1 PH2 gp gn ibp_ota ibn_ota abp abn ota
xab vdd_ab 0 gp gn oa ibp_ab ibn_ab abp abn class_ab

* FEEDBACK STAND-IN
rforce oa top 2k
rfeedback top WE {100k * rscale}
rsense top sense 2k
cfeedback WE sense 47p
rlowpass sense lowpass {1meg * rscale}
clowpass lowpass 0 20p

* CELL
* rsource is 1 GOhm in the series case and a short in the shunt case
rsource WE node 1m
xcell node VEL rig_randles
vel VEL 0 {vcm}

* The phase latch has two states, so the operating point starts from phase 1
.nodeset v(xota.ctl1)={vdd} v(xota.ctl2)=0 v(xota.delay1)={vdd} v(xota.delay2)=0 v(xota.ctl1b)=0 v(xota.ctl2b)={vdd}

.control
let worst = 1000
let worst_full = 1000
let return_dc_min = 1e30
foreach cell 0 1
  foreach range 100e3 1e6
    foreach phase 1 2
      if $cell = 0
        alter rsource = 1m
      else
        alter rsource = 1g
      end
      let rvalue = $range * rscale
      alter rfeedback = $&rvalue
      if $phase = 1
        alter vph1 dc = $&vdd
        alter vph2 dc = 0
      else
        alter vph1 dc = 0
        alter vph2 dc = $&vdd
      end
      op

      * voltage injection
      alter iinj_a ac = 0
      alter iinj_b ac = 0
      if $phase = 1
        alter vga ac = 1
        alter vgb ac = 0
      else
        alter vga ac = 0
        alter vgb ac = 1
      end
      ac dec 40 1m 1g
      if $phase = 1
        let loop = -v(ca) / v(ga)
      else
        let loop = -v(cb) / v(gb)
      end
      set vplot = $curplot

      * current injection
      alter vga ac = 0
      alter vgb ac = 0
      if $phase = 1
        alter iinj_a ac = 1
      else
        alter iinj_b ac = 1
      end
      ac dec 40 1m 1g
      if $phase = 1
        let loop_i = i(vga) / (1 - i(vga))
      else
        let loop_i = i(vgb) / (1 - i(vgb))
      end
      let loop_v = {$vplot}.loop
      let loop_full = (loop_v * loop_i - 1) / (loop_v + loop_i + 2)

      * phase margin at every downward unity crossing, both estimates
      let mag_v = db(loop_v)
      let phs_v = 180 / pi * cph(loop_v)
      let mag_f = db(loop_full)
      let phs_f = 180 / pi * cph(loop_full)
      let n = length(mag_v)
      let pm_v = 1000
      let pm_f = 1000
      let fc_v = 0
      let fc_f = 0
      let i = 1
      while i < n
        if mag_v[i-1] >= 0
          if mag_v[i] < 0
            let pm = 180 + phs_v[i-1] + (phs_v[i] - phs_v[i-1]) * mag_v[i-1] / (mag_v[i-1] - mag_v[i])
            if pm < pm_v
              let pm_v = pm
              let fc_v = frequency[i]
            end
          end
        end
        if mag_f[i-1] >= 0
          if mag_f[i] < 0
            let pm = 180 + phs_f[i-1] + (phs_f[i] - phs_f[i-1]) * mag_f[i-1] / (mag_f[i-1] - mag_f[i])
            if pm < pm_f
              let pm_f = pm
              let fc_f = frequency[i]
            end
          end
        end
        let i = i + 1
      end
      let return_dc = real(loop_full[0])
      echo "* series $cell rf $range phase $phase: return ratio $&return_dc at 1 mHz, voltage injection $&pm_v deg at $&fc_v Hz, combined $&pm_f deg at $&fc_f Hz"
      if return_dc < return_dc_min
        let return_dc_min = return_dc
      end
      if pm_v < worst
        let worst = pm_v
      end
      if pm_f < worst_full
        let worst_full = pm_f
      end
      destroy all
    end
  end
end
echo "return_dc_min = $&return_dc_min"
echo "pm_deg = $&worst"
echo "pm_full_deg = $&worst_full"
.endc
