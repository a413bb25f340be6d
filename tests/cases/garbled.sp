garbled deck for the ngspice driver
vin in 0 pwl(0 0 1p 1)
r1 in out
c1 out 0 1n 1n 1n
xmissing out 0 no_such_subcircuit
.end
