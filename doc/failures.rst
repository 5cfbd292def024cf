Design failures
===============

Each entry is a failure met while building the first whole circuit, with its cause and the fix. The
figures were taken while each failure was being fixed: those of a block come from its own bench in
benches/block at tt unless a corner is named, and those of a bench from that bench at tt.

Blocks
------

OTA and output stage
~~~~~~~~~~~~~~~~~~~~

- **Sinks and load in triode at the first operating point.** The folding nodes sat at 0.13 V and the load
  had 0.07 V across it. Both cascode-bias diodes were resized.
- **Phase margin 53 deg in the full loop gain.** The load-gate mirror pole and the right half-plane zero
  of the Miller capacitors were the cause. The load went from 80/4 to 40/2, a 3 kOhm rppd was put in
  series with each Miller capacitor, and the capacitors went from 5 to 6.5 pF.
- **Input noise 22.5 nV/rtHz with a 12 uA tail.** The tail went to 16 uA and the sinks to 11 uA, giving
  18.4 nV/rtHz at tt.
- **No headroom for the NMOS cascode at ff** (gn at 0.41 V). The output devices went from W = 500 to
  200 um, which raises gn, and the PMOS cascode-bias diode went from W = 5 to 3 um.
- **Latch overlap of 0.1 ns** with a plain NAND latch. Slow buffers (L = 4 um) in the cross-coupling
  give about 4 ns of make-before-break.
- **Operating point lost in static benches** once the slow buffers were in. The static benches set the
  latch nodes by .nodeset.
- **Loop gain negative at DC.** With the loop bench's sweep started at 1 mHz instead of 1 Hz, the return
  ratio at the OTA gate read -1e7 at DC at tt (phase -179 deg) and -5e5 at ff, turning to the expected
  integrator above about 0.1 Hz (tt) and 1 Hz (ff), and the follower's loop gain read -1000 at tt. The
  closed loop still settled in every transient bench. The cause was impact ionisation in class_ab's
  floating NMOS, which had 2.06 V (tt) to 2.56 V (ff) across it and sent 0.2 to 2.9 nA to the substrate,
  enough to turn the net conductance at gp and gn negative. A diode in series with the drain of each
  floating device, copied in the OTA's replica, takes about 1 V off. The return ratio at DC is now
  3.07e6 at tt, 2.62e6 at ss and 1.89e6 at ff, with 72.2, 71.8 and 71.2 deg of margin (``signoff sim
  signoff/tia.toml loop`` at each corner on the extracted core), and the follower's is 6.8e5 to 1.2e6.
- **Tail above the sinks.** The 16 uA tail over 11 uA sinks let a fully steered pair pull one folding
  branch up to 2.25 V in overload, where Newton first diverged. With the drop diodes the tail went to
  10 uA under 12 uA sinks, so a folding node keeps its sink current whichever way the pair is steered.
  The overload bench shows the recovery.

Chopper and bias
~~~~~~~~~~~~~~~~

- **Pumping read 0.10 nA** in the chopper bench because ca and cb started away from VCM and dumped
  0.43 pC onto Cdl, whose 1 ms decay held WE off VCM. Starting the clock in phase 1 removed it.
- **Stacked cascodes at ss and 3.0 V** left 0.19 V on one cascode and the operating point failed. The
  PMOS cascode bulks were tied to their sources.
- **Start-up pull-up of L = 100 um,** beyond the 10 um layout limit, and ramp runs that stopped with
  'timestep too small'. A diode-stack bleed replaced it.
- **Core left at zero current** at ss, -20 C, with the 1 ms ramp, because the bleed lifted the sense node
  to only 1.2 V, below the kick device's threshold. Two inverters now drive the kick device rail to rail.
- **Ramps alone did not test the start-up,** since the core started by coupling. The start-up bench has a
  third case with the core held at zero current and VDD already up.
- **Start-up restarts from a held core** were first tried with the kick device from pg to VSS, which
  left the operating point unsolved in static benches. The kick device now joins the two diodes of the
  core (pg to n1), and the self-biased cascodes were dropped for long devices, whose outputs move 1.3 to
  2.9 % over 3.0 to 3.6 V.

