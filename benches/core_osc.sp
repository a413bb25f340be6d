core_osc: vco_core with the coil at mid codes, enabled from its operating point
.param band=8 amp=8 vtune_v=0.9
.param bit0='band-2*floor(band/2)' bit1='floor(band/2)-2*floor(band/4)'
.param bit2='floor(band/4)-2*floor(band/8)' bit3='floor(band/8)-2*floor(band/16)'
.param ampbit0='amp-2*floor(amp/2)' ampbit1='floor(amp/2)-2*floor(amp/4)'
.param ampbit2='floor(amp/4)-2*floor(amp/8)' ampbit3='floor(amp/8)-2*floor(amp/16)'
.include cells/tank_coil.spice

* SUPPLY AND PINS
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref 20u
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
xdut tankp tankn vtune band0 band1 band2 band3 amp0 amp1 amp2 amp3 en iref nbias vdd vss vco_core
xcoil tankp tankn tankcm tank_coil

* The buffer and detector inputs sit outside the core; 60 fF a side stands in for them.
cinputp tankp 0 60f
cinputn tankn 0 60f

* A 1 fC differential kick starts the tank from the balanced operating point.
ikick tankn tankp pulse(0 100u 1n 2p 2p 8p 1)

.tran 5p 45n
.save v(tankp) v(tankn)

.control
run
let tank = v(tankp) - v(tankn)
meas tran tank_high max tank from=35n to=45n
meas tran tank_low min tank from=35n to=45n
let amp_mv = 500 * (tank_high - tank_low)
echo "amp_mv = $&amp_mv"
meas tran first_rise when tank=0 rise=1 from=35n
meas tran last_rise when tank=0 rise=21 from=35n
let freq_mhz = 20e-6 / (last_rise - first_rise)
echo "freq_mhz = $&freq_mhz"
.endc
.end
