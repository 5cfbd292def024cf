wimsense-tia core: charge that the running chopper pumps into WE, OTA gates as its load
.include ../../ip/bias.spice
.include ../../ip/class_ab.spice
.include ../rig.spice

* HOST AND SENSOR
xsupply vdd 0 rig_supply
xvcm vcm 0 rig_vcm
xvel vel 0 rig_vel
xclock ph1 ph2 0 rig_clock
xcell node vel rig_randles
* The closed loop holds WE at VCM. 10 kOhm to VEL stands in for it, so WE settles within the first
* five periods and the switched gate capacitance draws no current of its own from an offset.
rhold node vel 10k

* CHOPPER AND ITS LOAD
* vpin carries every charge that the chopper sends into WE (switch and dummy charge, junction and
* gate leakage), counted positive towards the cell. The amplifier is open, so oa sits at a rail; the input pair's gate capacitance, which
* is what the switches see, hardly depends on that.
vpin node we 0
xdut vdd 0 we vcm ph1 ph2 ca cb chopper
xbias vdd 0 ibp_ota ibn_ota ibp_ab ibn_ab bias
xota vdd 0 ca cb ph1 ph2 gp gn ibp_ota ibn_ota abp abn ota
xclass_ab vdd 0 gp gn oa ibp_ab ibn_ab abp abn class_ab
vload load 0 {vcm}
rload oa load 100k

.nodeset v(xota.ctl1)={vdd} v(xota.ctl2)=0 v(xota.delay1)={vdd} v(xota.delay2)=0
+ v(xota.ctl1b)=0 v(xota.ctl2b)={vdd}

* Charge conservation decides the result, so the tolerances are far tighter than in the loop benches.
.option reltol=1e-5 abstol=1e-15 chgtol=1e-18 vntol=1e-8

* PUMPING OVER TEN WHOLE PERIODS
* The first five periods bring ca and cb to their periodic state.
.control
save i(vpin)
tran 1n 150u 0 5n
meas tran pin avg i(vpin) from=50u to=150u
let pump_na = -pin * 1e9
print pump_na
.endc
