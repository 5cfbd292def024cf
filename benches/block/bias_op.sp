wimsense-tia block bench: bias operating point, supply and temperature
.include ../../ip/bias.spice

vsupply VDD 0 dc {vdd}

* RECEIVING DIODES
* PMOS diodes from VDD on the sinking pins, NMOS diodes to VSS on the sourcing pins
vout_ota_p load_p1 ibp_ota 0
xload_p1 load_p1 load_p1 VDD VDD sg13_hv_pmos w=2u l=2u
vout_ab_p load_p2 ibp_ab 0
xload_p2 load_p2 load_p2 VDD VDD sg13_hv_pmos w=2u l=2u
vout_ota_n ibn_ota load_n1 0
xload_n1 load_n1 load_n1 0 0 sg13_hv_nmos w=1u l=2u
vout_ab_n ibn_ab load_n2 0
xload_n2 load_n2 load_n2 0 0 sg13_hv_nmos w=1u l=2u

xdut VDD 0 ibp_ota ibn_ota ibp_ab ibn_ab bias

.control
* OPERATING POINT
op
let iref_ua = abs(@n.xdut.xmp1.nsg13_hv_pmos[ids])*1e6
let idd_ua = -i(vsupply)*1e6
let ibp_ota_ua = i(vout_ota_p)*1e6
let ibp_ab_ua = i(vout_ab_p)*1e6
let ibn_ota_ua = i(vout_ota_n)*1e6
let ibn_ab_ua = i(vout_ab_n)*1e6
let istart_pullup_na = @n.xdut.xpu3.nsg13_hv_pmos[ids]*1e9
let istart_kick_na = @n.xdut.xms.nsg13_hv_nmos[ids]*1e9
print iref_ua idd_ua ibp_ota_ua ibp_ab_ua ibn_ota_ua ibn_ab_ua istart_pullup_na istart_kick_na
print v(ibp_ota) v(ibn_ota) v(xdut.pg) v(xdut.n1) v(xdut.sense)

* SUPPLY SWEEP
dc vsupply 3.0 3.6 0.3
let iref = abs(@n.xdut.xmp1.nsg13_hv_pmos[ids])*1e6
let ibp = i(vout_ota_p)*1e6
let ibn = i(vout_ota_n)*1e6
let idd = -i(vsupply)*1e6
print iref ibp ibn idd
let iref_span_pct = (maximum(iref) - minimum(iref))/mean(iref)*100
let ibp_span_pct = (maximum(ibp) - minimum(ibp))/mean(ibp)*100
let ibn_span_pct = (maximum(ibn) - minimum(ibn))/mean(ibn)*100
print iref_span_pct ibp_span_pct ibn_span_pct

* TEMPERATURE ENDS
option temp=-20
op
let iref_cold_ua = abs(@n.xdut.xmp1.nsg13_hv_pmos[ids])*1e6
let ibp_cold_ua = i(vout_ota_p)*1e6
let ibn_cold_ua = i(vout_ota_n)*1e6
print iref_cold_ua ibp_cold_ua ibn_cold_ua
option temp=85
op
let iref_hot_ua = abs(@n.xdut.xmp1.nsg13_hv_pmos[ids])*1e6
let ibp_hot_ua = i(vout_ota_p)*1e6
let ibn_hot_ua = i(vout_ota_n)*1e6
print iref_hot_ua ibp_hot_ua ibn_hot_ua
.endc
.end
