wimsense-tia: recovery from +2 FS and -2 FS overloads in both ranges, read from the ADC's held samples
.include ../ip/tia.spice
.include rig.spice
.param phase = 1
.param rng = 1
.param fs = {rng > 0 ? 1u : 10u}

.include transient.inc

* TIMING
* Every event falls 6 us after an acquisition ends. The zero-input lead-in gives two held samples, one
* after each reset rail, for the settled value. Each overload lasts 100 us, twice the 1 MOhm feedback time
* constant. In the 1 uA range three held samples follow each release (152, 407 and 662 us after it), because
* at ss that range needs the third. The 10 uA range is back by the second at every corner, so it stops
* there, and a slower recovery fails the run.
.param tsamp = 255u
.param tlead = {2 * tsamp}
.param thold = 100u
.param tevent = {(rng > 0 ? 3 : 2) * tsamp}
.param tplus = {tlead}
.param tminus = {tlead + tevent}
.param tstop = {tlead + 2 * tevent}
.csparam tsamp = {tsamp}
.csparam tplus = {tplus}
.csparam tminus = {tminus}
.csparam thold = {thold}
.csparam tstop = {tstop}
.csparam fs = {fs}

* CIRCUIT
xdut vdd 0 we vcm ph1 ph2 range out tia
xsupply vdd 0 rig_supply
xvcm vcm 0 rig_vcm
xvel vel 0 rig_vel
xclock ph1 ph2 0 rig_clock
xrange range 0 rig_range rng={rng}
xsensor we node vel rig_sensor series=0
xadc out held vdd 0 rig_adc tstart=49u tsamp={tsamp} tacq=200u pre=1 tpre={tsamp}
.include nodeset.inc

* STIMULUS
* ipoint is zero in the transient and only sets the operating points that give the run's transimpedance
vstim stim vel 0
istim we stim pwl(0 0 {tplus} 0 {tplus + 1u} {2 * fs} {tplus + thold} {2 * fs} {tplus + thold + 1u} 0
+ {tminus} 0 {tminus + 1u} {-2 * fs} {tminus + thold} {-2 * fs} {tminus + thold + 1u} 0)
ipoint we stim dc 0

* Per range: operating points at FS/2 and zero, then the transient. The held samples are read 3 us
* after each acquisition ends.
.control
set wr_singlescale
set wr_vecnames
save v(out) v(held)
foreach range 1 0
  if $range = 0
    alterparam rng = 0
    reset
  end
  let half = fs / 2
  alter @ipoint[dc] = $&half
  op
  let output = v(out)
  set half_point = "$&output"
  alter @ipoint[dc] = 0
  op
  let output = v(out)
  set zero_point = "$&output"
  echo "full_scale half zero" > point_r{$range}.txt
  echo "$&fs $half_point $zero_point" >> point_r{$range}.txt

  tran 0.5u $&tstop 0 0.1u
  echo "time held" > held_r{$range}.txt
  let at = 49e-6 + 200e-6 + 3e-6
  while at < tstop
    meas tran sample find v(held) at=$&at
    echo "$&at $&sample" >> held_r{$range}.txt
    let at = at + tsamp
  end
  echo "time current" > events_r{$range}.txt
  let minus_fs = -2 * fs
  let plus_fs = 2 * fs
  let release_plus = tplus + thold
  let release_minus = tminus + thold
  echo "$&tplus $&plus_fs" >> events_r{$range}.txt
  echo "$&release_plus 0" >> events_r{$range}.txt
  echo "$&tminus $&minus_fs" >> events_r{$range}.txt
  echo "$&release_minus 0" >> events_r{$range}.txt
  destroy all
end
.endc
