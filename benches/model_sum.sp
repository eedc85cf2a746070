reuref model: the two shares of reuref_sum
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

* whole sum, into the mirror's input and cascode-bias voltages
xsum vdd 0 pbias pcas cbias isum ibias reuref_sum
vsum isum 0 dc ${isum}
vbias ibias 0 dc ${ibias}

* each share alone, the other share's gates at vdd
* Alone, a share's cascode runs at about half the current and would give its copies about 40 mV
* more drain voltage at tt, which read the two shares 0.14% above the whole sum. Its gate is moved
* instead until its copies' drains sit where the whole sum's do.
xptatshare vdd 0 pbias pcas_a vdd share_a bias_a reuref_sum
xctatshare vdd 0 vdd pcas_b cbias share_b bias_b reuref_sum
epcas_a pcas_a pcas xsum.copy xptatshare.copy 1000
epcas_b pcas_b pcas xsum.copy xctatshare.copy 1000
vshare_a share_a 0 dc ${isum}
vshare_b share_b 0 dc ${isum}
vbias_a bias_a 0 dc ${ibias}
vbias_b bias_b 0 dc ${ibias}
.end
