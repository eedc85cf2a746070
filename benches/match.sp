reuref tail matching testbench
.include ../netlist/reuref.spice

.param vdd=1.8 code=8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* supply and trim pins
Vsupply vdd 0 dc {vdd}
Etrim0 trim0_drive 0 vdd 0 {bit0}
Etrim1 trim1_drive 0 vdd 0 {bit1}
Etrim2 trim2_drive 0 vdd 0 {bit2}
Etrim3 trim3_drive 0 vdd 0 {bit3}
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k

* power-down pin held low through 1k, as a driver on VDD would
Vpd pd_drive 0 dc 0
Rpd pd_drive pd 1k

* tail loads
Vhold0 hold0 0 dc 0.5
Vhold1 hold1 0 dc 0.5
Vhold2 hold2 0 dc 0.5
Vhold3 hold3 0 dc 0.5
Rload0 hold0 iout0 50
Rload1 hold1 iout1 50
Rload2 hold2 iout2 50
Rload3 hold3 iout3 50

xdut vdd 0 iout0 iout1 iout2 iout3 trim0 trim1 trim2 trim3 pd reuref

* The trim sets the sum current ahead of the output mirror, so code 8 stands for every code here.
.control
set wr_singlescale
set wr_vecnames

op
wrdata match_low.txt i(vhold0) i(vhold1) i(vhold2) i(vhold3)

alter vhold0 dc = 1.2
alter vhold1 dc = 1.2
alter vhold2 dc = 1.2
alter vhold3 dc = 1.2
op
wrdata match_high.txt i(vhold0) i(vhold1) i(vhold2) i(vhold3)

alter vhold0 dc = 0.5
alter vhold2 dc = 0.5
op
wrdata match_mixed.txt i(vhold0) i(vhold1) i(vhold2) i(vhold3)
.endc
