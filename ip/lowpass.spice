.subckt lowpass sense OUT VSS

* FIRST SECTION
* Self-heating on (sw_et=1), which moves a resistor by about 1 ppm at 10 uA.
* 100 kOhm into 161 pF. The large first capacitor keeps most of the sampler's
* charge kick in the fast mode, so OUT recovers within the acquisition at ss.
xr1a sense mid1 VSS rhigh w=2u l=70.5u sw_et=1 ; 50 kOhm units, narrow since they need no matching
xr1b mid1 filter1 VSS rhigh w=2u l=70.5u sw_et=1
xc1a filter1 VSS cap_cmim w=66.8u l=66.8u ; 6.7 pF cells, under the kit's 8 pF limit, bottom plate on VSS
xc1b filter1 VSS cap_cmim w=66.8u l=66.8u
xc1c filter1 VSS cap_cmim w=66.8u l=66.8u
xc1d filter1 VSS cap_cmim w=66.8u l=66.8u
xc1e filter1 VSS cap_cmim w=66.8u l=66.8u
xc1f filter1 VSS cap_cmim w=66.8u l=66.8u
xc1g filter1 VSS cap_cmim w=66.8u l=66.8u
xc1h filter1 VSS cap_cmim w=66.8u l=66.8u
xc1i filter1 VSS cap_cmim w=66.8u l=66.8u
xc1j filter1 VSS cap_cmim w=66.8u l=66.8u
xc1k filter1 VSS cap_cmim w=66.8u l=66.8u
xc1l filter1 VSS cap_cmim w=66.8u l=66.8u
xc1m filter1 VSS cap_cmim w=66.8u l=66.8u
xc1n filter1 VSS cap_cmim w=66.8u l=66.8u
xc1o filter1 VSS cap_cmim w=66.8u l=66.8u
xc1p filter1 VSS cap_cmim w=66.8u l=66.8u
xc1q filter1 VSS cap_cmim w=66.8u l=66.8u
xc1r filter1 VSS cap_cmim w=66.8u l=66.8u
xc1s filter1 VSS cap_cmim w=66.8u l=66.8u
xc1t filter1 VSS cap_cmim w=66.8u l=66.8u
xc1u filter1 VSS cap_cmim w=66.8u l=66.8u
xc1v filter1 VSS cap_cmim w=66.8u l=66.8u
xc1w filter1 VSS cap_cmim w=66.8u l=66.8u
xc1x filter1 VSS cap_cmim w=66.8u l=66.8u

* SECOND SECTION
* 350 kOhm into 40.2 pF, the sampler's charge reservoir (20 times its 2 pF).
xr2a filter1 mid2 VSS rhigh w=2u l=70.5u sw_et=1
xr2b mid2 mid3 VSS rhigh w=2u l=70.5u sw_et=1
xr2c mid3 mid4 VSS rhigh w=2u l=70.5u sw_et=1
xr2d mid4 mid5 VSS rhigh w=2u l=70.5u sw_et=1
xr2e mid5 mid6 VSS rhigh w=2u l=70.5u sw_et=1
xr2f mid6 mid7 VSS rhigh w=2u l=70.5u sw_et=1
xr2g mid7 OUT VSS rhigh w=2u l=70.5u sw_et=1
xc2a OUT VSS cap_cmim w=66.8u l=66.8u
xc2b OUT VSS cap_cmim w=66.8u l=66.8u
xc2c OUT VSS cap_cmim w=66.8u l=66.8u
xc2d OUT VSS cap_cmim w=66.8u l=66.8u
xc2e OUT VSS cap_cmim w=66.8u l=66.8u
xc2f OUT VSS cap_cmim w=66.8u l=66.8u

* WIRE LOADS
cw_filter1 filter1 VSS 40f ; spans the 161 pF array
cw_out OUT VSS 50f ; 500 um to the pad ring

.ends lowpass
