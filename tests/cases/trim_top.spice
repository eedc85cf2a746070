* linear stand-in for the reuref top cell
* Branch k sinks (40u + 0.5u k + 1u code) times vdd/1.8, 1000 ppm/C from 27 C,
* and 2 %/V of its own pin voltage from 0.85 V. Bit weights differ so a swapped pin shows.
.subckt reuref VDD VSS IOUT0 IOUT1 IOUT2 IOUT3 TRIM0 TRIM1 TRIM2 TRIM3 PD
bcode code VSS v = (v(TRIM0) + 2*v(TRIM1) + 4*v(TRIM2) + 8*v(TRIM3)) / max(v(VDD), 0.1)
bscale scale VSS v = v(VDD) / 1.8 * (1 + 1m*(temper - 27))
b0 IOUT0 VSS i = (40u + 1u*v(code)) * v(scale) * (1 + 0.02*(v(IOUT0) - 0.85))
b1 IOUT1 VSS i = (40.5u + 1u*v(code)) * v(scale) * (1 + 0.02*(v(IOUT1) - 0.85))
b2 IOUT2 VSS i = (41u + 1u*v(code)) * v(scale) * (1 + 0.02*(v(IOUT2) - 0.85))
b3 IOUT3 VSS i = (41.5u + 1u*v(code)) * v(scale) * (1 + 0.02*(v(IOUT3) - 0.85))
.ends reuref
