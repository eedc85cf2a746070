# reuref

reuref is a temperature-compensated current reference on SKY130. It sinks four matched 50 uA tails into the I/Q multipliers of the quadrature vector modulator that sets the fine delay of an impulse-radio timing generator. The modulator's delay follows the ratio of its I and Q gains, so the tails must match each other as well as hold their absolute value. Everything is hand-written SPICE on the kit's 1.8 V devices and runs from one supply between 1.62 and 1.98 V.

Each tail is a copy of one summed current,

    I_tail = a * I_P + b * I_C,    I_P = n V_T ln(8) / R1,    I_C = V_EB / R2

I_P comes from a beta multiplier in weak inversion and rises with temperature. I_C is the emitter-base voltage of a diode-connected pnp_05v5, forced across R2 by an error amplifier, and falls with temperature. R1 and R2 are both res_high_po, so the resistor's drift divides both terms alike, and the two shares are about equal (12 PTAT units against 15 CTAT units) so that the numerator rises as fast as the resistor. A 4-bit code moves R1 and R2 together, which scales the tail without touching the ratio.

## Block diagram

```
 VDD ───────────────────────────────────────────────────────────────────────
 PD ─▶ reuref_startup: kick, power-down clamps of pbias, pcas, cbias, ngate, isum and ibias
  reuref_startup ─▶ reuref_ptat ── pbias, pcas ─┬─▶ reuref_amp ── cbias ─▶ reuref_ctat
                       │ nr1                    │    ▲ tapr, tape           │ pnp, cascoded pass PMOS
                       ▼                        │    └──────────────────────┤ nr2
                  reuref_trim ◀── TRIM[3:0]     │                           │
                  (R1 DAC, R2 DAC) ◀────────────┼───────────────────────────┘
                                                ▼
                            reuref_sum: 12 pbias units + 15 cbias units, one cascode
                                                ▼
                            reuref_mirror: reference + IOUT0..IOUT3
 VSS ───────────────────────────────────────────────────────────────────────
```

| Block | File | View | Contents |
|---|---|---|---|
| reuref_startup | netlist/reuref_startup.spice | schematic | Pulls pbias down while the core's NMOS gate sits low, then lets go, and the power-down mode: PD through an RC filter, a Schmitt inverter and a stretcher, clamps on every bias line, a slewed ISUM clamp and a release timer |
| reuref_ptat | netlist/reuref_ptat.spice | drawn, extracted | 1:8 beta multiplier at an inversion coefficient near 0.1 (I_P about 10 uA), cascode lines pcas (self-cascode sink) and ncasn, gate-line decoupling |
| reuref_amp | netlist/reuref_amp.spice | schematic | Folded-cascode first stage with PMOS inputs, PMOS common-source second stage, current-buffer Miller capacitor (about 9.5 pF) into a VDD-referenced node |
| reuref_ctat | netlist/reuref_ctat.spice | schematic | pnp fed from a PTAT copy, cascoded pass PMOS into nr2, matched 4-of-9 taps that put both amplifier inputs near 0.33 V |
| reuref_sum | netlist/reuref_sum.spice | schematic | PTAT and CTAT copies summed under one low-voltage cascode, and the 4 uA bias of the tail cascodes with its decoupling |
| reuref_mirror | netlist/reuref_mirror.spice | drawn, extracted | NMOS low-voltage cascode mirror, eight W 13 L 10 units a branch (1040 um2), common centroid with the same first and second moments for every branch, dummies at both ends |
| reuref_trim | netlist/reuref_trim.spice | schematic | R1 and R2 conductance DACs (a base leg and binary legs of unit resistors, the bit 3 leg of four units, NMOS switches at VSS) and the pin buffers |

The top, netlist/reuref.spice, instantiates the seven leaves and nothing else. The schematic blocks carry estimated wire loads, and the drawn ones are simulated from their extracted layout (capacitance only).

## Layout

