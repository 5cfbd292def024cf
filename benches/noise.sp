wimsense-tia: input-referred current noise, +-1 uA range, shunt and series cell (estimate)
.include probed.spice
.include rig.spice

* CIRCUIT
.param phase = 1
.param rng = 1
* The chopper stands still in phase 1. Both stimulus sources are present; the one of the other case is 0 A.
* The amplifier's noise is referred to the loop's input by the ratio of the responses at OUT to the gate
* probe and to the stimulus. The noise analyses land in the plots noise1, noise3 and noise5.
xdut vdd 0 we vcm ph1 ph2 range out tia_probed
xsupply vdd 0 rig_supply
xvcm vcm 0 rig_vcm
xvel vel 0 rig_vel
xstatic ph1 ph2 range 0 rig_static phase={phase} rng={rng}
xsensor we node vel rig_sensor series=0
xadc out held vdd 0 rig_adc
ishunt we vel dc 0 ac 0
iseries we node dc 0 ac 0

* AMPLIFIER ALONE
* A second chopper, OTA and output stage as a unity-gain follower give the amplifier's own input noise.
xbias_alone vdd 0 ibp_ota_alone ibn_ota_alone ibp_ab_alone ibn_ab_alone bias
xchopper_alone vdd 0 oa_alone input_alone ph1 ph2 ga_alone gb_alone chopper
xota_alone vdd 0 ga_alone gb_alone ph1 ph2 gp_alone gn_alone ibp_ota_alone ibn_ota_alone abp_alone abn_alone ota
xclass_ab_alone vdd 0 gp_alone gn_alone oa_alone ibp_ab_alone ibn_ab_alone abp_alone abn_alone class_ab
vinput input_alone vcm dc 0 ac 1
.nodeset v(xota_alone.ctl1)={vdd} v(xota_alone.ctl2)=0 v(xota_alone.delay1)={vdd} v(xota_alone.delay2)=0
+ v(xota_alone.ctl1b)=0 v(xota_alone.ctl2b)={vdd}
.include nodeset.inc

.control
set wr_singlescale
set wr_vecnames
noise v(oa_alone) vinput dec 10 0.01 1meg
setplot noise1
let density = inoise_spectrum
wrdata amplifier.txt density

* shunt cell
alter @r.xsensor.rlink[resistance] = 1
alter @ishunt[acmag] = 1
ac dec 10 0.01 1meg
let magnitude = mag(v(out))
wrdata current_shunt.txt magnitude
alter @ishunt[acmag] = 0
alter @v.xdut.vga[acmag] = 1
ac dec 10 0.01 1meg
let magnitude = mag(v(out))
wrdata gate_shunt.txt magnitude
alter @v.xdut.vga[acmag] = 0
alter @ishunt[acmag] = 1
noise v(out) ishunt dec 10 0.01 1meg
setplot noise3
let density = inoise_spectrum
wrdata noise_shunt.txt density
alter @ishunt[acmag] = 0

* series cell
* Plain Newton goes first here. Straight to gmin stepping, the operating point with the cell behind
* 1 GOhm was not found at ss.
alter @r.xsensor.rlink[resistance] = 1e9
option noopiter=0
alter @iseries[acmag] = 1
ac dec 10 0.01 1meg
let magnitude = mag(v(out))
wrdata current_series.txt magnitude
alter @iseries[acmag] = 0
alter @v.xdut.vga[acmag] = 1
ac dec 10 0.01 1meg
let magnitude = mag(v(out))
wrdata gate_series.txt magnitude
alter @v.xdut.vga[acmag] = 0
alter @iseries[acmag] = 1
noise v(out) iseries dec 10 0.01 1meg
setplot noise5
let density = inoise_spectrum
wrdata noise_series.txt density
alter @iseries[acmag] = 0

.endc
