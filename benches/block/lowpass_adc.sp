wimsense-tia block bench: lowpass driving the host sampler, held value against the settled output at plus and minus full scale
.csparam vcm={vcm}
.option method=gear reltol=1e-5
.include ../../ip/lowpass.spice
.include ../rig.spice

* HOST
* Acquisitions of 200 us start at 55 us and every 255 us. The sampler is reset
* to VDD before the even ones and to VSS before the odd ones.
xsupply VDD 0 rig_supply
xadc OUT HELD VDD 0 rig_adc

* The hold node floats at the operating point and the op fails at ss without
* a path. 1 TOhm moves the held value by 3 uV over the 2 us before it is read.
rhold_path HELD 0 1t

* DEVICE UNDER TEST
* An ideal source stands in for the sense line.
vsense sense 0 {vcm}
xdut sense OUT 0 lowpass

* FULL SCALE
* 1 V times the corner's rhigh scale, read from one 100 kOhm unit.
iunit 0 unit 1u
xunit unit 0 0 rhigh w=6u l=435.2u

.control
set noaskquit
op
let full_scale = v(unit) / 0.1
echo "full_scale_v = $&full_scale"
let high = vcm + full_scale
let low = vcm - full_scale

* ACQUISITIONS
* The first two acquisitions set up the pattern. The worst figures are taken
* over the four after them.
* tau is read from the decay of OUT between 50 us and 150 us after the kick.
set worst_held = 0
set worst_out = 0
set worst_tau = 0
foreach sign 1 -1
  if $sign eq 1
    alter vsense dc = $&op1.high
    set side = plus
  else
    alter vsense dc = $&op1.low
    set side = minus
  end
  tran 20n 1.6m 0 100n
  let error = v(OUT) - v(sense)
  let acquisition = 0
  while acquisition < 6
    let start = 55u + acquisition * 255u
    let t_held = start + 202u
    let t_early = start + 50u
    let t_late = start + 150u
    let t_end = start + 199.9u
    meas tran held_value find v(HELD) at=$&t_held
    meas tran settled find v(sense) at=$&t_held
    meas tran kick_low min error from=$&start to=$&t_early
    meas tran kick_high max error from=$&start to=$&t_early
    meas tran error_end find error at=$&t_end
    meas tran error_early find error at=$&t_early
    meas tran error_late find error at=$&t_late
    let held_error_pct_fs = (held_value - settled) / op1.full_scale * 100
    let out_error_pct_fs = error_end / op1.full_scale * 100
    let kick_mv = (kick_low + kick_high) * 1000
    let tau_us = 100 / ln(error_early / error_late)
    set index = $&acquisition
    echo "held_error_{$side}_{$index}_pct_fs = $&held_error_pct_fs"
    echo "out_error_{$side}_{$index}_pct_fs = $&out_error_pct_fs"
    echo "kick_{$side}_{$index}_mv = $&kick_mv"
    echo "tau_{$side}_{$index}_us = $&tau_us"
    if acquisition > 1
      let worst = max($worst_held, abs(held_error_pct_fs))
      set worst_held = $&worst
      let worst = max($worst_out, abs(out_error_pct_fs))
      set worst_out = $&worst
      let worst = max($worst_tau, tau_us)
      set worst_tau = $&worst
    end
    let acquisition = acquisition + 1
  end
end
echo "held_error_worst_pct_fs = $worst_held"
echo "out_error_worst_pct_fs = $worst_out"
echo "tau_worst_us = $worst_tau"
.endc
.end
