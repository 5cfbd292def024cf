* Starting guesses for the OTA's phase latch, the range logic, the loop and the bias chain, which the
* operating point does not always find alone (two ratio samples in 30 failed without the bias chain).
* The deck sets phase (1 or 2) and rng (1 selects 1 MOhm). Bias values are those at tt.
.nodeset v(xdut.xota.ctl1)={phase == 1 ? vdd : 0} v(xdut.xota.ctl2)={phase == 1 ? 0 : vdd}
+ v(xdut.xota.delay1)={phase == 1 ? vdd : 0} v(xdut.xota.delay2)={phase == 1 ? 0 : vdd}
+ v(xdut.xota.ctl1b)={phase == 1 ? 0 : vdd} v(xdut.xota.ctl2b)={phase == 1 ? vdd : 0}
+ v(xdut.xfeedback.enable_high)={rng * vdd} v(xdut.xfeedback.enable_b_high)={(1 - rng) * vdd}
+ v(xdut.xfeedback.enable_low)={(1 - rng) * vdd} v(xdut.xfeedback.enable_b_low)={rng * vdd}
+ v(xdut.xfeedback.shunt_high)={(1 - rng) * vdd} v(xdut.xfeedback.shunt_low)={rng * vdd}
+ v(xdut.oa)={vcm} v(xdut.sense)={vcm} v(xdut.gp)={vdd - 0.65} v(xdut.gn)=0.6
+ v(xdut.xbias.n1)=0.59 v(xdut.xbias.pg)={vdd - 0.91} v(xdut.xbias.sense)=0 v(xdut.xbias.senseb)={vdd}
+ v(xdut.xbias.kick)=0 v(xdut.ibp_ota)={vdd - 0.74} v(xdut.ibp_ab)={vdd - 0.74} v(xdut.ibn_ota)=0.69
+ v(xdut.ibn_ab)=0.69 v(xdut.xota.casn)=0.9 v(xdut.xota.casp)={vdd - 0.95} v(xdut.xota.tail)={vdd - 1.18}
+ v(xdut.xota.bottom)=0.57 v(xdut.xota.load_gate)={vdd - 0.7} v(xdut.xota.fold_a)=0.26
+ v(xdut.xota.fold_b)=0.26 v(xdut.xota.top_a)={vdd - 0.22} v(xdut.xota.top_b)={vdd - 0.22}
+ v(xdut.abn)=1.33 v(xdut.abp)={vdd - 1.58} v(xdut.xclass_ab.stack_n)=0.57
+ v(xdut.xclass_ab.stack_p)={vdd - 0.63}

* Straight to gmin stepping: the first plain Newton solve from these guesses failed in two ratio samples
* at tt and in the 10 uA staircase at ss, and gmin stepping from it did not recover.
.option noopiter
