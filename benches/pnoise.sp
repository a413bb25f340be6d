pnoise: Leeson estimate of phase noise at 1 MHz from .noise and the tank loss
.param band=8 amp=8 vtune_v=0.9 en0=1 ten=1n kick_c=0
.include cells/tank_coil.spice
.include cells/vco_core.spice
.include cells/vco.spice
.include benches/drive.spice

* Test current across the tank: the noise input and the admittance probe.
iprobe xdut.tankn xdut.tankp dc 0 ac 1

* KLU gives wrong .noise results in this ngspice.
.options sparse

.control
* Noise current across the tank, referred to iprobe, at the enabled operating point.
* This is an estimate: ngspice has no periodic noise analysis, so the noise is
* taken at the balanced bias point and not over the cycle.
op
noise v(xdut.tankp, xdut.tankn) iprobe lin 1 2.45e9 2.45e9
setplot noise1
let noise_current = inoise_spectrum
set noise_current = "$&noise_current"
let noise_pa = 1e12 * noise_current
echo "noise_pa = $&noise_pa"

* Tank loss with the pair off
alter @ven[pwl] = [ 0 0 1 0 ]
ac lin 1 2.45e9 2.45e9
let impedance = v(xdut.tankp) - v(xdut.tankn)
let rp_ohm = 1 / real(1 / impedance)

* Leeson, at the trimmed 300 mV peak differential and the 6.5 nH coil
let f0 = 2.45e9
let offset = 1e6
let amplitude = 0.3
let q = rp_ohm / (2 * 3.14159265 * f0 * 6.5e-9)
let voltage_ratio = $noise_current * rp_ohm / amplitude
let skirt = f0 / (2 * q * offset)
let ratio = voltage_ratio * voltage_ratio * skirt * skirt
let pn_1mhz_dbc = 10 * log10(ratio)
echo "pn_1mhz_dbc = $&pn_1mhz_dbc"
echo "rp_ohm = $&rp_ohm"
echo "tank_q = $&q"
.endc
.end
