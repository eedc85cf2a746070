Model of the reference
======================

The model writes each tail the way the circuit makes it. The core's voltage across R1 gives the PTAT current, the pnp's emitter-base voltage across R2 gives the CTAT current, the sum adds a share of each, and the tail mirror copies the sum four times::

    I_P    = n(T) V_T ln(8) / R1(T)
    I_C    = V_EB(T) / (R2(T) || R_tap(T))
    I_tail = G_i(T) (a(T) I_P + b(T) I_C) (1 + lambda(T) (VDD - V0)) (1 + g_out (V_tail - 0.85 V))

R_tap is the R-side tap string of reuref_ctat (nine units, about 455 kOhm). It hangs on NR2 beside the R2 DAC and carries about 7% of the CTAT current, which the pass units and their copies in the sum see too. V0 is the corner's supply, at which the parameters are measured. The code enters through R1 and R2, which are tabulated at every code, and through n and V_EB, which are tabulated at every code at 27 C. V_EB moves with the code because the pnp is fed from a PTAT copy, so its shift from the chosen code is scaled with absolute temperature like V_T.

We use the model where the transistors are too slow: the after-trim error of thousands of dies (doc/yield.rst), the trim table that the logic bench reads, and the delay error of the vector modulator. reuref/model.py holds the equations, benches/model.py measures the parameters and compares the model with the whole circuit, and ``make model-parameters`` collects the parameters of tt, ss_cold and ff_hot into reuref/model_parameters.csv.

Where the parameters come from
------------------------------

The model bench is a command bench in signoff/reuref.toml. At its corner it first chooses the code by the rule, from the whole circuit's tails at every code at 27 C and 1.8 V with the tails at 0.85 V. It then runs three small decks at that code and the corner's supply, each a set of leaf blocks with bench sources around them. The temperature runs go from -20 to 85 C in 7.5 C steps, and each temperature dependence is a quadratic about 27 C (worst residual 0.055%).

================================== ============================== ==================================================
Parameter                          Deck                           Measured as
================================== ============================== ==================================================
n, at the chosen code and per code benches/model_loop.sp          V(NR1) / (V_T ln 8), at the port of reuref_ptat
I_P                                benches/model_loop.sp          current from reuref_ptat into the R1 DAC
V_EB                               benches/model_loop.sp          emitter of the pnp, at its own feed current
a and b                            benches/model_loop.sp and      each share of reuref_sum alone, into the mirror's
                                   benches/model_shares.sp        input voltage, scaled to the whole sum
lambda                             benches/model_loop.sp          whole sum at 1.62 and 1.98 V, at -20, 27 and 85 C
R1 and R2 per code, their drift    benches/model_dacs.sp          reuref_trim alone, NR1 and NR2 held at the loop's
                                                                  own voltages
R_tap                              benches/model_dacs.sp          reuref_ctat with every PMOS off, at NR2
G_i, g_out, gm/I of the mirror     benches/model_mirror.sp        reuref_mirror fed 50 uA and 4 uA, tails at 0.5,
                                                                  0.85 and 1.2 V through 50 ohm, a 1% input step
Noise                              benches/model_loop.sp,         .noise of the sum's current, and the mirror's
                                   benches/model_mirror.sp        transfer and own noise
================================== ============================== ==================================================

The loop deck contains reuref_startup, reuref_ptat, reuref_trim, reuref_amp, reuref_ctat and reuref_sum, with the DAC currents read through 0 V sources at the ports. reuref_ptat and reuref_mirror are drawn, and in sign-off their extracted netlists come in with renumbered devices, so everything of theirs is read at a port. reuref_ctat is simulated from its schematic, which lets us read the pnp's emitter directly. Its R-side tap voltage would give V_EB only through the 4-of-9 ratio.

b is taken against the pass current, which is the R2 DAC's current plus V(NR2) / R_tap. Each share is measured with the other share's copies switched off (gates at VDD). A share alone runs its cascode at half the current, which gives its copies more drain voltage, and the two shares then add up to 0.14% more than the whole sum. Both are therefore scaled by the whole sum over their total at each temperature, from a third reuref_sum instance with both shares on. The noise run loads the same deck with that one instance only, because the share instances would double the copies' load on pbias and cbias.

Parameters at the three corners
-------------------------------

From reuref/model_parameters.csv, made by ``make model-parameters`` (run build/m-params, reuref_ptat and reuref_mirror extracted, the other blocks as schematics). The values are at 27 C, the chosen code and the corner's supply.

==================================== ========== ========== ==========
Parameter                            tt         ss_cold    ff_hot
==================================== ========== ========== ==========
Code chosen                          7          14         1
Supply V0 (V)                        1.8        1.62       1.98
n                                    1.2335     1.2338     1.2359
I_P (uA)                             9.646      9.846      9.758
V_EB (mV)                            734.3      739.6      729.1
dV_EB/dT (mV/C)                      -1.624     -1.613     -1.635
I_C (uA)                             22.85      23.30      23.13
R1 (kOhm)                            6.878      6.740      6.813
R2 DAC, R_tap (kOhm)                 34.58, 455 33.84, 512 34.28, 392
Resistor drift, first order (ppm/C)  510        509        522
a                                    2.487      2.482      2.494
b                                    1.1167     1.1150     1.1182
a I_P + b I_C (uA)                   49.50      50.41      50.19
G, mean of the four tails            1.00012    1.00009    1.00016
gm/I of the mirror (1/V)             11.66      11.65      11.66
lambda (%/V)                         0.544      0.578      0.473
==================================== ========== ========== ==========

