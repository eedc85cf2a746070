| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Each tail within 5% of 50 uA after power-up, whole circuit at typical | at least -5, at most 5 | 0.4 | % | tt | 0.4 | 0.4 | met on the schematic |
| Each tail within 5% of 50 uA after power-up, whole circuit | at least -5, at most 5 | 1.1 | % | ff_hot | -0.9 | 1.1 | met on the schematic |
| Every branch within 5% of 50 uA after trim | at least -5, at most 5 | -1.2 | % | ss_cold vdd=1.62 | -1.2 | 1.3 | met on the schematic |
| Every branch within 5% of 50 uA after trim, mismatch run | at least -5, at most 5 | -1.6 | % | tt vdd=1.62 sample 1 | -1.6 | 1.4 | met on the schematic |
| Worst difference between any two branches, mismatch run | at most 1.5 | 0.5 | % | tt sample 2 | 0.3 | 0.5 | met on the schematic |
| Box-method drift of each branch, -20 to 85 C | at most 250 | 40 | ppm/C | ss_cold vdd=1.62 | 30 | 40 | met on the schematic |
| Box-method drift of each branch, -20 to 85 C (stretch) | at most 100 | 37 | ppm/C | ff_hot vdd=1.98 | 37 | 37 | met on the schematic (stretch) |
| Trim reach below and above the mid-scale current | at least 16 | 16.09 | % | ss_cold vdd=1.62 | 16.09 | 16.12 | met on the schematic |
| Current step between adjacent trim codes | at least 0, at most 2.2 | 2.16 | % | ff_hot vdd=1.98 | 2.13 | 2.16 | met on the schematic |
| Current step between adjacent trim codes, mismatch run | at least 0, at most 2.2 | 2.172 | % | tt vdd=1.8 sample 1 | 2.172 | 2.172 | met on the schematic |
| Branch current error at mid-scale code before trim (reported) | no limit | 18 | % | ff_hot vdd=1.98 | -10.6 | 18 | measured on the schematic (stretch) |
| Branch current error at mid-scale code before trim, mismatch run (reported) | no limit | 3.7 | % | tt vdd=1.8 sample 1 | 3.7 | 3.7 | measured on the schematic (stretch) |
| Branch current ripple for 100 mV of supply ripple, 1 kHz to 500 MHz | at most 1 | 0.33 | % | ss_cold | 0.31 | 0.33 | met on the schematic |
| Branch current error 50 us after the supply reaches 1.62 V, ramps of 1 us and 100 us | at least -1, at most 1 | 0.19 | % | tt code=15 | -0.16 | 0.19 | met on the schematic |
| Error amplifier loop phase margin | at least 50 | 71.7 | deg | ff_hot code=0 temp=85 vdd=1.62 | 71.7 | 80 | met on the schematic |
| Supply current, outputs included | at most 520 | 405 | uA | tt code=15 | 380 | 405 | met on the schematic |
| Integrated branch current noise, 1 kHz to 100 MHz (stretch) | at most 0.1 | 0.114 | % | ff_hot | 0.08 | 0.114 | missed on the schematic (stretch) |
| Start-up current left on after release, as a share of I_P | at most 0.1 | 3.5e-05 | % | ff_hot code=15 | 1e-06 | 3.5e-05 | met on the schematic |
| Reach of codes 0 and 15 past 50 uA at 27 C, against three sigma of the untrimmed mismatch spread of the first netlists (1.82%, tt mismatch run) | at least 5.5 | 2.18 | % | ff_hot vdd=1.62 | 2.18 | 2.18 | missed on the schematic |
| Capacitance of each tail from its admittance at 1 GHz, node at 0.5 and 1.2 V (reported) | no limit | 72 | fF | ss_cold | 38.4 | 72 | measured on the schematic (stretch) |
| Supply current in power-down, outputs at 1.2 V, at the end of 100 us of power-down | at most 1 | 0.2 | uA | ff_hot code=0 | 0.007 | 0.2 | met on the schematic |
| Each tail in power-down, node at 0.5 V 45 us and at 1.2 V 95 us into a 100 us power-down | at most 10 | 0.4 | nA | tt code=0 | 0.4 | 0.4 | met on the schematic |
| Time from PD falling until every tail stays within 1% of its final value, after PD held 50 ns to 100 us and after a power-up with PD high | at most 10 | 5.4 | us | ss_cold code=0 | 3.6 | 5.4 | met on the schematic |
| Overshoot of each tail after PD falls, same cases as wake | at most 10 | 0.5 | % | tt code=0 | 0.5 | 0.5 | met on the schematic |
| Times that a tail rises from under 10% to over 25% of its final value after PD falls, same cases as wake | at most 1 | 1 |  | tt code=0 | 1 | 1 | met on the schematic |
| Peak of each tail in the first microsecond after PD rises, over its value before, every PD pulse of the wake bench | at most 10 | 0.12 | % | ss_cold code=15 | 0.03 | 0.12 | met on the schematic |
| Most negative tail after each wake of the wake bench, where a sinking tail is positive (reported) | no limit | -2.2 | uA | ff_hot code=15 | -2.2 | -1.3 | measured on the schematic (stretch) |
| PD pulses neither ignored (every tail within 1% throughout) nor taken (every tail under 10%, then one rise, wake and overshoot within their rows), at the boundary found by bisection, 0.25 ns either side of it and at 1, 5, 20 and 100 ns and 1 us | at most 0 | 0 |  | tt code=0 | 0 | 0 | met on the schematic |
| Boundary between ignored and taken PD pulses, found by bisection, so that a glitch on PD of up to 3 ns is ignored | at least 3 | 5.8 | ns | ff_hot code=0 | 5.8 | 10.9 | met on the schematic |
| ISUM at the peak of the start-up's kick after the shortest PD pulse taken (reported) | no limit | 0.124 | V | ff_hot code=0 | 0.098 | 0.124 | measured on the schematic (stretch) |
