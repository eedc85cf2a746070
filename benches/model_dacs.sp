reuref model: R1 and R2 DACs
.include "${header}"
.include "${netlist}"

vsupply vdd 0 dc ${supply}

* trim pins as in the trim fixture
vcode code 0 dc ${code}
btrim0 drive0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
btrim1 drive1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btrim2 drive2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btrim3 drive3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k

* DAC nodes held at the core's and the pnp's own voltages
xtrim vdd 0 nr1 nr2 trim0 trim1 trim2 trim3 reuref_trim
vr1 nr1 0 dc ${r1_volts}
vr2 nr2 0 dc ${r2_volts}
.end
