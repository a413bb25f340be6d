* The sinks that share nbias, as drawn in cells/vco_buffer.spice and cells/vco_detector.spice:
* 28 fingers of 6/0.5 a side in the buffer and the detector's sink fingers, drains on d.
.subckt sinks d nbias
XSP d nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=168 nf=28 ad=48.72 as=48.72 pd=352.2 ps=352.2
XSN d nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=168 nf=28 ad=48.72 as=48.72 pd=352.2 ps=352.2
XF1 d nbias 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XF2 d nbias 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XF3 d nbias 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends sinks
