wimsense-tia block bench: feedback transimpedance against the string value and leakage into WE, both ranges
.csparam vdd={vdd}
.csparam vcm={vcm}
.option reltol=1e-5
.include ../../ip/feedback.spice
.include ../../ip/lowpass.spice

* HOST
vdd VDD 0 {vdd}
vcm VCM 0 {vcm}
vrange range_source 0 {vdd}
rrange range_source RANGE 1k

* DEVICE UNDER TEST
* WE is held at VCM by a source and oa is forced, so the WE current and the
* sense voltage give R_T without a loop. The low-pass is the load on sense.
xdut VDD 0 oa WE sense VCM RANGE feedback
xfilter sense OUT 0 lowpass
vwe WE 0 {vcm}
voa oa 0 {vcm}

* REFERENCE STRINGS
* Same geometry, and the WE current copied into them.
vreference reference0 0 {vcm}
xref1 reference0 reference1 0 rhigh w=6u l=435.2u
xref2 reference1 reference2 0 rhigh w=6u l=435.2u
xref3 reference2 reference3 0 rhigh w=6u l=435.2u
xref4 reference3 reference4 0 rhigh w=6u l=435.2u
xref5 reference4 reference5 0 rhigh w=6u l=435.2u
xref6 reference5 reference6 0 rhigh w=6u l=435.2u
xref7 reference6 reference7 0 rhigh w=6u l=435.2u
xref8 reference7 reference8 0 rhigh w=6u l=435.2u
xref9 reference8 reference9 0 rhigh w=6u l=435.2u
xref10 reference9 reference10 0 rhigh w=6u l=435.2u
fref 0 reference10 vwe 1
xref11 reference0 reference11 0 rhigh w=6u l=435.2u
fref11 0 reference11 vwe 1

* UNIT AT 1 UA
iunit 0 unit 1u
xunit unit 0 0 rhigh w=6u l=435.2u

.control
set noaskquit
op
let runit = v(unit) / 1u
set scale = $&runit
echo "unit_ohm = $scale"

* LEAKAGE WITH OA AT VCM
alter vrange dc = $&vdd
op
let leak_1m_pa = i(vwe) * 1e12
let idd_1m_na = -i(vdd) * 1e9
print leak_1m_pa idd_1m_na
alter vrange dc = 0
op
let leak_100k_pa = i(vwe) * 1e12
let idd_100k_na = -i(vdd) * 1e9
print leak_100k_pa idd_100k_na

* FULL SCALE
* oa is set 1 V times the corner's scale from VCM, about full scale in each
* range. The unselected string's current is its top voltage over its value.
foreach range 1m 100k
  if $range eq 1m
    alter vrange dc = $&vdd
    set top = top_high
    set other = top_low
    set reference = reference10
    set other_ohm = $scale
  else
    alter vrange dc = 0
    set top = top_low
    set other = top_high
    set reference = reference11
    let other_ohm = 10 * $scale
    set other_ohm = $&other_ohm
  end
  foreach sign 1 -1
    if $sign eq 1
      set side = plus
    else
      set side = minus
    end
    let level = vcm + $sign * $scale / 1e5
    alter voa dc = $&level
    op
    let i_we = i(vwe)
    let rt = (v(sense) - v(VCM)) / i_we
    let string = (v($reference) - v(VCM)) / i_we
    let rt_err_pct = (rt / string - 1) * 100
    let force_drop_mv = (v(oa) - v(xdut.$top)) * 1000
    let leak_pa = (v(xdut.$other) - v(WE)) / $other_ohm * 1e12
    echo "rt_{$range}_{$side}_ohm = $&rt"
    echo "string_{$range}_{$side}_ohm = $&string"
    echo "rt_err_{$range}_{$side}_pct = $&rt_err_pct"
    echo "force_drop_{$range}_{$side}_mv = $&force_drop_mv"
    echo "leak_unselected_{$range}_{$side}_pa = $&leak_pa"
  end
end
.endc
.end
