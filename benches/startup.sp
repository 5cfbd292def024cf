wimsense-tia: bias power-up with VDD ramps of 10 us and 1 ms, loaded as in the OTA and output stage
.include ../ip/bias.spice
.include rig.spice

* The rest of the circuit is left out: whole-circuit ramps stop in ngspice with 'timestep too small'
* in the first 15 us. Each bias pin carries the mirror input and the gates that hang on it in the OTA
* and the output stage, the gates as devices with drain and source on their rail.
.option cshunt=1e-15 trtol=30

.param tramp = 10u
xsupply vdd 0 rig_supply tramp={tramp}
xbias vdd 0 ibp_ota ibn_ota ibp_ab ibn_ab bias

* OTA PINS
xota_p_diode ibp_ota ibp_ota vdd vdd sg13_hv_pmos w=20u l=4u ng=2
xota_p_mirror vdd ibp_ota vdd vdd sg13_hv_pmos w=20u l=4u ng=2
xota_p_tail vdd ibp_ota vdd vdd sg13_hv_pmos w=320u l=4u ng=32
xota_n_diode ibn_ota ibn_ota 0 0 sg13_hv_nmos w=14u l=14u ng=1
xota_n_mirror 0 ibn_ota 0 0 sg13_hv_nmos w=14u l=14u ng=1
xota_n_sink_a 0 ibn_ota 0 0 sg13_hv_nmos w=154u l=14u ng=11
xota_n_sink_b 0 ibn_ota 0 0 sg13_hv_nmos w=154u l=14u ng=11

* OUTPUT STAGE PINS
xab_p_diode ibp_ab ibp_ab vdd vdd sg13_hv_pmos w=20u l=4u ng=2
xab_p_feed vdd ibp_ab vdd vdd sg13_hv_pmos w=20u l=4u ng=2
xab_n_diode ibn_ab ibn_ab 0 0 sg13_hv_nmos w=14u l=14u ng=1
xab_n_feed 0 ibn_ab 0 0 sg13_hv_nmos w=14u l=14u ng=1

* The bias current is the drain current of the reference mirror device, xmp1.
.control
save v(vdd) @n.xbias.xmp1.nsg13_hv_pmos[ids]
set wr_singlescale
set wr_vecnames
tran 0.1u 200u
let vdd = v(vdd)
let bias = abs(@n.xbias.xmp1.nsg13_hv_pmos[ids])
wrdata ramp_fast.txt vdd bias
alterparam tramp = 1m
reset
tran 1u 1.2m
let vdd = v(vdd)
let bias = abs(@n.xbias.xmp1.nsg13_hv_pmos[ids])
wrdata ramp_slow.txt vdd bias
.endc
