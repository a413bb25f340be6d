.subckt vco_detector tankp tankn tankcm det detref nbias en vdd vss

* PEAK PAIR
* Low-threshold devices hold det near 0.2 V at ss_cold with the tank common
* mode at 0.8 V, which keeps the sink fingers out of triode.
XMP vdd tankp det vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ gm/ID 22, 8 fF a side
XMN vdd tankn det vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ gm/ID 22, 8 fF a side
XC1 det vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 0.39 pF, 3.4 ns tau
XC2 det vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 0.39 pF, 3.4 ns tau

* PAIR SINK
XF1 det nbias sink1 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror finger, 5 uA
XS1 sink1 en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.7 kohm, 4 mV drop
XF2 det nbias sink2 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror finger, 5 uA
XS2 sink2 en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.7 kohm, 4 mV drop

* REPLICA
* One side of the pair at half the sink current, so detref equals det at zero
* amplitude and follows the common mode on tankcm.
XMR vdd tankcm detref vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ copy of XMP
XC3 detref vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ half the det hold
XF3 detref nbias sink3 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror finger, 5 uA
XS3 sink3 en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.7 kohm, 4 mV drop

.ends vco_detector
