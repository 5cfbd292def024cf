# wimsense-tia

wimsense-tia is a chopper-stabilized resistive-feedback transimpedance amplifier for the amperometric sensor
port of a microcontroller, as hard analog IP on IHP SG13G2 (sg13_hv MOS, rhigh, rppd and cap_cmim, 3.0 to
3.6 V, -20 to 85 C). It holds the working electrode (WE) at VCM and gives OUT = VCM + R_T x I_WE, with
I_WE positive when current leaves the WE pin into the cell. The RANGE pin selects R_T = 1 MOhm (+-1 uA) or
100 kOhm (+-10 uA). These are typical values, and the datasheet gives their spread over the corners.

```
          PH1 PH2                                               RANGE
             |                                                    |
 WE --+--[chopper]--ca/cb----[ota]--gp/gn--[class_ab]-- oa --[feedback]-- sense --[lowpass]-- OUT --> ADC
      |   NMOS switches,     PMOS pair,    Monticelli          force and sense
 VCM -+   half-size dummies  demodulator   control, Miller     T-gates per range,
      |                      and chopped   capacitors          11 rhigh units,
      |                      load, latched                     Cf 47 pF WE to sense
      +------------------------ selected rhigh string ---------------+
 [bias] beta multiplier with start-up --> ota, class_ab
```

The input chopper is break-before-make on the host's clock. The demodulator (at the folding node) and the
switches that chop the PMOS load follow a latch set by PH1 and reset by PH2, so they hold their phase
through the host's gap and change over make-before-break. The range switch is inside the loop, with the
output sensed at the top of the selected resistor (Kelvin), and a two-section RC filter follows it.

## Ports

| Port | Type | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | ground | 0 V | ground and substrate |
| WE | analog in | VCM | working electrode, summing node |
| VCM | analog in | 1.5 V | reference from the host; WE potential and output zero |
| PH1, PH2 | logic in | 0 / VDD | non-overlapping 100 kHz chopping clock from the host, a gap of 100 ns to 1 us (see below) |
| RANGE | logic in | 0 / VDD | high selects +-1 uA (1 MOhm), low selects +-10 uA (100 kOhm) |
| OUT | analog out | VCM +- 1.4 V | filtered output for the host's ADC (see below) |

The host's ADC should sample OUT with at least 200 us of acquisition on a 2 pF sampling capacitor, at a
sample period of n + 1/2 chopping periods (25.5 periods gives 3.92 kS/s), and average consecutive pairs of
samples. The chopping ripple then cancels in each pair.

## Operating conditions

| Condition | Range | Shown by |
|---|---|---|
| VDD | 3.0 to 3.6 V | every row, at its corners |
| Temperature | -20 to 85 C | every row, at its corners |
| VCM | 1.45 to 1.55 V | +-FS held in both ranges at ss and 3.0 V, at both ends (run P1) |
| Clock gap between PH1 and PH2 | 100 ns to 1 us | offset_gap_10u, the 10 uA offset with a 1 us gap at ff (CI; open, 1.8 nA against 1 nA) |
| Clock at power-up | PH1 high and PH2 low until VDD has passed 90 %, then chopping | powerup, both ramps at every corner (CI) |
| ADC | 2 pF, 200 us acquisition, n + 1/2 chopping periods, pairs averaged | sampler and pair rows (CI) |
| Electrode | Rs at least 1 kOhm, Cdl up to 10 uF | loop margin and settling at ss at both ends of Cdl (run E1) |

A longer clock gap moves the offset (finding S2 of the Design review), so the gap is limited to 1 us. That
row runs in the 10 uA range only, where an offset voltage at WE gives ten times the current that it gives
in the 1 uA range. On the extracted core it misses at ff with mismatch (1.8 nA, 3 sigma, against 1 nA),
because the input chopper leaves unequal switch charge on the OTA's gates for the whole gap; it is on the
open items (Design failures).

At ss and 3.0 V the output stage reaches +-FS in both ranges for VCM from 1.40 to 1.55 V, with the end
error under 0.001 % FS. At 1.60 V the 10 uA range misses the negative end by 0.33 % FS, at 1.35 V
both ranges miss the positive end by about 3 %, and at 1.30 V there is no operating point (run P1). The stated tolerance of +-50 mV keeps both ends inside this.

The loop sees the electrode through Rs. With Rs of 1 kOhm the phase margin stays between 69.9 and 108 deg for
Cdl from 100 pF to 10 uF at ss, and at least 70.4 deg at tt and ff with 100 pF and 10 nF (run E1). A low-resistance electrode is not allowed: with Rs of
100 Ohm the margin falls to 30.8 deg with 10 nF and 21.7 deg with 1 uF (run E1). Such an electrode
needs a 1 kOhm resistor in series with WE. Because the loop's input looks inductive (R_f over the
loop's unity-gain frequency), part of a current step goes into the double-layer capacitance and returns
only slowly, so settling grows with Cdl. Settling of OUT to 0.1 % FS after a full-scale step, at ss with Rs of 1 kOhm:

