rc step for the ngspice driver
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1n
.end
