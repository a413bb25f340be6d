* vco_core, extracted by Magic
.subckt vco_core tankp tankn
.ends
