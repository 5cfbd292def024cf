* Body of the sine benches. The deck sets fs (full scale, A) and rng (1 selects 1 MOhm).
.include ../ip/tia.spice
.include rig.spice
.param phase = 1

.include transient.inc

* TIMING
* The first DC level starts from its own operating point, so one ADC period covers it. The second follows
* a full-scale step and keeps two, since the 1 uA range at ss is still 0.1 V off one period after the step.
* The 1 kHz sine then has 235 us to settle before the two analysed periods (1 to 3 ms).
.param tsamp = 255u
.param tstep = {tsamp}
.param tsine = {3 * tsamp}
.param tlead = 235u
.csparam tsamp = {tsamp}
.csparam tsine = {tsine}
.csparam tlead = {tlead}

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
* Before it starts the sine source holds fs sin(-30 deg) = -fs/2, so the step source adds fs for the
* first level, and the sine then starts from the second level without a step.
vstim stim vel 0
istep we stim pwl(0 {fs} {tstep} {fs} {tstep + 1u} 0)
isine we stim sin(0 {fs} 1k {tsine} 0 -30)

.control
save v(held) v(out) v(vcm) i(vstim)
let stop = tsine + tlead + 2e-3
tran 0.5u $&stop 0 0.1u
echo "current output" > levels.txt
let level = 1
while level < 3
  let at = (2 * level - 1) * tsamp - 3e-6
  meas tran sample find v(held) at=$&at
  meas tran reference find v(vcm) at=$&at
  meas tran amps find i(vstim) at=$&at
  let output = sample - reference
  echo "$&amps $&output" >> levels.txt
  let level = level + 1
end
let out = v(out)
set wr_singlescale
set wr_vecnames
wrdata wave.txt out
.endc
