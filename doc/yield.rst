After-trim yield
================

Every figure on this page comes from the model (doc/model.rst), not from transistors. The whole circuit's mismatch run covers 30 dies at tt. The model lets us look at a thousand dies at each corner, and at the dies three sigma out at the resistor corners, which the trim_reach row asks about.

Each die is one of tt, ss_cold and ff_hot with the parameters of reuref/model_parameters.csv, crossed with a mismatch draw from doc/mismatch_contributors.csv (1,000 draws, seed 1, the same draws at every corner). Its code is chosen by the rule on the model's summed tails at 27 C and 1.8 V with the tails at 0.85 V, exactly as the trim bench does on the transistors, and then held. The error of each tail against 50 uA is then taken over -20 to 85 C in 5 C steps and at 27 C, at 1.62, 1.8 and 1.98 V, and with the tails at 0.5, 0.85 and 1.2 V. A die fails when any tail leaves the specification's 5%.

Two more dies sit three sigma out in the direction that costs trim reach. At ss_cold, with high resistance, the tails start low, so its die is three sigma low. At ff_hot, with low resistance, its die is three sigma high. Each is the likeliest die whose tail 0 sits at three sigma (2.7%): every group is drawn in proportion to its share of the variance.

The results are from ``make yield`` (``python3 -m reuref.model yield``), with the parameters of run build/m-params (``make model-parameters``, netlists of commit 35ebba8, reuref_ptat and reuref_mirror extracted, the other blocks as schematics) and the contributor table of ``make contributors`` on the same netlists. Those parameters are each taken from its block alone (doc/model.rst).

======== ====== ======= ================== ================== ========= ======================
Corner   Dies   Failing Lowest error (%)   Highest error (%)  Codes     Worst dies
======== ====== ======= ================== ================== ========= ======================
tt       1000   0       -1.74              +1.46              6 to 9    tt_m0917, tt_m0184
ss_cold  1001   0       -1.59              +1.55              12 to 15  ss_cold_m0481,
                                                                        ss_cold_m0995
ff_hot   1001   0       -2.21              +1.41              0 to 2    ff_hot_m0326,
                                                                        ff_hot_m0550
======== ====== ======= ================== ================== ========= ======================

No die fails. The worst, ff_hot_m0326, sums to 202.20 uA at code 1, 53 nA over the threshold, so the rule leaves it at code 0 with its tails 1.4% under 50 uA at 27 C, nearly a whole step of residual. Its PTAT share is 1.5% low, so its tails also fall at high temperature, and tail 2 reads -2.21% at 85 C, 1.62 V and 0.5 V. Without mismatch the model gives -1.37 to -0.84% at tt, +0.47 to +1.11% at ss_cold and -0.15 to +0.46% at ff_hot.

The three-sigma dies:

===================== ===== ===================
Die                   Code  Error (%)
===================== ===== ===================
ss_cold_r3sigma_high  15    -0.40 to +0.20
ff_hot_r3sigma_low    0     +0.10 to +0.66
===================== ===== ===================

Both land on an end code and still meet 5% with room to spare. At ss_cold, code 15 brings the summed tails to 200.08 uA at 27 C and 1.8 V, just over the 200 uA that the four tails need, and at ff_hot, code 0 leaves them 0.5% above 50 uA. The trim_reach row, which asks each end code to reach 5.5% past 50 uA, stays out of reach, but the model shows that a die three sigma out at either resistor corner is still trimmed well within the accuracy limit. The dies further out than that are not covered here.

The mismatch draws take the tt sensitivities of the contributor table at every corner, and the model's mismatch moves each term as described in doc/model.rst.
