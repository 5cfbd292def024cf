* OTA with its output stage and bias, chopper static in phase 1, as a follower closed by a DC servo that
* opens above a fraction of a picohertz.
.csparam vdd = {vdd}

* SUPPLY AND CLOCK
vdd VDD 0 {vdd}
vph1 PH1 0 {vdd}
vph2 PH2 0 0

* AMPLIFIER
xbias VDD 0 ibp_ota ibn_ota ibp_ab ibn_ab bias
xota VDD 0 ga gb PH1 PH2 gp gn ibp_ota ibn_ota abp abn ota
xab VDD 0 gp gn oa ibp_ab ibn_ab abp abn class_ab

* DC SERVO
vgb gb 0 dc {vcm} ac 1
bservo ga 0 v = v(oa_slow)
esense copy 0 oa 0 1
rslow copy oa_slow 1 noisy=0
cslow oa_slow 0 1e12

* Starting guesses in amplifier_start.inc

.control
set wr_singlescale
set wr_vecnames
op
let prechop_offset = v(ga) - v(gb)
echo "prechop_offset = $&prechop_offset"

ac dec 10 1e-4 1
let gain = abs(v(oa))
let loop_gain = gain[0]
echo "loop_gain = $&loop_gain"

noise v(oa) vgb dec 10 1 1meg
setplot noise1
wrdata amplifier_noise.txt inoise_spectrum
.endc