- **Offset with a 1 us clock gap of 1.816 nA** (3 sigma of 10 samples at ff, row offset_gap_10u, extracted
  core, CI) against 1 nA. The input chopper opens both paths for the whole gap, and each switch leaves its
  share of channel charge on ca or cb. WE reaches the chopper through a higher impedance than VCM, so the
  WE side takes about 1 % more charge, and the OTA holds about 109 uV across its gates through every gap.
  Without mismatch the row read 0.639 nA on the schematic and 1.394 nA extracted at ff (``signoff sim
  signoff/tia.toml offset_gap --corner ff --samples 0``, build/gap_ff_sch and build/gap_ff_ext). About
  half of what the drawing adds came from OTA rows whose tracks ran in name order, so clock tracks lay
  beside load_1, load_2, top_a and fold_a (4 to 7 fF each). Every row now has its own track plan, with the
  clock tracks above a supply track and each signal pair between equal neighbours (Layout, Matching). The
  same run without mismatch then read 1.055 nA, against 1.394 nA with the tracks in name order
  (build/gap_ff_plan and build/gap_ff_names, on the same machine and tools). A chopper with its own NOR
  latch, holding its phase through the gap and breaking a few ns before it makes, with the OTA's signal
  tracks placed ahead of its clock tracks, read -0.317 to 0.361 nA over 10 samples at ff
  (build/gap_ff_final10). It was not taken into this build, because ota_follower in the core configuration
  then had no operating point at ss (ca and cb hang on open switches while the solver searches), and the
  latch nodes have no starting guesses in the benches yet. The row is open.

Feedback and low-pass
~~~~~~~~~~~~~~~~~~~~~

- **Ratio 3 sigma of 0.442 %** over 30 seeds with W = 5 um units, against 0.38 %. W = 6 um gives 0.367 %.
- **Leakage of 14 pA into WE at ff** with equal inner and outer T-gate halves. Smaller inner halves give
  7.8 pA.
- **No release margin** on a RANGE edge: a strong PMOS in the enable gate let the new switch start to
  close as its shunt released. The gate was re-skewed to trip near 1 V, and the handover pull-up was
  weakened to keep 3.3 ns of handover margin at ff (feedback_range, ``make blocks`` on commit fe436ab).
- **Undershoot of 23 mV on oa after a change to the 100 kOhm range** (rangestep_glitch 23.1 mV against
  20 mV, ``signoff sim signoff/tia.toml rangestep --corner tt``, build/glitch_base_tt). Only the two edges
  into the 10 uA range at +-FS/2 missed (22.9 and 23.1 mV), and at zero input both edges stayed under
  0.5 mV, so neither switch charge nor the handover order is the cause. oa went 30 mV past its new level
  about 15 us after those edges. A change at a non-zero output acts on the loop like a current step of
  4.5 uA, and with 47 pF the R_f C_f zero of the 100 kOhm range (34 kHz) sits at the loop's crossover with
  the electrode's 1 nF, so the loop rings. Two attempts added 15.7 pF across the 100 kOhm resistor only.
  On sense, the cells loaded the 1 MOhm sense switch and the series-cell margin fell from 72.2 to
  50.7 deg at tt. On top_low, with their plate switched between VCM and WE, the row read 5.24, 0.73 and
  11.12 mV at tt, ss and ff (build/glitch_fix_tt, _ss and _ff), but the WE spike of the range change grew
  (47.0 to 57.6 mV at tt in feedback_range), and the feedback would no longer be the single 47 pF across
  the selected resistor that the specification describes. Neither was taken, and the row stays open.
- **Low-pass too small for the sampler.** Two rhigh sections with a 40 pF last capacitor could not
  recover from the 2 pF kick to 0.05 % FS within 200 us at ss. The first capacitor went to 161 pF, which
  keeps most of the kick in the fast mode.

Benches
-------

- **ADC sampler read 1.8 mV high** at 2.5 V. The 2/4 um transmission gate with a 10 ns turn-off left its
  channel charge on the 2 pF. A 0.5/1 um gate turning off over 500 ns leaves 0.05 to 0.3 mV.
- **Operating point with the loop open.** The rig's clock started with both phases low, so WE sat at
  2.4 V at t = 0. PH1 now starts high.
- **Control-language errors.** ngspice's let does not take unit suffixes (1u), and a vector of one
  analysis is not visible from the next. The decks use plain exponents, plot-qualified names or files.
