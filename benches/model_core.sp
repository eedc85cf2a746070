reuref model: core with its start-up and the R1 DAC
.include "${header}"
.include "${netlist}"

vsupply vdd 0 dc ${supply}

* trim pins at 0 or vdd through 1k, decoded from one code source as in the trim fixture
vcode code 0 dc ${code}
btrim0 drive0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
btrim1 drive1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btrim2 drive2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btrim3 drive3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k

* power-down pin held low through 1k
vpd pd_drive 0 dc 0
rpd pd_drive pd 1k

* core and start-up, I_P read on its way into the R1 DAC
* The start-up's clamps of cbias, isum and ibias sit on their rails here, off while PD is low.
xstartup vdd 0 pd ngate pbias pcas vdd 0 0 reuref_startup
xptat vdd 0 pbias pcas ngate core_r1 reuref_ptat
vr1 core_r1 nr1 dc 0
xtrim vdd 0 nr1 nr2 trim0 trim1 trim2 trim3 reuref_trim

* R2 side held near V_EB, it does not reach the core
vr2 nr2 0 dc 0.73
.end
