* The cells of bench pulse_scan
* reuref_ptat, extracted by Magic
.subckt reuref_ptat VDD VSS PBIAS PCAS NGATE NR1
.ends
* reuref_mirror, extracted by Magic
.subckt reuref_mirror VSS ISUM IBIAS IOUT0 IOUT1 IOUT2 IOUT3
.ends
* reuref_startup
.subckt reuref_startup VDD VSS PD NGATE PBIAS PCAS CBIAS ISUM IBIAS
.ends