a rises by about 110 ppm/C while b stays flat. Both DACs and the tap string are the kit's res_high_po, and their first-order drifts agree within 10 ppm/C.

Agreement with the transistors
------------------------------

The bench sweeps the whole circuit from -20 to 85 C in 5 C steps at the chosen code and the corner's supply, with the tails at 0.85 V, and prints as model.error_pct the largest positive and the most negative difference of each tail, in % of the transistor value. The row model_agreement holds it within 1.5% at every corner. The bench also compares the model with the whole circuit at every code (27 C, 1.8 V) and with one more temperature sweep at the other end of the supply and tail-voltage ranges, and prints these as code_error_pct and supply_error_pct.

======== ==================== ==================== ============================
Corner   Over temperature (%) Every code (%)       Other supply and tail (%)
======== ==================== ==================== ============================
tt       -0.025 to +0.010     -0.022 to +0.012     1.62 V, 0.5 V: -0.005 to +0.032
ss_cold  -0.021 to +0.011     -0.018 to +0.038     1.98 V, 1.2 V: -0.031 to +0.021
ff_hot   -0.029 to +0.005     -0.030 to -0.018     1.62 V, 0.5 V: -0.018 to +0.014
======== ==================== ==================== ============================

Figures from the model bench in run build/m-params (the same run as the parameters). Before the shares were scaled to the whole sum, the model read 0.10 to 0.17% high at all three corners.

Mismatch
--------

The model draws mismatch from doc/mismatch_contributors.csv. Each group's draw is its sigma times a normal number, and moves the mean tail by its sensitivity times the draw at 27 C. The model hands that shift to the term that the group moves, so that it follows temperature the way the circuit does:

============== ===================================================== =======================================
Kind           Groups                                                Temperature dependence
============== ===================================================== =======================================
PTAT ratio     core mirror, PTAT copies, ncasn and pcas lines, R1    constant share of a I_P
PTAT offset    core pair (M1, M2)                                    offset voltage beside n V_T ln 8
CTAT ratio     pass units, CTAT copies, taps, R2, pnp feed           constant share of b I_C
CTAT offset    error amplifier, pnp                                  offset voltage beside V_EB
Common         mirror reference and its cascodes, sum cascode        every tail alike
Own            mirror outputs and their cascodes                     each tail, scaled with the mirror's gm/I
============== ===================================================== =======================================

The groups of a tail's own are drawn four times, once for each tail, with the sigma of one tail's eight units. The model's figures (``python3 -m reuref.model mismatch``) against the tt mismatch run of the whole circuit:

=================================== ============================== ==================================
Figure                              Model                          Mismatch run, 30 samples
=================================== ============================== ==================================
Sigma of the untrimmed mean tail    0.919%                         0.95%
Worst pair over 30 samples          0.53% median, 0.45 to 0.63%    0.54%
                                    for 80% of 1,000 sets
=================================== ============================== ==================================

Noise
-----

The sum's current noise is taken from the loop deck with one reuref_sum, shaped by the mirror's transfer from ISUM to a tail (its gate capacitance rolls the sum's noise off above a few MHz), and added in power to the mirror's own noise in a tail. The mirror deck also runs .noise on the difference of two tails, which gives the part of each tail's noise that is its own. Integrated from 1 kHz to 100 MHz, as % of 50 uA rms:

======== ========== ============ ============ ============================
Corner   Sum        Mirror       Model total  Noise bench, whole circuit
======== ========== ============ ============ ============================
tt       0.037      0.095        0.102        0.102
ss_cold  0.039      0.089        0.097        0.093
ff_hot   0.036      0.100        0.107        0.113
======== ========== ============ ============ ============================

The noise bench figures are from ``signoff sim signoff/reuref.toml noise --corner tt,ss_cold,ff_hot`` (run build/m-noise). Almost all of the noise comes from each tail's own output devices (0.093% of the 0.095% at tt), so it is not common to the four tails.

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
Delay drift from 27 C, -20 to 85 C   0.018 ps             20 ps, 0 to 60 C
Spread between dies at 27 C          0.30 ps              50 ps between five devices
Jitter from the tails' own noise     0.035 to 0.040 ps    under 10 ps
==================================== ==================== =====================================

The drift comes from the mirror's gm/I, which scales each tail's own mismatch by about 11% at either end of the range. The jitter is an estimate from .noise at the corner's temperature, 1 kHz to 100 MHz, taken at 45 degrees where the ratio matters most. The tails' share is under 0.1% of the measured drift and under 1% of the spread between devices.
