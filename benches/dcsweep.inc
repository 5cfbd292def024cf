* Body of the dcsweep benches. The deck sets fs (full scale, A) and rng (1 selects 1 MOhm).
.include ../ip/tia.spice
.include rig.spice
.param phase = 1

.include transient.inc

* TIMING
* Each level lasts two ADC periods of 25.5 chopping periods. The held sample at the end of each level is read.
.param tsamp = 255u
.param tstep = {2 * tsamp}
.csparam tstep = {tstep}

* CIRCUIT
xdut vdd 0 we vcm ph1 ph2 range out tia
xsupply vdd 0 rig_supply
xvcm vcm 0 rig_vcm
xvel vel 0 rig_vel
xclock ph1 ph2 0 rig_clock
xrange range 0 rig_range rng={rng}
xsensor we node vel rig_sensor series=0
xadc out held vdd 0 rig_adc tstart=49u tsamp={tsamp} tacq=200u pre=1 tpre={tstep}
.include nodeset.inc

* STIMULUS
* -FS from the operating point, then 20 equal steps to +FS with 1 us ramps.
vstim stim vel 0
istim we stim pwl(0 {-fs}
+ {1*tstep} {-1.0*fs} {1*tstep+1u} {-0.9*fs}
+ {2*tstep} {-0.9*fs} {2*tstep+1u} {-0.8*fs}
+ {3*tstep} {-0.8*fs} {3*tstep+1u} {-0.7*fs}
+ {4*tstep} {-0.7*fs} {4*tstep+1u} {-0.6*fs}
+ {5*tstep} {-0.6*fs} {5*tstep+1u} {-0.5*fs}
+ {6*tstep} {-0.5*fs} {6*tstep+1u} {-0.4*fs}
+ {7*tstep} {-0.4*fs} {7*tstep+1u} {-0.3*fs}
+ {8*tstep} {-0.3*fs} {8*tstep+1u} {-0.2*fs}
+ {9*tstep} {-0.2*fs} {9*tstep+1u} {-0.1*fs}
+ {10*tstep} {-0.1*fs} {10*tstep+1u} {0.0*fs}
+ {11*tstep} {0.0*fs} {11*tstep+1u} {0.1*fs}
+ {12*tstep} {0.1*fs} {12*tstep+1u} {0.2*fs}
+ {13*tstep} {0.2*fs} {13*tstep+1u} {0.3*fs}
+ {14*tstep} {0.3*fs} {14*tstep+1u} {0.4*fs}
+ {15*tstep} {0.4*fs} {15*tstep+1u} {0.5*fs}
+ {16*tstep} {0.5*fs} {16*tstep+1u} {0.6*fs}
+ {17*tstep} {0.6*fs} {17*tstep+1u} {0.7*fs}
+ {18*tstep} {0.7*fs} {18*tstep+1u} {0.8*fs}
+ {19*tstep} {0.8*fs} {19*tstep+1u} {0.9*fs}
+ {20*tstep} {0.9*fs} {20*tstep+1u} {1.0*fs})

.control
save v(held) v(vcm) i(vstim)
let stop = 21 * tstep
tran 0.5u $&stop 0 0.1u
echo "current output" > samples.txt
let level = 0
while level < 21
  let at = (level + 1) * tstep - 3e-6
  meas tran sample find v(held) at=$&at
  meas tran reference find v(vcm) at=$&at
  meas tran amps find i(vstim) at=$&at
  let output = sample - reference
  echo "$&amps $&output" >> samples.txt
  let level = level + 1
end
.endc
