.subckt ota VDD VSS ga gb PH1 PH2 gp gn ibp ibn abp abn

* BIAS INPUTS
xbias_p ibp ibp VDD VDD sg13_hv_pmos w=20u l=4u ng=2 ; 0.2 uA/sq, unit of the tail
xbias_n ibn ibn VSS VSS sg13_hv_nmos w=14u l=14u ng=1 ; unit of the sinks

* CASCODE GATE BIAS
xmirror_cn casn ibp VDD VDD sg13_hv_pmos w=20u l=4u ng=2 ; 1 uA
xdiode_cn casn casn VSS VSS sg13_hv_nmos w=1u l=4.5u ng=1 ; folding nodes near 0.25 V, 80 mV above the sink Vdsat
xmirror_cp casp ibn VSS VSS sg13_hv_nmos w=14u l=14u ng=1 ; 1 uA
xdiode_cp casp casp VDD VDD sg13_hv_pmos w=3u l=4u ng=1 ; about 0.2 V across the load

* INPUT PAIR
* Each device sits in its own well, tied to the common source
xtail tail ibp VDD VDD sg13_hv_pmos w=200u l=4u ng=20 ; 10 uA
xpair_a fold_a ga tail tail sg13_hv_pmos w=500u l=2u ng=10 ; weak inversion, 1000 um2 for 0.14 mV sigma
xpair_b fold_b gb tail tail sg13_hv_pmos w=500u l=2u ng=10

* FOLDING SINKS
* Each sink is 20 % above the whole tail, so a fully steered pair never pulls a folding node up
xsink_a fold_a ibn VSS VSS sg13_hv_nmos w=168u l=14u ng=12 ; 12 uA, long and strong inversion to keep gm low
xsink_b fold_b ibn VSS VSS sg13_hv_nmos w=168u l=14u ng=12

* DEMODULATOR
xdemod_1a fold_a ctl1 src_a VSS sg13_hv_nmos w=1u l=0.45u ; small, the cascode absorbs the drop
xdemod_1b fold_b ctl1 src_b VSS sg13_hv_nmos w=1u l=0.45u
xdemod_2a fold_a ctl2 src_b VSS sg13_hv_nmos w=1u l=0.45u
xdemod_2b fold_b ctl2 src_a VSS sg13_hv_nmos w=1u l=0.45u

* NMOS CASCODES
xcasn_a bottom casn src_a VSS sg13_hv_nmos w=140u l=1u ng=8 ; weak inversion, Vdsat near 0.1 V
xcasn_b gn casn src_b VSS sg13_hv_nmos w=140u l=1u ng=8

* CLASS-AB REPLICA
* Copy of the floating control and its drop diodes in the diode branch, so both NMOS cascodes see the
* same drain voltage
xrep_p rep_p abp load_gate VDD sg13_hv_pmos w=35u l=1u ng=1
xrep_drop_p bottom bottom rep_p VDD sg13_hv_pmos w=35u l=1u ng=1
xrep_n rep_n abn bottom VSS sg13_hv_nmos w=35u l=1u ng=1
xrep_drop_n load_gate load_gate rep_n VSS sg13_hv_nmos w=35u l=1u ng=1

* PMOS CASCODES
xcasp_a load_gate casp top_a VDD sg13_hv_pmos w=140u l=1u ng=8 ; weak inversion, Vdsat near 0.1 V
xcasp_b gp casp top_b VDD sg13_hv_pmos w=140u l=1u ng=8

* LOAD SWITCHES
xswap_1a load_1 ctl1b top_a VDD sg13_hv_pmos w=2u l=0.4u ; small, the cascode absorbs the drop
xswap_1b load_2 ctl1b top_b VDD sg13_hv_pmos w=2u l=0.4u
xswap_2a load_1 ctl2b top_b VDD sg13_hv_pmos w=2u l=0.4u
xswap_2b load_2 ctl2b top_a VDD sg13_hv_pmos w=2u l=0.4u

* PMOS LOAD
* Short channel keeps the mirror pole above 10 MHz. The load is chopped, so its mismatch only adds ripple.
xload_1 load_1 load_gate VDD VDD sg13_hv_pmos w=92u l=2u ng=4 ; 7 uA at 0.15 uA/sq
xload_2 load_2 load_gate VDD VDD sg13_hv_pmos w=92u l=2u ng=4

* PHASE LATCH
* Set by PH1 and reset by PH2, so the switches hold their phase through the clock gap.
* Each NAND sees the other output only through a slow buffer, so a new phase turns on
* about 4 ns before the old one turns off.
xinv1_n ph1b PH1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xinv1_p ph1b PH1 VDD VDD sg13_hv_pmos w=2u l=0.4u
xinv2_n ph2b PH2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xinv2_p ph2b PH2 VDD VDD sg13_hv_pmos w=2u l=0.4u
xnand1_na ctl1 ph1b nand1 VSS sg13_hv_nmos w=2u l=0.45u
xnand1_nb nand1 delay2 VSS VSS sg13_hv_nmos w=2u l=0.45u
xnand1_pa ctl1 ph1b VDD VDD sg13_hv_pmos w=2u l=0.4u
xnand1_pb ctl1 delay2 VDD VDD sg13_hv_pmos w=2u l=0.4u
xnand2_na ctl2 ph2b nand2 VSS sg13_hv_nmos w=2u l=0.45u
xnand2_nb nand2 delay1 VSS VSS sg13_hv_nmos w=2u l=0.45u
xnand2_pa ctl2 ph2b VDD VDD sg13_hv_pmos w=2u l=0.4u
xnand2_pb ctl2 delay1 VDD VDD sg13_hv_pmos w=2u l=0.4u

* OVERLAP DELAY
xdelay1a_n delay1b ctl1 VSS VSS sg13_hv_nmos w=0.5u l=4u ; long channel sets the overlap
xdelay1a_p delay1b ctl1 VDD VDD sg13_hv_pmos w=1u l=4u
xdelay1b_n delay1 delay1b VSS VSS sg13_hv_nmos w=0.5u l=4u
xdelay1b_p delay1 delay1b VDD VDD sg13_hv_pmos w=1u l=4u
xdelay2a_n delay2b ctl2 VSS VSS sg13_hv_nmos w=0.5u l=4u
xdelay2a_p delay2b ctl2 VDD VDD sg13_hv_pmos w=1u l=4u
xdelay2b_n delay2 delay2b VSS VSS sg13_hv_nmos w=0.5u l=4u
xdelay2b_p delay2 delay2b VDD VDD sg13_hv_pmos w=1u l=4u

* LOAD SWITCH DRIVERS
* Inverting both controls turns their high overlap into the low overlap that the PMOS switches need
xinv3_n ctl1b ctl1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xinv3_p ctl1b ctl1 VDD VDD sg13_hv_pmos w=2u l=0.4u
xinv4_n ctl2b ctl2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xinv4_p ctl2b ctl2 VDD VDD sg13_hv_pmos w=2u l=0.4u

.ends ota
