reuref tail noise testbench
.include ../netlist/reuref.spice

.param vdd=1.8

* supply
Vsupply vdd 0 dc {vdd} ac 1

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

* trim pins, and the code by the trim rule
.include trim_rule.inc

* Each noise run adds a spectrum plot and then a plot of integrated contributions. The plots are
* reached as previous, because every reset of the code search moves ngspice's plot numbers.
* 100 points a decade resolve the peak at the loop's crossover, which 20 points read 10% low.
.control
set wr_singlescale
set wr_vecnames

op
wrdata noise_op.txt v(code_probe) v(temperature) v(vdd) i(vhold0) i(vhold1) i(vhold2) i(vhold3)

noise v(noise0) vsupply dec 100 1k 100meg 1
print all > noise_total0.txt
setplot previous
wrdata noise_spectrum0.txt onoise_spectrum

noise v(noise1) vsupply dec 100 1k 100meg 1
print all > noise_total1.txt
setplot previous
wrdata noise_spectrum1.txt onoise_spectrum

noise v(noise2) vsupply dec 100 1k 100meg 1
print all > noise_total2.txt
setplot previous
wrdata noise_spectrum2.txt onoise_spectrum

noise v(noise3) vsupply dec 100 1k 100meg 1
print all > noise_total3.txt
setplot previous
wrdata noise_spectrum3.txt onoise_spectrum
.endc
