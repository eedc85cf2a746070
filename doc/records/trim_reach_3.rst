trim_reach, attempt 3: a faster amplifier input pair and retuned copies
=======================================================================

Change
------

On top of attempts 1 and 2, the amplifier's input pair went from W 2 L 4 to W 12 L 1.5 (31 uS a side against 13 uS, so the sinks and loads count 2.4 times less at the input), the Miller capacitor from about 4 pF to about 9.5 pF to hold the crossover, and the PTAT and CTAT copies of the sum to W 8.32 and W 7.72 to restore the flat box.

Figures
-------

Schematic, tt, code 8, 27 C, 1.8 V, tails at 0.85 V, measured as in attempt 1, once on the first netlists and once on top of the supply-ripple fixes that went in at the same time.

========================================== =============== ===================
Figure                                     Attempt 3       With the ripple fix
========================================== =============== ===================
sigma, 30 samples                          0.79%           1.02%
sigma, 100 samples                         0.93%           1.01%
root-mean-square sum of contributors       0.96%           0.96%
reach past 50 uA, ff_hot / ss_cold         2.36 / 2.78%    2.36 / 2.78%
trim step at tt                            2.138 to 2.157% 2.139 to 2.157%
drift, ff_hot / ss_cold / tt (ppm/C)       33 / 32 / 24    34 / 31 / 24
worst phase margin                         58.7 deg        60.2 deg (ff_hot)
========================================== =============== ===================

Result
------

Three sigma is about 2.8 to 3.0% against 2.36% of reach, so the row is not met. The change is kept in the design, because it halves the spread with every stack still in saturation. The largest contributors left are the core's MP2 side, M1 and the input pair, and each further cut would move the core's inversion level, on which the trim step depends. Four bits of at most 2.2% span about 16.1%, and the resistor corner takes about 14% of it, so the reach past 50 uA cannot grow without more bits.
