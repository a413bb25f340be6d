band_sweep: whole vco at 0.9 V tuning and amp code 8, frequency at each band code
.param band=0 amp=8 vtune_v=0.9 en0=1 ten=2n kick_c=97.5e-15
.include cells/tank_coil.spice
.include cells/vco_core.spice
.include cells/vco.spice
.include benches/drive.spice

.options maxstep=5p
.save v(xdut.tankp) v(xdut.tankn)

.control
* The supply source is a PWL, whose dc value is not the supply; its level after the ramp is.
setplot const
let ramp = @vsupply[pwl]
let supply = ramp[3]
let freq = vector(16)*0

* CODE SWEEP
* Each run starts from the enabled operating point with 150 mV across the tank,
* and takes the last 20 periods of 18 ns, as the trim does. Crossings are counted
* only after the kick, because the tank dithers about zero at the operating point.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = supply*($code - 2*floor($code/2))
  let level1 = supply*(floor($code/2) - 2*floor($code/4))
  let level2 = supply*(floor($code/4) - 2*floor($code/8))
  let level3 = supply*(floor($code/8) - 2*floor($code/16))
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vband3 dc = $&level3
  tran 5p 18n
  let tank = v(xdut.tankp) - v(xdut.tankn)
  let points = length(tank)
  let above = tank gt 0
  let late = time gt 3e-9
  let rises = above[1,points-1]*(1 - above[0,points-2])*late[1,points-1]
  let last = floor(mean(rises)*length(rises) + 0.5)
  let first = last - 20
  meas tran rise_first when tank=0 rise=$&first from=3n
  meas tran rise_last when tank=0 rise=$&last from=3n
  let const.freq[$code] = 20e-6/(rise_last - rise_first)
  destroy $curplot
end
setplot const

* STEPS
let steps = freq[0,14] - freq[1,15]
let step_max = vecmax(steps)
let step_min = vecmin(steps)

* CODE FOR 2.45 GHZ
* Outside the codes the end step is extrapolated.
let higher = freq gt 2450
let index = floor(mean(higher)*16 + 0.5) - 1
if index < 0
  let index = 0
end
if index > 14
  let index = 14
end
let code_target = index + (freq[index] - 2450)/(freq[index] - freq[index + 1])
let step_target = freq[index] - freq[index + 1]

* RESULTS
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = freq[$code]
  echo "f_code{$code}_mhz = $&value"
end
echo "step_max_mhz = $&step_max"
echo "step_min_mhz = $&step_min"
echo "code_target = $&code_target"
echo "step_target_mhz = $&step_target"
.endc
.end
