wimsense-tia block bench: chopper on-resistance of the four switches at the VCM level
.include ../rig.spice
.include ../../ip/chopper.spice

* HOST
* WE and VCM are driven stiffly and 1 uA is drawn from each gate node.
xsupply VDD 0 rig_supply
vwe WE 0 dc {vcm}
vvcm VCM 0 dc {vcm}
xclock1 PH1 PH2 0 rig_clock chop=0 phase=1
xclock2 PH1_2 PH2_2 0 rig_clock chop=0 phase=2
iload_a1 ca 0 1u
iload_b1 cb 0 1u
iload_a2 ca_2 0 1u
iload_b2 cb_2 0 1u

xdut1 VDD 0 WE VCM PH1 PH2 ca cb chopper
xdut2 VDD 0 WE VCM PH1_2 PH2_2 ca_2 cb_2 chopper

.control
op
let ron_we_a = (v(WE) - v(ca))/1u
let ron_vcm_b = (v(VCM) - v(cb))/1u
let ron_vcm_a = (v(VCM) - v(ca_2))/1u
let ron_we_b = (v(WE) - v(cb_2))/1u
print ron_we_a ron_vcm_b ron_vcm_a ron_we_b
.endc
.end
