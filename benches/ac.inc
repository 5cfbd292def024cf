* Body of the ac benches. The deck sets rng (1 selects 1 MOhm).
.include ../ip/tia.spice
.include rig.spice

* CIRCUIT
.param phase = 1
xdut vdd 0 we vcm ph1 ph2 range out tia
xsupply vdd 0 rig_supply
xvcm vcm 0 rig_vcm
xvel vel 0 rig_vel
xstatic ph1 ph2 range 0 rig_static phase={phase} rng={rng}
xsensor we node vel rig_sensor series=0
xadc out held vdd 0 rig_adc
istim we vel dc 0 ac 1
.include nodeset.inc

* The chopper stands still in phase 1, then in phase 2.
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1 10meg
let magnitude = mag(v(out))
wrdata phase1.txt magnitude
alterparam phase = 2
reset
ac dec 20 1 10meg
let magnitude = mag(v(out))
wrdata phase2.txt magnitude
.endc
