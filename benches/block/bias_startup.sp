wimsense-tia block bench: bias start-up with VDD ramped in 10 us and in 1 ms
.include ../rig.spice
.include ../../ip/bias.spice

* FAST RAMP
xsupply_fast VDD_fast 0 rig_supply tramp=10u
xload_fast_p1 ibp_ota_fast ibp_ota_fast VDD_fast VDD_fast sg13_hv_pmos w=2u l=2u
xload_fast_p2 ibp_ab_fast ibp_ab_fast VDD_fast VDD_fast sg13_hv_pmos w=2u l=2u
xload_fast_n1 ibn_ota_fast ibn_ota_fast 0 0 sg13_hv_nmos w=1u l=2u
xload_fast_n2 ibn_ab_fast ibn_ab_fast 0 0 sg13_hv_nmos w=1u l=2u
xfast VDD_fast 0 ibp_ota_fast ibn_ota_fast ibp_ab_fast ibn_ab_fast bias

* SLOW RAMP
xsupply_slow VDD_slow 0 rig_supply tramp=1m
xload_slow_p1 ibp_ota_slow ibp_ota_slow VDD_slow VDD_slow sg13_hv_pmos w=2u l=2u
xload_slow_p2 ibp_ab_slow ibp_ab_slow VDD_slow VDD_slow sg13_hv_pmos w=2u l=2u
xload_slow_n1 ibn_ota_slow ibn_ota_slow 0 0 sg13_hv_nmos w=1u l=2u
xload_slow_n2 ibn_ab_slow ibn_ab_slow 0 0 sg13_hv_nmos w=1u l=2u
xslow VDD_slow 0 ibp_ota_slow ibn_ota_slow ibp_ab_slow ibn_ab_slow bias

* HELD AT ZERO
* VDD is up from the start and the core nodes are clamped to the zero-current
* state through the operating point, so only the start-up circuit can get it going.
xsupply_held VDD_held 0 rig_supply
xload_held_p1 ibp_ota_held ibp_ota_held VDD_held VDD_held sg13_hv_pmos w=2u l=2u
xload_held_p2 ibp_ab_held ibp_ab_held VDD_held VDD_held sg13_hv_pmos w=2u l=2u
xload_held_n1 ibn_ota_held ibn_ota_held 0 0 sg13_hv_nmos w=1u l=2u
xload_held_n2 ibn_ab_held ibn_ab_held 0 0 sg13_hv_nmos w=1u l=2u
xheld VDD_held 0 ibp_ota_held ibn_ota_held ibp_ab_held ibn_ab_held bias
.ic v(xheld.pg)={vdd} v(xheld.n1)=0 v(xheld.rs)=0 v(xheld.sense)=0

.option method=gear reltol=1e-4

.control
save v(VDD_fast) v(VDD_slow) @n.xfast.xmp1.nsg13_hv_pmos[ids] @n.xslow.xmp1.nsg13_hv_pmos[ids] @n.xheld.xmp1.nsg13_hv_pmos[ids] @n.xheld.xms.nsg13_hv_nmos[ids] @n.xfast.xms.nsg13_hv_nmos[ids] @n.xslow.xms.nsg13_hv_nmos[ids] @n.xfast.xpu3.nsg13_hv_pmos[ids] @n.xslow.xpu3.nsg13_hv_pmos[ids]
tran 20n 1.2m 0 200n
let iref_fast = abs(@n.xfast.xmp1.nsg13_hv_pmos[ids])
let iref_slow = abs(@n.xslow.xmp1.nsg13_hv_pmos[ids])
let iref_held = abs(@n.xheld.xmp1.nsg13_hv_pmos[ids])

* FINAL VALUES
meas tran vdd_end find v(VDD_fast) at=1.2m
meas tran iref_fast_end find iref_fast at=1.2m
meas tran iref_slow_end find iref_slow at=1.2m
meas tran kick_fast_end find @n.xfast.xms.nsg13_hv_nmos[ids] at=1.2m
meas tran kick_slow_end find @n.xslow.xms.nsg13_hv_nmos[ids] at=1.2m
meas tran pullup_fast_end find @n.xfast.xpu3.nsg13_hv_pmos[ids] at=1.2m
meas tran kick_fast_peak max @n.xfast.xms.nsg13_hv_nmos[ids]
meas tran kick_slow_peak max @n.xslow.xms.nsg13_hv_nmos[ids]
meas tran iref_held_end find iref_held at=1.2m
meas tran iref_held_start find iref_held at=0
meas tran kick_held_peak max @n.xheld.xms.nsg13_hv_nmos[ids]
meas tran kick_held_end find @n.xheld.xms.nsg13_hv_nmos[ids] at=1.2m

* SETTLING
* The error is taken against the value at the end of the run, and the last
* time it leaves the 2 % band is counted from the moment VDD passes 90 %.
let vdd90 = 0.9*vdd_end
let err_fast = abs(iref_fast/iref_fast_end - 1)
let err_slow = abs(iref_slow/iref_slow_end - 1)
meas tran t90_fast when v(VDD_fast)=vdd90 cross=1
meas tran t90_slow when v(VDD_slow)=vdd90 cross=1
meas tran tin_fast when err_fast=0.02 cross=last
meas tran tin_slow when err_slow=0.02 cross=last
let err_held = abs(iref_held/iref_held_end - 1)
meas tran tin_held when err_held=0.02 cross=last
let settle_held_us = tin_held*1e6
let settle_fast_us = (tin_fast - t90_fast)*1e6
let settle_slow_us = (tin_slow - t90_slow)*1e6
let settle_us = max(max(settle_fast_us, settle_slow_us), 0)
let bias_ratio = iref_slow_end/1u
let bias_ratio_fast = iref_fast_end/1u
let kick_end_na = max(max(abs(kick_fast_end), abs(kick_slow_end)), abs(kick_held_end))*1e9
let pullup_end_na = pullup_fast_end*1e9
print settle_fast_us settle_slow_us settle_held_us settle_us bias_ratio bias_ratio_fast kick_end_na pullup_end_na kick_fast_peak kick_slow_peak kick_held_peak iref_held_start
.endc
.end
