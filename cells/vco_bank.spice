.subckt vco_bank tankp tankn band0 band1 band2 band3 vdd vss

* BINARY UNITS
* The bank benches probe x3a.platep to separate the pad, so keep that name.
X0A tankp tankn band0 vdd vss vco_bank_unit
X1A tankp tankn band1 vdd vss vco_bank_unit
X1B tankp tankn band1 vdd vss vco_bank_unit
X2A tankp tankn band2 vdd vss vco_bank_unit
X2B tankp tankn band2 vdd vss vco_bank_unit
X2C tankp tankn band2 vdd vss vco_bank_unit
X2D tankp tankn band2 vdd vss vco_bank_unit
X3A tankp tankn band3 vdd vss vco_bank_unit
X3B tankp tankn band3 vdd vss vco_bank_unit
X3C tankp tankn band3 vdd vss vco_bank_unit
X3D tankp tankn band3 vdd vss vco_bank_unit
X3E tankp tankn band3 vdd vss vco_bank_unit
X3F tankp tankn band3 vdd vss vco_bank_unit
X3G tankp tankn band3 vdd vss vco_bank_unit
X3H tankp tankn band3 vdd vss vco_bank_unit

* FIXED PAD
* The pad puts 2.45 GHz near code 5 at tt, not code 8. Cold corners at 1.7 V with
* MIM low sit about 8.6 codes higher and hot ones with MIM high 3.8 codes lower,
* so this keeps a spare code at each end. After extraction shrink both sides
* together by the added tank wiring, at about 1 MHz per fF a side.
XPADP tankp vss sky130_fd_pr__cap_mim_m3_1 W=16.1 L=16.1 $ 530 fF, code 5.1 at tt
XPADN tankn vss sky130_fd_pr__cap_mim_m3_1 W=16.1 L=16.1 $ 530 fF, code 5.1 at tt
.ends vco_bank

.subckt vco_bank_unit tankp tankn bit vdd vss

* SERIES CAPACITORS
* The off plate leaves 6.5 fF of each 23.8 fF on the tank, so the LSB is 17.3 fF at
* tt. Larger steps pass 21 MHz at the trim point with MIM high, smaller ones lose
* the spare codes at the MIM low corners.
XCP tankp platep sky130_fd_pr__cap_mim_m3_1 W=3.3 L=3.3 $ 23.8 fF, 17 MHz steps at tt
XCN tankn platen sky130_fd_pr__cap_mim_m3_1 W=3.3 L=3.3 $ 23.8 fF, 17 MHz steps at tt

* SWITCH
* Width scales with the unit to hold the MSB Q at ss_hot, where Ron is highest.
XSW platep bit platen vss sky130_fd_pr__nfet_01v8 W=8.5 L=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ MSB Q 41 at ss_hot

* PLATE BIAS
* The pull-up is kept short because its inverted gate loads the off plate.
XDP platep bit vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 62 kohm at ff_hot
XDN platen bit vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 62 kohm at ff_hot
XUP platep bit vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 64 kohm at ff_hot
XUN platen bit vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 64 kohm at ff_hot
.ends vco_bank_unit
