* chopper leakage into WE, clock standing in either phase

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 vcm=1.5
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
.endc
.end
