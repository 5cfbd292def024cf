wimsense-tia: supply ripple at 1 kHz, or at 99 kHz folded to 1 kHz by the chopper, input-referred, chopped
.include ../ip/tia.spice
.include rig.spice
.param phase = 1
.param rng = 1
.param ripple = 10m
.param fripple = 99k
.csparam ripple = {ripple}

.include transient.inc

* CIRCUIT
* 10 mV on VDD at fripple, 1 kHz or 1 kHz below the chopping frequency. What reaches OUT at 1 kHz,
* directly or folded down by the chopper, the I and Q products pick out over one whole 1 kHz period once
* the loop has settled.
xdut vdd 0 we vcm ph1 ph2 range out tia
vsupply source 0 dc {vdd} sin({vdd} {ripple} {fripple} 0)
rsupply source vdd 1
xvcm vcm 0 rig_vcm
xvel vel 0 rig_vel
xclock ph1 ph2 0 rig_clock
xrange range 0 rig_range rng={rng}
xsensor we node vel rig_sensor series=0
* The host's ADC runs from its own clean supply, so that only the IP's rejection is read
vadc adc_supply 0 {vdd}
xadc out held adc_supply 0 rig_adc tstart=1
.include nodeset.inc
vstim stim vel 0
istim we stim dc 0
binphase inphase 0 v = (v(out) - v(vcm)) * cos(2 * pi * 1e3 * time)
bquadrature quadrature 0 v = (v(out) - v(vcm)) * sin(2 * pi * 1e3 * time)
.csparam half = {rng > 0 ? 0.5e-6 : 5e-6}

.control
save v(out) v(vcm) v(inphase) v(quadrature) i(vstim)
tran 0.5u 1.3m 0 0.1u
meas tran inphase avg v(inphase) from=0.3m to=1.3m
meas tran quadrature avg v(quadrature) from=0.3m to=1.3m
let folded = 2 * sqrt(inphase^2 + quadrature^2)

* STATIC TRANSIMPEDANCE
dc istim 0 $&half $&half
let static = v(out) - v(vcm)
let rt = (static[1] - static[0]) / (i(vstim)[1] - i(vstim)[0])
let psr = tran1.folded / rt / ripple * 1e12 / 1e3
echo "psr_pa_per_mv = $&psr"
.endc
