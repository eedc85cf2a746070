Design review
=============

The plan of reuref was read against the specification before any netlist was written, by readers who had no part in it. They worked concrete cases by hand (headroom at the worst corner, trim range, loop stability, start-up, budgets and CPU time) and reported only faults they could show with a failing case. A second reading of the revised plan added R18 and R19, and a reading of the first netlists and of their sign-off run added R20 to R23. Every fix below is in the design, except R32, which applies when the remaining blocks are drawn, and the last column names the run or test that watches it.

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

Power-down mode, model from the blocks and the repairs
------------------------------------------------------

Once the specification was met, the landed design was read again as a designer would, with short runs at one corner, and the plan for the power-down mode and the model was read by hand calculation. A new user's first steps on a fresh clone were tried too (R33). After the power-down mode was built, a reader who had not seen it worked it through against the specification and the plan, with the runs already on disk and one wake run at tt (R35 to R40).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 32 15

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R24
     - The model's agreement was nearly circular. Its shares were read in a deck that closes the CTAT loop and rescaled to the whole sum at every temperature, so the row read -0.03% while a model built from the blocks alone read +0.26 to -0.25% and predicted 54 ppm/C of drift against the transistors' 24.
     - serious
     - Every parameter comes from its block alone (doc/model.rst): the core with its DAC and start-up, the pnp with a PMOS-diode feed, the amplifier's offset, the DACs, reuref_sum alone with PBIAS from a diode like the core's, and the mirror. Nothing is rescaled. The bench prints the model's drift beside the transistors' (24.2 and 24.3, 33.7 and 33.2, 29.8 and 32.8 ppm/C at tt, ss_cold and ff_hot).
     - model_agreement at every corner; model_drift_ppm and transistor_drift_ppm
   * - R25
     - The noise and ripple decks ran at code 8, 58.8 uA at ff_hot where the rule chooses code 1.
     - minor
     - Both decks choose the code by the rule at 27 C and 1.8 V before they measure (benches/trim_rule.inc), and their post scripts check every trial and the measuring operating point.
     - noise_stretch, supply_ripple; tests/test_figures.py
   * - R26
     - noise_stretch missed at 0.1135% (ff_hot, code 8), three quarters of it each tail's own main units at gm/I near 11.7.
     - stretch
     - The mirror's units are W 13 L 10 (gm/I 9.4), and the row is met at every corner at the chosen code.
     - noise_stretch at every corner
   * - R27
     - The mirror's rows cancelled linear gradients but not a quadratic one.
     - minor
     - New rows in which every branch has the same sums of x, y, xy, x squared and y squared (doc/layout.rst). Mirrored pairs cannot give that, so the halves of a row differ.
     - matching; reuref_mirror's own configuration; tests/test_layout.py
   * - R28
     - Each tail looks like about 52 fF at high frequency, and the multiplier's tail node carries signal at 4 GHz.
     - minor
     - Reported at every corner from the admittance at 1 GHz, and drawn against frequency in the datasheet. The cascodes were not narrowed: the longer main units already took the margin at the 0.5 V node at ff_hot from 107 to 70 mV.
     - output_capacitance (reported); datasheet admittance curve
   * - R29
     - A wake that replays the power-up kick overshoots as power-up does, 25 to 46%.
     - serious
     - ISUM is held by a release timer until the core and the CTAT loop have settled. IBIAS goes with the core, because released with ISUM it let ISUM overshoot to 1.0 V (doc/design_failures.rst).
     - wake, wake_overshoot at every corner, codes 0 and 15
   * - R30
     - The power-down state is not the power-up state, so the start-up row says nothing of a wake.
     - minor
     - The wake bench proves the wake after PD held 15 ns, 50 ns, 200 ns, 2 us, 20 us and 100 us and after a power-up with PD high.
     - wake bench at every corner
   * - R31
     - A sum deck fed from plain PMOS diodes runs the pass units at the wrong drain voltage and reads b up to 1.2% low.
     - minor
     - CBIAS comes from pass units under a PCAS-gated cascode, with a source that puts the cascode's drain at NR2's voltage. The line regulation and the sum's noise come from a loop deck that says so.
     - model_agreement
   * - R32
     - The shares are ratios across cells, so a VDD drop between reuref_ptat, reuref_amp, reuref_ctat and reuref_sum moves them, and capacitance-only extraction never sees it.
     - minor
     - Applies when those cells are drawn: one VDD feed point, centre-fed straps and the drops computed in doc/layout.rst. The model bench probes copy in reuref_sum and EMIT in reuref_ctat, which those layouts must label.
     - drift and accuracy once every block is drawn
   * - R33
     - ``make tails`` stopped on a fresh clone for want of the layouts.
     - serious
     - Every target that simulates depends on the GDS files and on a setup step that installs the tools and Python packages, and .ci/run runs ``make tails`` and ``make test`` before anything else.
     - .ci/run on a clean clone
   * - R34
     - A clean-clone CI run took 28 minutes and 159 CPU-minutes, 83% of it in the trim bench, whose points each cost 100 failing Newton iterations and then gmin stepping.
     - serious
     - ``noopiter`` in the sign-off's ngspice options, temperature sweeps that go on from point to point with both ends checked against operating points from scratch, and trim runs at 1.62 and 1.98 V that take at 1.8 V only the codes that the rule tries (doc/design_failures.rst). The README gives the wall and CPU time of each bench from one run.
     - README run-time table; make runtimes
   * - R35
     - A PD pulse of 50 ns at ss_cold took the core down while the timer was half preset, and the tails rose to 40%, fell back and rose again a microsecond early, with both wake rows passing. A scan found the same at 14 ns after the first fix.
     - serious
     - hold is a NAND of run, kickb and done, the timer's preset is W 8 (about 10 ns), and the line clamps are slow (W 0.42 L 4), so a pulse too short to preset the timer cannot take the core down. In scratch runs of the wake deck with pulses of 10 to 50 ns at ss_cold (codes 0 and 15) and ff_hot (code 0) no tail rose twice.
     - wake_rises; the wake bench's 15 ns case
   * - R36
     - The wake time and the overshoot are both blind to a double rise.
     - minor
     - The bench counts each tail's rises from under 10% to over 25% of its final value, and the project row wake_rises holds them to one.
     - wake_rises; tests/test_wake.py with a synthetic double rise
   * - R37
     - IBIAS released with the core gives every wake a bump of up to about 11% of the tail at 0.25 to 0.5 us, before ISUM is released.
     - minor
     - Kept, because releasing IBIAS with ISUM overshot to twice the tail (R29). The datasheet states the bump, and it does not count as a rise.
     - datasheet; wake_rises
   * - R38
     - pd_tail_leakage reads a current that still decays as 1/t in power-down, so the 0.5 V and 1.2 V figures differ by when they are read.
     - minor
     - The row and the datasheet say when each is read (45 us and 95 us into the 100 us power-down).
     - pd_tail_leakage
   * - R39
     - The wake tests held the power-down supply constant and every case settled to the same value, so reading the supply in the wrong window, or the final values from the wrong case, passed them.
     - minor
     - The synthetic run gives each leakage window its own supply and the first case its own settled value.
     - tests/test_wake.py
   * - R40
     - Nothing checked the tails' node in the leakage windows.
     - minor
     - The bench saves it, and the post script fails unless it sits at 0.5 V and 1.2 V in its windows.
     - wake; tests/test_wake.py

