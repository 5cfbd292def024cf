wimsense-tia block bench: lowpass resistor noise referred to the input of the 1 MOhm range
.option sparse
.include ../../ip/lowpass.spice

* DEVICE UNDER TEST
* The sense line is an ideal, noiseless source. OUT carries the sampler's 2 pF.
vsense sense 0 dc {vcm} ac 1
xdut sense OUT 0 lowpass
xsample OUT 0 cap_cmim w=36.5u l=36.5u

* TRANSIMPEDANCE
* Ten 100 kOhm units, the 1 MOhm string at this corner.
iunit 0 unit 1u
xunit unit 0 0 rhigh w=6u l=435.2u

.control
set noaskquit
op
let rt = 10 * v(unit) / 1u
noise v(OUT) vsense dec 50 0.01 1k
setplot noise1
let density_1hz_nv = onoise_spectrum[100] * 1e9
print frequency[100] density_1hz_nv
setplot noise2
let out_rms_uv = onoise_total * 1e6
let in_rms_pa = onoise_total / op1.rt * 1e12
print out_rms_uv in_rms_pa
.endc
.end
