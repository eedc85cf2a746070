* reuref top: seven leaves, four 50 uA tails

.subckt reuref VDD VSS IOUT0 IOUT1 IOUT2 IOUT3 TRIM0 TRIM1 TRIM2 TRIM3 PD

* core and its start-up
xstartup VDD VSS PD ngate pbias pcas cbias isum ibias reuref_startup
xptat VDD VSS pbias pcas ngate nr1 reuref_ptat

* trim DACs and pin buffers
xtrim VDD VSS nr1 nr2 TRIM0 TRIM1 TRIM2 TRIM3 reuref_trim

* CTAT loop
xamp VDD VSS pbias pcas tapr tape cbias reuref_amp
xctat VDD VSS pbias pcas cbias nr2 tapr tape reuref_ctat

* sum and tails
xsum VDD VSS pbias pcas cbias isum ibias reuref_sum
xmirror VSS isum ibias IOUT0 IOUT1 IOUT2 IOUT3 reuref_mirror

.ends reuref
