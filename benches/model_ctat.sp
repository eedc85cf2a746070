reuref model: pnp with its feed, and the tap string at NR2
.include "${header}"
.include "${netlist}"
.include "${bias}"

vsupply vdd 0 dc ${supply}

* gate lines at the core's own current and PCAS voltage
xpbias vdd pbias model_pbias
ipbias pbias 0 dc ${ip}
vpcas pcas 0 dc ${pcas}

* pass units off, so NR2 carries the tap string alone
* NR2 follows the emitter as the CTAT loop holds it, through a buffer that loads nothing.
xctat vdd 0 pbias pcas vdd ctat_r2 tapr tape reuref_ctat
vtaps ctat_r2 nr2 dc 0
enr2 nr2 0 xctat.emit 0 1
.end