- **65 s per ratio sample.** Four resets read the kit's models four times. The ratio deck changes the
  current by alter and resets once for the other range.
- **No static point for one offset sample** (offset_10u at ss, seed 19, in the CI run of commit 7c0aeef,
  run V9). The chopped transient ran, but the DC sweep that follows it for the run's own R_T reported a
  singular matrix and failed gmin stepping, source stepping and the transient operating point. An op at
  the same two currents converged through gmin stepping in 4 s each. The deck now takes its two static
  points by op and alter, and on seed 18 both methods agree to 1 nV.
- **Noise analysis refused its input source** ('has no AC value') when the source had no ac on its line.
- **Chopped transients took 28 s per 150 us** at reltol = 1e-4. At 1e-3 they ran three times faster and
  moved the output averages by 3 uV, but more runs stopped, and even the transient operating point failed
  in some mismatch samples. The decks keep 1e-4 and use trtol = 30, which saves a third of the time points.
- **'Timestep too small' at clock edges** in about one chopped run in three. The node named was always
  the first one that the solver checks, because from the first failed attempt on every node was NaN (seen
  with ngspice's debug output), so cutting the step could not recover the run. Tolerances, the trapezoidal
  method, itl4 = 100, the KLU solver, ideal resistors in place of rhigh and rppd, removing the ADC and
  removing the chopper dummies each moved the failures but did not end them, and neither did a 1 ohm
  shunt link in place of 1 mOhm. Nearly all the failures fell on the edge that starts a period of the
  clock's pulse sources (the PH2 rise, once the PH1 fall). Five short cases that stopped at 135 to 155 us
  ran through 1.5 ms, and a 10.7 ms staircase that stopped at 4.1 ms ran through, once the clocks were
  piecewise-linear sources repeated from a flat part of the period. One offset run in 30 still stopped
  4 ns into a rising edge, so every clock edge now has a corner (a breakpoint) every 2 ns. The
  1 fF-on-every-node option (cshunt) was dropped with it. Whole run V1 then had no such stop in about
  400 runs, but the 10 uA sine run at ff stopped the same way at 1.08 ms in runs V2 and V3 and when run
  alone, in a flat part of the clock. Which of the kit's compiled models first returns NaN is not found
  yet, so a whole run can still lose a run to it, which voids that row. The causes were found later (next
  entry).
- **Runs that stopped in saturation and on slewing,** with every node NaN: the 10 uA sine at ff, recovery
  from overload, a full-scale step at ss and the whole-circuit VDD ramp. Three causes. The repeated
  piecewise-linear clock (r=) returned a wrong value for one time point at some repeat instants (1.082,
  1.252 and 1.982 ms and later; in a deck with nothing but the clock PH1 read 0 V there), so the latch and
  the chopper saw both phases at once. Newton diverged on long steps while the output slewed (the kit's
  PSP103 has no voltage limiting; casn reached -1.5e8 V in one attempt). ngspice then restarts the cut step
  of a compiled model from the failed iterate rather than the accepted solution, so the run cannot recover.
  Each phase of the clock is now a DC level and five pulse sources of a fifth of the swing, started 2 ns
  apart, and every chopped deck limits the step to 0.1 us. The 10 uA sine at ff then ran through at
  -0.068 dB (signoff sim, ff). In a 150 us idle run at tt the new clock took 5676 time points against
  5721 with the old one, and the step limit added 19 % (6758).
- **Operating points failed in static benches** once the latch had its slow buffers and once the range
  logic was interlocked, mostly after a phase or range change by alter. The static decks set the latch,
  range logic and loop nodes by .nodeset for the phase and range at hand, and change phase and range by
  alterparam with a reset.
- **Whole-circuit power-up stopped** with 'timestep too small' in the first 15 us of a VDD ramp, while
  the OTA's own bias nodes came up, whatever the tolerances, integration method or host pins (VCM, the
  electrode and the clocks ramped with VDD). The start-up bench now ramps the bias alone, with the mirror
  inputs and gate loads that it drives in the OTA and the output stage. The whole-circuit ramp is open.
- **Two ratio samples in 30 had no operating point** at tt, with gmin and source stepping failing. The
  shared starting guesses now cover the bias chain, the OTA's inner nodes and the output stage, and both
  samples solve to the same ratio as with ngspice's noopiter.
