wimsense-tia: loop gain at the OTA gate, both ranges, both chopper phases, shunt and series cell
.include probed.spice
.include rig.spice

* CIRCUIT
.param phase = 1
.param rng = 1
xdut vdd 0 we vcm ph1 ph2 range out tia_probed
xsupply vdd 0 rig_supply
xvcm vcm 0 rig_vcm
xvel vel 0 rig_vel
xstatic ph1 ph2 range 0 rig_static phase={phase} rng={rng}
xsensor we node vel rig_sensor series=0
xadc out held vdd 0 rig_adc
.include nodeset.inc

* Each case is run twice at the gate that carries WE: a voltage in series (Tv = -V(chopper side) / V(gate))
* and a current into the gate (Ti = -I(probe) / I(gate)). The measurement combines them.
.control
set wr_singlescale
set wr_vecnames

* phase 1, injection at ga
foreach range 1 0
  alterparam phase = 1
  alterparam rng = $range
  reset
  foreach series 0 1
    let link = 1 + $series * 1e9
    alter @r.xsensor.rlink[resistance] = $&link
    alter @v.xdut.vga[acmag] = 1
    ac dec 20 1m 100meg
    let ratio = -v(xdut.ca) / v(xdut.ga)
    let real = real(ratio)
    let imaginary = imag(ratio)
    wrdata loop_r{$range}_s{$series}_p1_voltage.txt real imaginary
    alter @v.xdut.vga[acmag] = 0
    alter @i.xdut.iga[acmag] = 1
    ac dec 20 1m 100meg
    let ratio = i(v.xdut.vga) / (1 - i(v.xdut.vga))
    let real = real(ratio)
    let imaginary = imag(ratio)
    wrdata loop_r{$range}_s{$series}_p1_current.txt real imaginary
    alter @i.xdut.iga[acmag] = 0
  end
end
* phase 2, injection at gb
foreach range 1 0
  alterparam phase = 2
  alterparam rng = $range
  reset
  foreach series 0 1
    let link = 1 + $series * 1e9
    alter @r.xsensor.rlink[resistance] = $&link
    alter @v.xdut.vgb[acmag] = 1
    ac dec 20 1m 100meg
    let ratio = -v(xdut.cb) / v(xdut.gb)
    let real = real(ratio)
    let imaginary = imag(ratio)
    wrdata loop_r{$range}_s{$series}_p2_voltage.txt real imaginary
    alter @v.xdut.vgb[acmag] = 0
    alter @i.xdut.igb[acmag] = 1
    ac dec 20 1m 100meg
    let ratio = i(v.xdut.vgb) / (1 - i(v.xdut.vgb))
    let real = real(ratio)
    let imaginary = imag(ratio)
    wrdata loop_r{$range}_s{$series}_p2_current.txt real imaginary
    alter @i.xdut.igb[acmag] = 0
  end
end
.endc
