wimsense-tia: DC sweep through -FS, -FS/2, zero, +FS/2 and +FS in both ranges, chopper still
.include ../ip/tia.spice
.include rig.spice

* CIRCUIT
.param phase = 1
.param rng = 1
xdut vdd 0 we vcm ph1 ph2 range out tia
xsupply vdd 0 rig_supply
xvcm vcm 0 rig_vcm
xvel vel 0 rig_vel
xstatic ph1 ph2 range 0 rig_static phase={phase} rng={rng}
xsensor we node vel rig_sensor series=0
xadc out held vdd 0 rig_adc
istim we vel dc 0
.include nodeset.inc

* Each sweep starts at zero input, where the starting guesses hold, and goes out to one end.
* The transimpedance comes from the half-scale points, and each end is judged against the line through
* zero with that slope, in % of the run's own full scale. Range high is 1 MOhm, low 100 kOhm.
.control
foreach range 1 0
  if $range = 1
    set name = high
    let scale = 1e-6
  else
    set name = low
    let scale = 10e-6
    alterparam rng = 0
    reset
  end
  let low = -scale
  let step = scale / 2
  let down = -step
  dc istim 0 $&low $&down
  let level = v(out) - v(vcm)
  let value = level[2]
  set level0 = "$&value"
  let value = level[1]
  set level1 = "$&value"
  let value = v(xdut.oa)[2]
  set oa_low = "$&value"
  dc istim 0 $&scale $&step
  let level = v(out) - v(vcm)
  let value = level[0]
  set level2 = "$&value"
  let value = level[1]
  set level3 = "$&value"
  let value = level[2]
  set level4 = "$&value"
  let value = v(xdut.oa)[2]
  set oa_high = "$&value"
  let scale = $&step * 2
  let slope = ($level3 - $level1) / scale
  let low_error = ($level0 - $level2 + slope * scale) / (slope * scale) * 100
  let high_error = ($level4 - $level2 - slope * scale) / (slope * scale) * 100
  let end_error = max(abs(low_error), abs(high_error))
  let zero_mv = $level2 * 1e3
  let rt_kohm = slope / 1e3
  echo "rt_{$name}_kohm = $&rt_kohm"
  echo "zero_{$name}_mv = $&zero_mv"
  echo "end_error_{$name}_pct = $&end_error"
  echo "oa_low_{$name} = $oa_low"
  echo "oa_high_{$name} = $oa_high"
end
.endc
