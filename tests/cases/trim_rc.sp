* RC low-pass, 1 us, driven by a 1 V step
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.end
