wimsense-tia: whole-circuit power-up at zero input with VDD ramps of 10 us and 1 ms, read from the ADC's held samples
.include ../ip/tia.spice
.include rig.spice
.param phase = 1
.param rng = 1
.param fs = 1u
.param tramp = 0
.param tpace = 20n
.param npace = {tramp < 100u ? ceil(tramp / (3 * tpace)) : 1}

.include transient.inc

* TIMING
* The 1 uA range has the slowest filter and feedback poles. The slow run lasts until four held samples
* after VDD reaches 90 %, the last two of which give the settled value of both runs. After the fast ramp
* OUT starts at a rail and takes about as long as an overload to come back, so that run has four samples
* and needs no settled value of its own.
.param tsamp = 255u
.param tfast = {4 * tsamp + 5u}
.param tslow = {7 * tsamp + 5u}
.csparam tsamp = {tsamp}
.csparam tfast = {tfast}
.csparam tslow = {tslow}
.csparam fs = {fs}

* STEP LIMIT
* The pulse train on pace puts a breakpoint every 20 ns through the 10 us ramp, which holds the step there
* to 20 ns (6 mV of VDD). With the 0.1 us limit alone, the ramp at ss stopped at 8.52 us with 'timestep too
* small'. The 1 ms ramp moves VDD by 0.3 mV in a 0.1 us step and gets a single pulse.

* CIRCUIT
* VCM, RANGE and the ADC are up before VDD. The ADC's transmission gate has its wells on the host's
* supply, not on the circuit's.
xdut vdd 0 we vcm ph1 ph2 range out tia
xsupply vdd 0 rig_supply tramp={tramp}
vpace pace 0 pulse(0 1 0 {tpace} {tpace} {tpace} {3 * tpace} {npace})
rpace pace 0 1k
vhost host 0 {vdd}
xvcm vcm 0 rig_vcm
xvel vel 0 rig_vel

* HOST CLOCK
* The host holds PH1 high and PH2 low until VDD has passed 90 %, then starts chopping 1 us into the next
* phase 1, where the running clock has the same levels. With the clock running from the start, every
* 1 ms ramp stopped ('timestep too small') at an edge with VDD between 0.5 and 1.2 V.
.param tclock = {(floor(0.9 * tramp / 10u) + 1) * 10u + 1u}
xclock ph1_host ph2_host 0 rig_clock
bph1 ph1 0 v = time < {tclock} ? {vdd} : v(ph1_host)
bph2 ph2 0 v = time < {tclock} ? 0 : v(ph2_host)
xrange range 0 rig_range rng={rng}
xsensor we node vel rig_sensor series=0
xadc out held host 0 rig_adc tstart=49u tsamp={tsamp} tacq=200u pre=1 tpre={tsamp}
.include nodeset.inc

* STIMULUS
* Zero in the ramps; ipoint sets the operating points that give the run's transimpedance
vstim stim vel 0
ipoint we stim dc 0

* Operating points with VDD up, then one run for each ramp. The held samples are read 3 us after each
* acquisition ends.
.control
set wr_singlescale
set wr_vecnames
save v(out) v(held) v(vdd)
let half = fs / 2
alter @ipoint[dc] = $&half
op
let output = v(out)
set half_point = "$&output"
alter @ipoint[dc] = 0
op
let output = v(out)
set zero_point = "$&output"
let supply = v(vdd)
set supply_level = "$&supply"
foreach ramp 1 2
  if $ramp = 1
    set name = fast
    alterparam tramp = 10u
  else
    set name = slow
    alterparam tramp = 1m
  end
  reset
  if $ramp = 1
    set stop = "$&tfast"
  else
    set stop = "$&tslow"
  end
  echo "full_scale half zero" > point_{$name}.txt
  echo "$&fs $half_point $zero_point" >> point_{$name}.txt
  tran 0.5u $stop 0 0.1u
  let ready_level = 0.9 * $supply_level
  meas tran ready when v(vdd)=$&ready_level rise=1
  echo "time" > ready_{$name}.txt
  echo "$&ready" >> ready_{$name}.txt
  echo "time held" > held_{$name}.txt
  let at = 49e-6 + 200e-6 + 3e-6
  while at < $stop
    meas tran sample find v(held) at=$&at
    echo "$&at $&sample" >> held_{$name}.txt
    let at = at + tsamp
  end
  destroy all
end
.endc
