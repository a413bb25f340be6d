.subckt vco_pair tankp tankn tail vdd vss
* NMOS PAIR
* 30 um at 175 uA is 5.8 uA/um, gm/ID 16 at tt, moderate inversion
XMN1 tankp tankn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5
XMN2 tankn tankp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5

* PMOS PAIR
* Minimum length and 0.9 uA/um keep VSG near 0.9 V at ss_cold, so the stack fits
* under 1.7 V with the tail above 0.15 V.
XMP1 tankp tankn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=200 nf=40 ad=58 as=58 pd=423.2 ps=423.2
XMP2 tankn tankp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=200 nf=40 ad=58 as=58 pd=423.2 ps=423.2
.ends
