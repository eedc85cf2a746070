reuref tail noise testbench
.include ../netlist/reuref.spice

.param vdd=1.8 code=8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* supply and trim pins
Vsupply vdd 0 dc {vdd} ac 1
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

* tail loads, each read by a 0 V source and a 1 V/A transresistance
Vhold0 hold0 0 dc 0.85
Vhold1 hold1 0 dc 0.85
Vhold2 hold2 0 dc 0.85
Vhold3 hold3 0 dc 0.85
Rload0 hold0 sense0 50
Rload1 hold1 sense1 50
Rload2 hold2 sense2 50
Rload3 hold3 sense3 50
Vsense0 sense0 iout0 dc 0
Vsense1 sense1 iout1 dc 0
Vsense2 sense2 iout2 dc 0
Vsense3 sense3 iout3 dc 0
Hsense0 noise0 0 Vsense0 1
Hsense1 noise1 0 Vsense1 1
Hsense2 noise2 0 Vsense2 1
Hsense3 noise3 0 Vsense3 1

xdut vdd 0 iout0 iout1 iout2 iout3 trim0 trim1 trim2 trim3 pd reuref

* Each noise run adds a spectrum plot and a plot of integrated contributions, in that order.
* 100 points a decade resolve the peak at the loop's crossover, which 20 points read 10% low.
.control
set wr_singlescale
set wr_vecnames

op
wrdata noise_op.txt i(vhold0) i(vhold1) i(vhold2) i(vhold3)

noise v(noise0) vsupply dec 100 1k 100meg 1
print all > noise_total0.txt
setplot noise1
wrdata noise_spectrum0.txt onoise_spectrum

noise v(noise1) vsupply dec 100 1k 100meg 1
print all > noise_total1.txt
setplot noise3
wrdata noise_spectrum1.txt onoise_spectrum

noise v(noise2) vsupply dec 100 1k 100meg 1
print all > noise_total2.txt
setplot noise5
wrdata noise_spectrum2.txt onoise_spectrum

noise v(noise3) vsupply dec 100 1k 100meg 1
print all > noise_total3.txt
setplot noise7
wrdata noise_spectrum3.txt onoise_spectrum
.endc
