* Starting guesses for the OTA's phase latch, the range logic and the loop, which the operating point
* does not always find alone. The deck sets phase (1 or 2) and rng (1 selects 1 MOhm).
.nodeset v(xdut.xota.ctl1)={phase == 1 ? vdd : 0} v(xdut.xota.ctl2)={phase == 1 ? 0 : vdd}
+ v(xdut.xota.delay1)={phase == 1 ? vdd : 0} v(xdut.xota.delay2)={phase == 1 ? 0 : vdd}
+ v(xdut.xota.ctl1b)={phase == 1 ? 0 : vdd} v(xdut.xota.ctl2b)={phase == 1 ? vdd : 0}
+ v(xdut.xfeedback.enable_high)={rng * vdd} v(xdut.xfeedback.enable_b_high)={(1 - rng) * vdd}
+ v(xdut.xfeedback.enable_low)={(1 - rng) * vdd} v(xdut.xfeedback.enable_b_low)={rng * vdd}
+ v(xdut.xfeedback.shunt_high)={(1 - rng) * vdd} v(xdut.xfeedback.shunt_low)={rng * vdd}
+ v(xdut.oa)={vcm} v(xdut.sense)={vcm} v(xdut.gp)={vdd - 0.65} v(xdut.gn)=0.6
