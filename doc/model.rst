Model of the reference
======================

The model writes each tail the way the circuit makes it. The core's voltage across R1 gives the PTAT current, the pnp's emitter-base voltage across R2 gives the CTAT current, the sum adds a share of each, and the tail mirror copies the sum four times::

    I_P    = n(T) V_T ln(8) / R1(T)
    I_C    = (V_EB(T) + V_os(T)) / (R2(T) || R_tap(T))
    I_tail = G_i(T) (a(T) I_P + b(T) I_C) (1 + lambda(T) (VDD - V0)) (1 + g_out (V_tail - 0.85 V))

V_os is the error amplifier's input offset referred to NR2, which the 4-of-9 taps multiply by 9/4. It is about 70 uV at tt and 27 C (0.01% of V_EB) and 200 uV at ff_hot and 85 C. R_tap is the R-side tap string of reuref_ctat (nine units, about 455 kOhm). It hangs on NR2 beside the R2 DAC and carries about 7% of the CTAT current, which the pass units and their copies in the sum see too. V0 is the corner's supply, at which the parameters are measured. The code enters through R1 and R2, which are tabulated at every code, and through n and V_EB, which are tabulated at every code at 27 C. V_EB moves with the code because the pnp is fed from a PTAT copy, so its shift from the chosen code is scaled with absolute temperature like V_T.

We use the model where the transistors are too slow: the after-trim error of thousands of dies (doc/yield.rst), the trim table that the logic bench reads, and the delay error of the vector modulator. reuref/model.py holds the equations, benches/model.py measures the parameters and compares the model with the whole circuit, and ``make model-parameters`` collects the parameters of tt, ss_cold and ff_hot into reuref/model_parameters.csv.

Where the parameters come from
------------------------------

The model bench is a command bench in signoff/reuref.toml. At its corner it first chooses the code by the rule, from the whole circuit's tails at every code at 27 C and 1.8 V with the tails at 0.85 V. Everything else comes from the blocks alone, at that code and the corner's supply. No parameter of the temperature and code dependence is read from the whole circuit or from a deck that closes the CTAT loop, so the comparison with the whole circuit below is a prediction and not a check of the equations. Only the line regulation and the sum's noise come from the closed loop, because the loop corrects the 9 mV/V that ncasn keeps at low frequency.

================================== ============================== ==================================================
Parameter                          Deck                           Block and what surrounds it
================================== ============================== ==================================================
n and I_P, per temperature and     benches/model_core.sp          reuref_ptat with reuref_startup (PD low through
per code                                                          1k) and reuref_trim. I_P is the current into the
                                                                  R1 DAC and n is V(NR1) / (V_T ln 8). PCAS is read
                                                                  here for the other decks
V_EB per temperature and code,     benches/model_ctat.sp          reuref_ctat with its pass units off (CBIAS at
R_tap                                                             VDD), PBIAS from a bench diode fed I_P. NR2
                                                                  follows the emitter through a buffer, and R_tap
                                                                  is V(NR2) over the current into NR2
R1 and R2 per code, their drift    benches/model_dacs.sp          reuref_trim alone, NR1 held at the core's V(NR1)
                                                                  and NR2 at V_EB
V_os                               benches/model_amp.sp           reuref_amp alone, INN at the emitter-side tap, INP
                                                                  moved until the output sits on the CBIAS of the
                                                                  pass current
a and b                            benches/model_sum.sp           reuref_sum alone, PBIAS and CBIAS from bench
                                                                  diodes, ISUM and IBIAS held at the mirror's input
                                                                  voltages
G_i, g_out, gm/I of the mirror     benches/model_mirror.sp        reuref_mirror fed 50 uA and 4 uA, tails at 0.5,
                                                                  0.85 and 1.2 V through 50 ohm, a 1% input step
lambda and the sum's noise         benches/model_loop.sp          closed loop: reuref_startup, reuref_ptat,
                                                                  reuref_trim, reuref_amp, reuref_ctat and one
                                                                  reuref_sum, at -20, 27 and 85 C
