.subckt vco vdd vss en iref vtune band0 band1 band2 band3 amp0 amp1 amp2 amp3 outp outn det detref
xcore tankp tankn vtune band0 band1 band2 band3 amp0 amp1 amp2 amp3 en iref nbias vdd vss vco_core
xcoil tankp tankn tankcm tank_coil
xbuffer tankp tankn outp outn nbias en vdd vss vco_buffer
xdetector tankp tankn tankcm det detref nbias en vdd vss vco_detector

* WIRE LOAD ESTIMATES
* Outside the core only; the extracted core carries its own wiring.
cwire_outp outp vss 5f
cwire_outn outn vss 5f
cwire_det det vss 2f
cwire_detref detref vss 2f
.ends
