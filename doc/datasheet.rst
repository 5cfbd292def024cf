wimsense-tia datasheet
======================

wimsense-tia is a chopper-stabilized transimpedance amplifier for the amperometric sensor port of a
microcontroller, on IHP SG13G2. It holds the working electrode (WE) at VCM and gives
OUT = VCM + R_T x I_WE, where I_WE is positive when current leaves the WE pin into the cell (anodic). The
RANGE pin selects R_T = 1 MOhm for +-1 uA or 100 kOhm for +-10 uA. These are typical values. R_T follows
the rhigh sheet resistance and falls as the temperature rises, from 1.391 MOhm at ss and -20 C to
0.655 MOhm at ff and 85 C (139.1 to 65.5 kOhm in the 10 uA range, from the model bench at the corners in
Model, Agreement). The host supplies the chopping clock, samples OUT with its own ADC and averages pairs
of samples, which cancels the chopping ripple.

::

              PH1 PH2                                               RANGE
                 |                                                    |
     WE --+--[chopper]--ca/cb----[ota]--gp/gn--[class_ab]-- oa --[feedback]-- sense --[lowpass]-- OUT
          |                                                                                     |
     VCM -+                   [bias] beta multiplier with start-up                          host ADC
          +------------------------ selected rhigh string ----------------+

The input chopper switches WE and VCM onto the OTA's gates at 100 kHz, and the OTA demodulates at its
folding node. The feedback resistor is a string of eleven 100 kOhm rhigh units, ten for the 1 MOhm range
and the eleventh for 100 kOhm, with 47 pF across it. OUT is sensed at the top of the selected string
(Kelvin) and filtered by two RC sections.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Level
     - Function
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - WE
     - analog in
     - VCM
     - working electrode, summing node
   * - VCM
     - analog in
     - 1.45 to 1.55 V
     - reference from the host, WE potential and output zero
   * - PH1, PH2
     - logic in
     - 0 / VDD
     - non-overlapping 100 kHz chopping clock, gap 100 ns to 1 us
   * - RANGE
     - logic in
     - 0 / VDD
     - high selects +-1 uA (1 MOhm), low selects +-10 uA (100 kOhm)
   * - OUT
     - analog out
     - VCM +- 1.4 V
     - filtered output for the host's ADC

The subcircuit is ``tia VDD VSS WE VCM PH1 PH2 RANGE OUT`` in ip/tia.spice.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 3.0 to 3.6 V
   * - Temperature
     - -20 to 85 C
   * - VCM
     - 1.45 to 1.55 V
   * - Clock
     - 100 kHz, PH1 and PH2 non-overlapping, gap 100 ns to 1 us, edges of 10 ns through 200 Ohm
   * - Clock at power-up
     - PH1 high and PH2 low until VDD has passed 90 %, then chopping
   * - ADC
     - 2 pF sampling capacitor, at least 200 us acquisition, sample period of n + 1/2 chopping periods
   * - Electrode
     - Rs at least 1 kOhm, Cdl up to 10 uF

The README gives the runs behind each condition. A clock gap longer than 1 us moves the offset. An
electrode with less than 1 kOhm of solution resistance needs a 1 kOhm resistor in series with WE, since
the loop's phase margin falls to about 22 deg with 100 Ohm and 1 uF. With microfarads of double-layer
capacitance part of a current step charges Cdl and returns slowly: settling to 0.1 % FS takes about 5 ms in
the 1 uA range and 3 ms in the 10 uA range with 1 uF (run E1 in the Verification document).

ADC timing and output drive
---------------------------

The host's ADC should acquire OUT for at least 200 us on a 2 pF capacitor, with a sample period of n + 1/2
chopping periods (25.5 periods gives 3.92 kS/s), and average consecutive pairs. The chopping ripple has
opposite signs in the two samples of a pair and cancels in their mean. The last capacitor of the low-pass
holds the charge that the ADC's capacitor takes at each acquisition, and with 2 pF and 200 us the held
sample stays within 0.05 % FS of OUT whether the ADC's capacitor starts from VDD or from VSS (rows
sampler_1u and sampler_10u below). A larger sampling capacitor or a shorter acquisition is not covered.

After a RANGE edge the host should drop the pairs of the next millisecond (row rangestep_settle) and take
no range decision on them, since an unsettled pair could cross the hysteresis and send the range back. A
host that changes range at 0.9 uA going up and 0.8 uA going down keeps a hysteresis of one tenth of the
1 uA range, which is how the cyclic-voltammetry record below is taken.

Electrical characteristics
--------------------------

