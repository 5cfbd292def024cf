wimsense-tia block bench: lowpass response, and the transimpedance bandwidth of feedback and lowpass around an ideal amplifier
.csparam vdd={vdd}
.option reltol=1e-5
.include ../../ip/feedback.spice
.include ../../ip/lowpass.spice
.include ../rig.spice

* LOWPASS ALONE
* Driven by an ideal source, loaded by the sampler's 2 pF.
vfilter filter_in 0 dc {vcm} ac 1
xfilter filter_in filter_out 0 lowpass
xload filter_out 0 cap_cmim w=36.5u l=36.5u

* WHOLE NETWORK
* Op-amp stand-in of 100 dB and 2 MHz, the shunt Randles cell on WE, an AC
* current leaving WE, and the sampler's 2 pF on OUT.
vdd VDD 0 {vdd}
vcm VCM 0 {vcm}
vrange range_source 0 {vdd}
rrange range_source RANGE 1k
xvel VEL 0 rig_vel
xsensor WE sensor_node VEL rig_sensor series=0
iwe WE VEL dc 0 ac 1u
gamp VCM integrator VCM WE 1m
ramp integrator VCM 100meg
camp integrator VCM 80p
eamp_out amp_out VCM integrator VCM 1
ramp_out amp_out oa 500
xdut VDD 0 oa WE sense VCM RANGE feedback
xlowpass sense OUT 0 lowpass
xsample OUT 0 cap_cmim w=36.5u l=36.5u

.control
set noaskquit
let half = 1 / sqrt(2)

* 1 MOHM RANGE
op
ac dec 100 10 1meg
let filter = mag(v(filter_out))
let tia = mag(v(OUT)) / mag(v(OUT)[0])
meas ac filter_f3db_hz when filter=half fall=1
meas ac filter_100k find filter at=100k
let filter_100k_db = -20 * log10(filter_100k)
meas ac bw_1m_hz when tia=half fall=1
let rt_1m = mag(v(OUT)[0]) / 1u
print filter_100k_db rt_1m

* 100 KOHM RANGE
alter vrange dc = 0
op
ac dec 100 10 1meg
let tia = mag(v(OUT)) / mag(v(OUT)[0])
meas ac bw_100k_hz when tia=half fall=1
let rt_100k = mag(v(OUT)[0]) / 1u
print rt_100k
.endc
.end
