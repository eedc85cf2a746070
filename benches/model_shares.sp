* each share of the sum alone, the other share's gates at vdd
xptatshare vdd 0 pbias pcas vdd share_a bias_a reuref_sum
xctatshare vdd 0 vdd pcas cbias share_b bias_b reuref_sum
vshare_a share_a 0 dc ${isum}
vshare_b share_b 0 dc ${isum}
vbias_a bias_a 0 dc ${ibias}
vbias_b bias_b 0 dc ${ibias}
