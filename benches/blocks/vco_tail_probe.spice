.subckt vco_tail_probe tail nbias varbias iref en amp0 amp1 amp2 amp3 vdd vss
* Written by cells/vco_tail.py; change the script, not this file.

* ENABLE COMPLEMENT
XIP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REFERENCE
* The blocked iref pin rises to the reference's compliance through sleep, and at wake its
* charge lands on g, which the diode sinks within a few ns. The level shift is a cascode, not
* a resistor, so nothing slows that.
XB iref en g vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ iref block, 2 mV at 20 uA
XPATH g en casc vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode path, open in sleep
XC1 casc vb ref vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, ref 0.48 V at tt, the fingers 0.27 V
XC2 casc vb ref vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC3 casc vb ref vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC4 casc vb ref vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD1 ref g vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 5 uA, gm/ID 20
XD2 ref g vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD3 ref g vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD4 ref g vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* KEEPER CORE
* A beta multiplier in weak inversion, running from power-up in sleep and in use. Its current
* goes as Vt ln 8 over the degeneration, so 60% of that is a triode NMOS whose resistance rises
* with falling mobility, to hold the current flat from -40 to 85 C.
XKN1 kn1 kn1 vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion at 0.16 uA
XKN2 kn2 kn1 ksrc vss sky130_fd_pr__nfet_01v8 L=4 W=64 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6 $ 8 units, Vt ln 8 on ksrc
XKR1 ksrc kr1 vss sky130_fd_pr__res_high_po_0p35 L=25 $ 175 um in 7 strips, 175 kohm
XKR2 kr1 kr2 vss sky130_fd_pr__res_high_po_0p35 L=25
XKR3 kr2 kr3 vss sky130_fd_pr__res_high_po_0p35 L=25
XKR4 kr3 kr4 vss sky130_fd_pr__res_high_po_0p35 L=25
XKR5 kr4 kr5 vss sky130_fd_pr__res_high_po_0p35 L=25
XKR6 kr5 kr6 vss sky130_fd_pr__res_high_po_0p35 L=25
XKR7 kr6 kmid vss sky130_fd_pr__res_high_po_0p35 L=25
XKT1 kmid vdd kt1 vss sky130_fd_pr__nfet_01v8 L=17 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 270 kohm in all at 1.8 V
XKT2 kt1 vdd kt2 vss sky130_fd_pr__nfet_01v8 L=17 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKT3 kt2 vdd kt3 vss sky130_fd_pr__nfet_01v8 L=17 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKT4 kt3 vdd vss vss sky130_fd_pr__nfet_01v8 L=17 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP1 kn1 kn2 vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long and strongly inverted for matching
XKP2 kn2 kn2 vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKP3 vb kn2 vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 0.31 uA into the stack

* KEEPER START-UP
* With the core off, kn2 sits near vdd and k at 0 V, so XKU1 holds ky low and XKU3 feeds kn1.
* Once running, kn2 - k is at most 0.26 V, so XKU1 only leaks and XKU3 is off.
XKU1 ky kn2 k vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKU2 ky kn2 vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKU3 kn1 ky vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 7 to 16 uA at power-up

* KEEPER STACK
* Sixteen tail fingers in series carry I/16 at the diode's density, so k sits at the
* diode's gate voltage. The cascode bias rides on top.
XKV vb vb k vss sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ vb about 0.55 V above k
XKS01 k k ks1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKS02 ks1 k ks2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKS03 ks2 k ks3 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKS04 ks3 k ks4 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKS05 ks4 k ks5 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKS06 ks5 k ks6 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKS07 ks6 k ks7 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKS08 ks7 k ks8 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKS09 ks8 k ks9 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKS10 ks9 k ks10 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKS11 ks10 k ks11 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKS12 ks11 k ks12 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKS13 ks12 k ks13 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKS14 ks13 k ks14 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKS15 ks14 k ks15 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKS16 ks15 k vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKC vss vb vss vss sky130_fd_pr__nfet_01v8 L=5 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ vb decoupling, 0.4 pF