Every row of the specification and of the project, from the named run at tt, ss and ff and their
mismatch samples, with the chopper and OTA extracted from their layout and the other blocks from their
schematic netlists ("extracted"). Typ is the mean of the tt values. A 3 sigma row gives the mean minus and
plus three sigma as its least and greatest values. The noise and dynamic range come from the model
(doc/model.rst) and are estimates: ngspice has no periodic noise analysis, so the OTA's input noise at the
chopping frequency stands in for what the chopped amplifier leaves.

.. generated by tools/datasheet.py: begin

.. list-table::
   :header-rows: 1

   * - Figure
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - -3 dB bandwidth at OUT, +-10 uA range, Randles cell
     - 3.633
     - 5.598
     - 9.559
     - kHz
     - at least 1
     - extracted, run V7
   * - -3 dB bandwidth at OUT, +-1 uA range, Randles cell
     - 1.818
     - 2.816
     - 4.855
     - kHz
     - at least 1
     - extracted, run V7
   * - Dynamic range, +-1 uA range, 0.01 Hz to 1 kHz, from the model
     - 97.86
     - 99.56
     - 100.8
     - dB
     - at least 95
     - extracted, run V7
   * - 21-step chopped sweep, +-10 uA: worst error against VCM + I x 100 kOhm
     - 0.028
     - 0.028
     - 0.028
     - % FS
     - at most 0.5
     - extracted, run V7
   * - 21-step chopped sweep, +-1 uA: worst error against VCM + I x 1 MOhm
     - 0.026
     - 0.026
     - 0.026
     - % FS
     - at most 0.5
     - extracted, run V7
   * - Deviation from the best-fit line, +-10 uA, 21 chopped steps
     - 0.01218
     - 0.01218
     - 0.02678
     - % FS
     - at most 0.1
     - extracted, run V7
   * - Deviation from the best-fit line, +-1 uA, 21 chopped steps
     - 0.01343
     - 0.01343
     - 0.02783
     - % FS
     - at most 0.1
     - extracted, run V7
   * - Model transimpedance against the transistors, +-10 uA range
     - -0.000525
     - -0.000525
     - 0.00039
     - %
     - at least -0.5, at most 0.5
     - extracted, run V7
   * - Model transimpedance against the transistors, +-1 uA range
     - -0.000492
     - -0.000492
     - -0.000283
     - %
     - at least -0.5, at most 0.5
     - extracted, run V7
   * - Input-referred current noise, 0.01 Hz to 1 kHz, +-1 uA range, worse Randles case (estimate from .noise, OTA floor taken at 100 kHz)
     - 6.622
     - 7.608
     - 9.213
     - pA rms
     - at most 25
     - extracted, run V7
   * - Step of oa at a clock edge, on 10 ns means, zero input, +-10 uA
     - 0.8571
     - 2.83
     - 4.86
     - mV
     - at most 20
     - extracted, run V7
   * - Step of oa at a clock edge, on 10 ns means, with a 1 us gap between the host's clock phases, +-10 uA
     - 1.461
     - 
     - 4.095
     - mV
     - at most 20
     - extracted, run V7
   * - Input-referred offset current, +-10 uA range, mean +- 3 sigma, before calibration
     - -0.1202
     - 
     - 0.7252
     - nA
     - at least -1, at most 1
     - extracted, run V7
   * - Input-referred offset, +-10 uA range, with a 1 us gap between the host's clock phases
     - 1.006
     - 
     - 1.816
     - nA
     - at least -1, at most 1
     - extracted, run V7
   * - Held samples back within 0.1% FS of the settled zero-input value after +2 FS and -2 FS in each range
     - 407
     - 407
     - 662
     - us
     - at most 1000
     - extracted, run V7
   * - Chopper ripple left in the mean of two ADC samples half a chopping period apart, input-referred, +-10 uA
     - 0.0007244
     - 0.004884
     - 0.03767
     - nA
     - at most 0.1
     - extracted, run V7
   * - Held samples within 0.1% FS of their settled value after VDD reaches 90%, zero input, 10 us and 1 ms ramps
     - 498
     - 753
     - 1008
     - us
     - at most 2000
     - extracted, run V7
   * - Excursion of oa beyond its levels before and after a RANGE edge, one-period means, at +FS/2, zero and -FS/2
     - 15.93
     - 23.11
     - 23.11
     - mV
     - at most 20
     - extracted, run V7
   * - Settling of OUT to 0.1% of the new range's full scale after a RANGE edge, at +FS/2, zero and -FS/2
     - 193.5
     - 330.2
     - 509.5
     - us
     - at most 1000
     - extracted, run V7
   * - Ratio of the two transimpedances against 10, every sample
     - -0.2124
     - -0.03223
     - 0.1175
     - %
     - at least -0.5, at most 0.5
     - extracted, run V7
   * - Chopper ripple at OUT, peak to peak, +-10 uA range
     - 0.0116
     - 0.1046
     - 1.265
     - mV
     - at most 1
     - extracted, run V7
   * - Held-sample error of the host ADC, 2 pF reset to VDD and VSS on alternate levels, 200 us acquisition, +-10 uA
     - 0.002583
     - 0.002583
     - 0.02081
     - % FS
     - at most 0.05
     - extracted, run V7
   * - Held-sample error of the host ADC, 2 pF reset to VDD and VSS on alternate levels, 200 us acquisition, +-1 uA
     - 0.003908
     - 0.003908
     - 0.02204
     - % FS
     - at most 0.05
     - extracted, run V7
   * - 1 kHz full-scale sine, +-10 uA, chopped: amplitude against the run's own DC transimpedance
     - -0.3481
     - -0.1654
     - -0.06682
     - dB
     - at least -3, at most 1
     - extracted, run V7
   * - 1 kHz full-scale sine, +-1 uA, chopped: amplitude against the run's own DC transimpedance
     - -1.073
     - -0.4922
     - -0.1775
     - dB
     - at least -3, at most 1
     - extracted, run V7
   * - TIA loop phase margin, worst of both ranges, both chopper phases, shunt and series Randles cell
     - 71.18
     - 72.22
     - 72.22
     - deg
     - at least 50
     - extracted, run V7
   * - Settled bias current against its typical design value, after power-up
     - 0.7105
     - 0.9281
     - 1.201
     - 
     - at least 0.5, at most 2
     - extracted, run V7
   * - Bias settled to 2% after VDD reaches 90%, 10 us and 1 ms ramps
     - 1.25
     - 1.507
     - 11.31
     - us
     - at most 100
     - extracted, run V7
   * - Supply current at zero input, chopper running
     - 41.91
     - 41.91
     - 41.91
     - uA
     - at most 150
     - extracted, run V7
   * - input noise 1u, 0.01 Hz to 1 kHz
     - 6.41
     - 7.44
     - 9.04
     - pA rms
     - none
     - model, estimate
   * - input noise 10u, 0.01 Hz to 1 kHz
     - 25
     - 32.1
     - 43.8
     - pA rms
     - none
     - model, estimate
   * - dynamic range 1u, 0.01 Hz to 1 kHz
     - 97.86
     - 99.56
     - 100.8
     - dB
     - at least 95
     - model, estimate

