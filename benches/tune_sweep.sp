tune_sweep: frequency at 15 tuning voltages from 0.2 to 1.6 V at band codes 0, 8 and 15
.param band=0 amp=8 vtune_v=0.2 en0=1 ten=0.2n kick_c=97.5e-15
.include cells/tank_coil.spice
.include cells/vco_core.spice
.include cells/vco.spice
.include benches/drive.spice

.options maxstep=5p
.save v(xdut.tankp) v(xdut.tankn)

.control
* One run a code, from the enabled operating point at 0.1 V with a 150 mV kick. vtune steps to
* 0.2 V at 17 ns and then by 0.1 V every 5 ns, and each step is read over 6 periods from 1 ns
* after it, so every point sees the same history. The pin's 1 kohm is cut to 10 ohm, so the
* 10 pF of loop filter settles in 0.1 ns.
set codes = ( 0 8 15 )
let points = 15
let kvco_min = 1e9
let kvco_max = -1e9
let fall = 0
foreach code $codes
  alterparam band = $code
  alterparam vtune_v = 0.1
  reset
  alter rtuning = 10
  delete all
  let step = 0
  while step < points
    let at = 17e-9 + 5e-9 * step
    stop when time = $&at
    let step = step + 1
  end
  tran 5p 92n
  let step = 0
  while step < points
    alter vtuning dc = 0.2 + 0.1 * step
    resume
    let step = step + 1
  end

  let tank = v(xdut.tankp) - v(xdut.tankn)
  let freq = vector(points)
  let index = 0
  while index < points
    let from = 18e-9 + 5e-9 * index
    meas tran first when tank=0 rise=1 from=$&from
    meas tran last when tank=0 rise=7 from=$&from
    let freq[index] = 6e-6 / (last - first)
    let index = index + 1
  end

  let index = 1
  while index < points
    let kvco = (freq[index] - freq[index - 1]) / 0.1
    if kvco < kvco_min
      let kvco_min = kvco
    end
    if kvco > kvco_max
      let kvco_max = kvco
    end
    if freq[index - 1] - freq[index] > fall
      let fall = freq[index - 1] - freq[index]
    end
    let index = index + 1
  end
  let span = freq[points - 1] - freq[0]
  echo "span_code{$code}_mhz = $&span"
  let index = 0
  while index < points
    let value = freq[index]
    echo "freq_code{$code}_mhz = $&value"
    let index = index + 1
  end
end
echo "kvco_min_mhz_per_v = $&kvco_min"
echo "kvco_max_mhz_per_v = $&kvco_max"
echo "fall_mhz = $&fall"
.endc
.end
