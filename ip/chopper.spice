.subckt chopper VDD VSS WE VCM PH1 PH2 ca cb

* INPUT SWITCHES
* Minimum length, and just wide enough for 4.0 kOhm at ss with a 3.0 V gate. Every extra
* micron of width pumps more charge into WE.
xs_we_a WE PH1 ca VSS sg13_hv_nmos w=1u l=0.45u
xs_vcm_b VCM PH1 cb VSS sg13_hv_nmos w=1u l=0.45u
xs_we_b WE PH2 cb VSS sg13_hv_nmos w=1u l=0.45u
xs_vcm_a VCM PH2 ca VSS sg13_hv_nmos w=1u l=0.45u

* DUMMIES
* Half width and the same length, so each takes back the half of the switch charge that
* leaves on the WE or VCM side
xd_we_a WE PH1B WE VSS sg13_hv_nmos w=0.5u l=0.45u
xd_vcm_b VCM PH1B VCM VSS sg13_hv_nmos w=0.5u l=0.45u
xd_we_b WE PH2B WE VSS sg13_hv_nmos w=0.5u l=0.45u
xd_vcm_a VCM PH2B VCM VSS sg13_hv_nmos w=0.5u l=0.45u

* DUMMY PHASE INVERTERS
* Small devices, since each drives only two dummy gates
xinv1_n PH1B PH1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xinv1_p PH1B PH1 VDD VDD sg13_hv_pmos w=1u l=0.4u
xinv2_n PH2B PH2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xinv2_p PH2B PH2 VDD VDD sg13_hv_pmos w=1u l=0.4u

.ends chopper