.. generated by tools/datasheet.py: end

Rows that are not met are listed in the README with the open items.

Supply rejection is given as the input-referred current per mV of ripple on VDD, read at 1 kHz from
OUT over the run's own R_T. It comes from benches/supply_ac.sp (.ac with the chopper still in phase 1) and
benches/supply_chop.sp (10 mV of ripple, chopped, one whole 1 kHz period after 300 us), both run through
benches/block/blocks.toml on the schematic netlists, with the host's ADC on its own clean supply.

.. list-table::
   :header-rows: 1

   * - Ripple
     - 1 uA range (pA/mV)
     - 10 uA range (pA/mV)
     - Source
   * - 1 kHz, chopper still, tt (ss to ff)
     - 2.51 (2.19 to 2.77)
     - 4.84 (4.65 to 5.51)
     - schematic, build/supply_ac
   * - 1 kHz, chopped, tt
     - 2.56
     - 5.00
     - schematic, build/supply_chop
   * - 99 kHz, folded to 1 kHz by the chopper, tt
     - 0.0021
     - 0.0002
     - schematic, build/supply_chop

The chopper does not improve the rejection at 1 kHz, so the ripple does not enter as an offset of the OTA
that chopping would move away. Ripple near the chopping frequency reaches the output at 1 kHz about a
thousand times weaker than ripple at 1 kHz itself.

Typical curves
--------------

Made by ``python3 tools/datasheet.py RUN MODEL --name NAME`` from a ``signoff run`` folder and the model
bench's folder at tt, ss and ff. Each title names its source.

.. image:: datasheet/transfer.png
.. image:: datasheet/frequency.png
.. image:: datasheet/noise.png
.. image:: datasheet/ripple.png
.. image:: datasheet/range.png
.. image:: datasheet/powerup.png

Records
-------

