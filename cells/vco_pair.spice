.subckt vco_pair tankp tankn tail vdd vss
* NMOS PAIR
* 45 um at 150 uA is 3.3 uA/um, moderate inversion. The width lowers VGS at
* ss_cold, where the stack sets the tail current at balance.
XMN1 tankp tankn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=45 nf=9 ad=13.05 as=13.05 pd=95.22 ps=95.22
XMN2 tankn tankp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=45 nf=9 ad=13.05 as=13.05 pd=95.22 ps=95.22

* PMOS PAIR
* Minimum length and 0.9 uA/um keep VSG near 0.9 V at ss_cold, so the stack fits
* under 1.7 V with the tail above 0.15 V.
XMP1 tankp tankn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=200 nf=40 ad=58 as=58 pd=423.2 ps=423.2
XMP2 tankn tankp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=200 nf=40 ad=58 as=58 pd=423.2 ps=423.2
.ends