* VARACTOR BIAS
* A diode fed from the mirror holds the varactor gates near 1.3 V above vss, so the supply
* does not move them. At wake the tank common mode falls from its park and drags the gates
* down through the coupling MIMs, and the bias must return them within tens of ns: 80 uA.
* In sleep the gates wait at vdd, which the fall brings near the bias at tt, and the branch is off.
XVF1 vfd ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 5 uA
XVF2 vfd ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XVE vpg en vfd vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drain switch, as the legs have
XVP vpg vpg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 10 uA from XVF1-2, mirrored eightfold
XVO1 varbias vpg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 80 uA in all
XVO2 varbias vpg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XVO3 varbias vpg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XVO4 varbias vpg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XVO5 varbias vpg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XVO6 varbias vpg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XVO7 varbias vpg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XVO8 varbias vpg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XVD varbias varbias vds vss sky130_fd_pr__nfet_01v8 L=1.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strongly inverted, so varbias rises with temperature
XVB vds en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ open in sleep
XVU varbias en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds varbias at vdd in sleep

* SLEEP SWITCHES
* In sleep the kept voltage k stands on the diode's gate, the finger gates and the restore's
* mirror, so every node of the wake path starts where the enabled circuit puts it.
XGK k enb g vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK k enb ngate vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK k enb mn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESTORE
* A unity-gain amplifier from the diode's gate g to the finger gates ngate. It sources and
* sinks up to its tail current, so it pulls ngate either way at the same rate.
* Dominant pole at ngate, 1 mS of the pair into the finger gates and, through 2 kohm, the sinks.
* The loop has 20 dB at low frequency and crosses unity at 72 MHz with 105 degrees of margin
* (restore_step, tt).
* Mirror pole at mn, 1.5 mS into about 0.55 pF, near 400 MHz, with its zero at twice that.
* The common source is a node of the pair alone, above 2 GHz.
XRA mn g cs vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=16 ad=23.2 as=23.2 pd=169.3 ps=169.3 $ input, 75 uA a side at tt
XRB ngate fb cs vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=16 ad=23.2 as=23.2 pd=169.3 ps=169.3 $ feedback input, matched to XRA
* The enable is a T. Its middle is grounded in sleep, so the inner switch sees a negative gate
* drive and the pair passes nothing to k. The outer switch has the whole supply across it then,
* and at minimum length it leaked 1.4 uA at ff_hot, so it is 0.35 um long.
XRS cx enb pd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=80 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3 $ enable, 75 mV at 151 uA
XRS2 cs enb cx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ 39 mV
XRC cx enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRT1 pd pt vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 17 uA a finger, 151 uA at tt, 0.54 V across, the edge of saturation
XRT2 pd pt vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT3 pd pt vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT4 pd pt vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT5 pd pt vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT6 pd pt vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT7 pd pt vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT8 pd pt vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT9 pd pt vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRM01 md mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror diode, a tail finger, so its gate sits near k
XRM02 md mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRM03 md mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRM04 md mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRM05 md mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRM06 md mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRM07 md mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRM08 md mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRM09 md mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRM10 md mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRM11 md mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRM12 md mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRM13 md mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRM14 md mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRM15 md mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRM16 md mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRO01 od mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror output
XRO02 od mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRO03 od mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRO04 od mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRO05 od mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRO06 od mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRO07 od mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRO08 od mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRO09 od mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRO10 od mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRO11 od mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRO12 od mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRO13 od mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRO14 od mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRO15 od mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRO16 od mn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The mirror keeps its gates on k in sleep with its drains open, so it carries nothing then.
XRD md en mn vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ closes the diode
XRE od en ngate vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XRD, so both drains see the same drop

