wimsense-tia block bench: feedback ratio of the two transimpedances, one mismatch sample
.csparam vdd={vdd}
.csparam vcm={vcm}
.option reltol=1e-5
.include ../../ip/feedback.spice

* HOST
vdd VDD 0 {vdd}
vcm VCM 0 {vcm}
vrange range_source 0 {vdd}
rrange range_source RANGE 1k

* DEVICE UNDER TEST
* WE held at VCM, oa forced to half of full scale either side of VCM.
xdut VDD 0 oa WE sense VCM RANGE feedback
vwe WE 0 {vcm}
voa oa 0 {vcm}

.control
set noaskquit
let plus = vcm + 0.5
let minus = vcm - 0.5

* 1 MOHM RANGE
alter vrange dc = $&vdd
alter voa dc = $&plus
op
alter voa dc = $&minus
op

* 100 KOHM RANGE
alter vrange dc = 0
alter voa dc = $&plus
op
alter voa dc = $&minus
op

let rt_high = (op1.v(sense) - op2.v(sense)) / (op1.i(vwe) - op2.i(vwe))
let rt_low = (op3.v(sense) - op4.v(sense)) / (op3.i(vwe) - op4.i(vwe))
let ratio_err_pct = (rt_high / rt_low / 10 - 1) * 100
print rt_high rt_low ratio_err_pct
.endc
.end
