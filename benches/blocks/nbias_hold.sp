nbias_hold: leakage off the held nbias through sleep, and the cold start after power-up
.param band=8 amp=8 vtune_v=0.9 en0=0 ten=2n kick_c=65e-18 nbias_held=0 nbias_force=0
.include cells/tank_coil.spice
.include cells/vco_core.spice
.include cells/vco.spice
.include benches/drive.spice
.ic v(xdut.nbias)={nbias_held}

* NBIAS PROBE
* Open during the held-bias run. For the leakage operating point it is closed to
* 1 ohm, so vforce holds nbias and carries the net current that leaves it.
rforce xdut.nbias forcepoint 1e15
vforce forcepoint 0 dc {nbias_force} ac 1

.options maxstep=5p
.save v(xdut.tankp) v(xdut.tankn) v(xdut.nbias) i(vforce)

.control
source benches/held_bias.ngs
set held = $&held_nbias

* ENABLED MIRROR
let supply = @vsupply[dc]
set supply = $&supply
alter @ven[pwl] = [ 0 $&supply 1 $&supply ]
op
let gm_over_id = @m.xdut.xcore.xtail.xu01.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xcore.xtail.xu01.msky130_fd_pr__nfet_01v8[id]
echo "gm_over_id = $&gm_over_id"
set gm_over_id = $&gm_over_id

* LEAKAGE
* gmin puts a conductance across every junction, as large as the leakage itself
* at the default 1e-12 S, so the current is read at 1e-15 S and at 1e-14 S.
reset
alter @ven[pwl] = [ 0 0 1 0 ]
alter rforce = 1
alter vforce dc = $held
option abstol=1e-15
option gmin=1e-15
op
let leak_pa = 1e12 * i(vforce)
echo "leak_pa = $&leak_pa"
set leak_pa = $&leak_pa
option gmin=1e-14
op
let leak_gmin14_pa = 1e12 * i(vforce)
echo "leak_gmin14_pa = $&leak_gmin14_pa"
set leak_gmin14_pa = $&leak_gmin14_pa

* CAPACITANCE
ac lin 1 1meg 1meg
let cap_pf = 1e12 * imag(i(vforce)) / (2 * pi * 1e6)
let cap_pf = abs(cap_pf)
echo "cap_pf = $&cap_pf"

* DROOP OVER 10 MS
let droop_mv = 1e3 * abs($leak_pa) * 1e-12 * 10e-3 / (cap_pf * 1e-12)
let droop_gmin14_mv = 1e3 * abs($leak_gmin14_pa) * 1e-12 * 10e-3 / (cap_pf * 1e-12)
let tail_error_pct = 100 * $gm_over_id * droop_mv * 1e-3
echo "droop_mv = $&droop_mv"
echo "droop_gmin14_mv = $&droop_gmin14_mv"
echo "tail_error_pct = $&tail_error_pct"

* COLD START
* The first enable after power-up finds nbias at 0 V, and 20 uA must charge it.
option gmin=1e-12
option abstol=1e-12
alterparam nbias_held = 0
reset
alter rforce = 1e15
alter @ven[pwl] = [ 0 0 2n 0 2.1n $supply ]
tran 10p 1.2u
meas tran nbias_90 when v(xdut.nbias)=0.9*$held rise=1
let nbias_90_ns = 1e9 * (nbias_90 - 2.05e-9)
echo "nbias_90_ns = $&nbias_90_ns"
let tank = v(xdut.tankp) - v(xdut.tankn)
wrdata cold_start.txt tank
.endc
.end
