Model
=====

The model in model/frontend.py describes the front end by its equations, with every parameter fitted from
block simulations at the corner in hand. It serves the records that are too long for transistors and the
dynamic range, and it is held to the whole circuit on one figure, the transimpedance of each range.

Equations
---------

Transimpedance. The string of the selected range gives V(sense) - V(WE) = s0 + s1 I + s2 I^2 + s3 I^3, so
its voltage and temperature coefficients and its self-heating are those of the kit's rhigh model at the
corner. The loop holds WE at VCM less the error (V_string + R_force I) / A0, where A0 is the DC gain of the
OTA with its output stage and R_force the force switch. R_T is taken between +FS/2 and -FS/2, so s2 cancels
and s3 stays. The string's temperature coefficient scales s1.

Offset. The OTA's offset voltage as chopping leaves it, V_res, holds WE that far from VCM and appears at
OUT, so it reads as V_res / R_T. Current that the chopper pumps and the switches leak into WE reaches the
cell without passing the string, so it reads with the opposite sign. With no current in the cell, as in
the zero-input calibration, the input-referred offset is V_res / R_T - (I_pump + I_leak). With a cell on
WE, V_res also drives V_res / (Rs + Rct) through the cell's DC path, which the offset rows see.

Ripple. The pre-chop offset of the OTA and output stage appears at oa as a square wave of twice its value
times the noise gain at 100 kHz, |1 + Z_f Y_cell|, with Z_f the string in parallel with C_f. The low-pass's
gain at 100 kHz takes it to OUT.
This term is far below what the circuit shows at OUT (see Offset and ripple below), so the model's ripple
is not given as a figure.

Noise, referred to the input, as a density in A^2/Hz:

- the string's current noise at WE, white plus 1/f,
- the low-pass resistors' noise at OUT over R_T^2, white plus 1/f,
- the OTA's input noise at the chopping frequency times |Y_cell + 1/Z_f|^2, white, because chopping moves
  the OTA's own 1/f noise to 100 kHz,
- the cell's thermal noise, 4kT Re(Y_cell), with the specification's Randles cell (Rs 1 kOhm, Rct 1 MOhm,
  Cdl 1 nF).

The dynamic range is the rms of a full-scale sine over the noise integrated from 0.01 Hz to 1 kHz in the
1 uA range. Like the noise bench, it is an estimate: ngspice has no periodic noise analysis, and the OTA's
noise at the chopping frequency stands in for what the chopped amplifier leaves.

Parameters
----------

The model bench (``model`` in signoff/tia.toml, model/bench.py) runs these decks at the corner through the
corner's header and netlist, with the chopper and OTA extracted as in every other row. Each is a body in
benches/model/ that the bench puts behind the header.

.. list-table::
   :header-rows: 1

   * - Deck
     - Analysis
     - Parameters
   * - string
     - DC sweep of oa to 1.1 FS either side with WE held at VCM, each range, and one point 10 K warmer
     - s0 to s3, R_force, switch leakage into WE, temperature coefficient
   * - feedback_noise
     - .noise of the current at WE from 0.01 Hz to 1 kHz, and .ac admittance from oa at 10 to 100 kHz
     - string noise (white, 1/f), C_f
   * - amplifier
     - bias, OTA and output stage as a follower through a DC servo, static phase 1: .op, .ac at 0.1 mHz,
       .noise
     - pre-chop offset, A0, noise at 100 kHz
   * - residual
     - bias, OTA, output stage and the running chopper as a follower of VCM with the specification's
       Randles cell on WE, 100 us of transient, the mean of oa less VCM over the last five periods
     - V_res
   * - lowpass
     - .ac and .noise of the low-pass with the sampler's 2 pF
     - gain at 100 kHz, resistor noise (white, 1/f)
   * - transimpedance
     - whole circuit, static operating points at +-FS/2 in each range and each clock phase
     - none: R_T of the transistors, the mean of the two phases

The fits refuse a sweep that does not cross zero, a cubic that misses a point by more than 100 ppm, a noise
spectrum that white plus 1/f does not follow to 20 %, and a non-capacitive admittance. The bench exits
non-zero on any ngspice error, stopped analysis or missing figure, and writes the fitted parameters to
parameters.json in its run folder.

