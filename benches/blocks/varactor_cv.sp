varactor_cv: large-signal C-V of the varactor at the corner's own tank common mode
.include benches/blocks/core_bias.spice
.param vcm=1.0 vtune_v=0.9 swing=0.15 f0=2.45e9

* VARACTOR UNDER TEST
* 300 mV peak differential about the common mode
vgatep gatep 0 sin({vcm} {swing} {f0})
vgaten gaten 0 sin({vcm} {-swing} {f0})
vtuning tuning 0 {vtune_v}
xvaractor gatep gaten tuning varbias 0 vco_varactor

* FUNDAMENTAL CURRENT, INTEGRATED ON 1 F
bquadrature 0 quadrature i = -i(vgatep) * cos(2 * 3.14159265 * f0 * time)
cquadrature quadrature 0 1
rquadrature quadrature 0 1g
binphase 0 inphase i = -i(vgatep) * sin(2 * 3.14159265 * f0 * time)
cinphase inphase 0 1
rinphase inphase 0 1g

.options maxstep=2p
.save v(quadrature) v(inphase) v(tankp)

.control
op
let cm = v(tankp)
echo "vcm_v = $&cm"
alterparam vcm = $&cm
set previous = 1e6
set rising = 0
set lowest = 1e6
foreach tuning 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6
  alterparam vtune_v = $tuning
  reset
  tran 2p 3.3n

  * fundamental over the last four periods, side P; omega is 1.5394e10
  meas tran charge_a find v(quadrature) at=1.6673n
  meas tran charge_b find v(quadrature) at=3.2999n
  meas tran loss_a find v(inphase) at=1.6673n
  meas tran loss_b find v(inphase) at=3.2999n
  let capacitance = 2 * (charge_b - charge_a) / 1.6326e-9 / (1.5394e10 * 0.15)
  let conductance = 2 * (loss_b - loss_a) / 1.6326e-9 / 0.15
  let c_ff = 1e15 * capacitance
  let quality = 1.5394e10 * capacitance / conductance
  echo "c_ff = $&c_ff"
  echo "q = $&quality"

  let count = $rising + (c_ff gt $previous)
  set rising = "$&count"
  if quality < $lowest
    set lowest = "$&quality"
  end
  set previous = "$&c_ff"
  if $tuning = 0.2
    set first_c = "$&c_ff"
  end
end
let swing_ff = $first_c - $previous
echo "swing_ff = $&swing_ff"
echo "rising_steps = $rising"
echo "q_min = $lowest"
.endc
.end
