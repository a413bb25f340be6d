power_up: the keeper's settling after vdd rises with en low, and the cold start right after it
.param band=8 amp=8 vtune_v=0.9 en0=0 ten=1 kick_c=65e-18 supply0=0 tsupply=1u
.include cells/tank_coil.spice
.include cells/vco_core.spice
.include cells/vco.spice
.include benches/drive.spice

* full supply, for the control section
vlevel level 0 {vdd}

.save v(xdut.tankp) v(xdut.tankn) v(xdut.nbias) v(vdd)

.control
* ENABLED VALUE
* The band is held against the enabled nbias at full supply.
let full = @vlevel[dc]
set full = $&full
alterparam supply0 = 1
reset
alter @ven[pwl] = [ 0 $full 1 $full ]
op
let enabled = v(xdut.nbias)
set enabled = $&enabled
let nbias_enabled_mv = 1e3 * $enabled
echo "nbias_enabled_mv = $&nbias_enabled_mv"

* KEEPER AFTER POWER-UP
* vdd rises from 0 V in 1 us with en low; the settling time is the last time nbias is more
* than 15 mV from its enabled value.
alterparam supply0 = 0
reset
tran 10n 60u 0 10n uic
let error = abs(v(xdut.nbias) - $enabled)
let outside = error gt 0.015
let keeper_settle_us = 1e6 * vecmax(time * outside)
echo "keeper_settle_us = $&keeper_settle_us"
meas tran kept find v(xdut.nbias) at=60u
let nbias_kept_mv = 1e3 * kept
echo "nbias_kept_mv = $&nbias_kept_mv"

* COLD START
* en rises 10 ns after the supply, while the keeper is still charging. The restore's tail is
* biased from the keeper, so the tank cannot start before the keeper settles. The 100 uV
* imbalance is put on the tank at that time, as noise would be there, and the run goes 80 ns
* past it. The step is left to the truncation error, up to 1 ns while nothing moves.
let kick_at = 1e-6 * keeper_settle_us
let stop = kick_at + 80e-9
set kick_at = $&kick_at
set stop = $&stop
echo "cold_kick_at = $kick_at"
reset
alter @ven[pwl] = [ 0 0 1.01u 0 1.0101u $full ]
alter @ikick[pulse] = [ 0 6.5e-6 $kick_at 2e-12 2e-12 8e-12 1 ]
tran 5p $stop 0 1n uic
let tank = v(xdut.tankp) - v(xdut.tankn)
wrdata cold_start.txt tank
.endc
.end
