* divider with a broken resistor and an unknown subcircuit
v1 in 0 dc 3
r1 in mid
x2 mid 0 nosuch
.end
