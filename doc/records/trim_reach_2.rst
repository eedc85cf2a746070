trim_reach, attempt 2: every pbias and cbias unit at W 8 L 4
============================================================

Change
------

On top of attempt 1, every pfet_01v8_lvt unit of W 4 L 2 that copies pbias or cbias (the core mirror, the pass units, the pnp feed, the PTAT and CTAT copies of the sum, the amplifier's tail and bias copies, the ncasn feed and the IBIAS copies) went to W 8 L 4, four times the area at the same W/L, which keeps the Vsg that every stack was set with.

Figures
-------

Schematic, tt, code 8, 27 C, 1.8 V, tails at 0.85 V, measured as in attempt 1.

========================================== ===============
Figure                                     Attempt 2
========================================== ===============
sigma, 30 samples                          1.00%
sigma, 100 samples                         1.23%
root-mean-square sum of contributors       1.27%
reach past 50 uA, ff_hot / ss_cold         2.36 / 2.78%
trim step at tt                            2.133 to 2.152%
drift, ff_hot / ss_cold / tt (ppm/C)       133 / 96 / 109
worst phase margin                         54.7 deg (ff_hot)
========================================== ===============

Result
------

Three sigma is 3.0 to 3.7% against 2.36% of reach, so the row is not met. The drift also rose, because at L 2 the copies' own drain-voltage error had given the PTAT share a 2.3% rise from -20 to 85 C, which the 12:15 ratio counted on, and at L 4 that rise is 1.2%.
