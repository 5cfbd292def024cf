wimsense-tia block bench: feedback force and sense switch resistance over the oa range
.csparam vdd={vdd}
.option reltol=1e-5
.include ../../ip/feedback.spice

* HOST
vdd VDD 0 {vdd}
vcm VCM 0 {vcm}
vrange range_source 0 {vdd}
rrange range_source RANGE 1k

* DEVICE UNDER TEST
* oa is swept with WE at VCM, once without and once with a 2 uA probe current
* leaving through sense. The change of each switch's drop over 2 uA is its
* resistance at that oa.
xdut VDD 0 oa WE sense VCM RANGE feedback
vwe WE 0 {vcm}
voa oa 0 {vcm}
isense sense 0 0

.control
set noaskquit

* 1 MOHM RANGE
alter vrange dc = $&vdd
dc voa 0.09 2.91 0.01
alter isense dc = 2u
dc voa 0.09 2.91 0.01
alter isense dc = 0
let ron_force = ((dc2.v(oa) - dc2.v(xdut.top_high)) - (dc1.v(oa) - dc1.v(xdut.top_high))) / 2u
let ron_sense = ((dc2.v(xdut.top_high) - dc2.v(sense)) - (dc1.v(xdut.top_high) - dc1.v(sense))) / 2u
let force_1m_min = vecmin(ron_force)
let force_1m_max = vecmax(ron_force)
let sense_1m_min = vecmin(ron_sense)
let sense_1m_max = vecmax(ron_sense)
print force_1m_min force_1m_max sense_1m_min sense_1m_max

* 100 KOHM RANGE
alter vrange dc = 0
dc voa 0.09 2.91 0.01
alter isense dc = 2u
dc voa 0.09 2.91 0.01
let ron_force = ((dc4.v(oa) - dc4.v(xdut.top_low)) - (dc3.v(oa) - dc3.v(xdut.top_low))) / 2u
let ron_sense = ((dc4.v(xdut.top_low) - dc4.v(sense)) - (dc3.v(xdut.top_low) - dc3.v(sense))) / 2u
let force_100k_min = vecmin(ron_force)
let force_100k_max = vecmax(ron_force)
let sense_100k_min = vecmin(ron_sense)
let sense_100k_max = vecmax(ron_sense)
print force_100k_min force_100k_max sense_100k_min sense_100k_max
.endc
.end
