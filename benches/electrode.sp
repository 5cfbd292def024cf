wimsense-tia: loop margin and settling of OUT with an electrode of given Rs and Cdl, chopper still
.include probed.spice
.include rig.spice

* CIRCUIT
* The cell is the Randles cell of the rig with Rs = cell_rs and Cdl = cell_cdl from the corner's parameters.
.param phase = 1
.param rng = 1
.param full_scale = 1u
xdut vdd 0 we vcm ph1 ph2 range out tia_probed
xsupply vdd 0 rig_supply
xvcm vcm 0 rig_vcm
xvel vel 0 rig_vel
xstatic ph1 ph2 range 0 rig_static phase={phase} rng={rng}
rs we cell {cell_rs}
rct cell vel 1meg
cdl cell vel {cell_cdl}
xadc out held vdd 0 rig_adc tstart=1
istim we vel pwl(0 {-full_scale / 2} 1m {-full_scale / 2} 1.001m {full_scale / 2})
.include nodeset.inc

.control
set wr_singlescale
set wr_vecnames
foreach range 1 0
  let scale = 1e-6
  if $range = 0
    let scale = 1e-5
    alterparam rng = 0
    alterparam full_scale = 10u
    reset
  end

  * loop gain at ga, voltage and current injection
  alter @v.xdut.vga[acmag] = 1
  ac dec 20 1m 100meg
  let ratio = -v(xdut.ca) / v(xdut.ga)
  let real = real(ratio)
  let imaginary = imag(ratio)
  wrdata electrode_r{$range}_voltage.txt real imaginary
  alter @v.xdut.vga[acmag] = 0
  alter @i.xdut.iga[acmag] = 1
  ac dec 20 1m 100meg
  let ratio = i(v.xdut.vga) / (1 - i(v.xdut.vga))
  let real = real(ratio)
  let imaginary = imag(ratio)
  wrdata electrode_r{$range}_current.txt real imaginary
  alter @i.xdut.iga[acmag] = 0

  * full-scale step at 1 ms, settling to 0.1 % of the run's own full scale
  * The step is limited to 0.2 us, since Newton diverged on longer steps while the output slewed.
  tran 1u 21m 0 0.2u
  meas tran before avg v(out) from=0.5m to=1m
  meas tran after avg v(out) from=20m to=21m
  let band = abs(after - before) * 1e-3
  let error = abs(v(out) - after)
  meas tran last when error=band cross=last
  let settle_us = (last - 1.001e-3) * 1e6
  let rt_kohm = (after - before) / scale / 1e3
  echo "settle_r{$range}_us = $&settle_us"
  echo "rt_r{$range}_kohm = $&rt_kohm"
end
.endc
