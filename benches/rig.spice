* wimsense-tia bench rig: host, sensor and ADC

* HOST SUPPLY
* VDD through 1 ohm. tramp > 0 ramps it from 0 V for the start-up bench.
.subckt rig_supply VDD VSS params: tramp=0
vsource source VSS pwl(0 {tramp > 0 ? 0 : vdd} {max(tramp, 1n)} {vdd})
rsource source VDD 1
.ends rig_supply

* COMMON-MODE REFERENCE
.subckt rig_vcm VCM VSS
vsource source VSS dc {vcm}
rsource source VCM 100
cdecouple VCM VSS 100p
.ends rig_vcm

* ELECTRODE POTENTIAL
.subckt rig_vel VEL VSS
vsource VEL VSS dc {vcm}
.ends rig_vel

* CHOPPING CLOCK
* 100 kHz, 10 ns edges, a gap of 100 ns between the phases, through 200 ohm. PH1 starts high, so the
* operating point has the loop closed. With chop = 0 the clock stands still in the given phase (1 or 2).
* Each phase is a DC level and five pulse sources in series, each a fifth of the swing with 2 ns edges,
* started 2 ns apart. Their sum is a 10 ns ramp with a corner (a breakpoint) every 2 ns, which keeps the
* solver's step short while the switches and the phase latch change state. A repeated piecewise-linear
* source returned wrong values at some repeat instants (Design failures, Benches).
.subckt rig_clock PH1 PH2 VSS params: chop=1 phase=1 gap=100n
.param still1 = {phase == 1 ? vdd : 0}
.param still2 = {phase == 2 ? vdd : 0}
.param step1 = {chop > 0 ? vdd / 5 : 0}
.param step2 = {chop > 0 ? vdd / 5 : 0}
.param base1 = {chop > 0 ? 0 : still1}
.param base2 = {chop > 0 ? 0 : still2}
.param fall1 = {5u - gap - 10n}
.param rise2 = 5u
.param low1 = {5u + gap + 8n}
.param high2 = {5u - gap - 12n}
vph1 level1 VSS dc {base1}
vph1a edge1a level1 pulse({step1} 0 {fall1} 2n 2n {low1} 10u)
vph1b edge1b edge1a pulse({step1} 0 {fall1 + 2n} 2n 2n {low1} 10u)
vph1c edge1c edge1b pulse({step1} 0 {fall1 + 4n} 2n 2n {low1} 10u)
vph1d edge1d edge1c pulse({step1} 0 {fall1 + 6n} 2n 2n {low1} 10u)
vph1e source1 edge1d pulse({step1} 0 {fall1 + 8n} 2n 2n {low1} 10u)
vph2 level2 VSS dc {base2}
vph2a edge2a level2 pulse(0 {step2} {rise2} 2n 2n {high2} 10u)
vph2b edge2b edge2a pulse(0 {step2} {rise2 + 2n} 2n 2n {high2} 10u)
vph2c edge2c edge2b pulse(0 {step2} {rise2 + 4n} 2n 2n {high2} 10u)
vph2d edge2d edge2c pulse(0 {step2} {rise2 + 6n} 2n 2n {high2} 10u)
vph2e source2 edge2d pulse(0 {step2} {rise2 + 8n} 2n 2n {high2} 10u)
rph1 source1 PH1 200
rph2 source2 PH2 200
.ends rig_clock

* RANGE PIN
* rng = 1 selects 1 MOhm. With ttoggle < 1 the pin toggles every tseg from ttoggle on.
.subckt rig_range RANGE VSS params: rng=1 ttoggle=1 tseg=1m
vrange source VSS pulse({rng * vdd} {(1 - rng) * vdd} {ttoggle} 10n 10n {tseg - 10n} {2 * tseg})
rrange source RANGE 1k
.ends rig_range

* STATIC PINS
* PH1, PH2 and RANGE held still for operating-point and small-signal benches. The decks switch them with
* alter on vph1, vph2 and vrange, since a reset would read the models again.
.subckt rig_static PH1 PH2 RANGE VSS params: phase=1 rng=1
vph1 source1 VSS dc {phase == 1 ? vdd : 0}
vph2 source2 VSS dc {phase == 2 ? vdd : 0}
vrange source3 VSS dc {rng * vdd}
rph1 source1 PH1 200
rph2 source2 PH2 200
rrange source3 RANGE 1k
.ends rig_static

* SENSOR
* Randles cell, Rs 1 kOhm in series with Rct 1 MOhm || Cdl 1 nF.
.subckt rig_randles A B
rs A mid 1k
rct mid B 1meg
cdl mid B 1n
.ends rig_randles

* Shunt case (series = 0): the cell hangs on WE and the stimulus is driven from WE to VEL beside it.
* rlink is 1 ohm here, and 1 GOhm in the series case; decks may alter it. With 1 mOhm, a conductance
* far above the rest of the circuit, chopped runs stopped at clock edges with 'timestep too small'.
* Series case (series = 1): the stimulus, with 1 GOhm across it, is driven from WE to NODE and feeds
* WE through the cell, so the feedback factor approaches 1.
.subckt rig_sensor WE NODE VEL params: series=0
rlink WE NODE {series > 0 ? 1g : 1}
xcell NODE VEL rig_randles
.ends rig_sensor

* ADC SAMPLER
* 2 pF behind an hv transmission gate. Acquisitions of tacq start at tstart and repeat every tsamp.
* The gate turns off over 500 ns, so that most of the channel charge goes back to OUT.
* Before each one the capacitor is reset for 10 us to VCM (pre = 0), or to VDD and VSS in turn,
* changing every tpre (pre = 1). The reset is also on from t = 0 to the first acquisition. With the
* capacitor floating between two off gates, the operating point failed at -20 C.
.subckt rig_adc OUT HELD VDD VSS params: tstart=55u tsamp=255u tacq=200u pre=1 tpre=255u
.param treset = 10u
vacq acq VSS pulse(0 {vdd} {tstart} 10n 500n {tacq} {tsamp})
vacqb acqb VSS pulse({vdd} 0 {tstart} 10n 500n {tacq} {tsamp})
vreset reset VSS pulse({vdd} 0 {tstart - 100n} 10n 10n {tsamp - treset - 20n} {tsamp})
vresetb resetb VSS pulse(0 {vdd} {tstart - 100n} 10n 10n {tsamp - treset - 20n} {tsamp})
vlevel level VSS pulse({pre > 0 ? vdd : vcm} {pre > 0 ? 0 : vcm} {tstart - treset - 200n + tpre} 1n 1n {tpre - 2n} {2 * tpre})
xsample_n OUT acq HELD VSS sg13_hv_nmos w=0.5u l=0.45u
xsample_p OUT acqb HELD VDD sg13_hv_pmos w=1u l=0.4u
xreset_n level reset HELD VSS sg13_hv_nmos w=2u l=0.45u
xreset_p level resetb HELD VDD sg13_hv_pmos w=4u l=0.4u
xhold HELD VSS cap_cmim w=36.5u l=36.5u
.ends rig_adc
