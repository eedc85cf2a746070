reuref datasheet
================

reuref is a temperature-compensated current reference on SKY130. It sinks four matched 50 uA tails into the I/Q multipliers of the quadrature vector modulator that sets the fine delay of an impulse-radio timing generator. Each tail is a copy of one sum of a PTAT current from a beta multiplier and a CTAT current made by forcing the emitter-base voltage of a pnp across a poly resistor. Both resistors are res_high_po and the two currents are summed in the ratio that makes the sum rise as fast as the resistor, so the tail holds over temperature. A 4-bit code scales both resistors together, which sets the magnitude without changing the temperature behaviour. The whole circuit runs from one supply of 1.62 to 1.98 V on the kit's 1.8 V devices.

The measured figures on this page come from transistor-level runs of ngspice, and the delay error of the modulator comes from the model. The run that made a table or a picture is named in its caption or at its foot, together with the blocks that were simulated from their extracted layout. In the sign-off configuration reuref_ptat and reuref_mirror are extracted (capacitance only) and the other five blocks are schematics with estimated wire loads. signoff labels such a mixed run "on the schematic".

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 16 18 48

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - single supply
   * - VSS
     - ground
     - 0 V
     - substrate and ground
   * - IOUT0..IOUT3
     - current sink
     - 0.5 to 1.2 V
     - tails, 50 uA each, through 50 ohm into the multiplier's tail node
   * - TRIM0..TRIM3
     - CMOS input
     - 0 or VDD
     - trim code, TRIM3 the MSB, static in operation
   * - PD
     - CMOS input
     - 0 or VDD
     - power-down, active high, through an RC filter and a Schmitt inverter, so pulses under 3 ns are ignored; low in operation

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Parameter
     - Min
     - Max
     - Note
   * - Supply voltage, VDD
     - 1.62
     - 1.98
     - V
   * - Temperature
     - -20
     - 85
     - C
   * - Voltage of each tail node, IOUT0..IOUT3
     - 0.5
     - 1.2
     - V, reached through 50 ohm
   * - Trim pins, TRIM0..TRIM3
     - 0
     - VDD
     - static, held at a rail
   * - Power-down pin, PD
     - 0
     - VDD
     - held at a rail, edges of a few ns or slower

The corners of every run are tt (27 C, 1.8 V), ss_cold (ss devices, -20 C, 1.62 V, high resistance and capacitance) and ff_hot (ff devices, 85 C, 1.98 V, low resistance and capacitance). The mismatch rows use 30 fixed-seed samples at tt.

Electrical characteristics
--------------------------

The trim code of every run is chosen once, at 27 C and 1.8 V with the tails held at 0.85 V, and is then held over supply, temperature and output voltage, as it would be on a trimmed die. The table is written by ``make datasheet`` from the run's own table of values, and the same run leaves the curves in the next sections.

.. include:: datasheet_table.rst

Power-down
----------

With PD high every branch is off: the gate lines PBIAS, PCAS and CBIAS are pulled to VDD, the core's gate to VSS, and the mirror's gate line ISUM and the tail cascodes' gate line IBIAS to VSS. The trim pins keep their code. In run A the supply current after 100 us of power-down is 5.9 nA at ss_cold, 6.8 nA at tt and 71 nA at ff_hot, under the 0.1 uA target at every corner, and each tail carries under 0.5 nA.

PD passes an RC filter and a Schmitt inverter, so every pulse is either ignored, with every tail within 1% of its value throughout, or taken, with every tail under 10% of its value and then exactly one rise. In run A (pulse bench, PD edges of 0.2 ns through 1 kOhm, widths between the 50% points) the boundary between ignored and taken pulses lies at 9.1 ns at tt, 12.6 ns at ss_cold and 7.0 ns at ff_hot, the shortest pulses judged taken are 9.4, 12.9 and 7.2 ns, and no pulse judged at the boundary, 0.25 ns either side of it, or at 1, 5, 20 and 100 ns and 1 us falls in neither class. A scan of every width from 0.5 to 60 ns in 0.5 ns steps and ten a decade to 1 us, at every corner and at codes 0 and 15, found none in neither class either (doc/pulse_scan.rst, on the netlists of commit e1ab420). A pulse that is taken holds the internal power-down for at least about 1 us while the ISUM clamp's gate slews, so every taken pulse runs the whole power-down and release.

Entering power-down, the tail cascodes are cut first, and the ISUM clamp's gate follows slowly, so the tails fall within a few tens of nanoseconds without a jump. In run A no tail rises more than 0.15% above its value before in the first microsecond after PD rises (pd_entry_peak, every PD length of the wake bench), against a 2% target.

