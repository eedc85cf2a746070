* two-leaf top for the leakage bench's tests

.subckt reuref VDD VSS OUT PD
xlogic VDD VSS PD mid leaf_logic
xsink VSS mid OUT leaf_sink
.ends reuref
