* Body of the dcsweep benches. The deck sets fs (full scale, A) and rng (1 selects 1 MOhm).
.include ../ip/tia.spice
.include rig.spice
.param phase = 1

.include transient.inc

* TIMING
* Each of the 21 levels, -FS to +FS in steps of FS/10, is a run of its own from the operating point at its
* input current, so no step has to settle. The ADC's capacitor is held at its reset level until the
* acquisition, which starts 49 us into the run and lasts 200 us, and the held sample is read 3 us after it.
.param tstart = 49u
.param tsamp = 255u
.param tread = {tstart + 203u}
.csparam tread = {tread}
.csparam tstop = {tread + 2u}
.csparam fs = {fs}
.csparam tsamp = {tsamp}
.csparam supply = {vdd}

* CIRCUIT
xdut vdd 0 we vcm ph1 ph2 range out tia
xsupply vdd 0 rig_supply
xvcm vcm 0 rig_vcm
xvel vel 0 rig_vel
xclock ph1 ph2 0 rig_clock
xrange range 0 rig_range rng={rng}
xsensor we node vel rig_sensor series=0
xadc out held vdd 0 rig_adc tstart={tstart} tsamp={tsamp} tacq=200u pre=1 tpre={tsamp}
.include nodeset.inc
vstim stim vel 0
istim we stim dc 0

* LEVELS
* The reset goes to VDD before the even levels and to VSS before the odd ones. The reset source is switched
* by alter, because alterparam would need a reset, which reads the kit's models again.
.control
save v(held) v(vcm) i(vstim)
let reset_time = tread + tsamp
echo "current output" > samples.txt
set reset_high = 1
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let amps = ($index / 10 - 1) * fs
  alter @istim[dc] = $&amps
  if $reset_high = 1
    alter @v.xadc.vlevel[pulse] = [ $&supply 0 $&reset_time 1e-9 1e-9 1e-3 2e-3 ]
    set reset_high = 0
  else
    alter @v.xadc.vlevel[pulse] = [ 0 $&supply $&reset_time 1e-9 1e-9 1e-3 2e-3 ]
    set reset_high = 1
  end
  tran 0.5u $&tstop 0 0.1u
  meas tran sample find v(held) at=$&tread
  meas tran reference find v(vcm) at=$&tread
  meas tran current find i(vstim) at=$&tread
  let output = sample - reference
  echo "$&current $&output" >> samples.txt
  destroy all
end
.endc
