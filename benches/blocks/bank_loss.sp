Switched capacitor bank, parallel loss at 2.45 GHz and MSB quality factor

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
let yreal = vector(16)*0
let yimag = vector(16)*0
let probereal = vector(16)*0
let probeimag = vector(16)*0

* CODES 0, 8 AND 15
* The drive is 1 V differential, so -i(vp) is the differential admittance.
foreach code 0 8 15
  alterparam code = $code
  reset
  ac lin 1 2.45e9 2.45e9
  let admittance = -i(vp)
  let ratio = v(xbank.x3a.platep)/v(tankp)
  let const.yreal[$code] = real(admittance)
  let const.yimag[$code] = imag(admittance)
  let const.probereal[$code] = real(ratio)
  let const.probeimag[$code] = imag(ratio)
  destroy $curplot
end
setplot const
let admit = yreal + j(yimag)
let probe = probereal + j(probeimag)

* MSB ALONE
* The pad and the seven off units are removed from the code 8 admittance.
* One unit's plate divider at codes 0 and 15 gives the off unit and then the pad.
let halfseries = (admit[15] - admit[0])/(15*(probe[0] - probe[15]))
let unitoff = halfseries*(1 - probe[0])
let pad = admit[0] - 15*unitoff
let msb = admit[8] - pad - 7*unitoff
let qmsb = imag(msb)/real(msb)

* RESULTS
let value = 1/yreal[0]
echo "rp_code0_ohm = $&value"
let value = 1/yreal[15]
echo "rp_code15_ohm = $&value"
echo "q_msb = $&qmsb"
.endc
.end
