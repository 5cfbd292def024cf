* chopper charge pumping into WE, chopper running

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 vcm=1.5
.include ../rig.spice
.include ../../ip/chopper.spice

* HOST AND SENSOR
xsupply VDD 0 rig_supply
xvcm VCM 0 rig_vcm
xclock PH1 PH2 0 rig_clock
xcell WE VEL rig_randles
vel VEL 0 dc {vcm}

* OTA GATE LOADS
vload_a ca ca_load 0
vload_b cb cb_load 0
cgate_a ca_load VDD 1p
cgate_b cb_load VDD 1p

xdut VDD 0 WE VCM PH1 PH2 ca cb chopper

* Charge conservation decides the result, so the tolerances are far tighter than usual.
.option method=gear reltol=1e-5 abstol=1e-16 chgtol=1e-19 vntol=1e-9

.control
save i(vel) i(v.xvcm.vsource) i(v.xclock.vph1) i(vload_a) i(vload_b) v(WE) v(VCM) v(VDD)
tran 1n 150u 0 2n

* PUMPING OVER TEN PERIODS
meas tran iwe_avg avg i(vel) from=50u to=150u
meas tran ivcm_avg avg i(v.xvcm.vsource) from=50u to=150u
meas tran vwe_avg avg v(WE) from=50u to=150u
meas tran vvcm_avg avg v(VCM) from=50u to=150u

* CHARGE INTO THE GATE LOADS AT TURN-OFF
* The windows follow the rig clock, whose PH1 falls at 4.89 us and PH2 at 9.89 us of each period.
meas tran qa_we integ i(vload_a) from=144.8u to=144.98u
meas tran qb_vcm integ i(vload_b) from=144.8u to=144.98u
meas tran qa_vcm integ i(vload_a) from=149.8u to=149.98u
meas tran qb_we integ i(vload_b) from=149.8u to=149.98u

* CLOCK INPUT LOAD
meas tran qph1_rise integ i(v.xclock.vph1) from=139.99u to=140.3u
meas tran vsupply find v(VDD) at=140u

* Current out of the WE pin into the cell, positive as I_WE
let iwe_na = iwe_avg*1e9
let ivcm_na = ivcm_avg*1e9
let dv_uv = (vwe_avg - vvcm_avg)*1e6
let qa_we_fc = qa_we*1e15
let qb_vcm_fc = qb_vcm*1e15
let qa_vcm_fc = qa_vcm*1e15
let qb_we_fc = qb_we*1e15
let cph1_ff = -qph1_rise/vsupply*1e15
print iwe_na ivcm_na dv_uv qa_we_fc qb_vcm_fc qa_vcm_fc qb_we_fc cph1_ff
.endc
.end
