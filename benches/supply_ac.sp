wimsense-tia: supply rejection at 1 kHz, input-referred, chopper still in phase 1, both ranges (high is 1 MOhm)
.include ../ip/tia.spice
.include rig.spice

* CIRCUIT
.param phase = 1
.param rng = 1
xdut vdd 0 we vcm ph1 ph2 range out tia
vsupply source 0 dc {vdd} ac 1
rsupply source vdd 1
xvcm vcm 0 rig_vcm
xvel vel 0 rig_vel
xstatic ph1 ph2 range 0 rig_static phase={phase} rng={rng}
xsensor we node vel rig_sensor series=0
* The host's ADC runs from its own clean supply, so that only the IP's rejection is read
vadc adc_supply 0 {vdd}
xadc out held adc_supply 0 rig_adc
istim we vel dc 0
.include nodeset.inc

* The transimpedance comes from the operating points at +-FS/2 of each range.
.control
foreach range 1 0
  if $range = 1
    set name = high
    set half = 0.5e-6
  else
    set name = low
    set half = 5e-6
    alterparam rng = 0
    reset
  end
  alter istim dc = $half
  op
  let plus = v(out)
  set plus = "$&plus"
  alter istim dc = -$half
  op
  let rt = ($plus - v(out)) / (2 * $half)
  set rt = "$&rt"
  alter istim dc = 0
  ac dec 10 100 1meg
* dec 10 from 100 Hz puts 1 kHz at index 10
  let gain = abs(v(out))
  let psr = gain[10] / $rt * 1e12 / 1e3
  echo "psr_1k_{$name}_pa_per_mv = $&psr"
end
.endc