- **No operating point at -20 C** in any bench at the ss corner, with gmin and source stepping failing
  too. The ADC's 2 pF sat between two off gates at t = 0, held only by sub-femtoampere leakage. The
  reset switch now holds it from t = 0 to the first acquisition.
- **Sample readings stuck at the first value.** A measure named like the node (held) replaced the node's
  vector, so every later reading returned the first one. The measure is now named sample.
- **Offset read 0.1 nA off in the 1 uA range at tt,** because the output had not settled from the
  un-chopped operating point (10 mV at oa, 50 us time constant). The offset is now extrapolated from three
  window means (Aitken), and ripple and pair error are taken against a one-period running mean.
- **The voltage-injection loop gain read about 8 deg high,** because the OTA gate (2 pF) loads the 4 kOhm
  chopper switch at the crossover. The loop bench also injects a current at the same point and combines
  the two ratios.
- **make blocks stopped before any run** because signoff refuses a deck that never uses the corner's
  supply, and the low-pass noise deck has none (rhigh and cap_cmim only). The bench now has a printed
  row (stretch, no limit) in benches/block/blocks.toml whose reason states that the low-pass has no supply.
- **Slow whole-circuit power-up stopped** with 'timestep too small' at the bias core's node n1 while VDD
  passed 0.74 to 1.23 V of the 1 ms ramp (226 us at tt, 410 us at ss, 205 us at ff, ``signoff sim
  signoff/tia.toml powerup`` at each corner). The 10 us ramp ran through once a pulse train put a
  breakpoint every 20 ns through the ramp. The slow ramp is open. A 0.02 us limit over it is the likely fix,
  at about five times the CPU time of that run.
- **An offset run stopped at the first clock edge** (offset_1u at ff, mismatch sample 3, 'timestep too
  small' at 10.02 us in CI). ngspice names the bias node n1 because it is the first node of the netlist,
  and it names it whenever the whole solution has gone bad (ngdebug shows every node NaN). Small option
  changes (method, reltol, rshunt) let this sample through. A 1 pF cmim capacitor on each mirror gate line
  of the bias let it through as well (build/ff_s3b), but sample 8 then stopped at 150.017 us
  (build/v_offset_1u_ff30), chopper_pump stopped at ss in the core configuration and the power-up at ss
  stopped in its fast ramp, so the capacitors were taken out again. The stop is open.
- **No operating point for the series cell in the noise bench at ss.** Straight to gmin stepping (the
  shared noopiter), the solve with the cell behind 1 GOhm hit a singular matrix and failed. That case
  now lets plain Newton go first, and the bench reads 6.62 pA rms at ss (build/noise_ss3).
- **Slow power-up stopped at a clock edge at low VDD.** With the host's clock running through the 1 ms
  ramp, every corner stopped at an edge while VDD was between 0.5 and 1.2 V, with the OTA's latch
  changing state (build/pu_ff, pu_ss, also on the schematic core in build/pu_ff_sch). A 0.02 us step
  limit, a clock that follows VDD, trapezoidal integration, rshunt and self-heating off in the bias all
  still stopped. With the clock standing in phase 1 the same ramp ran through. The host now holds PH1
  high and PH2 low until VDD has passed 90 %, which the ports table states, and the ff run settles in
  498 us (build/pu2_ff). The stop itself is ngspice's: the whole solution turns NaN (ngdebug shows every
  node NaN), and a compiled model restarts from that iterate. In two stopped runs, ideal resistors in
  place of the rhigh and rppd devices (r3_cmc) let the run through; the source was not isolated further.
  With this sequence and the bias gate-line capacitors of the entry above, ss stopped at 14.6 us of the
  10 us ramp, during start-up with the clock still held, and a scratch copy without the capacitors went
  through. Without them the row reads 753, 1008 and 498 us at tt, ss and ff (run V5).
- **The power-up deck read no held samples,** because the run length was a vector of the operating-point
  plot and was not visible once the transient's plot was current. It is now a control variable. The
  corrected deck has not been run yet.
- **Overload over its CPU allowance.** With holds of 100 us and three ADC periods after each release, the
  bench takes 775 to 819 CPU seconds a corner (149 s per simulated millisecond on the extracted core),
  40 CPU minutes over the three corners against 20. With two held samples after each release in the 10 uA
  range it took 40.8 minutes (build/cut_overload_tt, _ss and _ff). The 1 uA range needs its third
  sample at ss, and the lead-in needs one sample after each reset rail, so it is open.
