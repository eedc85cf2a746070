Design review
=============

The plan of reuref was read against the specification before any netlist was written, by readers who had no part in it. They worked concrete cases by hand (headroom at the worst corner, trim range, loop stability, start-up, budgets and CPU time) and reported only faults they could show with a failing case. A second reading of the revised plan added R18 and R19, and a reading of the first netlists and of their sign-off run added R20 to R23. Every fix below is in the design, and the last column names the run or test that watches it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 32 15

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The pnp is fed from a trimmed PTAT copy, so V_EB rises by V_T ln(1 + s) per code, and a core in moderate inversion steps faster than its conductance. At a conductance step of 2.17% the tail steps 2.21% (2.23% hot), over the 2.2% limit, and the reach above code 8 is only 15%.
     - serious
     - The design target is the tail's step, 2.15 +- 0.02% of I_mid, the mean of codes 7 and 8. The PTAT pair runs at an inversion coefficient near 0.1, the legs are unit instances, and the base legs were set from simulated steps.
     - trim_step, trim_step_mismatch, trim_span; tests/test_trim.py
   * - R2
     - An amplifier whose second stage is an NMOS common source holds cbias to VSS above crossover, and a decoupling capacitor to VDD is then the load that sets its second pole. 100 mV of supply ripple near crossover moves the pass PMOS by about 20 uA.
     - serious
     - The output stage is a PMOS common source with an NMOS sink, so cbias follows VDD, and its decoupling goes to VDD.
     - supply_ripple (AC and transient)
   * - R3
     - A cascoded PMOS copy (0.95 V) over a mirror input at one Vgs (0.71 to 0.80 V) needs 1.66 to 1.75 V at ss_cold, more than 1.62 V.
     - serious
     - The copies use a low-voltage cascode (about 0.45 V for copy and cascode). Every stack was redone with the ss_cold device ranges and 0.1 V left at the 1.52 V ripple trough.
     - accuracy and supply_ripple at ss_cold
   * - R4
     - V_EB is 0.81 V at -20 C, and an lvt pair at 0.75 V plus a 0.15 V tail needs 1.73 V.
     - serious
     - V_R and V_EB are compared through matched high-po taps (4 of 9 units), which put the inputs near 0.33 V.
     - function and accuracy at ss_cold
   * - R5
     - NMOS overdrive grows about 1.4 times from -20 to 85 C, so an output stack sized cold needs 0.57 V against the 0.5 V tail node.
     - serious
     - The output stack is sized hot (about 0.17 V per device at 85 C) with about 250 um2 of gate per branch.
     - accuracy at ff_hot with the tails at 0.5 V
   * - R6
     - A start-up row passes while stuck, because a tail stuck at zero equals the end of its own run to better than 1%. A start-up that never releases also settles.
     - serious
     - The final value is the mean over the end of a 1 ms run, and -100% is printed when it is under 25 uA. The released start-up current is printed and held to 0.1% of I_P by the project row startup_release.
     - startup, startup_release at codes 0 and 15, both ramps
   * - R7
     - AC ripple analysis hides clipping. 100 mV on 1.62 V takes VDD to 1.52 V on every trough.
     - serious
     - Transients with a 100 mV sine at 1 kHz, 100 kHz, the loop's crossover and 10 MHz run beside the AC sweep, and the worse is judged.
     - supply_ripple at ss_cold
   * - R8
     - The pass stage's gain of (gm/I) V_EB stands in front of the Miller zero, which then lands at 0.2 to 1.1 times the crossover whatever Cc is.
     - serious
     - The zero is removed by current-buffer Miller compensation into the folding node. The margin is measured by injection, not by a pole count.
     - phase_margin at every corner, -20 and 85 C, 1.62 and 1.98 V, codes 0 and 15
   * - R9
     - At 0.3% per branch the 90% point of the worst pair is 1.45%, and a systematic 0.15% between tails at 0.5 and 1.2 V, or 0.1 mV on the VSS rail, breaks 1.5%.
     - serious
     - 0.25% per branch from about 250 um2 of unit instances, output resistance of at least 28 MOhm at 0.5 V, and centre-fed source straps in the layout.
     - matching over 30 samples, tails at 0.5 V, 1.2 V and alternating
   * - R10
     - A pass PMOS without a cascode sees 0.36 V more across the supply range than its cascoded copies, which moves the CTAT share by 1.7%.
     - serious
     - The pass PMOS is cascoded from the copies' cascode line.
     - accuracy at 1.62 and 1.98 V
   * - R11
     - The residual at ff_hot is 1.3%, mismatch of the a and b copies tilts the drift by about 0.5%, and at 250 ppm/C the budget passes 5%.
     - minor
     - The budget carries a 1.3% residual (1.5% with the threshold rule), a tilt line, and a drift design target of 100 ppm/C.
     - accuracy, accuracy_mismatch
   * - R12
     - The supply current was taken from I(VDD) alone, while the limit counts the outputs.
     - minor
     - The bench prints I(VDD) plus the four tails.
     - supply_current
   * - R13
     - Noise read across the 50 ohm load measures the load, 0.36% on its own.
     - minor
     - Each tail is read through a 0 V source and a CCVS.
     - noise_stretch
   * - R14
     - A fault aimed at a mismatch row reruns 90 trim runs and can take the whole CI time.
     - minor
     - The trim bench runs one ngspice session per run, and planted faults aim at short rows (drift, phase_margin, model_agreement).
     - the whole sign-off run in CI
   * - R15
     - DAC area and capacitance were not budgeted. The R2 DAC body sits on the R2 node inside the loop.
     - minor
     - The DAC bodies are kit resistors with their substrate capacitance, so the loop bench sees them at codes 0 and 15.
     - phase_margin at codes 0 and 15
   * - R16
     - A fixed half-step threshold leaves up to 1.5% at ff_hot, where the step in uA is larger.
     - minor
     - The budget carries 1.5% for a code set by the threshold rule.
     - accuracy (the bench uses the threshold rule)
   * - R17
     - At ss_cold the supply reaches 1.62 V only at the end of the ramp, so a measured crossing can miss.
     - minor
     - The 50 us point is computed from the ramp's parameters.
     - startup at ss_cold
   * - R18
     - The resistor corner uses most of the trim range. With I_mid near 60 uA at ff and low resistance, code 0 already gives 50.3 uA, so a die a few percent high can't be trimmed, and the budget had no line for it.
     - serious
     - I_mid was centred between the resistor corners by lengthening every R1 and R2 unit by 3%, which leaves 2.26% (ff_hot) and 2.46% (ss_cold) of reach beyond 50 uA (schematic, trim at 27 C). A reach of 3 sigma of the I_mid mismatch beyond the corners is not met with four bits of at most 2.2%, and stays open as the project row trim_reach.
     - trim_reach, accuracy at ss_cold and ff_hot
   * - R19
     - The trim search compares one tail with its threshold, while the accuracy bench chose the code from the mean of four. A tail trimmed by the logic can differ from the others by the full pair difference, which takes the budget to 5.2 to 5.5%.
     - serious
     - The comparison is the sum of the four tails against 200 uA plus four half steps, and the trim bench uses that same rule (successive approximation, MSB first) to choose its code.
     - accuracy; tests/test_trim.py
   * - R20
     - At ss_cold the tail ripple for 100 mV on VDD reached 1.63% near the CTAT loop's crossover (1.1 to 2.3 MHz), and 1.01% at tt. pcas followed VDD only to 31 mV/V, because its sink copied ncasn, which an uncascoded pbias copy feeds, and the Miller capacitor, ending one source-gate voltage under pcas, made cbias copy pcas near crossover. Above 1 MHz about 50 fF to VSS on pbias and the undecoupled ncasn and nbias lines added 10 to 30 mV/V.
     - serious
     - The pcas sink is a self-cascode (12 MOhm at ss_cold), pcas is decoupled with 12 pF and pbias with 3.4 to 4.7 pF to VDD, and ncasn and nbias get 2.9 pF each to VSS. The worst ripple was then 0.33% at ss_cold (AC, at 500 MHz, schematic). The crossed corners later showed 1.55% at 500 MHz at fs, 85 C and 1.62 V through the IBIAS line, which a 3.4 pF capacitor on IBIAS in reuref_sum brought to 0.55%. The sign-off run with the core and mirror extracted reads 0.32% (ff_hot).
     - supply_ripple at every corner (AC and four sines, the third at the crossover), startup at codes 0 and 15, phase_margin
   * - R21
     - The untrimmed tail spread (one sigma 1.8% in the 30-sample tt run, 2.2% in a 100-sample one) leaves no room in the 2.26% of trim reach past 50 uA at ff_hot. The W 4 L 2 PMOS units and the error amplifier's offset, multiplied by 9/4 through the taps, dominate it.
     - serious
     - The contributors were measured (doc/mismatch.rst). The amplifier's sinks and loads and every pbias and cbias unit have four times the area at the same W/L, the input pair is W 12 L 1.5 with a 9.5 pF Miller capacitor, and the copies of the sum were retuned for the drift. Sigma fell to about 0.95% (tt). Three sigma, about 2.8%, still exceeds the 2.36% of reach, so the project row trim_reach is out of reach after three recorded attempts, and a die three sigma out at a resistor corner is left to the model.
     - trim_reach (printed as unmet), spread_before_trim_mismatch, make contributors
   * - R22
     - On the 1 us ramp the tails overshoot their final value for about 2 us after power-up, and no row limits it.
     - minor
     - The start-up bench prints the peak over the final value (overshoot_pct) for both ramps, so a change shows, and the datasheet states it.
     - startup (overshoot_pct, printed)
   * - R23
     - The whole sign-off took 11.3 minutes on 8 cores (86 CPU-minutes), mostly the trim bench, and extracted cells and planted faults add to it against a 30-minute CI target.
     - minor
     - The planted faults aim at short rows (phase_margin, the mirror's LVS). The README keeps the measured run times.
     - the whole sign-off run in CI
