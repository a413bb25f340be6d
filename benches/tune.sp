tune: fine tuning span at band codes 0 and 15
.param band=0 amp=8 vtune_v=0.2 en0=1 ten=0.2n kick_c=97.5e-15
.include cells/tank_coil.spice
.include cells/vco_core.spice
.include cells/vco.spice
.include benches/drive.spice

.options maxstep=5p
.save v(xdut.tankp) v(xdut.tankn)

.control
* Each run starts from the enabled operating point with a 150 mV kick and
* reads 20 periods after 9 ns.
tran 5p 20n
let tank = v(xdut.tankp) - v(xdut.tankn)
meas tran rise_a when tank=0 rise=1 from=9n
meas tran rise_b when tank=0 rise=21 from=9n
let low0 = 20e-6 / (rise_b - rise_a)
set low0 = "$&low0"

alterparam vtune_v=1.6
reset
tran 5p 20n
let tank = v(xdut.tankp) - v(xdut.tankn)
meas tran rise_c when tank=0 rise=1 from=9n
meas tran rise_d when tank=0 rise=21 from=9n
let high0 = 20e-6 / (rise_d - rise_c)
set high0 = "$&high0"

alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
alterparam vtune_v=0.2
reset
tran 5p 20n
let tank = v(xdut.tankp) - v(xdut.tankn)
meas tran rise_e when tank=0 rise=1 from=9n
meas tran rise_f when tank=0 rise=21 from=9n
let low15 = 20e-6 / (rise_f - rise_e)
set low15 = "$&low15"

alterparam vtune_v=1.6
reset
tran 5p 20n
let tank = v(xdut.tankp) - v(xdut.tankn)
meas tran rise_g when tank=0 rise=1 from=9n
meas tran rise_h when tank=0 rise=21 from=9n
let high15 = 20e-6 / (rise_h - rise_g)
set high15 = "$&high15"

let span0 = $high0 - $low0
let span15 = $high15 - $low15
echo "span_mhz = $&span0"
echo "span_mhz = $&span15"
echo "span_code0_mhz = $&span0"
echo "span_code15_mhz = $&span15"
echo "f_code0_low_mhz = $low0"
echo "f_code0_high_mhz = $high0"
echo "f_code15_low_mhz = $low15"
echo "f_code15_high_mhz = $high15"
.endc
.end