Clean power-down transitions
----------------------------

The power-down mode was then driven with PD pulses between the wake bench's cases and read sample by sample, and its sign-off run's own wake data was read again around PD's rising edge (R41 to R44). The plan's fix was read by a second reader who had not seen it before it was built, and after it was built, another reader who had not seen the change worked PD sequences through it with short runs (R50 onwards).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 32 15

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R41
     - A PD pulse that ends while the release timer is being preset races it. At ss_cold, code 15, a 16 ns pulse let hold fall for a few tens of nanoseconds, the tails rose to about a third, fell back and rose again microseconds later (wake_rises 2), while the bench's 15 ns case passed. Pulses of a few nanoseconds dropped the tails and let them overshoot by up to 28% on return. A grid of widths cannot show the band gone, because any filter's RC moves about 1.7 times over the resistor and capacitor corners.
     - serious
     - An RC filter on PD (40 kOhm, 0.15 pF) in front of the Schmitt inverter, a stretcher (500 kOhm, 0.1 pF, read by a second Schmitt inverter) that makes every pulse past the filter at least about 50 ns long, which presets the release timer in full, and an internal PD that then stays high until the ISUM clamp's slewed gate is near the top, so every pulse that passes the filter runs the whole release. The pulse bench finds the boundary between ignored and taken pulses by bisection at every corner and code and judges the widths 0.25 ns either side of it and at 1, 5, 20 and 100 ns and 1 us. A planted fault puts the filter's capacitor on the pin's side of its resistor, and the boundary row, at least 3 ns, catches it (in the .ci/run of commit 47874a2 the boundary fell to 1.9 ns at tt and 1.6 ns at ff_hot, and to 3.4 ns at ss_cold, where the stretcher's own charging holds it over the limit).
     - pd_pulse_neither, pd_pulse_boundary; tests/test_pulse.py; make pulse-scan (doc/pulse_scan.rst); tests/faults/pd_filter_cap_on_pin.patch
   * - R42
     - Entering power-down, every tail jumped by 25 to 35% for a few nanoseconds at every corner and code (the sign-off run of commit 76de84e, wake data within 1 us of PD rising), and a failure note claimed the jump was gone. hold pulled ISUM down at about 10 mV/ns while the IBIAS clamp was still cutting the tail cascodes. Cutting the sum first cannot work, because PCAS, PBIAS and CBIAS also run the core and the CTAT loop.
     - serious
     - The ISUM clamp keeps W 2, and its gate is slewed from hold through 500 kOhm and 1 pF. It stays under its threshold until IBIAS is at VSS, and pdi keeps the kick back until a detector sees the gate near the top, so the clamp is on before the earliest kick. The IBIAS clamp also holds while the kick is armed. The failure note is corrected.
     - pd_entry_peak (10%, design target 2%); the pulse bench prints ISUM at the kick's peak after the shortest pulse taken
   * - R43
     - On every wake the tails source current for a moment, up to about 3 uA at ff_hot, code 15.
     - minor
     - The clamp's RC lets it go over about 0.4 us. The most negative tail is still -1.2 to -2.1 uA in the .ci/run of commit 47874a2, against a goal of -1 uA: the main devices' floating drains are pumped up by their own forming channels as ISUM rises, and only a release of several microseconds would avoid it (doc/design_failures.rst). Reported, not mended.
     - wake_lowest_tail (reported)
   * - R44
     - The power-down current at ff_hot was 0.22 uA, about 107 nA of it the trim pin buffers, so the 0.1 uA goal needs the rest found device by device.
     - minor
     - The leakage bench reads every device's current after 100 us of power-down at ff_hot (make leakage, doc/leakage_table.rst). The trim pin buffers leaked 148 nA, not 107, one off pfet a pin at L 0.15, and are now L 0.5. The new clamp detector's lvt pfet leaked 77 nA at L 0.5 and is now L 4. The rest is the leakage of the lvt copies in reuref_sum, reuref_amp, reuref_ctat and reuref_ptat into the clamps.
     - pd_current at every corner (1 uA, design target 0.1 uA); the device table in the datasheet (make leakage)
   * - R50
     - A latch on pdi that waited for the timer and the clamp gave the circuit a second DC solution with pdi and its partner node near mid-rail. Operating points at tt landed on it with the tails 0.9 to 1.2% low and no fallback reported, at 1.98 V one fell back on a transient with the tails 2.3% low, and at ff_hot 5 of 16 codes did. A trim run showed trim_step 55.8% and drift 557 ppm/C.
     - serious
     - The latch is gone. The timer is preset and run down by the stretched PD, which does not depend on pdi, so no loop through pdi holds itself, and every operating point converges by gmin stepping at every code at tt and ff_hot. An operating point that converges only by the transient fallback now fails its bench.
     - every bench's operating points (trim, model, tails, pulse); tests/test_trim.py
   * - R51
     - The detector's flag stayed set long after the clamp was let go, so a PD pulse that came 0.19 to 0.86 us into the release (the window at ff_hot and ss_cold) was let through with the clamp off. At ss_cold, code 15, a second 20 ns pulse 0.6 us after hold fell sent the tails to 33%, back to zero and up again 4.9 us later.
     - serious
     - A pfet sets the flag whenever hold is low, so a pulse in the release waits for the clamp again. The same case now rises once, with a bump of at most 7.7% (scratch runs, ss_cold, code 15, second pulse 0.49 and 0.56 us after hold falls). No bench sweeps a second pulse through the release yet.
     - scratch two-pulse runs only
   * - R52
     - The power-down current at ff_hot was 0.147 uA with the detector's lvt pfet at L 0.5, which leaked 77 nA.
     - minor
     - L 4, 71 nA in all at ff_hot.
     - pd_current
   * - R53
     - The wake misses its 5 us target in every ss_cold case, 5.3 to 6.6 us in the review's runs, because pdi holds every short pulse for about 1 us while the clamp's gate slews, which the plan had not counted.
     - minor
     - Kept. The slew serves the entry peak and the release, the wake is within its 10 us limit, and the datasheet states it.
     - wake
   * - R54
     - The current that the tails source after a wake (-1.2 to -2.4 uA in the review's runs) does not come from the clamp's release speed, as R43 assumed. The main devices' drains float while ISUM is held and are pushed up to 2.1 to 2.4 V while ISUM rises only to about 0.5 V, and the cascodes then conduct backwards into the tails. A swing that large looks more like the device model's charge than coupling.
     - minor
     - Not mended, and not settled whether the model or the circuit is at fault. The datasheet reports the figure.
     - wake_lowest_tail (reported)
   * - R55
     - Comments that the runs contradict: the timer's release times, the reasons for the line clamps' L 4 and XMtset's W 8, a claim of no second operating point, and the README's description of the previous power-down circuit.
     - minor
     - Each comment now gives its present reason and the run that made its figure, and the README and datasheet describe the present circuit.
     - reading of netlist/reuref_startup.spice against the runs named in it
   * - R56
     - No estimated wire loads on the new nodes pinb, pinn, runp, pdp and clampon.
     - minor
     - 5 fF on each, like the other logic nodes.
     - pd_pulse_boundary
