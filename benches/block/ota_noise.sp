wimsense-tia block: ota and class_ab input-referred noise, static phase 1, oa held at VCM by a DC servo
.include ../../ip/ota.spice
.include ../../ip/class_ab.spice

* SUPPLIES AND BIAS
vdd_ota vdd_ota 0 {vdd}
vdd_ab vdd_ab 0 {vdd}
ibp_ota ibp_ota 0 1u
ibn_ota 0 ibn_ota 1u
ibp_ab ibp_ab 0 1u
ibn_ab 0 ibn_ab 1u
vph1 PH1 0 {vdd}
vph2 PH2 0 0

* AMPLIFIER
xota vdd_ota 0 ga gb PH1 PH2 gp gn ibp_ota ibn_ota abp abn ota
xab vdd_ab 0 gp gn oa ibp_ab ibn_ab abp abn class_ab

* DC SERVO
* Noiseless, and open above a few microhertz
vgb gb 0 dc {vcm} ac 1
bservo ga 0 v = v(oa_slow)
esense sense 0 oa 0 1
rslow sense oa_slow 1 noisy=0
cslow oa_slow 0 1e6

* The phase latch has two states, so the operating point starts from phase 1
.nodeset v(xota.ctl1)={vdd} v(xota.ctl2)=0 v(xota.delay1)={vdd} v(xota.delay2)=0 v(xota.ctl1b)=0 v(xota.ctl2b)={vdd}

.control
op
noise v(oa) vgb dec 20 1 10meg
setplot noise1
let en = inoise_spectrum * 1e9
* dec 20 from 1 Hz puts every decade on an index of 20 * log10(f)
let en_1hz_nv = en[0]
let en_100hz_nv = en[40]
let en_1khz_nv = en[60]
let en_10khz_nv = en[80]
let en_100khz_nv = en[100]
let en_1mhz_nv = en[120]
echo "en_1hz_nv = $&en_1hz_nv"
echo "en_100hz_nv = $&en_100hz_nv"
echo "en_1khz_nv = $&en_1khz_nv"
echo "en_10khz_nv = $&en_10khz_nv"
echo "en_100khz_nv = $&en_100khz_nv"
echo "en_1mhz_nv = $&en_1mhz_nv"
.endc
