wimsense-tia: RANGE toggled at +FS/2, zero and -FS/2 of the +-1 uA range
.include ../ip/tia.spice
.include rig.spice
.param phase = 1
.param rng = 0

.include transient.inc

* TIMING
* After a lead-in, each RANGE edge gets a segment of 1.1 ms, so that settling up to the row's 1 ms can be seen.
* The input steps are made in the 10 uA range, where OUT moves by 50 mV only, and get a shorter segment.
.param tlead = 400u
.param tseg = 1.1m
.param tshort = 300u
.param edge1 = {tlead}
.param edge2 = {edge1 + tseg}
.param step1 = {edge2 + tseg}
.param edge3 = {step1 + tshort}
.param edge4 = {edge3 + tseg}
.param step2 = {edge4 + tseg}
.param edge5 = {step2 + tshort}
.param edge6 = {edge5 + tseg}
.param tend = {edge6 + tseg}
.csparam edge1 = {edge1}
.csparam edge2 = {edge2}
.csparam step1 = {step1}
.csparam edge3 = {edge3}
.csparam edge4 = {edge4}
.csparam step2 = {step2}
.csparam edge5 = {edge5}
.csparam edge6 = {edge6}
.csparam tend = {tend}

* CIRCUIT
xdut vdd 0 we vcm ph1 ph2 range out tia
xsupply vdd 0 rig_supply
xvcm vcm 0 rig_vcm
xvel vel 0 rig_vel
xclock ph1 ph2 0 rig_clock
xsensor we node vel rig_sensor series=0
xadc out held vdd 0 rig_adc tstart=1
.include nodeset.inc
vstim stim vel 0
istim we stim pwl(0 0.5u {step1} 0.5u {step1 + 1u} 0 {step2} 0 {step2 + 1u} -0.5u)

* RANGE from the host through 1 kOhm, as rig_range drives it, but with this sequence
vrange range_source 0 pwl(0 0 {edge1} 0 {edge1 + 10n} {vdd}
+ {edge2} {vdd} {edge2 + 10n} 0
+ {edge3} 0 {edge3 + 10n} {vdd}
+ {edge4} {vdd} {edge4 + 10n} 0
+ {edge5} 0 {edge5 + 10n} {vdd}
+ {edge6} {vdd} {edge6 + 10n} 0)
rrange range_source range 1k

.control
save v(out) v(vcm) v(xdut.oa)
tran 0.5u $&tend 0 0.1u
let out = v(out) - v(vcm)
let oa = v(xdut.oa)
set wr_singlescale
set wr_vecnames
wrdata wave.txt out oa
echo "time range current kind" > events.txt
echo "0 10 5e-07 0" >> events.txt
echo "$&edge1 1 5e-07 1" >> events.txt
echo "$&edge2 10 5e-07 1" >> events.txt
echo "$&step1 10 0 0" >> events.txt
echo "$&edge3 1 0 1" >> events.txt
echo "$&edge4 10 0 1" >> events.txt
echo "$&step2 10 -5e-07 0" >> events.txt
echo "$&edge5 1 -5e-07 1" >> events.txt
echo "$&edge6 10 -5e-07 1" >> events.txt
.endc