- **Power-up over its CPU allowance,** 28.1 CPU minutes over the three corners in run V5 against 15. With
  the fast ramp ended at its fourth held sample and judged against the slow ramp's settled value, it took
  26.2 minutes (build/cut_powerup_tt, _ss and _ff). The 1 ms ramp and the fast ramp's settling at ss
  take the rest, so it is open.
- **Offset refused with one pulse source per clock phase.** A clock of one 10 ns pulse per phase, with a
  breakpoint at each end of a ramp only, took 12 % fewer time points and 7 % less CPU time in offset_10u at
  tt (build/pulse_offset_10u), but the three window means went 16.39, 15.92 and 16.07 uV, a ring of 4.7 pA
  at the input, and the measurement refused the run as unsettled. With the looser tolerances as well they
  drifted apart by a ratio of 1.4. The step through each ramp sets the charge that the switches inject, so
  the clock keeps its five pulse sources a phase.
- **A clock without breakpoints was stepped over.** A behavioural clock shaped by tanh (3.6 ns) has no
  breakpoints, and in a deck with the clock alone into 2 pF and the 0.1 us step limit the solver stepped
  across the edges. Against the same deck with a 1 ns limit, the edges crossed half swing up to 29 ns late
  and a 10 to 90 % fall took 57 ns instead of 8 ns. Such a clock would need a short step limit through
  every edge, so it was not taken further.
- **Stops at the bias with looser tolerances.** With reltol = 3e-4, abstol = 1 nA and a 0.2 us step limit,
  two runs stopped with 'timestep too small' at node n1 of the bias, each just after a PH1 rise: sample
  12 of offset_1u at ff at 10.017 us (build/new_offset_1u_ff30, the other 29 samples ran through) and
  sine_10u at ss at 2.72002 ms (build/new_sine_10u_ss). With the present options sine_10u at ss ran
  through (build/present_sine_10u_ss), so the benches went back to reltol = 1e-4, abstol = 100 pA and the
  0.1 us limit. With those, sample 3 of offset_1u at ff stops the same way at 10.017 us and sample 12 runs
  through (build/present_offset_1u_ff12, 12 samples). The stop at n1 on the first PH1 rise is marginal
  and moves with the options. Its cause is not found yet.

Attempts not in this build
--------------------------

These fixes were made and run on their own branches and were not taken, because each lost a row that this
build meets. Their run folders are in those branches' worktrees.

- **Slewed range change (third attempt on the RANGE-edge glitch),** branch glitch2. With the single 47 pF
  kept, the 100 kOhm range's switch gates closed through 10 MOhm and 10 pF and the 1 MOhm path opened only
  after a lagged copy of them, so R_T fell over tens of microseconds and the loop followed. The row read
  11.62 mV at tt and 6.38 mV at ss, with settling of 372.9 and 550.3 us (``signoff sim signoff/tia.toml
  rangestep --corner tt -j 1 --out build/glitch2_tt``, and ss). The handover first tripped in mid-slew and
  kicked the loop again, and with the delayed handover one-edge decks stopped with every node NaN until
  every gate line went through 10 MOhm. The full bench at ff still stopped that way at 1.709 ms, 209 us
  after the change into the 10 uA range at +FS/2 (build/glitch2_ff), so rangestep_settle, met at every
  corner here, would have lost ff.
- **Latched input chopper,** branch offset. The chopper held its phase through the clock gap on its own
  NOR latch, and every deck that solves an operating point with it gave the latch nodes by .nodeset. The
  gap row read -0.317 to 0.361 nA at ff over 10 samples (build/gap_ff_nodeset10), offset_10u -0.313 to
  0.364 nA (10 samples) and offset_1u ran all 12 samples at ff, sample 3 included (build/off1_ff12).
  The noise bench's series cell at ss then needed WE, the cell node, ca and cb given as well. In the core
  configuration, chopper_pump stopped with 'timestep too small' at ff at 19.89 us, a PH2 fall
  (build/signoff/core_nodeset_run1), while a scratch copy without the latch's guesses ran through, so the
  stop is marginal. The staircases, sine, loop, power-up, overload and range change were not run on it.
