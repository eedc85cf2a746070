trim_reach, attempt 1: amplifier sinks and loads at four times the area
======================================  ===============  ===============
Figure                                  Before           Attempt 1
======================================  ===============  ===============
sigma, 30 samples                       1.84%            1.36%
sigma, 100 samples                      2.16%            1.62%
root-mean-square sum of contributors    2.24%            1.68%
reach past 50 uA, ff_hot / ss_cold      2.26 / 2.46%     2.26 / 2.47%
trim step at tt                         2.138 to 2.156%  2.138 to 2.156%
drift, ff_hot / ss_cold / tt (ppm/C)    47 / 40 / 42     51 / 41 / 44
worst phase margin                      67.9 deg         60.8 deg
sinks' saturation margin at the trough  -2 mV            +120 mV
======================================  ===============  ===============

Result
------

Three sigma is 4.1 to 4.9% against 2.26% of reach, so the row is not met. The amplifier's share fell, and the W 4 L 2 PMOS units became the largest contributors.
