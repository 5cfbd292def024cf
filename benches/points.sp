wimsense-tia: operating points at -FS, -FS/2, zero, +FS/2 and +FS in both ranges, chopper still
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

* The transimpedance comes from the half-scale points, and each end is judged against the line through
* zero with that slope, in % of the run's own full scale. Range high is 1 MOhm, low 100 kOhm.
.control
foreach range 1 0
  if $range = 1
    set name = high
    let full_scale = 1e-6
  else
    set name = low
    let full_scale = 10e-6
    alterparam rng = 0
    reset
  end
  set scale = "$&full_scale"
  set index = 0
  foreach share -1 -0.5 0 0.5 1
    let amps = $share * $scale
    alter istim dc = $&amps
    op
    let value = v(out) - v(vcm)
    set level{$index} = "$&value"
    let value = v(xdut.oa)
    set oa{$index} = "$&value"
    let index = $index + 1
    set index = "$&index"
  end
  let slope = ($level3 - $level1) / $scale
  let low_error = ($level0 - $level2 + slope * $scale) / (slope * $scale) * 100
  let high_error = ($level4 - $level2 - slope * $scale) / (slope * $scale) * 100
  let end_error = max(abs(low_error), abs(high_error))
  let zero_mv = $level2 * 1e3
  let rt_kohm = slope / 1e3
  echo "rt_{$name}_kohm = $&rt_kohm"
  echo "zero_{$name}_mv = $&zero_mv"
  echo "end_error_{$name}_pct = $&end_error"
  echo "oa_low_{$name} = $oa0"
  echo "oa_high_{$name} = $oa4"
end
.endc
