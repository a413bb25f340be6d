.subckt tank_coil tankp tankn tankcm
* Lumped coil: 6.5 nH, 12.5 ohm series, Q = 8 at 2.45 GHz. The centre tap is a sense node only.
Lp tankp mid_p 3.25n
Rp mid_p tankcm 6.25
Ln tankn mid_n 3.25n
Rn mid_n tankcm 6.25
.ends