reuref_ptat and reuref_mirror are drawn in common centroid by layout/reuref_layout.py with KLayout's klayout.db on the kit's layers (`make gds`), and each is signed off on its own (signoff/reuref_ptat.toml and signoff/reuref_mirror.toml: DRC in the kit's KLayout deck and Magic's full rules, LVS, and one row on the block alone). doc/layout.rst describes the patterns and the computed rail drops.

| Cell | Size | Own row | Worst over tt, ss_cold, ff_hot (extracted, run of the results below) |
|---|---|---|---|
| reuref_ptat | 78.95 x 116.5 um (9,198 um2) | core_line, I_P from 1.62 to 1.98 V, within +-0.5% | 0.297% (ss_cold) |
| reuref_mirror | 262.9 x 73.65 um (19,363 um2) | mirror_gain, each tail against the input at 0.5 and 1.2 V, within +-0.5% | 0.076% (ff_hot) |

![reuref_ptat](doc/img/reuref_ptat.png)

![reuref_mirror](doc/img/reuref_mirror.png)

| Port | Direction | Range | Meaning |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | single supply |
| VSS | ground | 0 V | substrate and ground |
| IOUT0..IOUT3 | current sink | 0.5 to 1.2 V | tails, 50 uA each, through 50 ohm into the multiplier's tail node |
| TRIM0..TRIM3 | CMOS input | 0 or VDD | trim code, TRIM3 the MSB, static in operation, code 15 gives the most current |
| PD | CMOS input | 0 or VDD | power-down, active high, through an RC filter and a Schmitt inverter, so pulses under 3 ns are ignored; low in operation |

## Trim

The code follows conductance, so each step adds about 2.15% of I_mid, the mean of codes 7 and 8, and the end codes reach a little over 16% below and above it. A series resistor of about 3% on each DAC makes the conductance grow slightly slower than the code, which cancels the small convexity of the core, so the step is flat within 0.02 points from code 0 to 15. The code is chosen once per die at 27 C and 1.8 V with the tails held at 0.85 V, by successive approximation, MSB first: a trial bit is kept when the sum of the four tails is not above 4 x (50 uA + half a nominal step), the nominal step being 2.15% of 50 uA. The trim bench uses this rule, and the trim-search logic compares the same sum against the same threshold, because a search on one tail would leave the other three off by their pair difference. The code is then held over supply, temperature and output voltage.

## Trim-search logic

rtl/reuref_trim_search.sv is the search in logic, a 4-bit successive-approximation register for the tester. The tester compares the summed tails with 202.15 uA and drives above. A rising start sets code 8 as the first trial, and each trial bit is kept unless above is high once the tails have had 64 clocks to settle after trim moved. start and above pass two-stage synchronisers, so a bit takes 66 clocks and a search about 26.7 us at 10 MHz.

| Port | Direction | Meaning |
|---|---|---|
| clk | input | test clock, 10 MHz |
| rst_n | input | asynchronous reset, active low: trim to 8, done low |
| start | input | a rising edge starts a search (a start held through reset counts once reset is released) |
| above | input | summed tails above 202.15 uA |
| trim[3:0] | output | the code, to TRIM3..TRIM0 |
| done | output | high from the end of a search until the next start |

The tails bench runs the logic in ngspice through d_cosim (Icarus) on the whole circuit: a first transient at 27 C and 1.8 V powers up, resets and searches, and the code it ends on is held in the second, the power-up at the corner that the rows function_typical and function judge. The bench also prints the rule's code by operating points, and the project row logic_code holds the two equal. The logic bench (benches/logic.py) runs the search in Icarus on every die of a table that the model writes (302 dies over the corners and the mismatch draws), with tails that settle 40 clocks and just under 64 clocks after trim moves, and a reset test that counts X and Z on trim and done at every clock edge through power-up reset, start during reset, reset in mid-search and reset after done. flow/run.sh runs the stock OpenROAD flow (sky130hd, CORNERS slow and fast, 5% derate, 0.1 ns hold margin) on it, and benches/flow.py reads the route violations and the slack of each corner from the routed design.