- **Cascode decoupling,** on the same branch. Kit MOS capacitors on the OTA's casn (nmosHV 56 by 5 um) and
  casp (pmosHV 50 by 5 um), drawn with DRC clean and LVS matching, let chopper_pump through at ff
  (0.108 nA) but it stopped the same way at ss at 39.89 us (build/signoff/core_decap_run2). Like the bias
  gate-line capacitors, they moved the stop rather than curing it.

Model
-----

- **Both ranges of the string deck ran as the 10 uA range.** ``if $range eq high`` compared a vector
  named high, which does not exist, so every pass took the else branch. The deck loops over 1 and 0 and
  names the range in a string variable.
- **No operating point for the whole circuit in the model bench.** Without the shared starting guesses,
  gmin and source stepping failed and ngspice fell back to a transient operating point, which gave a
  negative R_T. The deck now takes benches/nodeset.inc like every whole-circuit bench, and the bench
  refuses any log with a failed stepping.
- **Loop gain read 6283.** The follower's DC servo (1 Ohm, 1 MF) still closed the loop at 1 mHz, so the
  .ac read the servo's own gain. The servo's capacitor is now 1 TF and the gain is read at 0.1 mHz, which
  gives 7.9e6 at tt.
- **Zero-input calibration read exactly the offset.** The synthesised noise record had its DC bin set to
  zero, so the mean of any whole record was zero. Each record is now cut from one four times as long.
- **Offset of the wrong sign in the 10 uA range.** The model took the offset as minus the pumped current
  alone (-0.073 nA at tt), where offset_10u averaged +0.141 nA: the residual offset voltage that
  chopping leaves was missing. A chopped follower deck now gives it (20.7 uV at tt), read over R_T.
- **Residual offset 40 % high in a bare follower.** With nothing on WE the follower read 28.7 uV at tt;
  with the specification's Randles cell on WE it reads 20.7 uV, since the input switches' charge meets the
  double layer in the whole circuit. The deck carries the cell.
- **Calibration noise a quarter low.** The noise records were cut from one only four times as long,
  whose mean is zero and whose lowest frequency was 1.9 Hz for a calibration, so the 200 calibrations'
  rms read 0.31 pA at tt in the 1 uA range, where the density integrated through the mean's response
  gives 0.41 (make records on e1d91b0). The records now hold
  frequencies down to 0.01 Hz, the noise band's edge, and the calibration's rms is integrated from the
  density through the mean's response. The tests that should have caught it compared values of 1e-13
  with pytest's default absolute tolerance of 1e-12, so they passed any value; they now set abs = 0.
- **Pumped current not readable at the chopped benches' tolerances.** With the cell on WE, the follower
  read -0.25 nA into the cell, where 20.7 uV across its 1 MOhm gives +0.02 nA: at abstol 100 pA a
  sub-nanoampere source current is not a figure. The deck reads the
  residual as a voltage only, and the pumping stays with chopper_pump and its tolerances of its own.

Operating conditions
--------------------

- **Phase margin of 22 to 31 deg with a 100 Ohm electrode.** The loop's input looks inductive (R_f over
  the unity-gain frequency), and with little Rs a double-layer capacitance of 10 nF to 1 uF leaves two
  integrators near the crossover (electrode bench at ss, run E1). The electrode range is stated as Rs of
  at least 1 kOhm, which keeps 69.9 deg or more up to 10 uF, and a low-resistance electrode needs a series
  resistor.
- **No operating point at VCM 1.30 V** at ss and 3.0 V in the operating-point bench, where the output
  stage cannot reach +FS. The VCM tolerance is stated as 1.45 to 1.55 V, and the run at 1.35 V shows the
  miss as an end error instead.
- **Conversion level refused at +1 uA** in the first per-level run of ``make sim``. echo wrote the window
  means with six digits (1.00004, 1.00004, 1.00003 V), so the first step read zero. The deck now writes
  the means less the ideal output.
- **CI far over its CPU budget,** about 640 CPU minutes against 200. The chopped circuit takes
  about 400 time points a chopping period, most of them at the clock edges, and the extracted chopper and
  OTA made each point 1.75 times as costly. The staircases now run each level from its own operating
  point, which takes out the settling of every step. The looser tolerances saved a third of the CPU time
  but stopped two runs (Benches above), so they were not kept. The budget is still not met.
