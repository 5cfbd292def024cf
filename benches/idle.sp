wimsense-tia: supply current at zero input, chopper running
.include ../ip/tia.spice
.include rig.spice
.param phase = 1
.param rng = 1

.include transient.inc

xdut vdd 0 we vcm ph1 ph2 range out tia
xsupply vdd 0 rig_supply
xvcm vcm 0 rig_vcm
xvel vel 0 rig_vel
xclock ph1 ph2 0 rig_clock
xrange range 0 rig_range rng={rng}
xsensor we node vel rig_sensor series=0
xadc out held vdd 0 rig_adc tstart=1
.include nodeset.inc

* The supply current is averaged over ten whole chopping periods after 50 us.
.control
save i(v.xsupply.vsource)
tran 0.5u 150u 0 0.1u
meas tran supply avg i(v.xsupply.vsource) from=50u to=150u
let idd_ua = -supply * 1e6
print idd_ua
.endc
