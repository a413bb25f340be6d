osc: whole vco at mid codes, enabled from its disabled operating point
.param band=8 amp=8 vtune_v=0.9 en0=0 ten=2n kick_c=65e-18
.include cells/tank_coil.spice
.include cells/vco_core.spice
.include cells/vco.spice
.include benches/drive.spice

.tran 5p 62n
.save v(xdut.tankp) v(xdut.tankn) v(outp) v(outn) v(xdut.nbias)

.control
run
let tank = v(xdut.tankp) - v(xdut.tankn)
let buffer = v(outp) - v(outn)
meas tran tank_high max tank from=52n to=62n
meas tran tank_low min tank from=52n to=62n
meas tran buffer_high max buffer from=52n to=62n
meas tran buffer_low min buffer from=52n to=62n
let amp_mv = 500 * (tank_high - tank_low)
let buf_mv = 500 * (buffer_high - buffer_low)
echo "amp_mv = $&amp_mv"
echo "buf_mv = $&buf_mv"
if amp_mv > 100
  meas tran first_rise when tank=0 rise=1 from=52n
  meas tran last_rise when tank=0 rise=21 from=52n
  let freq_mhz = 20e-6 / (last_rise - first_rise)
  echo "freq_mhz = $&freq_mhz"
end
.endc
.end
