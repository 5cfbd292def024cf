.subckt bias VDD VSS ibp_ota ibn_ota ibp_ab ibn_ab

* CORE
* Weak-inversion beta multiplier, I = n*Vt*ln(8)/R, so the current is PTAT over rppd.
* Long devices in place of cascodes keep the drain-voltage error of the two branches to a few %.
* Benches read the reference current as the drain current of xmp1.
xmp1 n1 pg VDD VDD sg13_hv_pmos w=8u l=8u ; 1 uA in moderate inversion, 0.6 mV sigma
xmn1 n1 n1 VSS VSS sg13_hv_nmos w=10u l=4u m=2 ; 25 nA/sq, weak inversion
xmp2 pg pg VDD VDD sg13_hv_pmos w=8u l=8u ; matches xmp1
xmn2 pg n1 rs VSS sg13_hv_nmos w=10u l=4u m=16 ; ratio 8 to xmn1

* 78 kOhm in five units sets 1 uA at tt
* Self-heating on (sw_et=1), which moves a resistor by about 1 ppm at 10 uA.
xr1 rs r1 VSS rppd w=1u l=60u sw_et=1
xr2 r1 r2 VSS rppd w=1u l=60u sw_et=1
xr3 r2 r3 VSS rppd w=1u l=60u sw_et=1
xr4 r3 r4 VSS rppd w=1u l=60u sw_et=1
xr5 r4 VSS VSS rppd w=1u l=60u sw_et=1

* START-UP
* The stack of two diodes bleeds about a nanoampere into sense while the core is off, and
* xmns, a copy of the core, holds sense low once it runs.
xpu1 u1 u1 VDD VDD sg13_hv_pmos w=1u l=10u
xpu2 u2 u2 u1 VDD sg13_hv_pmos w=1u l=10u
xpu3 sense n1 u2 VDD sg13_hv_pmos w=1u l=10u
xmns sense n1 VSS VSS sg13_hv_nmos w=2u l=4u ; 1/10 copy, over ten times the worst bleed

* Low-threshold first inverter, since the bleed lifts sense only to about 1.7 V at ss
xinv1_n senseb sense VSS VSS sg13_hv_nmos w=1u l=0.45u
xinv1_p senseb sense VDD VDD sg13_hv_pmos w=0.3u l=2u
xinv2_n kick senseb VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xinv2_p kick senseb VDD VDD sg13_hv_pmos w=0.3u l=0.4u
xms pg kick n1 VSS sg13_hv_nmos w=0.3u l=2u ; joins the two diodes until the core runs

* OUTPUTS
xmno1 ibp_ota n1 VSS VSS sg13_hv_nmos w=10u l=4u m=2 ; copies of xmn1
xmno2 ibp_ab n1 VSS VSS sg13_hv_nmos w=10u l=4u m=2
xmpo1 ibn_ota pg VDD VDD sg13_hv_pmos w=8u l=8u ; copies of xmp2
xmpo2 ibn_ab pg VDD VDD sg13_hv_pmos w=8u l=8u

* WIRE LOADS
cw_n1 n1 VSS 6f ; 60 um along the NMOS mirror row
cw_pg pg VDD 6f ; 60 um along the PMOS mirror row

.ends bias
