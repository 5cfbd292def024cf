wimsense-tia block bench: feedback range change under a closed loop at plus and minus 0.5 uA
.csparam vdd={vdd}
.csparam vcm={vcm}
.option method=gear reltol=1e-4
.include ../../ip/feedback.spice
.include ../../ip/lowpass.spice
.include ../rig.spice

* HOST AND SENSOR
* RANGE falls at 50 us and 190 us (to 100 kOhm) and rises at 120 us and 260 us.
* The current leaving WE steps from +0.5 uA to -0.5 uA at 155 us.
xsupply VDD 0 rig_supply
xvcm vcm_host 0 rig_vcm
vvcm_probe vcm_host VCM 0
xvel VEL 0 rig_vel
xrange RANGE 0 rig_range rng=1 ttoggle=50u tseg=70u
xsensor WE sensor_node VEL rig_sensor series=0
iwe WE VEL pwl(0 0.5u 155u 0.5u 155.1u -0.5u)

* OP-AMP STAND-IN
* 100 dB, 2 MHz unity gain, 500 ohm out, clamped 50 mV from the rails.
gamp VCM integrator VCM WE 1m
ramp integrator VCM 100meg
camp integrator VCM 80p
bamp amp_out 0 v = max(0.05, min(v(VDD) - 0.05, v(integrator)))
ramp_out amp_out oa 500

* DEVICE UNDER TEST
xdut VDD 0 oa WE sense VCM RANGE feedback
xfilter sense OUT 0 lowpass

.control
set noaskquit
save v(RANGE) v(WE) v(oa) v(sense) v(OUT) v(VCM) i(vvcm_probe)
+ v(xdut.shunt_high) v(xdut.enable_high) v(xdut.enable_b_high)
+ v(xdut.shunt_low) v(xdut.enable_low) v(xdut.enable_b_low)
tran 2n 300u 0 20n

let half = vdd / 2
let we_dev = v(WE) - vcm
let ivcm = i(vvcm_probe)

* EDGE SEQUENCE
* Times in ns from the RANGE edge at the pin, each at VDD/2: the new range's
* shunts release, its PMOS gates fall, the old range's NMOS gates fall and
* its shunts engage.
* The margins use conservative levels. A shunt is off below VCM + 0.4 V. A
* switch is off with its NMOS gate below 0.4 V and its PMOS gate above
* VDD - 0.4 V, and fully on with the opposite levels. Every margin must be
* positive: new shunt off before the new switch starts to turn on, new switch
* fully on before the old one starts to turn off, and the old switch off
* before its shunt starts to turn on.
let low_level = 0.4
let high_level = vdd - 0.4
let shunt_level = vcm + 0.4
set edge = 0
foreach start 50 120 190 260
  let edge = $edge + 1
  set edge = $&edge
  let t0 = $start * 1u
  let t1 = t0 + 2u
  if $edge eq 1 or $edge eq 3
    set new = low
    set old = high
  else
    set new = high
    set old = low
  end
  meas tran t_release when v(xdut.shunt_{$new})=half fall=1 from=$&t0 to=$&t1
  meas tran t_close when v(xdut.enable_b_{$new})=half fall=1 from=$&t0 to=$&t1
  meas tran t_open when v(xdut.enable_{$old})=half fall=1 from=$&t0 to=$&t1
  meas tran t_engage when v(xdut.shunt_{$old})=half rise=1 from=$&t0 to=$&t1

  meas tran new_shunt_off when v(xdut.shunt_{$new})=shunt_level fall=1 from=$&t0 to=$&t1
  meas tran new_n_starts when v(xdut.enable_{$new})=low_level rise=1 from=$&t0 to=$&t1
  meas tran new_p_starts when v(xdut.enable_b_{$new})=high_level fall=1 from=$&t0 to=$&t1
  meas tran new_n_full when v(xdut.enable_{$new})=high_level rise=1 from=$&t0 to=$&t1
  meas tran new_p_full when v(xdut.enable_b_{$new})=low_level fall=1 from=$&t0 to=$&t1
  meas tran old_n_starts when v(xdut.enable_{$old})=high_level fall=1 from=$&t0 to=$&t1
  meas tran old_p_starts when v(xdut.enable_b_{$old})=low_level rise=1 from=$&t0 to=$&t1
  meas tran old_n_off when v(xdut.enable_{$old})=low_level fall=1 from=$&t0 to=$&t1
  meas tran old_p_off when v(xdut.enable_b_{$old})=high_level rise=1 from=$&t0 to=$&t1
  meas tran old_shunt_on when v(xdut.shunt_{$old})=shunt_level rise=1 from=$&t0 to=$&t1

  meas tran we_max max we_dev from=$&t0 to=$&t1
  meas tran we_min min we_dev from=$&t0 to=$&t1
  meas tran vcm_charge integ ivcm from=$&t0 to=$&t1
  meas tran oa_max max v(oa) from=$&t0 to=$&t1
  meas tran oa_min min v(oa) from=$&t0 to=$&t1

  let release_ns = (t_release - t0) * 1e9
  let close_ns = (t_close - t0) * 1e9
  let open_ns = (t_open - t0) * 1e9
  let engage_ns = (t_engage - t0) * 1e9
  let release_margin_ns = (min(new_n_starts, new_p_starts) - new_shunt_off) * 1e9
  let handover_margin_ns = (min(old_n_starts, old_p_starts) - max(new_n_full, new_p_full)) * 1e9
  let engage_margin_ns = (old_shunt_on - max(old_n_off, old_p_off)) * 1e9
  let in_order = (release_margin_ns gt 0) * (handover_margin_ns gt 0) * (engage_margin_ns gt 0)
  let we_glitch_mv = max(we_max, -we_min) * 1000
  let vcm_charge_fc = vcm_charge * 1e15
  echo "edge $edge to the $new range at $start us"
  echo "edge{$edge}_release_ns = $&release_ns"
  echo "edge{$edge}_close_ns = $&close_ns"
  echo "edge{$edge}_open_ns = $&open_ns"
  echo "edge{$edge}_engage_ns = $&engage_ns"
  echo "edge{$edge}_release_margin_ns = $&release_margin_ns"
  echo "edge{$edge}_handover_margin_ns = $&handover_margin_ns"
  echo "edge{$edge}_engage_margin_ns = $&engage_margin_ns"
  echo "edge{$edge}_in_order = $&in_order"
  echo "edge{$edge}_we_glitch_mv = $&we_glitch_mv"
  echo "edge{$edge}_vcm_charge_fc = $&vcm_charge_fc"
  echo "edge{$edge}_oa_min = $&oa_min"
  echo "edge{$edge}_oa_max = $&oa_max"
end

* SETTLED SENSE LEVELS BEFORE EACH EDGE
meas tran sense_1m_plus find v(sense) at=49u
meas tran sense_100k_plus find v(sense) at=119u
meas tran sense_1m_plus_again find v(sense) at=154u
meas tran sense_100k_minus find v(sense) at=259u
meas tran sense_1m_minus find v(sense) at=299u
.endc
.end
