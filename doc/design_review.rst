Design review
=============

The plan was reviewed twice before and during the first build, each time by reading the specification
and the plan and working concrete cases through them. The table keeps every finding, what we did about
it and what shows it here. R1 to R8 are from the first review; S1 to S3 are from the second, which came
with the first whole circuit. T1 to T12 and P1 to P3 are from a review of that circuit with runs at every
corner. P1 to P3 give the reasons for the limits of the project rows that hold R2,
S2 and R7. M1 to M8 are from a review of the model, its parameter extraction and the zero-input
calibration procedure, made by reading model/, benches/model/ and the Datasheet's calibration section
for failing cases and holding the model's figures against the whole circuit's runs. Runs are named as in
the Verification document.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The +-10 uA offset did not close: at ff the plan's 80 uV is already 1.22 nA, input pumping was booked
       in one range only, and an un-chopped PMOS load needed 20,000 um2 a device.
     - serious
     - A third switch set chops the PMOS load. Both ranges are budgeted in current at ff, and ios_na is
       taken against the run's own transimpedance.
     - offset_1u and offset_10u, 30 samples at tt, ss and ff; the unit test that feeds the offset
       measurement 1 nA at the ff transimpedance of 65.5 kOhm
   * - R2
     - The demodulator opened during the 100 ns gap, so the folding nodes lost their current and a 0.2 to
       0.6 V step landed on oa twice a period.
     - serious
     - The demodulator and load switches never open together. They are driven from a latch set by PH1 and
       reset by PH2 with about 4 ns of overlap (see S2).
     - oa_step_mv in offset_1u and offset_10u
   * - R3
     - The shunt Randles cell was left out of the noise row on a slip of a factor of 160, and the series
       case hides the OTA's floor.
     - moderate
     - The rig's sensor is the shunt cell. The noise row takes the worse of the two cells.
     - noise, both cells, every corner
   * - R4
     - With the cell the noise gain at 100 kHz is about 20, so a few mV of pre-chop offset gives tens of mV
       of ripple at oa.
     - moderate
     - Pair and sinks are sized for 0.77 mV 3 sigma by the kit's matching figures. The oa range
       includes 20 mV of ripple. The offset benches run with the cell.
     - ripple_mvpp and oa_step_mv in the offset benches; dcsweep at ss. The pre-chop offset with the chopped
       load included was 1.45 mV 3 sigma at tt on the mismatch version of the ota_offset block bench
       (commit bf6de9e), which is open. ``make blocks`` on commit fe436ab runs that bench without mismatch.
   * - R5
     - The low-pass gave 24 dB at 100 kHz at ff, against 30 dB.
     - moderate
     - Two sections of 100 kOhm into 161 pF and 350 kOhm into 40 pF, 30.7 dB at ff on the block bench lowpass_ac (``make blocks`` on commit fe436ab).
     - ac_1u at ss; ripple_1u and ripple_10u at ff
   * - R6
     - A static 2 pF is no ADC. A sampler reset between acquisitions shares charge with the last filter
       capacitor and needs tens of microseconds to recover, which no bench saw.
     - moderate
     - The rig's ADC is a 2 pF behind an hv transmission gate, reset before each acquisition. The
       staircases read the held samples (see S1).
     - dcsweep and sine benches on the held samples; sampler_1u and sampler_10u
   * - R7
     - RANGE had no make-before-break mechanism. With one inverter both force paths are off at once, and
       the new series switch conducts before its shunt releases, shorting oa to VCM.
     - moderate
     - Interlocked, skewed drivers per range: the new shunts release, the new force and sense paths close,
       then the old ones open.
     - rangestep (settle_us as a project row, glitch_mv printed)
   * - R8
     - The offset rows at three corners are 180 samples of about 0.7 ms, and the crossing list had ff cold.
     - moderate
     - Equal staircase steps, 0.6 ms offset samples, CPU time recorded per bench. The crossings are ff at
       85 C and 3.0 V, both passive swaps, sf and fs.
     - CPU time per bench in the Verification document. The crossing runs of the whole circuit are not done
       yet and are on the pending list.
   * - S1
     - The low-pass cannot recharge the sampler in 20 us: the kick leaves 1.5 % FS at tt, and because the
       sampler starts at VCM the error is proportional to the signal, so the best-fit rows hide it.
     - serious
     - The acquisition is specified and benched at 200 us, which 4 kS/s allows. The sampler is reset to
       VDD and VSS on alternate levels, so an error shows as a zigzag that no fit removes. The first
       capacitor of the low-pass is 161 pF, which holds the error to 0.038 % FS at ss on the block bench lowpass_adc
       (``make blocks`` on commit fe436ab).
     - sampler_1u and sampler_10u (project rows, every corner); lowpass_adc block bench
   * - S2
     - If every demodulator switch conducts during the gap, the NMOS cascode sources are tied and their
       mismatch steers current the same way in every gap: 100 uV of un-chopped offset at 100 ns, 2.5 times
       that at 250 ns.
     - serious
     - The latch holds the old phase through a gap of any length. The input chopper's dummies keep the
       charge on the floating gates small.
     - offset_gap_10u (project row, 1 us gap, ff, 10 samples): 0.28 to 0.83 nA in run V4, against
       -0.17 to 0.23 nA for offset_10u at ff. The gap still moves the offset by about 0.5 nA, which is
       open for study.
   * - S3
     - An ADC clocked with the chopper samples every 25 periods at the same point of the ripple, so half
       the ripple reads as offset (7.6 nA in the 10 uA range at ff at the 1 mV ripple limit).
     - moderate
     - The port table asks for a sample period of n + 1/2 chopping periods (3.92 kS/s for 25.5) and the
       mean of consecutive pairs. The benches sample at that rate.
     - pair_1u and pair_10u (project rows: the ripple left in such a pair mean, 30 samples at three
       corners)
   * - P1
     - A step of oa at a clock edge that the offset benches only printed could grow with a later change
       and reach the rail at ss full scale, as in R2, without any row failing.
     - moderate
     - The step on 10 ns means is held to 20 mV, the chopper ripple that the oa range of 0.09 to 2.91 V
       (ss, 3.0 V, R_f = 1.39 MOhm) already carries with 70 dB of loop gain at its ends.
     - oa_step_1u and oa_step_10u (project rows, 30 samples at tt, ss and ff)
   * - P2
     - The latch of S2 holds the old phase through a long gap, and a step at the end of a 1 us gap is not
       seen by the rows without a gap.
     - moderate
     - The same 20 mV limit as P1 applies with a 1 us gap. The gap case runs at ff only, as offset_gap_10u
       does, and the three corners are held by oa_step_10u.
     - oa_step_gap_10u (project row, 10 samples at ff)
   * - P3
     - A short of oa to VCM while both force paths change, as in R7, shows only as a brief excursion of oa
       that the settling row does not judge.
     - moderate
     - The excursion of oa beyond its levels before and after a RANGE edge, on one-period means, is held
       to 20 mV, inside the ripple allowance of the oa range in P1. A short of R7 moves oa by hundreds of mV.
     - rangestep_glitch (project row, +FS/2, zero and -FS/2 at every corner)
   * - T1
     - The return ratio at the OTA gate was negative at DC at tt and ff. The floating NMOS of the output
       stage had 2.1 to 2.6 V across it and sent impact-ionisation current to the substrate, which gave
       gp and gn a negative conductance of -5 to -59 nS, so the OTA alone was bistable.
     - serious
     - A diode-connected device in series with each floating device of the output stage, and the same in
       the replica, brings their Vds under about 1.6 V. The loop bench prints the DC return ratio and
       refuses a negative one, and the class_ab_swing and ota_loop benches print the sign of the gain.
     - stability (every corner, CI); ota_follower in the core configuration
   * - T2
     - Runs stopped with every node NaN when the output saturated or slewed: the repeated piecewise-linear
       clock returned a wrong value at some repeat instants, Newton diverged on long steps, and ngspice
       restarted the cut step from the diverged iterate.
     - serious
     - The clock is built from pulse sources and chopped transients limit the step to 0.1 us. The tail
       went from 16 to 10 uA under 12 uA sinks, so a fully steered pair no longer lifts a folding branch.
     - sine_10u, overload and powerup (project rows, every corner)
   * - T5
     - The offset's three-window extrapolation returned the last mean when the means grew, oscillated or
       decayed too slowly, and a near-linear drift could extrapolate to 1e10.
     - serious
     - It raises when the steps do not shrink by a ratio well under one, or alternate, and bounds its
       correction. Each case has a test.
     - tests/test_measure.py
   * - T6
     - The sine, start-up and bandwidth measurements had no tests, the edge and pair measurements
       accepted a run without edges, and the range-step bench wrote absolute OUT while its measurement
       took OUT less VCM and judged settling against each segment's own end.
     - moderate
     - Tests that catch a factor of 2, a swapped sign, a moved threshold and the worst of two values in
       both orders. The range-step measurement takes OUT less VCM and judges against the extrapolated final
       value, with a one-sided schedule tested.
     - tests/test_measure.py
   * - T7
     - The top level held ideal sources (the loop bench's probes) between the chopper and the OTA, and a
       9.6 pF decoupling capacitor larger than the kit's largest cmim cell.
     - minor
     - The loop and noise benches build their own top level with the probes (benches/probed.spice), and a
       test checks that its instances equal the top level's but for the probes. The capacitor is two 4.8 pF
       cells.
     - tests/test_probed.py
   * - T8
     - Block-bench figures cited in the documents came from decks that hard-coded the typical corner and the
       kit's path, and the crossings were said to have run with them, which those decks could not do.
     - moderate
     - The block benches run through signoff sim from benches/block/blocks.toml at any corner, by make blocks
       and make crossings, and each figure names its run.
     - Runs outside CI in the Verification document
   * - T9
     - The ports table allowed any clock gap of 100 ns or more, though a 1 us gap moved the 10 uA offset to
       0.83 nA at ff, and it gave no VCM tolerance and no electrode range, while users' electrodes reach
       microfarads, against which the loop's input looks inductive.
     - serious
     - The ports table states the largest gap, the VCM tolerance and the electrode range, each shown at its
       ends by a run, and what a microfarad electrode does to settling in each range.
     - offset_gap_10u (project row); the points and electrode runs in the Verification document
   * - T3
     - CI took 378 CPU minutes in run V4 and about 640 on the extracted core, against 200. A chopping period
       takes about 400 time points, three quarters of them at the clock edges, and each point costs 1.75
       times as much on the extracted core.
     - serious
     - The staircase levels run from their own operating points, which halves their cost. A single pulse
       per clock phase and a smooth clock saved little or moved the edges. The budget is not met and is
       an open item with its projection (about 570 CPU minutes).
     - CI cost table in the Verification document; ci_cost on the open items
   * - T4
     - Looser solver tolerances would cut a third of the CPU time, but a tolerance changes every chopped
       figure and can stop runs.
     - moderate
     - The tolerance study moved offsets by at most 3.2 pA, but reltol 3e-4, abstol 1 nA and a 0.2 us step
       stopped two runs at the first PH1 rise (offset_1u at ff, sine_10u at ss), so the design's options
       stay at reltol 1e-4, abstol 100 pA and a 0.1 us step.
     - Solver tolerances in the Verification document
   * - T10
     - Runs still stopped with every node NaN: an offset sample at the first clock edge, the slow power-up
       at an edge with VDD near 0.8 V, and the noise bench's series-cell operating point at ss.
     - serious
     - Plain Newton first for the series cell, and a power-up sequence in which the host holds phase 1
       until VDD has passed 90 %. Capacitors on the bias mirror gate lines only moved the offset stop to
       another sample and were taken out. The NaN comes from a model evaluation that ngspice cannot back
       out of; ideal resistors in place of the kit's rhigh and rppd let two stopped runs through, and the
       source is not isolated further. The offset stop at ff is open.
     - offset_1u, noise_1u and powerup_settle (every corner, CI); Design failures, Benches
   * - T11
     - After a change into the 100 kOhm range at half scale, oa rang 23 mV past its new level, because that
       range's R_f C_f zero (34 kHz) sits at the loop's crossover with the electrode's 1 nF.
     - moderate
     - More Cf in that range meets the row but departs from the single 47 pF that the specification gives
       and grows the WE spike of the change, so it was not taken. Open.
     - rangestep_glitch (project row, open)
   * - T12
     - With a 1 us gap the extracted core's offset reached 1.8 nA (3 sigma) at ff, from unequal switch
       charge left on the OTA's gates for the whole gap and clock tracks beside signal tracks in the OTA.
     - serious
     - A latched input chopper with the OTA's tracks reordered meets the row (-0.32 to 0.36 nA, 10 samples)
       but left the follower bench without an operating point at ss. Open.
     - offset_gap_10u (project row, open)
   * - M1
     - The model's offset had no term for the offset voltage that chopping leaves. It read minus the
       pumped current, -0.073 nA in both ranges at tt, where the 30 samples of offset_10u averaged
       +0.141 nA in run V6: the wrong sign, and half the size.
     - serious
     - A chopped follower deck (benches/model/residual.inc) gives the residual offset voltage, 18.7 to
       24.0 uV over the corners. The offset is that voltage over R_T less the pumped and leaked current,
       and the voltage also drives its own current through a cell's DC path. The model now agrees with the
       mean of the offset rows to within 0.015 nA at tt, 0.03 nA at ss and 0.09 nA at ff (Model, Offset
       and ripple).
     - tests/test_model.py; the offset comparison in the Model document, from make records and run V6
   * - M2
     - The same follower with nothing on WE read 28.7 uV at tt, 40 % above the residual with the cell:
       the input switches' charge meets the electrode's 1 nF double layer in the whole circuit, and the
       output stage's impedance in a bare follower.
     - moderate
     - The residual deck puts the specification's Randles cell on WE (20.7, 18.7 and 24.0 uV at tt, ss and
       ff). The offset rows' two ranges give 17.7, 12.2 and 28.2 uV (Model, Offset and ripple), so a
       difference of up to 0.09 nA stays as the stated agreement.
     - the offset comparison in the Model document
   * - M3
     - The model's chopper ripple, the pre-chop offset times the noise gain through the low-pass, reads
       0.3 uV at OUT at tt, where the offset rows' ripple_mvpp has a median of 0.07 mV (0.24 mV at ff, run
       V6): what reaches OUT is the clock-edge charge through the low-pass and the mismatch offsets, not
       the nominal square wave.
     - moderate
     - The model's ripple is not given as a figure. The datasheet takes the ripple from the rows, and the
       records' pairs cancel an alternating ripple of any size.
     - ripple_1u and ripple_10u (stretch rows, on the open items); pair_1u and pair_10u
   * - M4
     - The OTA's noise at 100 kHz was interpolated with numpy's interp, which returns the end value for a
       frequency outside the spectrum, so a deck that stopped short of 100 kHz would pass a wrong floor.
     - minor
     - The fit refuses a frequency outside the spectrum and frequencies that do not rise.
     - tests/test_model.py
   * - M5
     - The calibration's error in the Datasheet was one draw of the noise (0.27 pA at tt), and the text
       said it was the pair noise over the root of the pairs averaged, which is about 0.48 pA there.
     - moderate
     - The records give the rms error of the stored zero, integrated from the model's density through the
       response of the calibration's sample mean, tested on white noise of two densities against the
       formula and against repeated calibrations. Those first gave 0.31 pA at tt, a quarter low, because
       the noise records held nothing below 1.9 Hz (Design failures, Model); they now reach 0.01 Hz, and
       the figure is 0.41 pA.
     - tests/test_model.py; doc/records/records.csv from make records
   * - M6
     - The host's range rule acted on every pair, including those it drops in the first millisecond after
       a RANGE edge. In the circuit such a pair is not settled (rangestep_settle reads up to 510 us), and
       its error could cross the 0.1 uA hysteresis and send the range back.
     - moderate
     - The host takes no range decision on a dropped pair, in the records and in the Datasheet.
     - tests/test_model.py
   * - M7
     - The calibration with the cell open does not see the current that the residual offset voltage drives
       through a connected cell's DC path (0.021 nA for the specification's cell at tt), and the model's
       offset and drift are without mismatch, while the offset rows reach 0.73 nA with it.
     - minor
     - Stated in the Datasheet: that current flows in the cell, from a potential error of about 21 uV, and
       is read correctly; the calibration removes the mismatch offset as it stands, and the drift of a
       mismatched chopper was not run.
     - the Datasheet's calibration section
   * - M8
     - The bench took VCM, against which the string's sense voltage is fitted, from an environment
       variable with a typed default of 1.5 V, so a corner at another VCM would have put the difference
       into s0 and so into the records' offset.
     - minor
     - The string deck echoes the corner's VCM and the bench takes it from there; the bench fails when it
       is missing. The parameters at tt were the same to the last digit (build/res3_tt against
       build/res2_tt).
     - the model bench at every corner in CI
