reuref CTAT loop gain testbench

.param vdd=1.8 code=8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* reuref with the amplifier output cut from cbias
.subckt reuref_open VDD VSS IOUT0 IOUT1 IOUT2 IOUT3 TRIM0 TRIM1 TRIM2 TRIM3 PD ampout cbias
xstartup VDD VSS PD ngate pbias pcas cbias isum ibias reuref_startup
xptat VDD VSS pbias pcas ngate nr1 reuref_ptat
xtrim VDD VSS nr1 nr2 TRIM0 TRIM1 TRIM2 TRIM3 reuref_trim
xamp VDD VSS pbias pcas tapr tape ampout reuref_amp
xctat VDD VSS pbias pcas cbias nr2 tapr tape reuref_ctat
xsum VDD VSS pbias pcas cbias isum ibias reuref_sum
xmirror VSS isum ibias IOUT0 IOUT1 IOUT2 IOUT3 reuref_mirror
.ends reuref_open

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
Vhold0 hold0 0 dc 0.85
Vhold1 hold1 0 dc 0.85
Vhold2 hold2 0 dc 0.85
Vhold3 hold3 0 dc 0.85
Rload0 hold0 iout0 50
Rload1 hold1 iout1 50
Rload2 hold2 iout2 50
Rload3 hold3 iout3 50

xdut vdd 0 iout0 iout1 iout2 iout3 trim0 trim1 trim2 trim3 pd ampout cbias reuref_open

* probe, plus side on the load
Vprobe cbias ampout dc 0 ac 1
Iprobe 0 cbias dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

op
wrdata loop_op.txt i(vhold0) i(vhold1) i(vhold2) i(vhold3)

ac dec 20 1 1g
wrdata loop_voltage.txt v(ampout) v(cbias)

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1g
wrdata loop_current.txt i(vprobe)
.endc