Mirror's noise                     benches/model_mirror.sp        transfer from ISUM to a tail and the tails' own
                                                                  noise
================================== ============================== ==================================================

The decks run in the order of the table, from -20 to 85 C in 7.5 C steps, one operating point at each temperature. The bench sources that stand in for the rest of the circuit are set at each temperature from the decks before, at the same corner and code. The PBIAS diode is fed the core's I_P, PCAS is a source at the core's own PCAS voltage, the pass diode is fed (V_EB + V_os) / (R2 || R_tap) from the pnp, DAC and amplifier decks, and the sum's ISUM and IBIAS are held at the voltages that the mirror deck gives them. The amplifier deck feeds its pass diode V_EB / (R2 || R_tap), because it measures V_os itself. n is a cubic about 27 C, because a quadratic left 0.05% at both ends of the range, and the other temperature dependences are quadratics. The worst residual of the fits is 0.037%, in the tap string at ff_hot, which carries only 7% of I_C.

Both gate lines are made in benches/model_bias.sp from the units that make them in the circuit. PBIAS is five W 8 L 4 units as a plain diode, like the core's own. CBIAS is thirteen W 4 L 8 pass units under a PCAS-gated W 40 L 0.5 cascode, with their gates on the cascode's drain, so that the units sit at the 0.55 V or so of source-drain voltage that XMPcas leaves them in reuref_ctat. A diode on the units' own drains would give them their whole source-gate voltage as source-drain voltage and read b low. A source between the cascode's drain and the gates then puts the drain at NR2's voltage, as in the circuit, set from a first operating point at each temperature. The cascode's channel is short, so its drain voltage reaches the units' drains, and with the drain on the gates, about 0.2 V above NR2, b read high.

The amplifier deck closes a loop of the amplifier's own gain through a bench source, V(INP) - V(INN) = V(CBIAS) - V(OUT). The output rises with INP, so the loop settles with the output on CBIAS, and the input difference there is the offset. The bench fails when the output ends more than 0.1 mV from CBIAS.

Each share is measured in a reuref_sum instance of its own, with the other share's gates at VDD. Alone, a share runs its cascode at about half the current, which gives its copies more drain voltage and more current than they carry in the circuit. A bench source therefore moves that instance's PCAS until its copies' node (copy, inside reuref_sum) sits where it does in a third instance with both shares on. a is the PTAT instance's current over I_P, b the CTAT instance's current over I_C, and neither is scaled. The two add up to the whole sum within 0.006% at tt, 0.001% at ss_cold and 0.037% at ff_hot and 85 C. That is the leakage of the copies switched off, and the bench prints it as share_closure_pct.

reuref_ptat and reuref_mirror are drawn, and in sign-off their extracted netlists come in with renumbered devices, so everything of theirs is read at a port. The bench reads the pnp's emitter inside reuref_ctat and the copies' node inside reuref_sum, so both nets need a label when those blocks are drawn.

Parameters at the three corners
-------------------------------

From reuref/model_parameters.csv, made by ``make model-parameters`` (``signoff sim signoff/reuref.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/m-params``, netlists of commit 35ebba8, reuref_ptat and reuref_mirror extracted, the other blocks as schematics). The values are at 27 C, the chosen code and the corner's supply.

==================================== ============ ============ ============
Parameter                            tt           ss_cold      ff_hot
==================================== ============ ============ ============
Code chosen                          7            14           1
Supply V0 (V)                        1.8          1.62         1.98
n                                    1.2333       1.2337       1.2358
I_P (uA)                             9.645        9.845        9.757
V_EB (mV)                            734.3        739.6        729.1
dV_EB/dT (mV/C)                      -1.624       -1.613       -1.635
V_os at NR2, 27 and 85 C (uV)        71, 111      62, 89       97, 201
I_C (uA)                             22.85        23.30        23.13
R1 (kOhm)                            6.878        6.740        6.813
R2 DAC, R_tap (kOhm)                 34.58, 455   33.84, 512   34.28, 392
Drift of R1, R2, R_tap (ppm/C)       510, 512,    509, 514,    522, 514,
                                     507          505          518
