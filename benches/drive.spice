* Sources and loads shared by the whole-circuit benches. A bench sets band,
* amp, vtune_v, en0 (level of en before the edge, in units of vdd), ten and
* kick_c (differential charge put on the tank at the en edge) before this.

.param ciref=100f supply0=1 tsupply=1n

.param bit0='band-2*floor(band/2)' bit1='floor(band/2)-2*floor(band/4)'
.param bit2='floor(band/4)-2*floor(band/8)' bit3='floor(band/8)-2*floor(band/16)'
.param ampbit0='amp-2*floor(amp/2)' ampbit1='floor(amp/2)-2*floor(amp/4)'
.param ampbit2='floor(amp/4)-2*floor(amp/8)' ampbit3='floor(amp/8)-2*floor(amp/16)'

* SUPPLY
* Flat unless a bench ramps it from supply0 times vdd over tsupply.
vsupply vdd 0 pwl(0 {supply0*vdd} {tsupply} {vdd})
vground vss 0 0

* REFERENCE
* A kit PMOS source from its own bench supply, as the system's reference is.
* While the pin is blocked its drain rises to 1.8 V and the current stops.
vbias biasrail 0 1.8
iset refgate 0 20u
xrefdiode refgate refgate biasrail biasrail sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vbench bench 0 1.8
xrefout iref refgate bench bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ciref iref 0 {ciref}

* ENABLE
ven en_source 0 pwl(0 {en0*vdd} {ten} {en0*vdd} {ten+100p} {vdd})
ren en_source en 100

* TRIM PINS
vband0 band0_source 0 {bit0*vdd}
vband1 band1_source 0 {bit1*vdd}
vband2 band2_source 0 {bit2*vdd}
vband3 band3_source 0 {bit3*vdd}
vamp0 amp0_source 0 {ampbit0*vdd}
vamp1 amp1_source 0 {ampbit1*vdd}
vamp2 amp2_source 0 {ampbit2*vdd}
vamp3 amp3_source 0 {ampbit3*vdd}
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
rband3 band3_source band3 1k
ramp0 amp0_source amp0 1k
ramp1 amp1_source amp1 1k
ramp2 amp2_source amp2 1k
ramp3 amp3_source amp3 1k

* TUNING
vtuning vtune_source 0 {vtune_v}
rtuning vtune_source vtune 1k
ctuning vtune 0 10p

* DEVICE UNDER TEST
xdut vdd vss en iref vtune band0 band1 band2 band3 amp0 amp1 amp2 amp3 outp outn det detref vco

* LOADS
coutp outp 0 50f
coutn outn 0 50f
cdet det 0 50f
cdetref detref 0 50f

* IMBALANCE
* A 10 ps current pulse across the tank at the 50% point of the en edge.
* It leaves the coil without initial current, unlike an .ic on the tank.
ikick xdut.tankn xdut.tankp pulse(0 {kick_c/10p} {ten+50p} 2p 2p 8p 1)
