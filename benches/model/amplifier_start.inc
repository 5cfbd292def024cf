* Starting guesses of the amplifier decks (amplifier, residual), which model/bench.py includes after them.
* The bias chain and the phase latch have more than one state
.nodeset v(xota.ctl1)={vdd} v(xota.ctl2)=0 v(xota.delay1)={vdd} v(xota.delay2)=0 v(xota.ctl1b)=0
+ v(xota.ctl2b)={vdd} v(xbias.n1)=0.59 v(xbias.pg)={vdd - 0.91} v(xbias.sense)=0 v(xbias.senseb)={vdd}
+ v(xbias.kick)=0 v(ibp_ota)={vdd - 0.74} v(ibp_ab)={vdd - 0.74} v(ibn_ota)=0.69 v(ibn_ab)=0.69
+ v(xota.casn)=0.9 v(xota.casp)={vdd - 0.95} v(oa)={vcm} v(gp)={vdd - 0.65} v(gn)=0.6
+ v(abn)=1.33 v(abp)={vdd - 1.58}