a                                    2.4868       2.4813       2.4934
b                                    1.1168       1.1151       1.1182
a I_P + b I_C (uA)                   49.50        50.41        50.19
G, mean of the four tails            1.00014      1.00010      1.00020
gm/I of the mirror (1/V)             9.44         9.46         9.41
lambda (%/V)                         0.550        0.584        0.480
==================================== ============ ============ ============

a rises by 110 to 120 ppm/C while b stays within 5 ppm/C. Both DACs and the tap string are the kit's res_high_po, and their first-order drifts agree within 10 ppm/C.

Agreement with the transistors
------------------------------

The bench sweeps the whole circuit from -20 to 85 C in 5 C steps at the chosen code and the corner's supply, with the tails at 0.85 V, and prints as model.error_pct the largest positive and the most negative difference of each tail, in % of the transistor value. The row model_agreement holds it within 1.5% at every corner. From the same sweep the bench prints the box drift of the worst tail, the model's as model_drift_ppm and the transistors' as transistor_drift_ppm. It also compares the model with the whole circuit at every code (27 C, 1.8 V) and with one more temperature sweep at the other end of the supply and tail-voltage ranges, and prints these as code_error_pct and supply_error_pct.

======== ================= =========== =========== ================= ================================
Corner   Over temperature  Drift,      Drift,      Every code (%)    Other supply and tail (%)
         (%)               model       transistors
                           (ppm/C)     (ppm/C)
======== ================= =========== =========== ================= ================================
tt       -0.008 to +0.011  24.2        24.3        -0.021 to +0.010  1.62 V, 0.5 V: +0.009 to +0.045
ss_cold  -0.006 to +0.008  33.7        33.2        -0.020 to +0.034  1.98 V, 1.2 V: -0.020 to +0.022
ff_hot   -0.010 to +0.027  29.8        32.8        -0.025 to -0.017  1.62 V, 0.5 V: +0.009 to +0.044
======== ================= =========== =========== ================= ================================

Figures from the model bench in run build/m-params, the same run as the parameters.

Because every parameter over temperature comes from a block alone, model_agreement now says that the blocks, measured one at a time and put together by the equations, make the circuit. The model's drift lies within 3 ppm/C of the transistors' at every corner. Part of what remains comes from the fits (the cubic of n leaves 0.007% at tt), and at ff_hot and 85 C the switched-off copies' leakage puts 0.037% into the model's sum.

A change inside one block moves the model and the transistors alike. With the planted fault tests/faults/ctat_copies_twelve.patch (twelve CTAT copies in place of fifteen), b_share falls from 1.1168 to 0.8935 at tt, the code moves from 7 to 13, and the model gives 320.9 ppm/C of drift against the transistors' 320.6 ppm/C, while model.error_pct stays within -0.002 to +0.015%. It is the drift row that catches such a fault, not this one. These figures are from the model bench at tt (``signoff sim CONFIG model --corner tt --samples 0``) on a configuration equal to signoff/reuref.toml but for schematics taken from a copy of netlist/ with the patch applied.

Mismatch
--------

The model draws mismatch from doc/mismatch_contributors.csv. Each group's draw is its sigma times a normal number, and moves the mean tail by its sensitivity times the draw at 27 C. The model hands that shift to the term that the group moves, so that it follows temperature the way the circuit does:

============== ===================================================== =======================================
Kind           Groups                                                Temperature dependence
============== ===================================================== =======================================
PTAT ratio     core mirror, PTAT copies, ncasn and pcas lines, R1    constant share of a I_P
PTAT offset    core pair (M1, M2)                                    offset voltage beside n V_T ln 8
CTAT ratio     pass units, CTAT copies, taps, R2, pnp feed           constant share of b I_C
CTAT offset    error amplifier, pnp                                  offset voltage beside V_EB and V_os
Common         mirror reference and its cascodes, sum cascode        every tail alike
Own            mirror outputs and their cascodes                     each tail, scaled with the mirror's gm/I
============== ===================================================== =======================================

