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
* Sized on the extracted core, whose tank wiring it absorbs. The pad puts
* 2.45 GHz at code 6.9 at tt, 3.1 at ss_cold and 12.2 at ff_hot, the ends of
* the spread, so that the crossings keep a spare code at each end. About 1 MHz
* per fF a side.
XPADP tankp vss sky130_fd_pr__cap_mim_m3_1 W=12.0 L=12.0 $ 295 fF
XPADN tankn vss sky130_fd_pr__cap_mim_m3_1 W=12.0 L=12.0 $ 295 fF
.ends vco_bank

.subckt vco_bank_unit tankp tankn bit vdd vss

* SERIES CAPACITORS
* The off plate leaves about 7 fF of each 28.5 fF on the tank, so the LSB is
* about 21 fF. Steps of 15 to 21 MHz at tt keep the corner spread inside codes
* 1 to 14; larger ones pass 24 MHz at the trim point with MIM high.
XCP tankp platep sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6 $ 28.5 fF, 20 MHz steps at tt
XCN tankn platen sky130_fd_pr__cap_mim_m3_1 W=3.6 L=3.6 $ 28.5 fF, 20 MHz steps at tt

* SWITCH
* Ron is highest at ss_hot, where the MSB Q is still 35 against the coil Q of 8;
* a wider switch would add plate capacitance and shrink the step.
XSW platep bit platen vss sky130_fd_pr__nfet_01v8 W=8.5 L=0.15 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ MSB Q 35 at ss_hot

* PLATE BIAS
* The pull-up is kept short because its inverted gate loads the off plate.
XDP platep bit vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 62 kohm at ff_hot
XDN platen bit vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 62 kohm at ff_hot
XUP platep bit vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 64 kohm at ff_hot
XUN platen bit vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 64 kohm at ff_hot
.ends vco_bank_unit