* RESTORE TAIL BIAS
* Sixteen fingers in series at the keeper's voltage draw I/16, 0.31 uA, through sixteen PMOS
* fingers in series, which set pt for about 17 uA a tail finger. It runs in sleep, so pt is
* ready at wake.
XRP01 pt pt rp1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode stack
XRP02 rp1 pt rp2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP03 rp2 pt rp3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP04 rp3 pt rp4 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP05 rp4 pt rp5 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP06 rp5 pt rp6 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP07 rp6 pt rp7 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP08 rp7 pt rp8 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP09 rp8 pt rp9 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP10 rp9 pt rp10 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP11 rp10 pt rp11 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP12 rp11 pt rp12 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP13 rp12 pt rp13 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP14 rp13 pt rp14 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP15 rp14 pt rp15 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP16 rp15 pt vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN01 pt k rn1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ I/16 from k
XRN02 rn1 k rn2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRN03 rn2 k rn3 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRN04 rn3 k rn4 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRN05 rn4 k rn5 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRN06 rn5 k rn6 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRN07 rn6 k rn7 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRN08 rn7 k rn8 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRN09 rn8 k rn9 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRN10 rn9 k rn10 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRN11 rn10 k rn11 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRN12 rn11 k rn12 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRN13 rn12 k rn13 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRN14 rn13 k rn14 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRN15 rn14 k rn15 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRN16 rn15 k vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The tail fingers' gate charge moves as they leave triode at wake, and the stack would take
* a microsecond to restore pt, so a MOS capacitor holds it.
XPC vdd pt vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 1.7 pF
VPROBE fb ngate dc 0 ac 1 $ loop break for the loop-gain run only; not in the product

* SINK BIAS
* The buffer and detector sinks, 1.4 pF of gate, hang on ngate through a short poly resistor,
* which keeps their pole apart from the loop's. The restore takes their enable kick too.
XRI ngate nbias vss sky130_fd_pr__res_high_po_0p35 L=2 $ 2 kohm

* ENABLE
XEN tail en rail vss sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=8 ad=13.92 as=13.92 pd=100.6 ps=100.6 $ 16 ohm, 8 mV at 0.47 mA

* UNITS ALWAYS ON
XU01 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 11 units of 15 uA
XU02 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU03 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU04 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU05 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU06 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU07 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU08 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU09 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU10 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU11 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU12 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU13 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU14 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU15 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU16 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU17 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU18 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU19 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU20 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU21 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU22 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU23 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU24 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU25 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU26 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU27 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU28 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU29 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU30 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU31 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU32 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XU33 rail ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* AMP0, 1 UNIT
XS0a rail amp0 leg0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.3 kohm, 4 mV per unit
XM001 leg0 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM002 leg0 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM003 leg0 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* AMP1, 2 UNITS
XS1a rail amp1 leg1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS1b rail amp1 leg1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM101 leg1 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM102 leg1 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM103 leg1 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM104 leg1 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM105 leg1 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM106 leg1 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* AMP2, 4 UNITS
XS2a rail amp2 leg2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2b rail amp2 leg2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2c rail amp2 leg2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2d rail amp2 leg2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM201 leg2 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM202 leg2 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM203 leg2 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM204 leg2 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM205 leg2 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM206 leg2 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM207 leg2 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM208 leg2 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM209 leg2 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM210 leg2 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM211 leg2 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM212 leg2 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* AMP3, 8 UNITS
XS3a rail amp3 leg3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS3b rail amp3 leg3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS3c rail amp3 leg3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS3d rail amp3 leg3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS3e rail amp3 leg3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS3f rail amp3 leg3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS3g rail amp3 leg3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS3h rail amp3 leg3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM301 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM302 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM303 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM304 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM305 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM306 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM307 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM308 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM309 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM310 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM311 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM312 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM313 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM314 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM315 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM316 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM317 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM318 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM319 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM320 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM321 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM322 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM323 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM324 leg3 ngate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* KEEP-ALIVE
XK tail ngate vss vss sky130_fd_pr__nfet_01v8 L=3.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.2 uA at ff_hot, not switched
.ends vco_tail_probe
