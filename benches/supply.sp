supply: current in the disabled state after a sleep, then enabled at mid codes
.param band=8 amp=8 vtune_v=0.9 en0=0 ten=40n kick_c=97.5e-15
.include cells/tank_coil.spice
.include cells/vco_core.spice
.include cells/vco.spice
.include benches/drive.spice

.options maxstep=20p
.save i(vsupply) i(vbench) v(xdut.tankp) v(xdut.tankn) v(xdut.nbias)
.tran 20p 100n

.control
run
* disabled from 20 to 38 ns, enabled from 80 to 100 ns
meas tran pin_off avg i(vsupply) from=20n to=38n
meas tran reference_off avg i(vbench) from=20n to=38n
meas tran pin_on avg i(vsupply) from=80n to=100n
* ngspice counts a source's current into its positive node, so supply current is negative
let idd_ma = -1e3 * pin_on
let idd_off_pin_ua = -1e6 * pin_off
let iref_off_ua = -1e6 * reference_off
let idd_off_ua = idd_off_pin_ua + iref_off_ua
echo "idd_ma = $&idd_ma"
echo "idd_off_ua = $&idd_off_ua"
echo "idd_off_pin_ua = $&idd_off_pin_ua"
echo "iref_off_ua = $&iref_off_ua"
.endc
.end
