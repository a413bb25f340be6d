pwl and pulse sources that the trim changes with alter
ven en 0 pwl(0 1.8 1n 1.8 1.1n 1.8)
ren en enr 100
cen enr 0 1p
ikick 0 kick pulse(0 0 0.5n 2p 2p 8p 1)
ckick kick 0 1p
rkick kick 0 1g
.end
