wimsense-tia core: OTA and class-AB stage as a unity-gain follower through the static chopper
.include ../../ip/bias.spice
.include ../../ip/class_ab.spice
.include ../rig.spice

* CIRCUIT
* VCM is the input and WE the feedback, so the loop has the series cell's feedback factor of one.
* oa carries 100 kOhm, the lowest transimpedance that the output stage drives. The load returns to a
* source of its own: through the host's 100 ohm on VCM it would feed oa / 1000 back into the other gate
* and close a second loop that bypasses the break.
.param phase = 1
xsupply vdd 0 rig_supply
xvcm vcm 0 rig_vcm
vph1 ph1 0 dc {phase == 1 ? vdd : 0}
vph2 ph2 0 dc {phase == 2 ? vdd : 0}
xdut vdd 0 we vcm ph1 ph2 ca cb chopper
xbias vdd 0 ibp_ota ibn_ota ibp_ab ibn_ab bias
xota vdd 0 ca cb ph1 ph2 gp gn ibp_ota ibn_ota abp abn ota
xclass_ab vdd 0 gp gn oa ibp_ab ibn_ab abp abn class_ab
vload load 0 {vcm}
rload oa load 100k
cload oa 0 1p

* LOOP BREAK
* A voltage in series and a current into WE; the measurement combines them.
vinject we oa dc 0 ac 0
iinject 0 we dc 0 ac 0

.nodeset v(xota.ctl1)={phase == 1 ? vdd : 0} v(xota.ctl2)={phase == 1 ? 0 : vdd}
+ v(xota.delay1)={phase == 1 ? vdd : 0} v(xota.delay2)={phase == 1 ? 0 : vdd}
+ v(xota.ctl1b)={phase == 1 ? 0 : vdd} v(xota.ctl2b)={phase == 1 ? vdd : 0}
+ v(oa)={vcm} v(we)={vcm} v(gp)={vdd - 0.65} v(gn)=0.6
+ v(xbias.n1)=0.59 v(xbias.pg)={vdd - 0.91} v(xbias.sense)=0 v(xbias.senseb)={vdd} v(xbias.kick)=0
+ v(ibp_ota)={vdd - 0.74} v(ibp_ab)={vdd - 0.74} v(ibn_ota)=0.69 v(ibn_ab)=0.69
+ v(xota.casn)=0.9 v(xota.casp)={vdd - 0.95} v(xota.tail)={vdd - 1.18} v(xota.bottom)=0.57
+ v(xota.load_gate)={vdd - 0.7} v(xota.fold_a)=0.26 v(xota.fold_b)=0.26 v(abn)=1.33 v(abp)={vdd - 1.58}
.option noopiter

.control
set wr_singlescale
set wr_vecnames
foreach phase 1 2
  alterparam phase = $phase
  reset
  alter @vinject[acmag] = 1
  ac dec 20 1m 1g
  let ratio = -v(oa) / v(we)
  let real = real(ratio)
  let imaginary = imag(ratio)
  wrdata follower_p{$phase}_voltage.txt real imaginary
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 20 1m 1g
  let ratio = i(vinject) / (1 - i(vinject))
  let real = real(ratio)
  let imaginary = imag(ratio)
  wrdata follower_p{$phase}_current.txt real imaginary
  alter @iinject[acmag] = 0
end
.endc
