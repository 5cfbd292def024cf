* The top level of ip/tia.spice with probes between the chopper and the OTA gates, for the loop and noise
* benches. The loop bench injects a voltage in series (vga, vgb) and a current (iga, igb) into the gate that
* carries WE in the static phase; every probe is zero otherwise. tests/test_probed.py checks that the rest
* equals ip/tia.spice.
.include ../ip/tia.spice

.subckt tia_probed VDD VSS WE VCM PH1 PH2 RANGE OUT

* BIAS
xbias VDD VSS ibp_ota ibn_ota ibp_ab ibn_ab bias

* CHOPPED CORE
xchopper VDD VSS WE VCM PH1 PH2 ca cb chopper
vga ga ca dc 0 ac 0
vgb gb cb dc 0 ac 0
iga 0 ga dc 0 ac 0
igb 0 gb dc 0 ac 0
xota VDD VSS ga gb PH1 PH2 gp gn ibp_ota ibn_ota abp abn ota
xclass_ab VDD VSS gp gn oa ibp_ab ibn_ab abp abn class_ab

* FEEDBACK AND FILTER
xfeedback VDD VSS oa WE sense VCM RANGE feedback
xlowpass sense OUT VSS lowpass

* SUPPLY DECOUPLING
xdecap1 VDD VSS cap_cmim w=56.6u l=56.6u
xdecap2 VDD VSS cap_cmim w=56.6u l=56.6u

* WIRE LOADS
cw_we WE VSS 30f
cw_vcm VCM VSS 40f
cw_ca ca VSS 5f
cw_cb cb VSS 5f
cw_oa oa VSS 20f
cw_sense sense VSS 20f
cw_out OUT VSS 15f
cw_ph1 PH1 VSS 30f
cw_ph2 PH2 VSS 30f
.ends tia_probed
