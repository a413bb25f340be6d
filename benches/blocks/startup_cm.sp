startup_cm: tank common mode and envelope from the disabled state after a sleep
.param band=8 amp=8 vtune_v=0.9 en0=0 ten=2n kick_c=65e-18
.include cells/tank_coil.spice
.include cells/vco_core.spice
.include cells/vco.spice
.include benches/drive.spice

.options maxstep=5p
.save v(xdut.tankp) v(xdut.tankn) v(xdut.nbias) v(det) v(detref)
.tran 5p 80n

.control
run
let common = (v(xdut.tankp) + v(xdut.tankn)) / 2
let tank = v(xdut.tankp) - v(xdut.tankn)
meas tran cm_disabled find common at=1.9n
meas tran cm_final avg common from=70n to=80n
let cm_disabled_v = cm_disabled
let cm_final_v = cm_final
echo "cm_disabled_v = $&cm_disabled_v"
echo "cm_final_v = $&cm_final_v"
let reading = v(det) - v(detref)
wrdata startup.txt common tank v(xdut.nbias) reading
.endc
.end
