.subckt vco_varactor tankp tankn vtune varbias vss

* COUPLING
* The gates sit behind MIMs on varbias, a bias that does not ride the tank's
* common mode, so the supply does not push the frequency through the varactor.
* 1.08 pF is five times the varactor's largest capacitance. Top plate on the tank.
XCP tankp gatep sky130_fd_pr__cap_mim_m3_1 W=8.65 L=61.2
XCN tankn gaten sky130_fd_pr__cap_mim_m3_1 W=8.65 L=61.2
* 21 kohm a side adds under 3% to the tank loss, and with 1.3 pF sets a 27 ns time constant
XRP gatep varbias vss sky130_fd_pr__res_high_po_0p35 L=20
XRN gaten varbias vss sky130_fd_pr__res_high_po_0p35 L=20

* VARACTOR
* Sources, drains and well on vtune, gates on varbias. Inversion starts near
* Vgb = -0.35 V at the hot corners, where varbias is highest, so the curve
* stays monotonic up to 1.6 V of vtune. 50 um a side makes up the swing that
* the coupling MIM takes.
XVP vtune gatep vtune vtune sky130_fd_pr__pfet_01v8 L=0.5 W=50 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
XVN vtune gaten vtune vtune sky130_fd_pr__pfet_01v8 L=0.5 W=50 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
.ends
