* Low-pass alone, driven from an ideal sense line, with the sampler's 2 pF on OUT.
vsense sense 0 dc {vcm} ac 1
xdut sense OUT 0 lowpass
xsample OUT 0 cap_cmim w=36.5u l=36.5u

.control
set wr_singlescale
set wr_vecnames
op
ac dec 10 10k 1meg
* dec 10 from 10 kHz puts 100 kHz at index 10
let at_chop = abs(v(OUT))
let lowpass_at_chop = at_chop[10]
echo "lowpass_at_chop = $&lowpass_at_chop"
noise v(OUT) vsense dec 10 0.01 1k
setplot noise1
wrdata lowpass_noise.txt onoise_spectrum
.endc