When PD falls the core and the error amplifier start again while ISUM is still held, and a release timer lets ISUM go only once they have settled, so the tails rise once. In run A (wake bench, codes 0 and 15, PD held 15 ns to 100 us and a power-up with PD high) they overshoot by at most 0.72% and settle within 1% of their final value 3.3 to 6.5 us after PD falls. Note that this misses the 5 us target at ss_cold, where the wake takes 5.3 to 6.5 us, the longest after the shortest pulses, which wait about 1.4 us for the clamp's gate before the core restarts. The start-up kick after a taken pulse finds ISUM at 0.09 to 0.14 V (pd_kick_isum), so the clamp holds its peak. After every wake the tails also source current for a few nanoseconds, up to 2.1 uA (wake_lowest_tail, ff_hot, code 15), against a 1 uA target. In the simulation the mirror's main devices' drains float while ISUM is held and are pushed up as their channels form, and the cascodes return that charge through the outputs. It is not settled whether that swing is the circuit's or the device model's (doc/design_review.rst, R54).

The supply current of every device after 100 us of power-down at ff_hot (leakage bench, schematic, ``make leakage``):

.. include:: leakage_table.rst

Trim
----

The code sets the conductance of the R1 and R2 DACs, so the tail follows the code in even steps around I_mid, the mean of codes 7 and 8:

    I(k) = I_mid (1 + (k - 7.5) s),  s = 2.15%

A series resistor of about 3% on each DAC makes the conductance grow slightly slower than the code and flattens the step to within 0.02 points from code 0 to 15. The end codes reach a little over 16% below and above I_mid.

.. list-table:: Trim codes (design values)
   :header-rows: 1
   :widths: 15 25 30

   * - Code
     - TRIM3..TRIM0
     - Tail against I_mid
   * - 0
     - 0000
     - -16.1%
   * - 1
     - 0001
     - -14.0%
   * - 2
     - 0010
     - -11.8%
   * - 3
     - 0011
     - -9.7%
   * - 4
     - 0100
     - -7.5%
   * - 5
     - 0101
     - -5.4%
   * - 6
     - 0110
     - -3.2%
   * - 7
     - 0111
     - -1.1%
   * - 8
     - 1000
     - +1.1%
   * - 9
     - 1001
     - +3.2%
   * - 10
     - 1010
     - +5.4%
   * - 11
     - 1011
     - +7.5%
   * - 12
     - 1100
     - +9.7%
   * - 13
     - 1101
     - +11.8%
   * - 14
     - 1110
     - +14.0%
   * - 15
     - 1111
     - +16.1%

The code is found once per die by successive approximation, MSB first, at 27 C and 1.8 V with the tails held at 0.85 V. A trial bit is kept when the sum of the four tails is not above 4 x (50 uA + half a nominal step), that is 202.15 uA for a nominal step of 1.075 uA. The sum is compared rather than one tail, because a search on one tail would leave the other three off by their pair differences. The measured step and span are in the table of electrical characteristics, and the picture below shows the tail at every code.

Start-up
--------

A start-up circuit pulls the gate line of the beta multiplier down while the core's NMOS gate sits low, and lets go once the core runs. The start-up bench ramps VDD from 0 V in 1 us and in 100 us, at codes 0 and 15, and checks every tail 50 us after VDD passes 1.62 V against the end of a 1 ms run. The current left on in the start-up circuit after release is checked too.

The release timer of the power-down mode also holds the mirror's gate line at power-up, so the tails come up once, after the core and the error amplifier have settled. As after a power-down, the first kick presets the timer and then waits until the ISUM clamp's gate is up, which delays the start by about a microsecond. In run A (the sign-off run named under the table, startup bench at tt, ss_cold and ff_hot, codes 0 and 15) the tails on the 1 us ramp start 3.2 to 6.3 us after VDD has reached its final value, rise in about 0.2 us, and overshoot their final value by 0.33 to 1.2% (1.2% at ss_cold, code 0). They are within 1% of their final value 4.5 to 7.9 us after the ramp starts.

On the 100 us ramp the timer runs while VDD is still rising, so the tails start once VDD passes 0.8 to 0.9 V, 40 to 57 us into the ramp, and peak 10 to 16 us later with VDD at 1.0 to 1.15 V. They overshoot by 3.8 to 10.1% (10.1% at ff_hot, code 15) and are within 1% of their final value 54 to 75 us after the ramp starts, before VDD reaches 1.62 V at every corner. The overshoot figures are the startup bench's overshoot_pct, and the times are read from the curves of the same runs. No row limits the overshoot.

A multiplier biased by these tails sees up to about 1.1 times its tail current on a slow supply ramp. Its gain and the drop across its loads follow the tail, so its output common mode moves with them. All four tails come from one mirror and move together (in the runs above, which have no mismatch, the four overshoots agree within 0.004 points), so the I/Q ratio, which sets the delay, moves much less than the amplitude. The mismatch runs do not record the overshoot, so how far the tails part during it is not measured. The modulator should not be relied on until 50 us after VDD passes 1.62 V, the point at which the start-up row holds every tail within 1% of its final value.

Curves
------

Each picture names at its foot the run that made it and the blocks that were extracted in that run. They are written by ``make datasheet`` (doc/datasheet.py) from the data files that the benches leave in their run folders.

