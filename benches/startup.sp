wimsense-tia: bias power-up with VDD ramps of 10 us and 1 ms, loaded as in the OTA and output stage
.include ../ip/bias.spice
.include rig.spice

* Each bias pin carries the mirror input and the gates that hang on it in the OTA and the output stage,
* the gates as devices with drain and source on their rail. The whole circuit's power-up is the bench
* powerup. A second copy has VDD up from the start and its core held at zero current through the
* operating point, so only the start-up circuit can get it going once the transient releases it.
.option trtol=30

.param tramp = 10u
xsupply vdd 0 rig_supply tramp={tramp}
xbias vdd 0 ibp_ota ibn_ota ibp_ab ibn_ab bias
xsupply_held vdd_held 0 rig_supply
xheld vdd_held 0 ibp_ota_held ibn_ota_held ibp_ab_held ibn_ab_held bias
.ic v(xheld.pg)={vdd} v(xheld.n1)=0 v(xheld.rs)=0 v(xheld.sense)=0

* OTA AND OUTPUT STAGE PINS
.subckt startup_loads VDD VSS ibp_ota ibn_ota ibp_ab ibn_ab
xota_p_diode ibp_ota ibp_ota VDD VDD sg13_hv_pmos w=20u l=4u ng=2
xota_p_mirror VDD ibp_ota VDD VDD sg13_hv_pmos w=20u l=4u ng=2
xota_p_tail VDD ibp_ota VDD VDD sg13_hv_pmos w=200u l=4u ng=20
xota_n_diode ibn_ota ibn_ota VSS VSS sg13_hv_nmos w=14u l=14u ng=1
xota_n_mirror VSS ibn_ota VSS VSS sg13_hv_nmos w=14u l=14u ng=1
xota_n_sink_a VSS ibn_ota VSS VSS sg13_hv_nmos w=168u l=14u ng=12
xota_n_sink_b VSS ibn_ota VSS VSS sg13_hv_nmos w=168u l=14u ng=12
xab_p_diode ibp_ab ibp_ab VDD VDD sg13_hv_pmos w=20u l=4u ng=2
xab_p_feed VDD ibp_ab VDD VDD sg13_hv_pmos w=20u l=4u ng=2
xab_n_diode ibn_ab ibn_ab VSS VSS sg13_hv_nmos w=14u l=14u ng=1
xab_n_feed VSS ibn_ab VSS VSS sg13_hv_nmos w=14u l=14u ng=1
.ends startup_loads
xloads vdd 0 ibp_ota ibn_ota ibp_ab ibn_ab startup_loads
xloads_held vdd_held 0 ibp_ota_held ibn_ota_held ibp_ab_held ibn_ab_held startup_loads

* The bias current is the drain current of the reference mirror device, xmp1. The held copy is read
* from the run with the fast ramp.
.control
save v(vdd) v(vdd_held) @n.xbias.xmp1.nsg13_hv_pmos[ids] @n.xheld.xmp1.nsg13_hv_pmos[ids]
set wr_singlescale
set wr_vecnames
tran 0.1u 200u
let vdd = v(vdd)
let bias = abs(@n.xbias.xmp1.nsg13_hv_pmos[ids])
wrdata ramp_fast.txt vdd bias
let vdd = v(vdd_held)
let bias = abs(@n.xheld.xmp1.nsg13_hv_pmos[ids])
wrdata held.txt vdd bias
alterparam tramp = 1m
reset
tran 1u 1.2m
let vdd = v(vdd)
let bias = abs(@n.xbias.xmp1.nsg13_hv_pmos[ids])
wrdata ramp_slow.txt vdd bias
.endc
