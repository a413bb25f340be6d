* Pair, tail and coil at code 8 with en high, for the tank common mode and nbias
.include cells/tank_coil.spice
vsupply vdd 0 {vdd}
vbench bench 0 1.8
ireference bench iref 20u
rreference bench iref 10meg
ven en 0 {vdd}
vamp3 amp3 0 {vdd}
vamp0 amp0 0 0
vamp1 amp1 0 0
vamp2 amp2 0 0
xpair tankp tankn tail vdd 0 vco_pair
xtail tail nbias varbias iref en amp0 amp1 amp2 amp3 vdd 0 vco_tail
xcoil tankp tankn tankcm tank_coil
