wimsense-tia: RANGE toggled at +FS/2, zero and -FS/2 of the +-1 uA range
.include ../ip/tia.spice
.include rig.spice
.param phase = 1
.param rng = 1

.include transient.inc

* TIMING
* After a lead-in, each event (a RANGE edge or a step of the input) gets a segment of its own.
.param tlead = 600u
.param tseg = 1.1m
.csparam tlead = {tlead}
.csparam tseg = {tseg}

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
istim we stim pwl(0 0.5u {tlead + 2 * tseg} 0.5u {tlead + 2 * tseg + 1u} 0
+ {tlead + 5 * tseg} 0 {tlead + 5 * tseg + 1u} -0.5u)

* RANGE from the host through 1 kOhm, as rig_range drives it, but with this sequence
vrange range_source 0 pwl(0 {vdd} {tlead} {vdd} {tlead + 10n} 0
+ {tlead + tseg} 0 {tlead + tseg + 10n} {vdd}
+ {tlead + 3 * tseg} {vdd} {tlead + 3 * tseg + 10n} 0
+ {tlead + 4 * tseg} 0 {tlead + 4 * tseg + 10n} {vdd}
+ {tlead + 6 * tseg} {vdd} {tlead + 6 * tseg + 10n} 0
+ {tlead + 7 * tseg} 0 {tlead + 7 * tseg + 10n} {vdd})
rrange range_source range 1k

.control
save v(out) v(xdut.oa)
let stop = tlead + 8 * tseg
tran 0.5u $&stop 0 0.1u
let out = v(out)
let oa = v(xdut.oa)
set wr_singlescale
set wr_vecnames
wrdata wave.txt out oa
echo "time range current kind" > events.txt
echo "0 1 5e-07 0" >> events.txt
let at = tlead
echo "$&at 10 5e-07 1" >> events.txt
let at = tlead + tseg
echo "$&at 1 5e-07 1" >> events.txt
let at = tlead + 2 * tseg
echo "$&at 1 0 0" >> events.txt
let at = tlead + 3 * tseg
echo "$&at 10 0 1" >> events.txt
let at = tlead + 4 * tseg
echo "$&at 1 0 1" >> events.txt
let at = tlead + 5 * tseg
echo "$&at 1 -5e-07 0" >> events.txt
let at = tlead + 6 * tseg
echo "$&at 10 -5e-07 1" >> events.txt
let at = tlead + 7 * tseg
echo "$&at 1 -5e-07 1" >> events.txt
.endc
