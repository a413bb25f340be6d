* vco_tail trim currents, headroom and disabled current
.param vdd=1.8

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
* A 20 uA source that stops as the pin reaches vdd. An ideal source would drive the blocked
* pin to tens of volts in the disabled run and leak through the block switch into the keeper.
Bref vdd iref I = 20u * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))

* ENABLE AND TRIM BITS
Ven enin 0 {vdd}
Ren enin en 100
Vamp0 amp0in 0 0
Vamp1 amp1in 0 0
Vamp2 amp2in 0 0
Vamp3 amp3in 0 0
Ramp0 amp0in amp0 1k
Ramp1 amp1in amp1 1k
Ramp2 amp2in amp2 1k
Ramp3 amp3in amp3 1k

* TAIL
Vtail tail 0 0.4
Xtail tail nbias varbias iref en amp0 amp1 amp2 amp3 vdd 0 vco_tail

* BUFFER AND DETECTOR SINKS, behind their own enable
Vsinkd sinkd 0 0.5
XSEN sinkd en sinks 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
Xsinks sinks nbias sinks
.include benches/blocks/sinks.spice

.control
* Results are kept in shell variables, because each analysis starts a new plot.
op
let vhigh = v(vdd)
set vhigh = $&vhigh
let result = 1000*v(nbias)
set vnbias_mv = $&result
let result = 1000*v(iref)
set viref_mv = $&result

* CODE 0
dc vtail 0.1 1.0 0.01
let result = -1e6*i(vtail)[30]
set i_code0_ua = $&result

* CODE 8
alter vamp3 dc = $vhigh
dc vtail 0.1 1.0 0.01
let result = -1e6*i(vtail)[30]
set i_code8_ua = $&result

* CODE 15
alter vamp0 dc = $vhigh
alter vamp1 dc = $vhigh
alter vamp2 dc = $vhigh
dc vtail 0.1 1.0 0.01
let result = -1e6*i(vtail)[30]
set i_code15_ua = $&result
let result = 100*(1 - i(vtail)[5]/i(vtail)[30])
set droop_pct = $&result

* DISABLED
alter ven dc = 0
dc vtail 0.1 1.0 0.01
let result = -1e6*i(vtail)[90]
set i_off_ua = $&result

echo "i_code0_ua = $i_code0_ua"
echo "i_code8_ua = $i_code8_ua"
echo "i_code15_ua = $i_code15_ua"
echo "droop_pct = $droop_pct"
echo "vnbias_mv = $vnbias_mv"
echo "viref_mv = $viref_mv"
echo "i_off_ua = $i_off_ua"
.endc
.end
