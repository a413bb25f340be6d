.subckt vco_varactor tankp tankn vtune
* Gates on the tank, sources, drains and well on vtune. L = 0.5 keeps the
* inversion upturn near Vgb = -0.6 V, past the tuning range at typical.
* 40 um x 0.5 um gives 101 to 118 fF of swing a side over 0.2 to 1.6 V
XVP vtune tankp vtune vtune sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6
XVN vtune tankn vtune vtune sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6
.ends
