reuref model: closed CTAT loop, for the sum's line regulation and noise
.include "${header}"
.include "${netlist}"

vsupply vdd 0 dc ${supply} ac 1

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

* core, DACs and CTAT loop
xstartup vdd 0 pd ngate pbias pcas cbias isum ibias reuref_startup
xptat vdd 0 pbias pcas ngate nr1 reuref_ptat
xtrim vdd 0 nr1 nr2 trim0 trim1 trim2 trim3 reuref_trim
xamp vdd 0 pbias pcas tapr tape cbias reuref_amp
xctat vdd 0 pbias pcas cbias nr2 tapr tape reuref_ctat

* the whole sum into the mirror's input and cascode-bias voltages
xsum vdd 0 pbias pcas cbias isum ibias reuref_sum
vsum isum 0 dc ${isum}
vbias ibias 0 dc ${ibias}
hsum noise_sum 0 vsum 1
.end
