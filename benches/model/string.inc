* Feedback network alone with the low-pass as its load. WE is held at VCM and oa is swept, so the WE
* current and the sense voltage give the string without a loop.
.csparam vdd = {vdd}
.csparam vcm = {vcm}

* HOST
vdd VDD 0 {vdd}
vcm VCM 0 {vcm}
vrange range_source 0 {vdd}
rrange range_source RANGE 1k

* FEEDBACK AND LOAD
xdut VDD 0 oa WE sense VCM RANGE feedback
xfilter sense OUT 0 lowpass
vwe WE 0 {vcm}
voa oa 0 {vcm}

.control
set wr_singlescale
set wr_vecnames
* the corner's VCM, against which the sense voltage is taken
echo "vcm = $&vcm"
foreach select 1 0
  if $select eq 1
    set range = high
    alter vrange dc = $&vdd
    set full_scale = 1e-6
  else
    set range = low
    alter vrange dc = 0
    set full_scale = 10e-6
  end

* leakage into WE with no voltage across the string
  op
  let leakage = i(vwe)
  echo "leakage_{$range} = $&leakage"

* sweep to 1.1 FS either side, scaled by a first estimate of the string
  let probe = vcm + 0.2
  alter voa dc = $&probe
  op
  let string = (v(sense) - vcm) / i(vwe)
  echo "string_{$range} = $&string"

* the same point 10 K warmer, for the temperature coefficient
  let hot = corner_temp + 10
  option temp = $&hot
  op
  let string = (v(sense) - vcm) / i(vwe)
  echo "string_hot_{$range} = $&string"
  option temp = $&corner_temp
  op

  let swing = 1.1 * $full_scale * 0.2 / i(vwe)
  let start = vcm - swing
  let stop = vcm + swing
  let step = swing / 10
  dc voa $&start $&stop $&step
  let top = v(xdut.top_$range)
  wrdata string_{$range}.txt i(vwe) v(sense) v(oa) top
  alter voa dc = $&vcm
end
.endc
