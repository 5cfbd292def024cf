wimsense-tia block bench: chopper leakage into WE, clock standing in either phase
.include ../rig.spice
.include ../../ip/chopper.spice

* HOST AND SENSOR
* VCM is swept about WE, so the open switches see up to 100 mV across them.
xsupply VDD 0 rig_supply
vvcm VCM 0 dc {vcm}
xclock1 PH1 PH2 0 rig_clock chop=0 phase=1
xclock2 PH1_2 PH2_2 0 rig_clock chop=0 phase=2
xcell WE VEL rig_randles
vel VEL 0 dc {vcm}
xcell2 WE_2 VEL_2 rig_randles
vel2 VEL_2 0 dc {vcm}

* OTA GATE LOADS
cgate_a ca VDD 1p
cgate_b cb VDD 1p
cgate_a2 ca_2 VDD 1p
cgate_b2 cb_2 VDD 1p

xdut1 VDD 0 WE VCM PH1 PH2 ca cb chopper
xdut2 VDD 0 WE_2 VCM PH1_2 PH2_2 ca_2 cb_2 chopper

.control
dc vvcm 1.4 1.6 0.1
* Current out of the WE pin into the cell, positive as I_WE
let ileak1_pa = i(vel)*1e12
let ileak2_pa = i(vel2)*1e12
print v(VCM) ileak1_pa ileak2_pa
let leak_phase1_pa = vecmax(abs(ileak1_pa))
let leak_phase2_pa = vecmax(abs(ileak2_pa))
print leak_phase1_pa leak_phase2_pa
.endc
.end
