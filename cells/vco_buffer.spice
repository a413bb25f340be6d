.subckt vco_buffer tankp tankn outp outn nbias en vdd vss
* COUPLING
* The tank common mode falls to 0.82 V at ss_cold, too low for a DC-coupled
* follower and its sink, so the gates are AC-coupled and biased from vdd.
XCP tankp gatep sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XCN tankn gaten sky130_fd_pr__cap_mim_m3_1 W=8 L=8
* 50 kohm behind 155 fF is a 21 MHz corner and 50 kohm of loss a side
XRP vdd gatep vss sky130_fd_pr__res_high_po_0p35 L=48
XRN vdd gaten vss sky130_fd_pr__res_high_po_0p35 L=48

* FOLLOWERS
* 150 uA in 20 um, 7.5 uA/um and gm/ID 17 at tt
XFP vdd gatep outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
XFN vdd gaten outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3

* ENABLE SWITCHES
* Drain side, so the sink current does not depend on it. The outputs sit near
* 1 V, which leaves the switch only 0.9 V of drive and a 0.16 V drop at tt.
XEP outp en sinkp vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5
XEN outn en sinkn vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5

* SINKS
* 28 mirror fingers of 6/0.5 a side, 150 uA with the sink VDS above the diode; one instance, since only the ratio matters
XSP sinkp nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=168 nf=28 ad=48.72 as=48.72 pd=352.2 ps=352.2
XSN sinkn nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=168 nf=28 ad=48.72 as=48.72 pd=352.2 ps=352.2
.ends
