.subckt feedback VDD VSS oa WE sense VCM RANGE

* RESISTOR STRING
* Self-heating on (sw_et=1), which moves a resistor by about 1 ppm at 10 uA.
* Every unit is its own instance of one geometry, so the kit's mismatch
* draws (mean +1 sigma) cancel in the ratio. W = 6 um sets the unit sigma to
* 0.098 % and the ratio's 3 sigma to 0.31 %.
xunit1 WE string1 VSS rhigh w=6u l=435.2u sw_et=1 ; 100 kOhm at tt
xunit2 string1 string2 VSS rhigh w=6u l=435.2u sw_et=1
xunit3 string2 string3 VSS rhigh w=6u l=435.2u sw_et=1
xunit4 string3 string4 VSS rhigh w=6u l=435.2u sw_et=1
xunit5 string4 string5 VSS rhigh w=6u l=435.2u sw_et=1
xunit6 string5 string6 VSS rhigh w=6u l=435.2u sw_et=1
xunit7 string6 string7 VSS rhigh w=6u l=435.2u sw_et=1
xunit8 string7 string8 VSS rhigh w=6u l=435.2u sw_et=1
xunit9 string8 string9 VSS rhigh w=6u l=435.2u sw_et=1
xunit10 string9 top_high VSS rhigh w=6u l=435.2u sw_et=1
xunit11 WE top_low VSS rhigh w=6u l=435.2u sw_et=1

* FEEDBACK CAPACITOR
* Bottom plate (MINUS) on sense. Its larger parasitic to the substrate then
* loads a node driven through the sense switch instead of the summing node,
* where it would raise the noise gain and inject substrate noise as current.
xcf1 WE sense cap_cmim w=72.2u l=72.2u ; 7.83 pF each, under the kit's 8 pF cell limit
xcf2 WE sense cap_cmim w=72.2u l=72.2u
xcf3 WE sense cap_cmim w=72.2u l=72.2u
xcf4 WE sense cap_cmim w=72.2u l=72.2u
xcf5 WE sense cap_cmim w=72.2u l=72.2u
xcf6 WE sense cap_cmim w=72.2u l=72.2u

* FORCE SWITCH, 1 MOHM RANGE
* The outer half carries the leakage of an open switch into its shunt.
* The inner half is smaller because its PMOS junction leaks into WE when
* the range is off (0.7 pA per um at ff, 85 C, 3.6 V).
xforce_outer_n_high oa enable_high force_mid_high VSS sg13_hv_nmos w=4u l=0.45u ; carries oa up to 1.7 V
xforce_outer_p_high oa enable_b_high force_mid_high VDD sg13_hv_pmos w=12u l=0.4u ; 0.93 kOhm at 1.9 V, ss
xforce_inner_n_high force_mid_high enable_high top_high VSS sg13_hv_nmos w=4u l=0.45u
xforce_inner_p_high force_mid_high enable_b_high top_high VDD sg13_hv_pmos w=8u l=0.4u ; leakage into WE
xforce_shunt_high force_mid_high shunt_high VCM VSS sg13_hv_nmos w=1u l=0.45u ; 4 kOhm at VCM, ss

* SENSE SWITCH, 1 MOHM RANGE
* Carries only the Cf and low-pass currents, so 1.4 to 4.8 kOhm at ss is enough.
xsense_inner_n_high top_high enable_high sense_mid_high VSS sg13_hv_nmos w=2u l=0.45u
xsense_inner_p_high top_high enable_b_high sense_mid_high VDD sg13_hv_pmos w=3u l=0.4u ; leakage into WE
xsense_outer_n_high sense_mid_high enable_high sense VSS sg13_hv_nmos w=2u l=0.45u
xsense_outer_p_high sense_mid_high enable_b_high sense VDD sg13_hv_pmos w=8u l=0.4u ; wide, its leakage goes to the shunt
xsense_shunt_high sense_mid_high shunt_high VCM VSS sg13_hv_nmos w=1u l=0.45u

* FORCE SWITCH, 100 KOHM RANGE
xforce_outer_n_low oa enable_low force_mid_low VSS sg13_hv_nmos w=4u l=0.45u
xforce_outer_p_low oa enable_b_low force_mid_low VDD sg13_hv_pmos w=12u l=0.4u
xforce_inner_n_low force_mid_low enable_low top_low VSS sg13_hv_nmos w=4u l=0.45u
xforce_inner_p_low force_mid_low enable_b_low top_low VDD sg13_hv_pmos w=8u l=0.4u
xforce_shunt_low force_mid_low shunt_low VCM VSS sg13_hv_nmos w=1u l=0.45u

* SENSE SWITCH, 100 KOHM RANGE
xsense_inner_n_low top_low enable_low sense_mid_low VSS sg13_hv_nmos w=2u l=0.45u
xsense_inner_p_low top_low enable_b_low sense_mid_low VDD sg13_hv_pmos w=3u l=0.4u
xsense_outer_n_low sense_mid_low enable_low sense VSS sg13_hv_nmos w=2u l=0.45u
xsense_outer_p_low sense_mid_low enable_b_low sense VDD sg13_hv_pmos w=8u l=0.4u
xsense_shunt_low sense_mid_low shunt_low VCM VSS sg13_hv_nmos w=1u l=0.45u

