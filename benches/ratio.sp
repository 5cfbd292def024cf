wimsense-tia: ratio of the two transimpedances from operating points at +-FS/2
.include ../ip/tia.spice
.include rig.spice

* CIRCUIT
.param phase = 1
.param rng = 1
xdut vdd 0 we vcm ph1 ph2 range out tia
xsupply vdd 0 rig_supply
xvcm vcm 0 rig_vcm
xvel vel 0 rig_vel
xstatic ph1 ph2 range 0 rig_static phase={phase} rng={rng}
xsensor we node vel rig_sensor series=0
xadc out held vdd 0 rig_adc
istim we vel dc 0.5u
.include nodeset.inc

* The four operating points land in the plots op1 to op4; the reset for the other range keeps the
* mismatch sample.
.control
op
let plus = v(out)
alter istim dc = -0.5e-6
op
let minus = v(out)
alterparam rng = 0
reset
alter istim dc = 5e-6
op
let plus = v(out)
alter istim dc = -5e-6
op
let minus = v(out)
let rt_high = (op1.plus - op2.minus) / 1e-6
let rt_low = (op3.plus - op4.minus) / 10e-6
let ratio_err_pct = (rt_high / rt_low / 10 - 1) * 100
print rt_high rt_low ratio_err_pct
.endc