.. figure:: img/datasheet_temperature.png

   Tail error after trim against temperature at the three corners (trim bench, temperature sweep at the corner's supply with the output at 0.5 V and 1.2 V). The shaded band of each corner covers the three supplies, both output voltages and the four tails.

.. figure:: img/datasheet_codes.png

   Mean of the four tails against the trim code at 27 C, 1.8 V and 0.85 V output (trim bench, code table). The ring marks the code chosen at each corner.

.. figure:: img/datasheet_ripple.png

   Peak tail ripple for 100 mV on VDD (psrr bench). The lines are the small-signal sweep from 1 kHz to 500 MHz at the code chosen by the rule, and the squares are transients with a 100 mV sine at 1 kHz, 100 kHz, 1.33 MHz and 10 MHz. The dotted line is the 1% limit.

.. figure:: img/datasheet_startup.png

   Power-up with a 1 us and a 100 us ramp at codes 0 and 15 (startup bench). The time axis of the 1 us ramp is logarithmic, and the traces end where the start-up row checks the tails, 50 us after VDD passes 1.62 V.

.. figure:: img/datasheet_noise.png

   Output noise of the highest of the four tails at the code chosen by the rule (noise bench, .noise), with the integral from 1 kHz to 100 MHz as a share of the tail in the legend.

.. figure:: img/datasheet_wake.png

   Entry into 20 us of power-down and the wake after it at codes 0 and 15, the mean of the four tails against time from PD's rising edge and from its falling edge (wake bench).

.. figure:: img/datasheet_admittance.png

   Output admittance of a tail against frequency, the highest of four, with its node at 0.5 V and 1.2 V (admittance bench, AC). Above a few MHz it is capacitive, about 45 to 70 fF.

Trim search
-----------

The code can be searched by reuref_trim_search (rtl/reuref_trim_search.sv), a 4-bit successive-approximation register clocked by the tester at 10 MHz. The tester compares the sum of the four tails with 202.15 uA and drives above. A rising start sets code 8 as the first trial, and each trial bit is kept unless above is high once the tails have had 64 clocks to settle. After the LSB, done is asserted and trim holds the code. start and above pass through two-stage synchronisers, so one bit takes 66 clocks and a search about 26.7 us.

============ ========= ===================================================================
Port         Direction Function
============ ========= ===================================================================
clk          input     test clock, 10 MHz
rst_n        input     asynchronous reset, active low, puts trim at 8 and done low
start        input     a rising edge starts a search, also when it is held through reset
above        input     high when the summed tails exceed 202.15 uA
trim[3:0]    output    code to TRIM3..TRIM0
done         output    high from the end of a search until the next start
============ ========= ===================================================================

In the tails bench of the sign-off run the logic runs in ngspice (Icarus through d_cosim) on the whole circuit at 27 C and 1.8 V, and the code it ends on is held for the power-up at the corner. The project row logic_code holds that code equal to the code that the rule gives by operating points, at every corner. The logic bench runs the search in Icarus on every die of a table that the model writes (302 dies over the three corners and the mismatch draws) with tails that settle just under 64 clocks, and the reset test counts unknown outputs. The stock OpenROAD flow (sky130hd, slow and fast Liberty corners, 5% derate) routes it with no violation.

Delay error of the vector modulator
-----------------------------------

The four tails set the gains of the modulator's I and Q multipliers (IOUT0 and IOUT1 for I, IOUT2 and IOUT3 for Q), and a gain error turns the output vector and moves its zero crossings. The model converts the tails of each die into that delay error through equation (1) of "A Si/SiGe HBT Timing Generator IC for High-Bandwidth Impulse Radio Applications" (section Circuit Design), with a 2 GHz clock, the third and fifth harmonics at -40 dB and 256 programmed phases. A change common to all four tails moves no crossing, so only the differences between the tails count. The figures below are from the model (``python3 -m reuref.model delay``, parameters of run build/m-params, 1,000 dies a corner), not from transistor runs. doc/model.rst gives the method.

==================================== ===================== =======================================
Figure                               Model, every corner   Whole timing generator in the paper
==================================== ===================== =======================================
Delay drift from 27 C, -20 to 85 C   0.016 ps              20 ps, 0 to 60 C
Spread between dies at 27 C          0.24 ps               50 ps between five devices
Jitter from the tails' own noise     0.032 to 0.036 ps     under 10 ps
==================================== ===================== =======================================

Layout
------

reuref_ptat and reuref_mirror are drawn in common centroid with klayout.db, and both are simulated from their extracted layout (capacitance only) in every run named here. doc/layout.rst describes the patterns.

.. figure:: img/reuref_ptat.png

   reuref_ptat, 78.95 x 116.5 um, a picture of the GDS that layout/reuref_layout.py draws (``make layout-png``).

.. figure:: img/reuref_mirror.png

   reuref_mirror, 262.9 x 73.65 um, a picture of the GDS that layout/reuref_layout.py draws (``make layout-png``).
