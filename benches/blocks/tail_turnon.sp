* vco_tail enable from the disabled state with nbias held, code 8
.param vdd=1.8 nbias_held=0

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vbias biasrail 0 1.8
Iset refgate 0 20u
XREFD refgate refgate biasrail biasrail sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XREFO iref refgate biasrail biasrail sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ciref iref 0 100f

* ENABLE AND TRIM BITS
Ven enin 0 dc 0 pwl(0 0 1n 0 1.1n {vdd})
Ren enin en 100
Vamp0 amp0in 0 0
Vamp1 amp1in 0 0
Vamp2 amp2in 0 0
Vamp3 amp3in 0 {vdd}
Ramp0 amp0in amp0 1k
Ramp1 amp1in amp1 1k
Ramp2 amp2in amp2 1k
Ramp3 amp3in amp3 1k

* TAIL NODE
* The pair's sources are modelled as 100 ohm from a 0.25 V source, with their 30 fF on the node.
Vhold hold 0 0.25
Rhold hold tail 100
Ctail tail 0 30f
Xtail tail nbias iref en amp0 amp1 amp2 amp3 vdd 0 vco_tail
.ic v(nbias)={nbias_held}

* BUFFER AND DETECTOR SINKS
* Stand-ins for the sinks that share nbias: 30 and 4 fingers, each group behind its own en switch.
Vbufd bufd 0 0.5
XBEN bufd en bufs 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XB01 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB02 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB03 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB04 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB05 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB06 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB07 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB08 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB09 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB10 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB11 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB12 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB13 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB14 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB15 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB16 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB17 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB18 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB19 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB20 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB21 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB22 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB23 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB24 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB25 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB26 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB27 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB28 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB29 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB30 bufs nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vdetd detd 0 0.5
XDEN detd en dets 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1 dets nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XT2 dets nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XT3 dets nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XT4 dets nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.save i(vhold) v(en) v(vdd) v(nbias)
.control
* The final current comes from the enabled operating point, because the small rest of the
* nbias kick decays over tens of ns, longer than the run.
op
let vhigh = v(vdd)
set vhigh = $&vhigh
alter ven dc = $vhigh
op
let ifin = -i(vhold)
set ifin = $&ifin

* nbias is forced to its enabled value in the disabled operating point. The
* product holds it a disable kick lower, which the whole-circuit wake bench covers.
let enabled_nbias = v(nbias)
alterparam nbias_held = $&enabled_nbias
reset

* Settling counts the last time outside 10% of the final current, overshoot included.
tran 2p 21n
let itail = -i(vhold)
meas tran ten when v(en)=$vhigh/2 rise=1
let low = itail lt 0.9*$ifin
let off = abs(itail - $ifin) gt 0.1*$ifin
let t90_ns = 1e9*(vecmax(time*low) - ten)
let settle_ns = 1e9*(vecmax(time*off) - ten)
let i_final_ua = 1e6*$ifin
let i_end_ua = 1e6*itail[length(itail)-1]
echo "t90_ns = $&t90_ns"
echo "i_final_ua = $&i_final_ua"
echo "settle_ns = $&settle_ns"
echo "i_end_ua = $&i_end_ua"
.endc
.end
