* Whole circuit, static, at +-FS/2 of each range in each clock phase. The run's operating points land
* in the plots op1 to op8, and each reset keeps the corner.
.param phase = 1
.param rng = 1
xdut vdd 0 we vcm ph1 ph2 range out tia
xsupply vdd 0 rig_supply
xvcm vcm 0 rig_vcm
xvel vel 0 rig_vel
xstatic ph1 ph2 range 0 rig_static phase={phase} rng={rng}
xsensor we node vel rig_sensor series=0
xadc out held vdd 0 rig_adc
istim we vel dc 0.5u

.control
foreach phase 1 2
  if $phase eq 2
    alterparam phase = 2
    alterparam rng = 1
    reset
  end
  alter istim dc = 0.5e-6
  op
  let plus = v(out)
  set plus = "$&plus"
  alter istim dc = -0.5e-6
  op
  let rt = ($plus - v(out)) / 1e-6
  echo "rt_1u_phase{$phase} = $&rt"
  alterparam rng = 0
  reset
  alter istim dc = 5e-6
  op
  let plus = v(out)
  set plus = "$&plus"
  alter istim dc = -5e-6
  op
  let rt = ($plus - v(out)) / 10e-6
  echo "rt_10u_phase{$phase} = $&rt"
end
.endc
