core_balance: vco_core with the coil at code 8, enabled, at its balanced operating point
.param band=8 amp=8 vtune_v=0.9
.param bit0='band-2*floor(band/2)' bit1='floor(band/2)-2*floor(band/4)'
.param bit2='floor(band/4)-2*floor(band/8)' bit3='floor(band/8)-2*floor(band/16)'
.param ampbit0='amp-2*floor(amp/2)' ampbit1='floor(amp/2)-2*floor(amp/4)'
.param ampbit2='floor(amp/4)-2*floor(amp/8)' ampbit3='floor(amp/8)-2*floor(amp/16)'
.include cells/tank_coil.spice

* SUPPLY AND PINS
* The reference comes from its own bench supply, so the vdd source carries the
* core alone: the tail current, plus the keep-alive leg and the bank's pull-ups.
vsupply vdd 0 {vdd}
vground vss 0 0
vbench bench 0 1.8
iref bench iref 20u
ven en 0 {vdd}
vtuning vtune 0 {vtune_v}
vband0 band0 0 {bit0*vdd}
vband1 band1 0 {bit1*vdd}
vband2 band2 0 {bit2*vdd}
vband3 band3 0 {bit3*vdd}
vamp0 amp0 0 {ampbit0*vdd}
vamp1 amp1 0 {ampbit1*vdd}
vamp2 amp2 0 {ampbit2*vdd}
vamp3 amp3 0 {ampbit3*vdd}

* CORE AND COIL
* Only port nodes are read, so the bench runs alike on the schematic and on the
* extracted core. A C-only extraction moves this point only through the drawn
* device geometry.
xdut tankp tankn vtune band0 band1 band2 band3 amp0 amp1 amp2 amp3 en iref nbias vdd vss vco_core
xcoil tankp tankn tankcm tank_coil

.control
op
let vsg_p_mv = 1e3 * (v(vdd) - v(tankp))
let below_tank_mv = 1e3 * v(tankp)
let nbias_mv = 1e3 * v(nbias)
let i_core_ua = -1e6 * i(vsupply)
echo "vsg_p_mv = $&vsg_p_mv"
echo "below_tank_mv = $&below_tank_mv"
echo "nbias_mv = $&nbias_mv"
echo "i_core_ua = $&i_core_ua"
.endc
.end
