* divider, 3 V over 2k and 1k
v1 in 0 dc 3
r1 in mid 2k
r2 mid 0 1k
rtc mid 0 1k tc1=0.01
.end
