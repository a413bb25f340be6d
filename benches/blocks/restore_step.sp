restore_step: tail current at wake from the kept state and the band edges, with the enable kick, and the restore's loop gain
.param vdd=1.8 ciref=100f kick=0 ishift=0

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE
* A 20 uA source that stops as the pin reaches vdd, as a reference does while the pin is blocked.
* It has no gate of its own to kick, so the figures are the tail's alone.
Bref vdd iref I = 20u * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))
Ciref iref 0 {ciref}

* ENABLE AND TRIM BITS, code 8
Ven enin 0 pwl(0 0 2n 0 2.1n {vdd})
Ren enin en 100
Vamp0 amp0 0 0
Vamp1 amp1 0 0
Vamp2 amp2 0 0
Vamp3 amp3 0 {vdd}

* TAIL NODE
* The pair's sources as 100 ohm from 0.3 V, with their 30 fF.
Vhold hold 0 0.3
Rhold hold tail 100
Ctail tail 0 30f
Xtail tail nbias varbias iref en amp0 amp1 amp2 amp3 vdd 0 vco_tail

* BUFFER AND DETECTOR SINKS, behind their own enable
Vsinkd sinkd 0 0.5
XSEN sinkd en sinks 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
Xsinks sinks nbias sinks
.include benches/blocks/sinks.spice

* KICK
* A charge put on the finger gates in the en edge, kick coulombs in 100 ps.
Ikick 0 xtail.ngate pulse(0 {kick/100p} 2n 10p 10p 90p 1)

* BAND EDGE
* A current into the keeper's node k moves every node it holds in sleep by as much as a keeper
* at the edge of its band, and stays on, as such a keeper's error would.
Ishift 0 xtail.k dc {ishift}

* LOOP GAIN
* The same tail with the restore's loop broken at its feedback input (vco_tail_probe, written by
* cells/vco_tail.py probe=1), enabled, with its own reference, tail node and sinks.
Brefp vdd irefp I = 20u * (1 - exp(-max(v(vdd) - v(irefp), 0) / 0.05))
Cirefp irefp 0 {ciref}
Venp enp 0 {vdd}
Vholdp holdp 0 0.3
Rholdp holdp tailp 100
Ctailp tailp 0 30f
Xprobe tailp nbiasp varbiasp irefp enp amp0 amp1 amp2 amp3 vdd 0 vco_tail_probe
Xsinksp sinkd nbiasp sinks
.include benches/blocks/vco_tail_probe.spice

.save i(vhold) v(iref) v(en) v(xtail.ngate) v(xtail.g) v(xtail.k) i(vdd) v(xprobe.ngate) v(xprobe.fb)
.options maxstep=5p

.control
let high = @vdd[dc]
set high = $&high

* ENABLED OPERATING POINT
alter @ven[pwl] = [ 0 $high 1 $high ]
op
let ifin = -i(vhold)
set ifin = $&ifin
let on = v(xtail.ngate)
set on = $&on
let ifin_ua = 1e6 * ifin
* offset of the restore: its output against the diode's gate
let offset_mv = 1e3 * (v(xtail.ngate) - v(xtail.g))
echo "ifin_ua = $&ifin_ua"
echo "offset_mv = $&offset_mv"
* current of the restore amplifier, through its enable switch
let irestore_ua = 1e6 * abs(@m.xtail.xrs.msky130_fd_pr__pfet_01v8[id])
echo "irestore_ua = $&irestore_ua"

* KEPT STATE
alter @ven[pwl] = [ 0 0 1 0 ]
op
let kept_mv = 1e3 * (v(xtail.ngate) - $on)
* the disabled supply current of this tail, without the probe copy and the reference
let idis_ua = 1e6 * (-i(vdd) - @bref[i] - @brefp[i])
echo "kept_mv = $&kept_mv"

* BAND EDGES
* The shift current that moves k by 15 mV either way, from its slope at 0.1 uA.
let k0 = v(xtail.k)
set k0 = $&k0
alter ishift dc = 1e-7
op
let slope = (v(xtail.k) - $k0) / 1e-7
let edge = 0.015 / slope
let edge_na = 1e9 * edge
echo "edge_na = $&edge_na"
set edge = $&edge

* WAKE CASES
* case: ciref, kick, shift. Each case's enabled current is taken with its own shift. The settling
* time is the last time the tail current is more than 5% from it, counted from the en edge's
* middle at 2.05 ns; err2 is the error at 2 ns after it.
* The case table and its counter live in the const plot, which every run's plot can read.
setplot const
compose cref values 100f 1p 100f 100f 100f 100f
* kick in units of 0.12 pC and band edge in units of 15 mV, each stored plus one
compose ckick values 1 1 1 1 2 0
compose csign values 1 1 0 2 1 1
let n = 0
foreach name kept kept_1pf band_low band_high kick_up kick_down
  let c = cref[n]
  let amp = (ckick[n] - 1) * 1.2e-3
  let s = (csign[n] - 1) * $edge
  alter ciref = $&c
  alter @ikick[pulse] = [ 0 $&amp 2e-9 1e-11 1e-11 9e-11 1 ]
  alter ishift dc = $&s
  alter @ven[pwl] = [ 0 $high 1 $high ]
  op
  let own = -i(vhold)
  set own = $&own
  alter @ven[pwl] = [ 0 0 2e-9 0 2.1e-9 $high ]
  tran 5p 32n
  let err = 100 * (-i(vhold) / $own - 1)
  let out = abs(err) gt 5
  let settle = 1e9 * (vecmax(time * out) - 2.05e-9)
  meas tran e2 find err at=4.05n
  echo "settle_$name = $&settle"
  echo "err2_$name = $&e2"
  wrdata restore_{$name}.txt err v(xtail.g) v(xtail.ngate) v(iref)
  setplot const
  let n = n + 1
end

* LOOP GAIN
* The return of a unit step put in series with the feedback input, whose gate draws no current.
ac dec 50 1e5 1e10
let loop = -v(xprobe.ngate) / v(xprobe.fb)
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac ugf_hz when gain=0
meas ac ph_ugf find phase when gain=0
let loop_db = gain[0]
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf_hz / 1e6
echo "loop_db = $&loop_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