* RANGE INPUT
xrange_p1 select_low RANGE VDD VDD sg13_hv_pmos w=2u l=0.4u
xrange_n1 select_low RANGE VSS VSS sg13_hv_nmos w=1u l=0.45u
xrange_p2 select_high select_low VDD VDD sg13_hv_pmos w=2u l=0.4u
xrange_n2 select_high select_low VSS VSS sg13_hv_nmos w=1u l=0.45u

* RANGE DRIVERS, 1 MOHM
* The shunt rises only once its own switch is off (closed_high low), and the
* switch closes only once the shunt is down. A deselected switch stays closed
* until the other range's PMOS gate is low (handover_high), so the loop never
* opens.
xclosed_p_high closed_high enable_b_high VDD VDD sg13_hv_pmos w=2u l=0.4u ; trips at 2.0 V (ss) to 2.7 V (ff)
xclosed_n_high closed_high enable_b_high VSS VSS sg13_hv_nmos w=0.5u l=6u

xshunt_p1_high shunt_stack_high select_high VDD VDD sg13_hv_pmos w=0.5u l=2u ; slow to engage
xshunt_p2_high shunt_high closed_high shunt_stack_high VDD sg13_hv_pmos w=0.5u l=2u
xshunt_n1_high shunt_high select_high VSS VSS sg13_hv_nmos w=2u l=0.45u ; fast to release
xshunt_n2_high shunt_high closed_high VSS VSS sg13_hv_nmos w=2u l=0.45u

xhandover_p1_high handover_stack_high select_high VDD VDD sg13_hv_pmos w=0.5u l=4u ; trips at 0.6 to 0.8 V
xhandover_p2_high handover_high enable_b_low handover_stack_high VDD sg13_hv_pmos w=0.5u l=4u
xhandover_n1_high handover_high select_high VSS VSS sg13_hv_nmos w=2u l=0.45u
xhandover_n2_high handover_high enable_b_low VSS VSS sg13_hv_nmos w=2u l=0.45u

xenable_p1_high enable_stack_high shunt_high VDD VDD sg13_hv_pmos w=2u l=1u ; trips near 1 V, after the shunt is off
xenable_p2_high enable_high handover_high enable_stack_high VDD sg13_hv_pmos w=2u l=1u
xenable_n1_high enable_high shunt_high VSS VSS sg13_hv_nmos w=2u l=0.45u
xenable_n2_high enable_high handover_high VSS VSS sg13_hv_nmos w=2u l=0.45u

xenable_b_p_high enable_b_high enable_high VDD VDD sg13_hv_pmos w=4u l=0.4u ; 31 um of switch PMOS gate
xenable_b_n_high enable_b_high enable_high VSS VSS sg13_hv_nmos w=2u l=0.45u

* RANGE DRIVERS, 100 KOHM
xclosed_p_low closed_low enable_b_low VDD VDD sg13_hv_pmos w=2u l=0.4u
xclosed_n_low closed_low enable_b_low VSS VSS sg13_hv_nmos w=0.5u l=6u

xshunt_p1_low shunt_stack_low select_low VDD VDD sg13_hv_pmos w=0.5u l=2u
xshunt_p2_low shunt_low closed_low shunt_stack_low VDD sg13_hv_pmos w=0.5u l=2u
xshunt_n1_low shunt_low select_low VSS VSS sg13_hv_nmos w=2u l=0.45u
xshunt_n2_low shunt_low closed_low VSS VSS sg13_hv_nmos w=2u l=0.45u

xhandover_p1_low handover_stack_low select_low VDD VDD sg13_hv_pmos w=0.5u l=4u
xhandover_p2_low handover_low enable_b_high handover_stack_low VDD sg13_hv_pmos w=0.5u l=4u
xhandover_n1_low handover_low select_low VSS VSS sg13_hv_nmos w=2u l=0.45u
xhandover_n2_low handover_low enable_b_high VSS VSS sg13_hv_nmos w=2u l=0.45u

xenable_p1_low enable_stack_low shunt_low VDD VDD sg13_hv_pmos w=2u l=1u
xenable_p2_low enable_low handover_low enable_stack_low VDD sg13_hv_pmos w=2u l=1u
xenable_n1_low enable_low shunt_low VSS VSS sg13_hv_nmos w=2u l=0.45u
xenable_n2_low enable_low handover_low VSS VSS sg13_hv_nmos w=2u l=0.45u

xenable_b_p_low enable_b_low enable_low VDD VDD sg13_hv_pmos w=4u l=0.4u
xenable_b_n_low enable_b_low enable_low VSS VSS sg13_hv_nmos w=2u l=0.45u

* WIRE LOADS
cw_oa oa VSS 20f ; 200 um from the output stage
cw_we WE VSS 20f ; 200 um, pin to string and Cf
cw_top_high top_high VSS 10f
cw_top_low top_low VSS 36f ; unit 11 ends on the far side of the array
cw_sense sense VSS 40f ; switches to Cf and the low-pass
cw_vcm VCM VSS 30f

.ends feedback
