* Current noise and admittance of the feedback network at WE, with WE and oa held at VCM. The input
* current flows wholly through vwe, so the noise referred to it is the network's own at WE.
.csparam vdd = {vdd}

* HOST
vdd VDD 0 {vdd}
vcm VCM 0 {vcm}
vrange range_source 0 {vdd}
rrange range_source RANGE 1k

* FEEDBACK AND LOAD
xdut VDD 0 oa WE sense VCM RANGE feedback
xfilter sense OUT 0 lowpass
voa oa 0 dc {vcm} ac 0
vwe WE hold 0
vhold hold 0 {vcm}
iin 0 WE dc 0 ac 1
hcurrent current 0 vwe 1

.control
set wr_singlescale
set wr_vecnames
foreach select 1 0
  if $select eq 1
    set range = high
    set spectrum = noise1
    alter vrange dc = $&vdd
  else
    set range = low
    set spectrum = noise3
    alter vrange dc = 0
  end
  op
  noise v(current) iin dec 10 0.01 1k
  setplot $spectrum
  wrdata feedback_noise_{$range}.txt inoise_spectrum

* admittance from oa
  alter @iin[acmag] = 0
  alter @voa[acmag] = 1
  ac dec 5 10k 100k
  let conductance = real(i(vwe))
  let susceptance = imag(i(vwe))
  wrdata feedback_admittance_{$range}.txt conductance susceptance
  alter @iin[acmag] = 1
  alter @voa[acmag] = 0
end
.endc
