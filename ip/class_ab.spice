.subckt class_ab VDD VSS gp gn oa ibp ibn abp abn

* BIAS INPUTS
xbias_p ibp ibp VDD VDD sg13_hv_pmos w=20u l=4u ng=2
xbias_n ibn ibn VSS VSS sg13_hv_nmos w=14u l=14u ng=1

* CONTROL BIAS STACKS
* Each stack copies the output device and the floating device of its side, so the
* translinear loop sets the quiescent current to about 10 times the 1 uA stack current.
xfeed_p abn ibp VDD VDD sg13_hv_pmos w=20u l=4u ng=2 ; 1 uA
xstack_n1 stack_n stack_n VSS VSS sg13_hv_nmos w=20u l=1u ng=1 ; output NMOS scaled by 1/10
xstack_n2 abn abn stack_n VSS sg13_hv_nmos w=10u l=1u ng=1 ; floating NMOS scaled by 1/3.5
xfeed_n abp ibn VSS VSS sg13_hv_nmos w=14u l=14u ng=1 ; 1 uA
xstack_p1 stack_p stack_p VDD VDD sg13_hv_pmos w=20u l=1u ng=1 ; output PMOS scaled by 1/10
xstack_p2 abp abp stack_p VDD sg13_hv_pmos w=10u l=1u ng=1 ; floating PMOS scaled by 1/3.5

* FLOATING CONTROL
* A diode in series with each drain takes about 1 V off the 1.6 to 2.6 V between gp and gn. With the whole
* of it across them, the floating devices sent enough impact-ionisation current to the substrate to turn
* the net conductance at gp and gn negative, and the amplifier's gain negative at DC.
xab_p drop_p abp gp VDD sg13_hv_pmos w=35u l=1u ng=1 ; half of the 7 uA branch current each
xdrop_p gn gn drop_p VDD sg13_hv_pmos w=35u l=1u ng=1
xab_n drop_n abn gn VSS sg13_hv_nmos w=35u l=1u ng=1
xdrop_n gp gp drop_n VSS sg13_hv_nmos w=35u l=1u ng=1

* OUTPUT PAIR
xout_p oa gp VDD VDD sg13_hv_pmos w=200u l=1u ng=4 ; moderate inversion at 15 uA, near saturation 0.09 V from the rail at ss
xout_n oa gn VSS VSS sg13_hv_nmos w=200u l=1u ng=4

* MILLER COMPENSATION
* Self-heating on (sw_et=1), which moves a resistor by about 1 ppm at 10 uA.
xcc_p zero_p gp cap_cmim w=66u l=66u ; 6.5 pF, unity gain near 1.8 MHz
xcc_n zero_n gn cap_cmim w=66u l=66u
xzero_p oa zero_p VSS rppd w=1u l=11.5u sw_et=1 ; 3 kOhm, about 1/gm of one output device, cancels the right half-plane zero
xzero_n oa zero_n VSS rppd w=1u l=11.5u sw_et=1

.ends class_ab