The groups of a tail's own are drawn four times, once for each tail, with the sigma of one tail's eight units. The model's figures (``python3 -m reuref.model mismatch``) against the tt mismatch run of the whole circuit:

=================================== ============================== ==================================
Figure                              Model                          Mismatch run, 30 samples
=================================== ============================== ==================================
Sigma of the untrimmed mean tail    0.915%                         0.88%
Worst pair over 30 samples          0.43% median, 0.37 to 0.51%    0.43%
                                    for 80% of 1,000 sets
=================================== ============================== ==================================

The model's figures come from ``python3 -m reuref.model mismatch`` on doc/mismatch_contributors.csv (``make contributors``, netlists of commit 35ebba8), and the worst pair of the whole circuit from the matching row's 30-sample run (``signoff sim signoff/reuref.toml match``, tt, mirror extracted).

Noise
-----

The sum's current noise is taken from the loop deck with one reuref_sum, shaped by the mirror's transfer from ISUM to a tail (its gate capacitance rolls the sum's noise off above a few MHz), and added in power to the mirror's own noise in a tail. The mirror deck also runs .noise on the difference of two tails, which gives the part of each tail's noise that is its own. Integrated from 1 kHz to 100 MHz, as % of 50 uA rms:

======== ========== ============ ============ ============================
Corner   Sum        Mirror       Model total  Noise bench, whole circuit
======== ========== ============ ============ ============================
tt       0.035      0.087        0.094        0.093
ss_cold  0.037      0.082        0.090        0.090
ff_hot   0.034      0.092        0.098        0.098
======== ========== ============ ============ ============================

The noise bench figures are from ``signoff sim signoff/reuref.toml noise --corner tt,ss_cold,ff_hot``, at the code that the rule chooses at each corner. Almost all of the noise comes from each tail's own output devices (0.086% of the 0.087% at tt), so it is not common to the four tails.

Delay error of the vector modulator
-----------------------------------

The four tails bias the I/Q multipliers of the quadrature vector modulator that sets the fine delay. We take IOUT0 and IOUT1 as the tails of the I multiplier and IOUT2 and IOUT3 as those of the Q multiplier, each gain following the mean of its pair. A programmed phase phi sets the I control to cos(phi) and the Q control to sin(phi), and the Q clock is the I clock a quarter period later, so its nth harmonic is shifted by n times 90 degrees. The zero-crossing error follows equation (1) of "A Si/SiGe HBT Timing Generator IC for High-Bandwidth Impulse Radio Applications" (section Circuit Design)::

    Delta T ~ sum_n a_n theta_n / sum_n a_n n omega

with a_n the amplitude of the nth harmonic at the output and theta_n its phase change. We use a 2 GHz clock with the third and fifth harmonics at -40 dB, the level that the paper's filters reach, and 256 programmed phases. For example, a 1% higher I gain at 45 degrees turns the vector to 44.715 degrees, which moves the crossing 0.396 ps earlier with the fundamental alone and 0.367 ps earlier with the harmonics, whose slope adds to the denominator. A change common to all four tails moves no crossing.

The figures come from 1,000 dies a corner with the after-trim code of each die (``python3 -m reuref.model delay``, also run by ``make yield``):

==================================== ==================== =====================================
Figure                               Model, every corner  Measured for the whole timing
                                                          generator in the paper
==================================== ==================== =====================================
Delay drift from 27 C, -20 to 85 C   0.016 ps             20 ps, 0 to 60 C
Spread between dies at 27 C          0.24 ps              50 ps between five devices
Jitter from the tails' own noise     0.032 to 0.036 ps    under 10 ps
==================================== ==================== =====================================

The drift comes from the mirror's gm/I, which scales each tail's own mismatch by about 11% at either end of the range. The jitter is an estimate from .noise at the corner's temperature, 1 kHz to 100 MHz, taken at 45 degrees where the ratio matters most. The tails' share is under 0.1% of the measured drift and under 1% of the spread between devices.
