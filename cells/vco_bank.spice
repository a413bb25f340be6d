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
* Trimmed at integration to centre code 8 at 2.45 GHz. Resize both sides together.
XPADP tankp vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 $ 0.51 pF
XPADN tankn vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 $ 0.51 pF
.ends vco_bank

.subckt vco_bank_unit tankp tankn bit vdd vss

* SERIES CAPACITORS
XCP tankp platep sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 $ 21 fF a side
XCN tankn platen sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 $ 21 fF a side

* SWITCH
XSW platep bit platen vss sky130_fd_pr__nfet_01v8 W=7.5 L=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ Ron 100 ohm, MSB Q 65 at tt

* PLATE BIAS
* The pull-up is kept short because its inverted gate loads the off plate.
XDP platep bit vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 62 kohm at ff_hot
XDN platen bit vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 62 kohm at ff_hot
XUP platep bit vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 64 kohm at ff_hot
XUN platen bit vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 64 kohm at ff_hot
.ends vco_bank_unit
