* stand-in for the reuref top in the d_cosim test: every tail is 39.2 uA plus 1 uA a code step
.subckt reuref VDD VSS IOUT0 IOUT1 IOUT2 IOUT3 TRIM0 TRIM1 TRIM2 TRIM3 PD
bcode code VSS v = u(v(TRIM0) - 0.9) + 2 * u(v(TRIM1) - 0.9) + 4 * u(v(TRIM2) - 0.9) + 8 * u(v(TRIM3) - 0.9)
rcode code VSS 1meg
b0 IOUT0 VSS i = 39.2u + 1u * v(code)
b1 IOUT1 VSS i = 39.2u + 1u * v(code)
b2 IOUT2 VSS i = 39.2u + 1u * v(code)
b3 IOUT3 VSS i = 39.2u + 1u * v(code)
rpin0 TRIM0 VSS 1meg
rpin1 TRIM1 VSS 1meg
rpin2 TRIM2 VSS 1meg
rpin3 TRIM3 VSS 1meg
.ends reuref