The chopper's pumping is not simulated in the model bench. Its row on the drawn chopper (chopper_pump in
signoff/core.toml) takes five minutes a corner, with tolerances far tighter than the chopped benches', and
the records run it. The residual deck reads only a voltage: at the chopped benches' abstol of 100 pA its
source currents are not figures (Design failures, Model).

Agreement
---------

``signoff sim signoff/tia.toml model --corner tt`` (build/model_tt) and ``--corner ss,ff``
(build/model_corners) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - R_T 1 uA model (MOhm)
     - rt_err_1u_pct
     - R_T 10 uA model (kOhm)
     - rt_err_10u_pct
     - Noise 1 uA (pA rms)
     - dr_db
   * - tt
     - 1.0001
     - -0.000492
     - 100.01
     - -0.000525
     - 7.44
     - 99.56
   * - ss
     - 1.3909
     - -0.000283
     - 139.09
     - 0.00039
     - 6.41
     - 100.85
   * - ff
     - 0.65534
     - -0.000376
     - 65.534
     - 0.000212
     - 9.04
     - 97.86

The model and the transistors agree to 5 ppm, far inside the 0.5 % of the rows, because both rest on the same
string and the loop gain is 7.9e6 at tt. The planted fault that feeds the low-pass from oa puts the force
switch (1.17 kOhm at tt) into the whole circuit's R_T, and read -0.121 % in the 1 uA range and -1.204 % in
the 10 uA range at tt (the same bench at tt on a copy of the project with the fault's patch applied), so
model_10u catches it. Each model run
takes about 50 CPU seconds (2.4 CPU minutes for its three corners in run V7), 17 of them in the residual
deck (run V7 at tt, from the deck's file times).

Offset and ripple
~~~~~~~~~~~~~~~~~

The model's offset with the specification's cell on WE (offset_1u_na and offset_10u_na in
doc/records/records.csv, from ``make records`` on commit e1d91b0: the model bench at each corner in
build/records and chopper_pump in build/records_pump) is held against the offset rows of run V6 (run V7 gave the same offset_10u figures to the last
digit): the mean
of the 30 mismatch samples (29 at ff in the 1 uA range, where sample 3 stops) with its standard error,
read from each sample's post.log. The offset rows' two ranges also give the residual voltage and the
pumped current that the whole circuit shows, if both ranges share them: their difference is
V_res (1/R_10u - 1/R_1u).

.. list-table::
   :header-rows: 1

   * - Corner
     - V_res, deck (uV)
     - V_res, rows (uV)
     - I_pump, chopper_pump (nA)
     - I_pump, rows (nA)
     - 1 uA model (nA)
     - 1 uA rows (nA)
     - 10 uA model (nA)
     - 10 uA rows (nA)
   * - tt
     - 20.7
     - 17.7
     - 0.073
     - 0.053
     - -0.032
     - -0.018 +- 0.005
     - 0.154
     - 0.141 +- 0.016
   * - ss
     - 18.7
     - 12.2
     - 0.039
     - -0.001
     - -0.007
     - 0.022 +- 0.016
     - 0.114
     - 0.101 +- 0.013
   * - ff
     - 24.0
     - 28.2
     - 0.109
     - 0.097
     - -0.056
     - -0.026 +- 0.005
     - 0.273
     - 0.362 +- 0.022

The model is within 0.015 nA of the rows at tt, 0.03 nA at ss and 0.09 nA at ff, against a limit of 1 nA.
The open-loop chopper_pump reads 0.01 to 0.04 nA more pumping than the closed loop shows. Before the
residual deck, the model read minus the pumping alone, -0.073 nA in both ranges at tt (Design failures,
Model).

The model's ripple term, the nominal pre-chop offset (0.84 mV at tt) as a square wave through the noise
gain and the low-pass, gives 0.3 uV at OUT at tt and 2.6 uV at ff (build/res2_tt and build/res2_ff). The
offset rows' ripple_mvpp in run V6 has medians of 0.069 mV (1 uA) and 0.073 mV (10 uA) at tt and 0.21 and
0.24 mV at ff: what reaches OUT is the clock-edge charge through the low-pass and the mismatch offsets. The
model's ripple is therefore not given as a figure, and the records' pairs cancel an alternating ripple of
any size.

