* gm/ID sweep of the kit transistors, W = 2 um, |VDS| = 0.9 V
* The corner's .lib and .temp come from the wrapper that tables.py writes.

.param wf=2
.param ajf='0.29*wf' pjf='2*(wf+0.29)'

* NMOS standard threshold
vdn dn 0 0.9
vgn gn 0 0
XN15 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=wf nf=1 ad=ajf as=ajf pd=pjf ps=pjf
XN50 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=wf nf=1 ad=ajf as=ajf pd=pjf ps=pjf
XN100 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=1.0 W=wf nf=1 ad=ajf as=ajf pd=pjf ps=pjf

* NMOS low threshold
XL15 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=wf nf=1 ad=ajf as=ajf pd=pjf ps=pjf
XL50 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=wf nf=1 ad=ajf as=ajf pd=pjf ps=pjf

* PMOS, source at ground, gate and drain negative
vdp dp 0 -0.9
egp gp 0 gn 0 -1
XP15 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=0.15 W=wf nf=1 ad=ajf as=ajf pd=pjf ps=pjf
XP50 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=0.5 W=wf nf=1 ad=ajf as=ajf pd=pjf ps=pjf
XP100 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=1.0 W=wf nf=1 ad=ajf as=ajf pd=pjf ps=pjf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @m.xn15.msky130_fd_pr__nfet_01v8[id] @m.xn15.msky130_fd_pr__nfet_01v8[gm] @m.xn15.msky130_fd_pr__nfet_01v8[gds] @m.xn15.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn50.msky130_fd_pr__nfet_01v8[id] @m.xn50.msky130_fd_pr__nfet_01v8[gm] @m.xn50.msky130_fd_pr__nfet_01v8[gds] @m.xn50.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn100.msky130_fd_pr__nfet_01v8[id] @m.xn100.msky130_fd_pr__nfet_01v8[gm] @m.xn100.msky130_fd_pr__nfet_01v8[gds] @m.xn100.msky130_fd_pr__nfet_01v8[cgg]
save @m.xl15.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xl50.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl50.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl50.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl50.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xp15.msky130_fd_pr__pfet_01v8[id] @m.xp15.msky130_fd_pr__pfet_01v8[gm] @m.xp15.msky130_fd_pr__pfet_01v8[gds] @m.xp15.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp50.msky130_fd_pr__pfet_01v8[id] @m.xp50.msky130_fd_pr__pfet_01v8[gm] @m.xp50.msky130_fd_pr__pfet_01v8[gds] @m.xp50.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp100.msky130_fd_pr__pfet_01v8[id] @m.xp100.msky130_fd_pr__pfet_01v8[gm] @m.xp100.msky130_fd_pr__pfet_01v8[gds] @m.xp100.msky130_fd_pr__pfet_01v8[cgg]
dc vgn 0 1.8 0.01
wrdata sweep.txt @m.xn15.msky130_fd_pr__nfet_01v8[id] @m.xn15.msky130_fd_pr__nfet_01v8[gm] @m.xn15.msky130_fd_pr__nfet_01v8[gds] @m.xn15.msky130_fd_pr__nfet_01v8[cgg] @m.xn50.msky130_fd_pr__nfet_01v8[id] @m.xn50.msky130_fd_pr__nfet_01v8[gm] @m.xn50.msky130_fd_pr__nfet_01v8[gds] @m.xn50.msky130_fd_pr__nfet_01v8[cgg] @m.xn100.msky130_fd_pr__nfet_01v8[id] @m.xn100.msky130_fd_pr__nfet_01v8[gm] @m.xn100.msky130_fd_pr__nfet_01v8[gds] @m.xn100.msky130_fd_pr__nfet_01v8[cgg] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl15.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xl50.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl50.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl50.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl50.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xp15.msky130_fd_pr__pfet_01v8[id] @m.xp15.msky130_fd_pr__pfet_01v8[gm] @m.xp15.msky130_fd_pr__pfet_01v8[gds] @m.xp15.msky130_fd_pr__pfet_01v8[cgg] @m.xp50.msky130_fd_pr__pfet_01v8[id] @m.xp50.msky130_fd_pr__pfet_01v8[gm] @m.xp50.msky130_fd_pr__pfet_01v8[gds] @m.xp50.msky130_fd_pr__pfet_01v8[cgg] @m.xp100.msky130_fd_pr__pfet_01v8[id] @m.xp100.msky130_fd_pr__pfet_01v8[gm] @m.xp100.msky130_fd_pr__pfet_01v8[gds] @m.xp100.msky130_fd_pr__pfet_01v8[cgg]
.endc
