.subckt vco_core tankp tankn vtune band0 band1 band2 band3 amp0 amp1 amp2 amp3 en iref nbias vdd vss
xpair tankp tankn tail vdd vss vco_pair
xvaractor tankp tankn vtune varbias vss vco_varactor
xbank tankp tankn band0 band1 band2 band3 vdd vss vco_bank
xtail tail nbias varbias iref en amp0 amp1 amp2 amp3 vdd vss vco_tail
.ends