## Power-down

PD high turns every branch off. reuref_startup holds PBIAS, PCAS and CBIAS at VDD and the core's gate NGATE at VSS, cuts the start-up kick's pull-up and holds the kick at VSS, and clamps the mirror's gate line ISUM and the tail cascodes' gate line IBIAS to VSS. The trim pins keep their code.

PD first passes an RC filter (40 kOhm, 0.15 pF) and a Schmitt inverter, so a glitch on PD is ignored and a slow edge switches once. A stretcher behind it, read by a second Schmitt inverter, makes every pulse that gets through at least about 50 ns long, which presets the release timer in full, and the internal PD (pdi) then stays high until the ISUM clamp is fully on. Every PD pulse is therefore either ignored, with every tail within 1% of its value throughout, or taken, with every tail under 10% and then one rise. The pulse bench (benches/pulse.py) finds the boundary between the two by bisection at every corner and at codes 0 and 15, with PD edges of 0.2 ns through 1 kOhm, judges the widths 0.25 ns either side of it and at 1, 5, 20 and 100 ns and 1 us, and counts the pulses in neither class. `make pulse-scan` judges every width from 0.5 to 60 ns in 0.5 ns steps and ten a decade to 1 us (doc/pulse_scan.rst).

On entry the IBIAS clamp cuts the tail cascodes at once, and the ISUM clamp's gate is slewed through 500 kOhm and 1 pF, so it stays under its threshold until the cascodes are off and the tails fall without a jump. The start-up kick, which restarts the core after a power-down, waits until a detector sees that gate near the top, so the clamp can hold the kick's peak, and IBIAS is also held while the kick is armed.

When pdi falls, the line clamps and the kick are released, the core and the CTAT loop start again, and IBIAS follows once the kick is over. ISUM stays clamped by hold, the NAND of run, kickb and a release timer's output, until the timer has run down, so the overshoot of the core and the loop goes into the clamp and the tails rise once. The timer is a 2 pF MIM capacitor preset to VDD in power-down and run down through 1.16 MOhm of res_high_po into a Schmitt inverter, and it is held preset while the kick is armed, so on a slow supply ramp it counts from the moment the core starts. The slewed gate then lets ISUM go over about 0.5 us.

The wake bench (benches/wake.sp) runs at every corner and at codes 0 and 15 through a power-up with PD high and PD pulses of 15 ns, 50 ns, 200 ns, 2 us, 20 us and 100 us, and prints the figures of the project rows below. The final value of each tail is its mean over the last 5 us of the run, 20 us after the last wake. The current of every device after 100 us of power-down at ff_hot is in doc/leakage_table.rst (`make leakage`).

In the .ci/run of commit 47874a2 the boundary between ignored and taken PD pulses lies at 9.1 ns at tt, 12.6 ns at ss_cold and 7.0 ns at ff_hot (pulses from 9.4, 12.9 and 7.2 ns were judged taken), and no pulse falls in neither class. On entry the tails fall within a few tens of nanoseconds and rise by at most 0.15% first. After a PD pulse they settle within 1% in 3.3 to 6.5 us and overshoot by at most 0.72% (the curves below and doc/datasheet.rst, section Power-down). The power-down current at ff_hot is 71 nA, drawn by each leaf as follows (`make leakage`, schematic, netlists of commit e1ab420; the device by device table is in doc/leakage_table.rst):

| Leaf | VDD current in power-down, ff_hot |
|---|---|
| reuref_startup | 11.7 nA |
| reuref_ptat | 6.5 nA |
| reuref_trim | 0.04 nA |
| reuref_amp | 23.7 nA |
| reuref_ctat | 8.9 nA |
| reuref_sum | 19.3 nA |
| supply in all, and the outputs at 1.2 V | 70.1 nA and 0.7 nA |

![Entry into power-down and wake, mean of the four tails](doc/img/datasheet_wake.png)

