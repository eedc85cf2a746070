reuref model: gain of the tail mirror
.include "${header}"
.include "${netlist}"

* input and cascode bias as reuref_sum delivers them
iin 0 isum dc ${isum} ac 1
ibias 0 ibias dc ${ibias}

* tails through 50 ohm into held nodes, read by 0 V sources
vhold0 hold0 0 dc ${hold}
vhold1 hold1 0 dc ${hold}
vhold2 hold2 0 dc ${hold}
vhold3 hold3 0 dc ${hold}
rload0 hold0 sense0 50
rload1 hold1 sense1 50
rload2 hold2 sense2 50
rload3 hold3 sense3 50
vtail0 sense0 iout0 dc 0
vtail1 sense1 iout1 dc 0
vtail2 sense2 iout2 dc 0
vtail3 sense3 iout3 dc 0
htail0 noise0 0 vtail0 1
htail1 noise1 0 vtail1 1
htail2 noise2 0 vtail2 1
htail3 noise3 0 vtail3 1

xdut 0 isum ibias iout0 iout1 iout2 iout3 reuref_mirror
.end
