reuref model: offset of the error amplifier
.include "${header}"
.include "${netlist}"
.include "${bias}"

vsupply vdd 0 dc ${supply}

* gate lines at the core's current and PCAS voltage, and CBIAS at the pass current
xpbias vdd pbias model_pbias
ipbias pbias 0 dc ${ip}
vpcas pcas 0 dc ${pcas}
xcbias vdd pcas cbias drain model_cbias
vshift cbias drain dc ${shift}
icbias cbias 0 dc ${ipass}

* INN at the emitter-side tap, INP moved until the output sits on CBIAS
* The output rises with INP, so V(INP) - V(INN) = V(CBIAS) - V(OUT) closes a loop of the
* amplifier's own gain, and at its balance V(INP) - V(INN) is the input offset.
xamp vdd 0 pbias pcas inp inn out reuref_amp
vinn inn 0 dc ${tape}
einp inp inn cbias out 1
.end