| Project row | Limit | Design target |
|---|---|---|
| pd_current, supply current with the outputs at 1.2 V after 100 us of power-down | 1 uA | 0.1 uA at every corner |
| pd_tail_leakage, each tail in power-down at 0.5 V (45 us in) and 1.2 V (95 us in) | 10 nA | |
| wake, PD falling to every tail within 1% of its final value | 10 us | 5 us |
| wake_overshoot, each tail after PD falls | 10% | 2% |
| wake_rises, rises of a tail from under 10% to over 25% of its final value | 1 | |
| pd_entry_peak, each tail's peak in the first microsecond after PD rises, over its value before | 10% | 2% |
| wake_lowest_tail, the most negative tail after a wake (reported) | | -1 uA |
| pd_pulse_neither, PD pulses neither ignored nor taken (pulse bench) | 0 | |
| pd_pulse_boundary, the boundary between ignored and taken pulses | at least 3 ns | |
| pd_kick_isum, ISUM at the kick's peak after the shortest pulse taken (reported) | | |

## Model

reuref/model.py writes each tail as I_tail = G (a I_P + b I_C), I_P = n V_T ln(8) / R1(T), I_C = (V_EB(T) + V_os(T)) / (R2(T) || R_tap(T)). The model bench measures every parameter from its block alone at the run's corner: the core with its DAC and start-up, the pnp with its feed, the amplifier's offset, the DACs and the tap string, reuref_sum alone with its gate lines made by the same kind of units as in the circuit, and the mirror (doc/model.rst). Only the line regulation and the sum's noise come from a deck that closes the loop, and say so. The agreement with the whole circuit is therefore a prediction, and the bench prints the model's drift beside the transistors'. The model gives each tail against temperature, supply, mismatch and noise, and turns tail errors into the delay error of the vector modulator through equation (1) of "A Si/SiGe HBT Timing Generator IC for High-Bandwidth Impulse Radio Applications" (section Circuit Design). From the model (parameters of run build/m-params, netlists of commit 35ebba8, 1,000 dies a corner), the tails add 0.016 ps of delay drift from 27 C over -20 to 85 C and 0.24 ps of spread between dies, against the 20 ps over 0 to 60 C and the 50 ps between devices that the paper measured for the whole timing generator. The after-trim yield of 1,000 dies a corner and of a 3-sigma die at each resistor corner is in doc/yield.rst (no die fails, worst -2.21% at ff_hot).

## Results