| Cdl | 1 uA range | 10 uA range |
|---|---|---|
| 100 pF | 0.57 ms | 0.30 ms |
| 10 nF | 0.48 ms | 0.29 ms |
| 1 uF | 4.8 ms | 3.1 ms |
| 10 uF | 17 ms or more | 4.6 ms |

Runs P1 and E1 are listed in the Verification document under Runs outside CI.

The top level is `.subckt tia VDD VSS WE VCM PH1 PH2 RANGE OUT` in ip/tia.spice.

## Results

<!-- generated by tools/verification.py: begin -->

Figures from run V7 (`signoff run`), worst over its corners: chopper and OTA extracted from their layout, the other blocks from their schematic netlists.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 21-step chopped sweep, +-1 uA: worst error against VCM + I x 1 MOhm | at most 0.5 | 0.026 | % FS | tt | 0.026 | 0.026 | met on the schematic |
| 21-step chopped sweep, +-10 uA: worst error against VCM + I x 100 kOhm | at most 0.5 | 0.028 | % FS | tt | 0.028 | 0.028 | met on the schematic |
| 1 kHz full-scale sine, +-1 uA, chopped: amplitude against the run's own DC transimpedance | at least -3, at most 1 | -0.17749 | dB | ff | -1.0735 | -0.17749 | met on the schematic |
| 1 kHz full-scale sine, +-10 uA, chopped: amplitude against the run's own DC transimpedance | at least -3, at most 1 | -0.066819 | dB | ff | -0.34813 | -0.066819 | met on the schematic |
| Deviation from the best-fit line, +-1 uA, 21 chopped steps | at most 0.1 | 0.027834 | % FS | ss | 0.013426 | 0.027834 | met on the schematic |
| Deviation from the best-fit line, +-10 uA, 21 chopped steps | at most 0.1 | 0.026783 | % FS | ss | 0.012176 | 0.026783 | met on the schematic |
| Input-referred current noise, 0.01 Hz to 1 kHz, +-1 uA range, worse Randles case (estimate from .noise, OTA floor taken at 100 kHz) | at most 25 | 9.2129 | pA rms | ff | 6.6216 | 9.2129 | met on the schematic |
| Input-referred offset current, +-1 uA range, mean +- 3 sigma, before calibration | at least -1, at most 1 |  | nA |  |  |  | not measured |
| Input-referred offset current, +-10 uA range, mean +- 3 sigma, before calibration | at least -1, at most 1 | 0.72518 | nA | ff, 3sigma of 30 samples | -0.12017 | 0.72518 | met on the schematic |
| -3 dB bandwidth at OUT, +-1 uA range, Randles cell | at least 1 | 1.8179 | kHz | ss | 1.8179 | 4.8549 | met on the schematic |
| -3 dB bandwidth at OUT, +-10 uA range, Randles cell | at least 1 | 3.6332 | kHz | ss | 3.6332 | 9.5588 | met on the schematic |
| Ratio of the two transimpedances against 10, every sample | at least -0.5, at most 0.5 | -0.21245 | % | tt sample 3 | -0.21245 | 0.11748 | met on the schematic |
| Supply current at zero input, chopper running | at most 150 | 41.912 | uA | tt | 41.912 | 41.912 | met on the schematic |
| TIA loop phase margin, worst of both ranges, both chopper phases, shunt and series Randles cell | at least 50 | 71.18 | deg | ff | 71.18 | 72.215 | met on the schematic |
| Bias settled to 2% after VDD reaches 90%, 10 us and 1 ms ramps | at most 100 | 11.308 | us | ss temp=-20 | 1.25 | 11.308 | met on the schematic |
| Settled bias current against its typical design value, after power-up | at least 0.5, at most 2 | 0.71054 |  | ss temp=-20 | 0.71054 | 1.2013 | met on the schematic |
| Model transimpedance against the transistors, +-1 uA range | at least -0.5, at most 0.5 | -0.000492 | % | tt | -0.000492 | -0.000283 | met on the schematic |
| Model transimpedance against the transistors, +-10 uA range | at least -0.5, at most 0.5 | -0.000525 | % | tt | -0.000525 | 0.00039 | met on the schematic |
| Dynamic range, +-1 uA range, 0.01 Hz to 1 kHz, from the model | at least 95 | 97.864 | dB | ff | 97.864 | 100.85 | met on the schematic (stretch) |
| Chopper ripple at OUT, peak to peak, +-1 uA range | at most 1 |  | mV |  |  |  | not measured (stretch) |
| Chopper ripple at OUT, peak to peak, +-10 uA range | at most 1 | 1.2652 | mV | ff sample 15 | 0.011596 | 1.2652 | missed on the schematic (stretch) |
| Settling of OUT to 0.1% of the new range's full scale after a RANGE edge, at +FS/2, zero and -FS/2 | at most 1000 | 509.52 | us | ss | 193.52 | 509.52 | met on the schematic |
| Excursion of oa beyond its levels before and after a RANGE edge, one-period means, at +FS/2, zero and -FS/2 | at most 20 | 23.11 | mV | tt | 15.934 | 23.11 | missed on the schematic |
| Held-sample error of the host ADC, 2 pF reset to VDD and VSS on alternate levels, 200 us acquisition, +-1 uA | at most 0.05 | 0.022036 | % FS | ss | 0.0039079 | 0.022036 | met on the schematic |
| Held-sample error of the host ADC, 2 pF reset to VDD and VSS on alternate levels, 200 us acquisition, +-10 uA | at most 0.05 | 0.020811 | % FS | ss | 0.0025827 | 0.020811 | met on the schematic |
| Chopper ripple left in the mean of two ADC samples half a chopping period apart, input-referred, +-1 uA | at most 0.1 |  | nA |  |  |  | not measured |
| Chopper ripple left in the mean of two ADC samples half a chopping period apart, input-referred, +-10 uA | at most 0.1 | 0.03767 | nA | ff sample 12 | 0.00072442 | 0.03767 | met on the schematic |
| Step of oa at a clock edge, on 10 ns means, zero input, +-1 uA | at most 20 |  | mV |  |  |  | not measured |
| Step of oa at a clock edge, on 10 ns means, zero input, +-10 uA | at most 20 | 4.8602 | mV | ff sample 13 | 0.85713 | 4.8602 | met on the schematic |
| Step of oa at a clock edge, on 10 ns means, with a 1 us gap between the host's clock phases, +-10 uA | at most 20 | 4.0947 | mV | ff sample 3 | 1.4614 | 4.0947 | met on the schematic |
| Input-referred offset, +-10 uA range, with a 1 us gap between the host's clock phases | at least -1, at most 1 | 1.8158 | nA | ff, 3sigma of 10 samples | 1.0059 | 1.8158 | missed on the schematic |
| Held samples back within 0.1% FS of the settled zero-input value after +2 FS and -2 FS in each range | at most 1000 | 662 | us | ss | 407 | 662 | met on the schematic |
| Held samples within 0.1% FS of their settled value after VDD reaches 90%, zero input, 10 us and 1 ms ramps | at most 2000 | 1008 | us | ss | 497.99 | 1008 | met on the schematic |

