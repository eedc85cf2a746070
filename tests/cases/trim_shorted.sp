* two sources fighting over one node, so the operating point fails
v1 a 0 dc 1
v2 a 0 dc 2
r1 a 0 1k
.end