Figures are from `signoff run signoff/reuref.toml` in the .ci/run of commit 47874a2 on a clean clone (its spec/table.md, the run that made the datasheet's table and curves), with reuref_ptat and reuref_mirror extracted from their layout and the other five blocks as schematics. signoff labels such a mixed run "on the schematic". The corners are tt (27 C, 1.8 V), ss_cold (ss, -20 C, 1.62 V, high resistance and capacitance) and ff_hot (ff, 85 C, 1.98 V, low resistance and capacitance), and the mismatch rows use 30 fixed-seed samples at tt. The run ended in SIGNOFF OPEN: 29 of the 30 items of its spec check passed, trim_reach stayed open, and its five planted faults were caught (the configuration of reuref_mirror caught its own, so six in all).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical, tail after power-up | +-5% | -0.98% | tt | met |
| function, tail after power-up | +-5% | -0.98% | tt | met |
| accuracy, branch after trim | +-5% | -1.38% | tt, 1.62 V | met |
| accuracy_mismatch | +-5% | -1.60% | tt, 1.62 V, sample 8 | met |
| matching, worst pair | 1.5% | 0.49% | tt (27 C, 1.8 V), sample 8 | met |
| drift, box method | 250 ppm/C | 39 ppm/C | ff_hot, 1.62 V | met (also the 100 ppm/C stretch row) |
| trim_span | at least 16% | 16.09% | ss_cold, 1.98 V | met |
| trim_step | 0 to 2.2% | 2.155% | ff_hot, 1.62 V | met |
| trim_step_mismatch | 0 to 2.2% | 2.172% | tt, 1.62 V, sample 1 | met |
| spread_before_trim (reported) | none | -10.6 to 18.0% | ss_cold, ff_hot | reported |
| spread_before_trim_mismatch (reported) | none | -1.5 to 3.2% | tt samples | reported |
| supply_ripple | 1% | 0.30% | ff_hot, AC sweep at 500 MHz | met |
| startup | +-1% | 0.000% | every corner and code | met |
| phase_margin | at least 50 deg | 71.1 deg | ff_hot, code 0, 85 C, 1.62 V | met |
| supply_current | 520 uA | 405 uA | tt, code 15 | met |
| noise_stretch (stretch) | 0.1% | 0.098% | ff_hot | met |
| startup_release (project) | 0.1% of I_P | 3.4e-5% | ff_hot, code 0 | met |
| trim_reach (project) | at least 5.5% | 2.18% | ff_hot, 1.62 V | out of reach, open |
| model_agreement, model against transistors | +-1.5% | +0.027% | ff_hot | met |
| logic_bench, failed searches | 0 | 0 of 604 | tt (Icarus) | met |
| logic_reset, unknown outputs | 0 | 0 | tt (Icarus) | met |
| flow_violations | 0 | 0 | stock flow | met |
| flow_setup_slack | at least 0 ns | 77.5 ns | slow corner | met |
| flow_hold_slack | at least 0 ns | 0.104 ns | fast corner | met |
| logic_code (project), logic's code less the rule's | 0 | 0 | every corner | met |
| output_capacitance (reported) | none | 45 to 68 fF | tt, ff_hot | reported |
| pd_current (project) | 1 uA | 0.071 uA | ff_hot, code 15 | met |
| pd_tail_leakage (project) | 10 nA | 0.41 nA | ff_hot, code 15 | met |
| wake (project) | 10 us | 6.52 us | ss_cold, code 0, PD held 50 ns | met |
| wake_overshoot (project) | 10% | 0.72% | ss_cold, code 0, PD held 50 ns | met |
| wake_rises (project) | 1 | 1 | every corner, code and case | met |
| pd_entry_peak (project) | 10% | 0.15% | ff_hot, code 0, entering PD held 20 us | met |
| wake_lowest_tail (reported) | none | -2.11 uA | ff_hot, code 15, after PD held 2 us | reported |
| pd_pulse_neither (project), pulses neither ignored nor taken | 0 | 0 | every corner and code | met |
| pd_pulse_boundary (project) | at least 3 ns | 6.99 ns | ff_hot, code 0 | met |
| pd_kick_isum (reported) | none | 0.088 to 0.136 V | ss_cold, ff_hot | reported |

Two design targets of the power-down mode are missed, though their rows are met. The wake takes 5.3 to 6.5 us at ss_cold against the 5 us target, the longest after the shortest PD pulses, because every pulse that is taken holds the internal power-down for about a microsecond while the ISUM clamp's gate slews, before the core restarts. After every wake the tails source up to 2.1 uA for a few nanoseconds (ff_hot, code 15) against a 1 uA target. The other power-down targets are met: the power-down current is 5.9 to 71 nA against 0.1 uA at every corner, the tails overshoot by at most 0.72% after a wake against 2%, and they rise by at most 0.15% on entry against 2%. No PD pulse judged by the pulse bench, nor any width of the full scan in doc/pulse_scan.rst, falls in neither class.

The tails rise once at power-up, because the release timer holds the mirror's gate line until the core and the error amplifier have settled, and the first kick waits until the ISUM clamp's gate is up. From the start-up bench's overshoot_pct in the same run, they overshoot their final value by 0.33 to 1.2% on the 1 us ramp and by 3.8 to 10.1% on the 100 us ramp, where they start while VDD is still at 0.8 to 0.9 V and peak 10 to 16 us later, with VDD at 1.0 to 1.15 V. No row limits it.

trim_reach asks the end codes to reach three sigma of the untrimmed mismatch past 50 uA beyond the resistor corners. The untrimmed sigma is now about 0.9% (doc/mismatch.rst), and the resistor corner takes about 14% of the 16% trim range, so three attempts (doc/records/) left it out of reach, and it stays printed as unmet. At eight crossed corners (doc/crossed_corners.rst, `make crossed` on the netlists of commit 76de84e, not in CI) every other row that the loop, startup, tails, psrr and trim benches judge holds. The open items, with their reasons, are listed in signoff/pending, which CI prints.

## Use

The main job powers up the whole circuit at the typical corner, lets the trim-search logic choose the code and prints the four tails:

    make tails

On a fresh clone it first installs what it needs (Icarus Verilog by apt-get as root, the Python packages of requirements.txt by pip, the step `make setup`) and draws the layouts, as `make test` and every other target that simulates does.

The tests of the project's own measurements and tools (trim rule, span and step, box drift, worst pair, ripple, settling, overshoot, phase margin, noise integration, the code search inside the decks, the wake time, overshoot and rises, the entry peak and lowest tail of a wake, the PD pulse classes, bracket, bisection and the kick's ISUM, the power-down leakage table, the output capacitance, the mirror's gain and row order, the core's line regulation, the mismatch contributors, the ngspice session, the model's equations, blocks and delay error, the trim table, the readers of Icarus and flow output, the d_cosim run, the run-time table and the datasheet script):

    make test

`make sim BENCH=wake CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole sign-off. `make runtimes` runs every bench and then the planted faults one after another on 8 cores and prints the wall and CPU time of each (doc/runtimes.py, about half an hour), and `python3 doc/runtimes.py --folders RUN` reads the time of each run from the folders of a sign-off run. `make logic` runs the trim-search bench and reset test in Icarus, and `make flow` the stock OpenROAD flow (about 2 minutes). `make datasheet` redraws the datasheet's curves and table from the last sign-off run in build/signoff/reuref. `make gds` draws the two layouts into build/gds, which the sign-off needs, and `make layout-png` redraws their pictures in doc/img.

Longer runs are kept out of CI, and their results are recorded in doc/: `make contributors` measures the mismatch contributors of the untrimmed tail (doc/mismatch.rst and doc/mismatch_contributors.csv, about 2 minutes), and `make crossed` runs the benches at eight crossed corners (doc/crossed_corners.rst, about 21 minutes on 8 cores). `make pulse-scan` judges every PD pulse width from 0.5 to 60 ns in 0.5 ns steps and ten widths a decade up to 1 us at every corner and at codes 0 and 15 (doc/pulse_scan.rst, about 15 minutes on 6 cores), and `make leakage` reads the current of every device after 100 us of power-down at ff_hot (doc/leakage_table.rst, about 2 minutes). `make model-parameters` runs the model bench at the three corners and writes reuref/model_parameters.csv (about 2 minutes), and `make yield` uses it for the after-trim error of 1,000 dies a corner and the delay error (doc/yield.rst and doc/model.rst, under a minute). `python3 -m reuref.model table PATH` writes the trim table that the logic bench reads.

## Tools

The project needs ngspice 45 with libngspice and its d_cosim code model for Icarus, Python 3 with numpy, matplotlib, pytest and KLayout's klayout module, GNU make, Icarus Verilog (iverilog and vvp, for the logic's benches and for d_cosim), OpenROAD-flow-scripts in $FLOW_HOME with OpenROAD and Yosys, the SKY130 kit under $PDK_ROOT, Magic and Netgen (which signoff runs on the drawn cells), and `signoff`, the machine's sign-off command, which runs the benches at every corner and judges each figure against the specification's limits in signoff/reuref.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in signoff/pending, the last line is SIGNOFF OPEN. `make setup` installs Icarus Verilog and the Python packages and stops with "missing tool" when any other of these is not on the machine.

## Run times

The .ci/run of commit 47874a2 on a clean clone with HOME empty took 19.8 minutes of wall time and 90.2 CPU-minutes on 8 cores (the children's user and system time that .ci/run prints at its end). Of that, the set-up, `make tails` and `make test` took about 2.3 minutes, signoff/reuref.toml 17.2 minutes (637 s for its rows and 392 s for its five planted faults), and the configurations of the two drawn cells 14 s (reuref_mirror) and 9 s (reuref_ptat). The table is read from the file times of that run's folders by `python3 doc/runtimes.py --folders build/signoff/reuref`. Each run is timed from the first to the last file written in its folder, with up to eight runs sharing the cores, so a run takes longer here than alone. A planted fault reruns its row at every corner and at each of the row's own conditions.

The CPU time of one and the same sign-off varies between runs on this machine. The .ci/runs of commits 9e6031f and 193e4f6, whose sources differ from 47874a2 only in documents and netlist comments, took 91.7 and 102.6 CPU-minutes (20.5 and 21.1 minutes of wall time), so the 100 CPU-minute budget is met in two of these three runs and missed by 2.6 minutes in the third.

| Bench | Runs | Seconds a run (least, median, greatest) | Seconds in all |
|---|---|---|---|
| admittance | 3 | 13, 15, 15 | 42 |
| flow | 1 | 180, 180, 180 | 180 |
| logic | 1 | 5, 5, 5 | 5 |
| loop | 24 | 4, 5, 7 | 130 |
| match | 30 | 4, 5, 8 | 162 |
| model | 3 | 48, 49, 63 | 160 |
| noise | 3 | 18, 18, 19 | 55 |
| psrr | 3 | 79, 83, 83 | 245 |
| pulse | 6 | 67, 71, 83 | 433 |
| startup | 6 | 31, 39, 44 | 235 |
| supply | 2 | 10, 10, 10 | 20 |
| tails (two transients, the first with the logic) | 3 | 132, 132, 137 | 401 |
| trim | 99 | 9, 21, 45 | 2213 |
| wake | 6 | 89, 96, 102 | 569 |
| fault ctat_copies_twelve (trim) | 9 | 14, 33, 38 | 274 |
| fault isum_clamp_with_core (wake) | 6 | 75, 109, 201 | 695 |
| fault miller_quarter_size (loop) | 24 | 4, 9, 17 | 220 |
| fault pd_filter_cap_on_pin (pulse) | 3 | 69, 129, 131 | 328 |
| fault settle_wait_short (logic) | 1 | 3, 3, 3 | 3 |

ngspice runs the kit's models in its HSPICE mode, as signoff does, where every operating point starts from the junction guess. The trim and pulse benches therefore solve one operating point in full and start every later one by Newton's method from it, and the trim bench, with 99 runs, is still the largest share. On a 2-core machine the whole run would take at least 45 minutes (90 CPU-minutes over two cores), an estimate that was not measured. `make runtimes` times each bench alone, one after another.

## Documents

- doc/design_review.rst: the review of the plan, each failing case with its fix and the run that covers it.
- doc/design_failures.rst: the failures met while building, with cause and fix.
- doc/layout.rst: how reuref_ptat and reuref_mirror are drawn, and their computed rail drops.
- doc/mismatch.rst: the mismatch contributors of the untrimmed tail.
- doc/crossed_corners.rst: the benches at the crossings of process, supply, temperature and passives.
- doc/records/: the three recorded attempts at trim_reach.
- doc/datasheet.rst: the datasheet, with its generated table (doc/datasheet_table.rst) and curves (doc/img/datasheet_*.png), both written by doc/datasheet.py.
- doc/model.rst: the model, where its parameters come from, its agreement with the transistors, and the delay error.
- doc/yield.rst: the after-trim error of 1,000 dies a corner, from the model.
- doc/pulse_scan.rst: every PD pulse width from 0.5 ns to 1 us at every corner and at codes 0 and 15, each ignored or taken, written by doc/pulse_scan.py (`make pulse-scan`).
- doc/leakage_table.rst: the current of every device and leaf after 100 us of power-down at ff_hot, written by doc/leakage.py (`make leakage`).
