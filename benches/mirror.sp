reuref_mirror gain testbench

* input and cascode bias as reuref_sum delivers them, read through 0 V sources
* 20 MOhm beside each source stands for the cascoded PMOS copies that feed them.
Iin 0 feed dc 50u
Rin feed 0 20meg
Vin feed isum dc 0
Ibias 0 ibias dc 4u
Rbias ibias 0 20meg

* tail loads
Vhold0 hold0 0 dc 0.5
Vhold1 hold1 0 dc 0.5
Vhold2 hold2 0 dc 0.5
Vhold3 hold3 0 dc 0.5
Rload0 hold0 out0 50
Rload1 hold1 out1 50
Rload2 hold2 out2 50
Rload3 hold3 out3 50
Vtail0 out0 iout0 dc 0
Vtail1 out1 iout1 dc 0
Vtail2 out2 iout2 dc 0
Vtail3 out3 iout3 dc 0

xdut 0 isum ibias iout0 iout1 iout2 iout3 reuref_mirror

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
wrdata mirror_low.txt i(vin) i(vtail0) i(vtail1) i(vtail2) i(vtail3)

alter vhold0 dc = 1.2
alter vhold1 dc = 1.2
alter vhold2 dc = 1.2
alter vhold3 dc = 1.2
op
wrdata mirror_high.txt i(vin) i(vtail0) i(vtail1) i(vtail2) i(vtail3)
.endc
