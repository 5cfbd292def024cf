.include bias.spice
.include chopper.spice
.include ota.spice
.include class_ab.spice
.include feedback.spice
.include lowpass.spice

.subckt tia VDD VSS WE VCM PH1 PH2 RANGE OUT

* BIAS
xbias VDD VSS ibp_ota ibn_ota ibp_ab ibn_ab bias

* CHOPPED CORE
xchopper VDD VSS WE VCM PH1 PH2 ca cb chopper
xota VDD VSS ca cb PH1 PH2 gp gn ibp_ota ibn_ota abp abn ota
xclass_ab VDD VSS gp gn oa ibp_ab ibn_ab abp abn class_ab

* FEEDBACK AND FILTER
xfeedback VDD VSS oa WE sense VCM RANGE feedback
xlowpass sense OUT VSS lowpass

* SUPPLY DECOUPLING
* The chopper and latch edges draw their charge from here rather than through the supply pin's route.
xdecap1 VDD VSS cap_cmim w=56.6u l=56.6u ; 4.8 pF each, two cells since the kit's largest is 8 pF
xdecap2 VDD VSS cap_cmim w=56.6u l=56.6u

* WIRE LOADS
cw_we WE VSS 30f        ; pad to chopper and feedback, 300 um
cw_vcm VCM VSS 40f      ; pad to chopper and shunts, 400 um
cw_ca ca VSS 5f         ; chopper to OTA gate, 50 um
cw_cb cb VSS 5f
cw_oa oa VSS 20f        ; output stage to force gates, 200 um
cw_sense sense VSS 20f  ; sense gates to filter, 200 um
cw_out OUT VSS 15f      ; filter to pad, 150 um
cw_ph1 PH1 VSS 30f      ; clock to chopper and ota, 300 um
cw_ph2 PH2 VSS 30f
.ends tia
