# reuref

reuref is a temperature-compensated current reference on SKY130. It sinks four matched 50 uA tails into the I/Q multipliers of the quadrature vector modulator that sets the fine delay of an impulse-radio timing generator. The modulator's delay follows the ratio of its I and Q gains, so the tails must match each other as well as hold their absolute value. Everything is hand-written SPICE on the kit's 1.8 V devices and runs from one supply between 1.62 and 1.98 V.

Each tail is a copy of one summed current,

    I_tail = a * I_P + b * I_C,    I_P = n V_T ln(8) / R1,    I_C = V_EB / R2

I_P comes from a beta multiplier in weak inversion and rises with temperature. I_C is the emitter-base voltage of a diode-connected pnp_05v5, forced across R2 by an error amplifier, and falls with temperature. R1 and R2 are both res_high_po, so the resistor's drift divides both terms alike, and the two shares are about equal (12 PTAT units against 15 CTAT units) so that the numerator rises as fast as the resistor. A 4-bit code moves R1 and R2 together, which scales the tail without touching the ratio.

## Block diagram

```
 VDD ───────────────────────────────────────────────────────────────────────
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

| Block | File | Contents |
|---|---|---|
| reuref_startup | netlist/reuref_startup.spice | Pulls pbias down while the core's NMOS gate sits low, then lets go |
| reuref_ptat | netlist/reuref_ptat.spice | 1:8 beta multiplier at an inversion coefficient near 0.1 (I_P about 10 uA), cascode lines pcas and ncasn |
| reuref_amp | netlist/reuref_amp.spice | Folded-cascode first stage with PMOS inputs, PMOS common-source second stage, current-buffer Miller capacitor into a VDD-referenced node |
| reuref_ctat | netlist/reuref_ctat.spice | pnp fed from a PTAT copy, cascoded pass PMOS into nr2, matched 4-of-9 taps that put both amplifier inputs near 0.33 V |
| reuref_sum | netlist/reuref_sum.spice | PTAT and CTAT copies summed under one low-voltage cascode, and the 4 uA bias of the tail cascodes |
| reuref_mirror | netlist/reuref_mirror.spice | NMOS low-voltage cascode mirror, 1024 um2 of gate per branch as unit instances, dummies at both ends |
| reuref_trim | netlist/reuref_trim.spice | R1 and R2 conductance DACs (a base leg and binary legs of unit resistors, NMOS switches at VSS) and the pin buffers |

The top, netlist/reuref.spice, instantiates the seven leaves and nothing else.

| Port | Direction | Range | Meaning |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | single supply |
| VSS | ground | 0 V | substrate and ground |
| IOUT0..IOUT3 | current sink | 0.5 to 1.2 V | tails, 50 uA each, through 50 ohm into the multiplier's tail node |
| TRIM0..TRIM3 | CMOS input | 0 or VDD | trim code, TRIM3 the MSB, static in operation, code 15 gives the most current |

## Trim

The code follows conductance, so each step adds about 2.15% of I_mid, the mean of codes 7 and 8, and the end codes reach a little over 16% below and above it. A series resistor of about 3% on each DAC makes the conductance grow slightly slower than the code, which cancels the small convexity of the core, so the step is flat within 0.02 points from code 0 to 15. The code is chosen once per die at 27 C and 1.8 V with the tails held at 0.85 V, by successive approximation, MSB first: a trial bit is kept when the sum of the four tails is not above 4 x (50 uA + half a nominal step), the nominal step being 2.15% of 50 uA. The trim bench uses this rule, and the trim-search logic must compare the same sum against the same threshold, because a search on one tail would leave the other three off by their pair difference. The code is then held over supply, temperature and output voltage.

## Results

Figures are from `signoff run signoff/reuref.toml` on the schematic (the run's spec/table.md), at the corners tt (27 C, 1.8 V), ss_cold (ss, -20 C, 1.62 V, high resistance and capacitance) and ff_hot (ff, 85 C, 1.98 V, low resistance and capacitance). The mismatch rows use 30 fixed-seed samples at tt. No layout exists yet, so no figure is extracted.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical, tail after power-up | +-5% | 0.90% | tt | met |
| function, tail after power-up | +-5% | 0.90% | tt | met |
| accuracy, branch after trim | +-5% | 1.08% | tt, 1.98 V | met |
| accuracy_mismatch | +-5% | -1.83% | tt, 1.62 V, sample 13 | met |
| matching, worst pair | 1.5% | 0.44% | tt, sample 6 | met |
| drift, box method | 250 ppm/C | 49 ppm/C | ff_hot, 1.62 V | met (also the 100 ppm/C stretch row) |
| trim_span | at least 16% | 16.10% | ff_hot, 1.98 V | met |
| trim_step | 0 to 2.2% | 2.157% | ss_cold, 1.62 V | met |
| trim_step_mismatch | 0 to 2.2% | 2.181% | tt, 1.62 V, sample 29 | met |
| spread_before_trim (reported) | none | -11.0 to 17.9% | ss_cold, ff_hot | reported |
| spread_before_trim_mismatch (reported) | none | -2.5 to 5.6% | tt samples | reported |
| supply_ripple | 1% | 1.63% | ss_cold, AC sweep | open |
| startup | +-1% | -0.018% | ss_cold, code 0 | met |
| phase_margin | at least 50 deg | 67.1 deg | ss_cold, code 0, -20 C, 1.98 V | met |
| supply_current | 520 uA | 406 uA | tt, code 15 | met |
| noise_stretch (stretch) | 0.1% | 0.144% | ff_hot | missed, gates nothing |
| startup_release (project) | 0.1% of I_P | 3.4e-5% | ff_hot, code 0 | met |
| trim_reach (project) | at least 5.5% | 2.26% | ff_hot, 1.62 V | open |
| model_agreement, logic_*, flow_* | | | | not built yet |

The open items, with their reasons, are listed in signoff/pending, which CI prints.

## Use

The main job powers up the whole circuit at the typical corner, chooses the code and prints the four tails:

    make tails

The tests of the project's own measurements (trim search, span and step, box drift, worst pair, ripple, settling, phase margin, noise integration, the ngspice session):

    make test

`make sim BENCH=loop CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole sign-off.

## Tools

The project needs ngspice 45 with libngspice, Python 3 with numpy and pytest, GNU make, the SKY130 kit under $PDK_ROOT, and `signoff`, the machine's sign-off command, which runs the benches at every corner and judges each figure against the specification's limits in signoff/reuref.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in signoff/pending, the last line is SIGNOFF OPEN.

## Run times

Measured in one `signoff run` on 8 cores (84 CPU-minutes, 11 minutes of wall time).

| Bench | Runs | Seconds a run |
|---|---|---|
| trim | 99 (9 corner runs, 90 mismatch runs) | about 45 |
| tails | 3 | 16 |
| psrr | 3 | 69 |
| startup | 6 | 12 |
| loop | 24 | 3 |
| match | 30 | 3 |
| noise | 3 | 8 |
| supply | 2 | 4 |

ngspice runs the kit's models in its HSPICE mode, as signoff does, and in that mode every point of a dc sweep is solved from scratch with gmin stepping, which is why the trim bench dominates. On a 2-core machine the whole run takes about 45 minutes.

## Documents

- doc/design_review.rst: the review of the plan, each failing case with its fix and the run that covers it.
- doc/design_failures.rst: the failures met while building, with cause and fix.
