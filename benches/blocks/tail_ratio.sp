* vco_tail trim currents, headroom and disabled current
.param vdd=1.8

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 10meg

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
Xtail tail nbias iref en amp0 amp1 amp2 amp3 vdd 0 vco_tail

* BUFFER AND DETECTOR SINKS
* Stand-ins for the sinks that share nbias: 30 and 4 fingers, each group behind its own en switch.
Vbufd bufd 0 0.5
XBEN bufd en bufs 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XB01 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB02 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB03 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB04 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB05 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB06 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB07 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB08 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB09 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB10 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB11 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB12 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB13 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB14 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB15 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB16 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB17 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB18 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB19 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB20 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB21 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB22 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB23 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB24 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB25 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB26 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB27 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB28 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB29 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB30 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Vdetd detd 0 0.5
XDEN detd en dets 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1 dets nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XT2 dets nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XT3 dets nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XT4 dets nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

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
