wake: nbias and the envelope at enable after a sleep, with 100 fF and 1 pF on iref
.param band=8 amp=8 vtune_v=0.9 en0=0 ten=2n kick_c=65e-18 nbias_held=0
.include cells/tank_coil.spice
.include cells/vco_core.spice
.include cells/vco.spice
.include benches/drive.spice
.ic v(xdut.nbias)={nbias_held}

.options maxstep=5p
.save v(xdut.tankp) v(xdut.tankn) v(xdut.nbias)

.control
source benches/held_bias.ngs
set held = $&held_nbias
let supply = @vsupply[dc]
set supply = $&supply

* ENABLED MIRROR
alter @ven[pwl] = [ 0 $supply 1 $supply ]
op
let gm_over_id = @m.xdut.xcore.xtail.xu01.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xcore.xtail.xu01.msky130_fd_pr__nfet_01v8[id]
set gm_over_id = $&gm_over_id
set enabled = $&v(xdut.nbias)

* WAKE
* The tail-current error is gm/ID of a mirror finger times the nbias error. At
* wake it is read 1 ns after the en edge, and over the run it is the largest
* error after the diode joins at about 15 ns.
foreach ciref 100f 300f 500f 1p
  alterparam ciref = $ciref
  reset
  alter @ven[pwl] = [ 0 0 2n 0 2.1n $supply ]
  tran 5p 160n
  let error = v(xdut.nbias) - $enabled
  meas tran wake_error find error at=3.05n
  meas tran join_high max error from=25n to=160n
  meas tran join_low min error from=25n to=160n
  let join_worst = max(abs(join_high), abs(join_low))
  let tank = v(xdut.tankp) - v(xdut.tankn)
  meas tran final_high max tank from=150n to=160n
  meas tran final_low min tank from=150n to=160n
  meas tran peak max tank from=2n to=160n
  let overshoot_db = 20 * log10(2 * peak / (final_high - final_low))
  let wake_error_mv = 1e3 * wake_error
  let wake_tail_pct = 100 * $gm_over_id * wake_error
  let join_tail_pct = 100 * $gm_over_id * join_worst
  echo "wake_error_mv_$ciref = $&wake_error_mv"
  echo "wake_tail_pct_$ciref = $&wake_tail_pct"
  echo "join_tail_pct_$ciref = $&join_tail_pct"
  echo "overshoot_db_$ciref = $&overshoot_db"
end
echo "gm_over_id = $gm_over_id"
.endc
.end
