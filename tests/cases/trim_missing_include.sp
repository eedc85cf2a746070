* deck whose include is not there
.include trim_nothere.spice
v1 in 0 dc 1
r1 in 0 1k
.end
