kick_step: the start-up imbalance puts 100 uV across the tank while en is still low
.param band=8 amp=8 vtune_v=0.9 en0=0 ten=2n kick_c=65e-18
.include cells/tank_coil.spice
.include cells/vco_core.spice
.include cells/vco.spice
.include benches/drive.spice

.options maxstep=1p
.save v(xdut.tankp) v(xdut.tankn)
* The run ends before en rises at 2 ns.
.tran 1p 1.5n

.control
alter @ikick[pulse] = [ 0 6.5e-6 0.2e-9 2e-12 2e-12 8e-12 1 ]
run
let tank = v(xdut.tankp) - v(xdut.tankn)
meas tran before avg tank from=0.05n to=0.15n
meas tran step_high max tank from=0.2n to=0.5n
let kick_uv = 1e6 * (step_high - before)
echo "kick_uv = $&kick_uv"
.endc
.end
