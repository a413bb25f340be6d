Switched capacitor bank, capacitance a side at 2.45 GHz for each band code

.param code=0
.param bit0='floor(code/1)-2*floor(code/2)'
.param bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)'
.param bit3='floor(code/8)-2*floor(code/16)'

* SUPPLY AND DIFFERENTIAL DRIVE
VDD vdd 0 {vdd}
VCM tankcm 0 1.0
VP tankp tankcm dc 0 ac 0.5
VN tankn tankcm dc 0 ac 0.5 180

* BAND BITS
VB0 drive0 0 {vdd*bit0}
VB1 drive1 0 {vdd*bit1}
VB2 drive2 0 {vdd*bit2}
VB3 drive3 0 {vdd*bit3}
RB0 drive0 band0 1k
RB1 drive1 band1 1k
RB2 drive2 band2 1k
RB3 drive3 band3 1k

XBANK tankp tankn band0 band1 band2 band3 vdd 0 vco_bank

.control
setplot const
let omega = 2*pi*2.45e9
let cside = vector(16)*0
let yreal = vector(16)*0
let yimag = vector(16)*0
let probereal = vector(16)*0
let probeimag = vector(16)*0

* CODE SWEEP
* The drive is 1 V differential, so -i(vp) is the differential admittance.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac lin 1 2.45e9 2.45e9
  let admittance = -i(vp)
  let ratio = v(xbank.x3a.platep)/v(tankp)
  let const.cside[$code] = 2*imag(admittance)/omega
  let const.yreal[$code] = real(admittance)
  let const.yimag[$code] = imag(admittance)
  let const.probereal[$code] = real(ratio)
  let const.probeimag[$code] = imag(ratio)
  destroy $curplot
end
setplot const

* STEPS
let lsb = (cside[15] - cside[0])/15
let steps = cside[1,15] - cside[0,14]
let dnl = vecmax(abs(steps/lsb - 1))

* PAD AND OFF STATE
* The pad has no inner node, so it is separated with the plate divider of one unit.
* Every unit turns from off to on between codes 0 and 15, which gives the series capacitance.
let admit = yreal + j(yimag)
let probe = probereal + j(probeimag)
let halfseries = (admit[15] - admit[0])/(15*(probe[0] - probe[15]))
let unitoff = halfseries*(1 - probe[0])
let coff = 30*imag(unitoff)/omega
let cpad = cside[0] - coff

* RESULTS
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = cside[$code]*1e15
  echo "c_code{$code}_ff = $&value"
end
let value = lsb*1e15
echo "lsb_ff = $&value"
echo "dnl_max_lsb = $&dnl"
let value = coff*1e15
echo "c_off_ff = $&value"
let value = cpad*1e15
echo "c_pad_ff = $&value"
.endc
.end