<!-- generated by tools/verification.py: end -->

Rows that are missed or not measured are on the open items in signoff/pending, each with its reason.

## Use

Two commands, from a clone:

    make sim     # the typical conversion in both ranges at tt, in about 3 minutes on 2 cores
    make test    # the measurement tests, then signoff run signoff/tia.toml, whole

The datasheet, for integrating the IP, is doc/datasheet.rst. `make records` plays the model's
chronoamperometry and cyclic-voltammetry records at tt, ss and ff into doc/records. On a fresh clone of
commit c72670f with an empty HOME it took 28 CPU minutes (17 minutes on 2 cores), most of it the drawn
chopper's pumping, and wrote the files committed then unchanged. The files committed now were written by
`make records` on commit 7c0aeef, whose OTA has its own track plan in every row (37 CPU minutes, beside
a CI run).

`make sim` runs each range at five levels (-FS, -FS/2, zero, +FS/2 and +FS) on the schematic netlists,
each level a chopped run of 300 us from its own operating point. For each range it prints the settled
output at every level, then the transimpedance (rt_kohm), the worst error against the nominal line
(err_pct_fs) and the deviation from the best-fit line (dev_pct_fs), both in % of full scale. The 21-level
staircases with the ADC are left to `signoff run`.

Both need the sign-off tool `signoff` (see `signoff help`), ngspice 45 and the IHP SG13G2 kit under
`PDK_ROOT`. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list of open items in signoff/pending, which `make test`
prints first. CI runs `.ci/run`, which installs what it needs and calls `make test`. The whole run took
86 minutes on 8 cores in run V7 (593 CPU minutes), mostly in the 180 offset runs and the long chopped
runs, against a budget of 200 CPU minutes that is not met (Verification, CI cost).

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, and the top level |
| benches/ | ngspice decks, the bench rig (host, sensor and ADC) and the measurement code |
| benches/block/ | the blocks' own benches |
| signoff/ | the configuration, its locked limits and the open items |
| model/ | the behavioural model of the front end and its bench (doc/model.rst) |
| benches/model/ | the model bench's block decks |
| tests/ | tests of the measurement code and the model, and the planted faults |
| tools/ | generators of the results tables and of the datasheet's table and curves |
| doc/ | datasheet, model, layout, design review, verification and design failures |
