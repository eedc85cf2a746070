* diode and resistor, every operating point solved by gmin stepping (noopiter)
.option reltol=1e-4 noopiter
v1 in 0 dc 1
r1 in anode 1k
d1 anode 0 small
.model small d(is=1e-14 n=1.2)
.end