``make records`` runs the model bench and the drawn chopper's pumping at tt, ss and ff and plays two
records through the model as the host would take them, with the model's noise (1/f included, from the
fixed seed in tests/cases/records.toml), offset and ripple (the model's ripple is far below the
circuit's, Model, Offset and ripple, and the pairs cancel either). The host converts each pair with the corner's
own R_T, so the records show what the zero-input calibration leaves, not the gain error.

- Chronoamperometry: a potential step whose Cottrell current falls from 0.95 uA at the first sample over
  60 s, in the 1 uA range, before and after the calibration below.
- Cyclic voltammetry: a reversible one-electron couple at 50 mV/s over +-300 mV with a 4 uA
  Randles-Sevcik peak, solved by finite differences, through both ranges with the host's range changes.

doc/records/records.csv holds each record's summary, and doc/records/records_tt.png (and _ss, _ff) its
plots. From the model bench at tt, ss and ff (build/records) and chopper_pump of signoff/core.toml at the
same corners (build/records_pump, 0.073, 0.039 and 0.108 nA), both run by ``make records`` on commit
7c0aeef:

.. list-table::
   :header-rows: 1

   * - Record
     - tt
     - ss
     - ff
   * - Chronoamperometry, error of the pair means in the last 10 s before calibration (nA)
     - -0.0656
     - -0.0352
     - -0.1075
   * - The same after calibration (nA)
     - -0.0002
     - -0.0002
     - -0.0002
   * - Noise of the pair means in the last 10 s (pA rms)
     - 7.7
     - 6.7
     - 9.3
   * - Cyclic voltammetry, anodic peak error (%)
     - 0.0011
     - 0.0009
     - 0.0014
   * - Cathodic peak error (%)
     - 0.0014
     - 0.0011
     - 0.0020
   * - RANGE edges in the sweep
     - 4
     - 4
     - 4
   * - Calibration error, 1 uA range, rms (pA)
     - 0.41
     - 0.34
     - 0.51
   * - Calibration error, 10 uA range, rms (pA)
     - 0.98
     - 0.76
     - 1.34

The finite-difference couple peaks at 3.962 uA against the Randles-Sevcik 4 uA, since its grid is coarse,
and the records' errors are taken against the current that the cell gives, not against 4 uA.

.. image:: records/records_tt.png

Zero-input calibration
----------------------

The host calibrates each range once after power-up and again whenever the temperature has moved.

1. Zero the cell current. The host opens the counter electrode's switch (or leaves the cell unconnected),
   so that no faradaic current flows, and waits five time constants of the double layer (Rct x Cdl, 5 ms
   for the specification's cell, seconds for electrodes of microfarads).
2. Average pairs. With the clock running and RANGE set, the host averages 256 pairs in the 1 uA range
   (131 ms) and 1024 pairs in the 10 uA range (522 ms), dropping the pairs of the first millisecond after a
   RANGE edge.
3. Store and subtract. The host stores the mean code of each range and subtracts it from every later pair
   in that range before scaling by R_T.

The zero calibration removes the offset only. A host that needs the absolute current scales each range
by an R_T that it has measured with a known current, since R_T can be 34 % below or 39 % above its
typical value.

What remains of the offset comes from the model at tt, ss and ff (``make records``, table above). The
calibration's own error is its noise, given as an rms: the model's input noise density from 0.01 Hz to half
the sample rate, through the response of the mean of the calibration's samples. It is 0.34 to 0.51 pA in
the 1 uA range and 0.76 to 1.34 pA in the 10 uA range. That is less than the pair noise over the root of
the pairs averaged (0.48 pA at tt in the 1 uA range), because the density rises towards half the sample
rate, where the OTA's floor meets the cell's and the feedback's admittance, and the long mean passes only
the flat part below a few hertz. The offset
that it removes is the residual offset voltage that chopping leaves (5.3 to 10.3 uV over the corners)
over R_T, less the current that the chopper pumps and the switches leak into WE: -0.035 to -0.100 nA in
the 1 uA range and -0.003 to 0.041 nA in the 10 uA range over the corners without mismatch (Model, Offset
and ripple, which holds these figures against the offset rows). With mismatch the transistors give up to
0.73 nA in the 10 uA range (mean plus 3 sigma, runs V5, V6 and V7). The offset moves by at most 0.28 pA/K in
the 1 uA range and 0.51 pA/K in the 10 uA range at tt between -20 and 85 C (doc/records/drift.csv, from
chopper_pump at -20 and 85 C in build/records_drift and the model bench at the same temperatures in
build/records_drift_model), so a change of 10 K after calibration leaves about 5 pA. That drift is without
mismatch, and the offset of a mismatched chopper may drift more.

With the cell connected, WE sits the residual offset voltage from VCM, about 7 uV at tt, which drives
that voltage over the cell's DC resistance through the cell (0.007 nA for the specification's Randles
cell). That current flows in the cell and is read correctly; the calibration, taken with the cell open,
does not remove it, and an electrochemical measurement sees it as a potential error of about 7 uV.
