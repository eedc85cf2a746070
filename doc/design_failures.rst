Design failures
===============

Each entry is a failure met while building reuref, with its cause and the fix. Figures are from schematic simulations at the corner named.

Start-up pull-up had no model
-----------------------------

The first start-up pull-up was a pfet_01v8_lvt of W 0.42 um and L 30 um, and ngspice stopped with "could not find a valid modelname". The kit bins the 1.8 V devices up to L = 20.2 um. The pull-up is now L = 20 um, which still keeps its current under 1 uA.

Sum ratio too PTAT
------------------

The first sum used 13 PTAT units against 12 CTAT units, and the tail rose from 47.6 to 49.7 uA between -20 and 85 C (about 400 ppm/C, tt, code 8). The PTAT and CTAT shares have nearly equal and opposite slopes once the resistor drift is divided out, so the tail is flat when the two shares are about equal. A sweep of unit counts gave 12 PTAT units against 15 CTAT units as the flattest box at tt (36 ppm/C).

Trim range used up by the resistor corner
-----------------------------------------

With I_mid at 51.6 uA at tt, the ff corner with low resistance gave I_mid = 60.1 uA, and code 0 still gave 50.4 uA, so a die there could not be trimmed down to 50 uA. The ss corner with high resistance gave 45.4 uA. Every R1 and R2 unit (and the tap units) was lengthened by 3%, which centres I_mid at 50.0 uA (tt) and leaves 2.3% of reach beyond 50 uA at both resistor corners.

Loop phase margin of 32 degrees
-------------------------------

With a 1 pF current-buffer capacitor the CTAT loop crossed over at 5 MHz with 32 degrees of margin at tt, and the supply-ripple sweep peaked at 97% near 5 MHz. The crossover was too close to the poles of the R2 node and of cbias. Cc was raised to about 4 pF (MIM, 45 x 45 um), which moves the crossover to 1.5 MHz with about 90 degrees at every corner (loop broken with an LC pair, a quick check before the injection bench).

Supply ripple through a VSS-referenced Miller capacitor
-------------------------------------------------------

Cc first went from cbias to the NMOS folding node. That node is held to VSS, so between the loop's dominant pole and the decoupling pole Cc held cbias to VSS, and the supply ripple appeared across the pass PMOS and its copies (up to 77% of the tail at 7 MHz for 100 mV, tt). The load mirror got PMOS cascodes on the pcas line, and Cc now goes into the source of the output-side PMOS cascode, which follows VDD. With the decoupling of pbias, pcas and cbias raised to about 3 pF each, the AC peak fell to 1.4% at 12 MHz (tt, code 8), still over the 1% limit.

Core stuck at zero at ss_cold
-----------------------------

The first pcas line was a PMOS diode fed by an NMOS sink on NGATE, the core's own gate. At power-up the start-up pulled pbias down, but with NGATE low the sink carried nothing, pcas floated near VDD and shut the cascode of MP1, so NGATE could never rise. The core stayed off at ss_cold (every tail at about 1 nA, XMinject on at 82 uA) and came up 50 to 100 us late at tt. The pcas sink now copies the ncasn diode, which is itself a pbias copy, so pulling pbias down also brings up pcas. The start-up row now passes at every corner (worst -0.015%, ss_cold, code 0).

Three unity crossings in the CTAT loop
--------------------------------------

The injection bench found the loop gain crossing unity three times at code 0 and -20 C, with -12.8 degrees at the last crossing (tt) and -30.6 degrees at ss_cold. The current-buffer loop (Cc, the load cascode, the second stage) rang near 6 MHz because the load cascode ran at 2 uA. The folding sinks now carry 12 uA, so 10 uA runs in each cascode branch, and the worst margin is 66.6 degrees (ss_cold, code 0, -20 C, 1.98 V).

Tail mirror in triode
---------------------

The first cascode bias put only 0.11 V across the main devices of the tail mirror, which left them in triode. Each tail moved from 49.87 to 50.82 uA between 0.5 and 1.2 V (about 0.7 MOhm), and the matching bench read 1.9% at tt before any mismatch. The bias diode is now narrower (W 1, L 4, about 0.24 V across the main devices at tt), the cascodes are W 64, L 1, and the main devices are eight W 16, L 8 units a branch. A tail now moves by 0.04 to 0.085% between 0.5 and 1.2 V, and the worst pair over 30 samples is 0.54%.

Trim step over 2.2% in the mismatch run
---------------------------------------

The step grew from 2.145% at code 0 to 2.186% at code 15 (tt), because the core's moderate inversion and the pnp's V_T ln(1 + s) make the tail grow a little faster than the DAC conductance. Mismatch then moved every step of a die up or down together by up to 0.03 points, and 19 of 299 step values in the tt mismatch run went over 2.2% (worst 2.219%). The common shift follows the PTAT core's offset, which changes how far the core sits from weak inversion. A series resistor of about 3% of each DAC (R1: w 4, l 2; R2: w 1, l 2) bends the conductance the other way, and the base legs were retuned, so the nominal step is now flat at 2.138 to 2.155% with the span at 16.11% (tt, schematic).

Supply ripple through the pcas line
-----------------------------------

The tail ripple for 100 mV on VDD peaked at 1.63% near the CTAT loop's crossover (1.1 to 2.3 MHz, ss_cold, code 8) and read 1.01% at tt. An AC probe at 1.8 MHz with 1 V on VDD at ss_cold moved nr2 by 198 mV, and took pcas 35 mV, cbias 26 mV and pbias 13 mV away from VDD. pcas left VDD by 31 mV/V already at 1 kHz, because its 5 uA sink copied ncasn, whose feed is an uncascoded pbias copy, and the Miller capacitor ends one source-gate voltage under pcas, so near crossover the loop made cbias copy pcas. Above 1 MHz about 50 fF to VSS on pbias and the undecoupled ncasn and nbias lines added 10 to 30 mV/V. The pcas sink is now a self-cascode (XMNpc under a W 20, L 2 device on the same gate, 12 MOhm at ss_cold), pcas is decoupled with 12 pF and pbias with 3.4 to 4.7 pF to VDD, and ncasn and nbias get 2.9 pF each to VSS. The same probe now reads 46 mV on nr2, 3.4 mV on pcas, 6.8 mV on cbias and 9.5 mV on pbias, and the worst ripple is 0.33% (ss_cold, AC, at 500 MHz, schematic).

Cascoded ncasn feed stuck at zero current
-----------------------------------------

A PMOS cascode gated from pcas (W 4, L 0.5) on the ncasn copy left the core off at ss_cold and at tt, codes 0 and 15, and the start-up bench read -100%. In a scratch run at ss_cold pcas stayed at 1.612 V and ncasn at 15 mV after 200 us. The cascode closes a path from pcas through ncasn back to pcas with a zero-current state of its own, and the start-up circuit pulls only pbias. The feed stays an uncascoded unit copy.

Longer ncasn copy moved the trim step
-------------------------------------

A W 22, L 8 copy tripled the feed's output resistance and brought the drift at tt from 44 to 27.6 ppm/C, but the trim step at tt and 1.62 V went from 2.138 to 2.156% to 2.148 to 2.164% (schematic). ncasn sets the drain of M2 through XM2cas, and M2 has only 0.11 V across it, so a copy whose ratio to I_P changes with the code moves the core. It was reverted.

Cascoded amplifier bias feeds raised the mid-band ripple
--------------------------------------------------------

Cascodes on the nbias and ncas feeds of the amplifier raised the ripple at ss_cold from 0.16% to 0.30% at 1 MHz (AC, schematic). The 8.7 mV/V that nbias then moved at low frequency pulled cbias against what was left on pcas. nbias got only its capacitor to VSS.

Start-up figure from trapezoidal ringing
----------------------------------------

With the new decoupling the start-up bench read 0.189% at tt, code 0, on the 1 us ramp. At its 0.5 us maximum step the trapezoidal rule made the tails alternate by 0.55% peak to peak from one step to the next, and the 50 us point caught half of it. The 10 us mean gave +0.013%, and an operating point followed by 0.2 ns steps showed no oscillation. The start-up bench now integrates with Gear's method, and reads 0.000% there.

Untrimmed spread wider than the trim can reach
----------------------------------------------

The project row trim_reach wants the end codes to reach three sigma of the untrimmed mismatch spread past 50 uA beyond the resistor corners, and the first netlists left 2.26% of reach at ff_hot against a sigma of 1.84% (30 samples, tt, schematic; 2.16% with 100 samples). The contributor table in doc/mismatch.rst showed the error amplifier with almost two thirds of the variance (its folding sinks and load mirror were large against an input pair of 13 uS a side, and the 4-of-9 taps multiply its offset by 9/4) and the W 4 L 2 pfet_01v8_lvt units with almost a third. Three attempts were made, each measured with the same 30 seeds and with 100 seeds at tt on the schematic.

1. The folding sinks and the load mirror at four times the area at the same W/L (W 12 L 8 and W 20 L 8) cut sigma to 1.36% (1.62% with 100 samples). The run also found the sinks 2 mV out of saturation at the ss_cold trough, which XMNC at L 16 mends (120 mV of margin). Three sigma is still 4.1 to 4.9% against 2.26% of reach.
2. Every pbias and cbias unit at W 8 L 4 on top of the first attempt cut sigma to 1.00% (1.23% with 100 samples), but the drift rose from 47, 40 and 42 ppm/C to 133, 96 and 109 ppm/C (ff_hot, ss_cold, tt). At L 2 the copies' own drain-voltage error had given the PTAT share a 2.3% rise from -20 to 85 C, and the 12:15 ratio counted on it, while at L 4 the rise is 1.2%. The phase margin also fell to 54.7 degrees at ff_hot.
3. The input pair at W 12 L 1.5 (31 uS a side) with the Miller capacitor raised to about 9.5 pF to hold the crossover, and the PTAT copies at W 8.32 and the CTAT copies at W 7.72 to restore the flat box, on top of both. Sigma is 1.02% (1.01% with 100 samples), the drift 34, 31 and 24 ppm/C, the worst phase margin 60.2 degrees (ff_hot) and the ripple 0.34% (ss_cold). Three sigma is about 3.0% against 2.36% of reach.

The third attempt is in the design, because it halves the spread with every stack still in saturation at the trough. The row stays unmet and is marked out of reach. Four bits of at most 2.2% span about 16.1%, the resistor corner takes about 14% of it, and the largest contributors left are the core's MP2 side, M1 and the input pair, each of which would move the core's inversion level or the trim step.

Core PMOS units split into another model bin
--------------------------------------------

The first plan for the drawn core split each W 8, L 4 unit of the PMOS mirror into two W 4 fingers. The kit bins pfet_01v8_lvt by width, and W 4 fingers carry 0.6 to 5% more current than a W 8 unit at Vsg of 0.9 to 0.7 V (tt), which would have moved every pbias copy against the core in the other blocks, which are still schematics of W 8 units. Each unit is drawn as one W 8 finger on its own island, so exact common centroid is kept along the rows only, and XMP1's centroid sits 2.9 um (a fifth of the row pitch) below XMP2's across them.

Matching figure moved by the mismatch draw
------------------------------------------

With the extracted mirror in place of its schematic, the worst pair of the 30-sample matching run read 0.686% against 0.438% (tt). The extracted netlist holds each branch as sixteen fingers, so each sample draws its random numbers in another order and the runs are different dies. Mirror-only decks with 200 seeds gave the same sigma of the difference between two tails, 0.1725% extracted and 0.1726% schematic. Nothing was changed, and every new instance anywhere in the circuit moves the draws the same way.

Amplifier out of saturation at fs and 85 C
------------------------------------------

The crossed-corner run found the phase margin at 43.9 degrees at fs, 85 C, 1.62 V and code 0, against 60 degrees or more at the locked corners (schematic amplifier, extracted core and mirror). XMO, the second stage's PMOS, sat 52 mV into triode, because its source-drain voltage is the pass units' Vsg and it ran at four times their current density. The input pair sat 64 mV into triode under a folding node at 0.51 V, which the L 16 ncas diode put there, and the loop's DC gain fell from 110 to 64 dB. A wider XMO (W 16) lifted its gate by 0.29 V and put the load cascode XMLCA 0.28 V into triode, and the phase margin went below zero at every hot corner, because Cc feeds the current buffer through XMLCA. Taps of 5 of 9 units instead of 4 of 9 also made it worse (28 degrees). The pass units and CTAT copies now run at W 4 L 8, which raises cbias' Vsg by about 0.15 V, the folding sinks are W 24 L 8, the ncas diode is L 10 and XMO is W 3 L 4. Every amplifier device is 60 mV or more into saturation at fs and 85 C, and the worst phase margin over the locked and crossed corners is 64.2 degrees (fs_hot).

Supply ripple through IBIAS near 500 MHz
----------------------------------------

At fs and at ff, both at 85 C and 1.62 V, the tail ripple for 100 mV rose to 1.55% and 1.00% at 500 MHz. The IBIAS line moved by 7 to 11 mV/V near 500 MHz through the junction and overlaps of its PMOS feed in reuref_sum, and the tail cascodes passed it on. A 3.4 pF NMOS capacitor from IBIAS to VSS in reuref_sum brought it to 0.55% (fs_hot), and 0.50% or less at every other corner.

Planted layout fault that broke the layout script
-------------------------------------------------

The first planted fault for reuref_mirror was a typo in one row of the unit pattern that put the pair of units meant for s2 on s1's strap. The script then found a row with no unit of s2, failed on an empty list while routing that branch's track, and the fault's build stopped, which signoff rightly counts as no catch. The planted fault is now an off-by-one in the placement of each row's left half, which the script draws and LVS refuses.

Trim-search transient of four minutes
-------------------------------------

The first tails bench with the trim-search logic in ngspice (d_cosim with Icarus) ran the 10 MHz clock with 1 ns edges from t = 0, and its first transient took 4 minutes at tt against 16 s for the whole bench before. Every clock edge cuts the time step, so the run cost about 22 points a clock period. The clock now starts 4 us before start, once the supply has settled, with 5 ns edges, and the first transient takes about 50 s (tt). A compiled search also runs only once in an ngspice process (a second transient reports "This VVP simulation has already run"), so the power-up at the corner is a second circuit in which sources hold the code that the logic chose.

Settling wait shortened by the synchroniser
-------------------------------------------

The first trim search loaded its wait counter for 64 clocks and decided each bit from the second stage of the synchroniser on above, so above was taken as it stood 62 clocks after trim moved. With tails that settle in 63 clocks the logic bench saw the previous code's comparison and missed 282 of 604 searches on the model's 302-die table (Icarus). The wait now covers the two synchroniser stages as well (66 clocks a bit), so above enters the synchroniser 64 clocks after trim moves, and every search ends on the rule's code. The first cut of that shorter wait is kept as the planted logic fault.

Tester model of the logic bench that went back to an old code
-------------------------------------------------------------

The first tester model in the Icarus bench scheduled each change of the tails with a delayed assignment (settled <= #(lag) trim). When a search ended a few clocks before the next die's start, an update scheduled under the 63-clock lag landed after the next search's 40-clock one, the model's tails went back to the old code, and five searches on the 19-die test table failed at the 40-clock lag with a correct search. Every change of trim now supersedes any update still pending, so the tails follow only the latest code.

Shares of the sum measured apart read high
------------------------------------------

The first model bench took a and b from two reuref_sum instances, each with the other share's copies switched off, and the model read 0.10 to 0.17% above the transistors at all three corners. Each instance then runs its cascode at half the current, which gives its copies more drain voltage, and the two shares added up to 0.14% more than one whole sum (tt, code 7). A third, whole reuref_sum then ran beside them, and a and b were scaled by the whole sum over their total at each temperature, which made the agreement (-0.029 to +0.011%) little more than a check of the equations. That rescaling is gone: each share's instance now has its PCAS moved by a bench source until its copies' common drain sits where the whole sum's does, and the two shares add up to within 0.006% (tt) to 0.037% (ff_hot) of the whole, the rest being the leakage of the switched-off copies at 85 C (see the entries below).

Logic's last output lost inside the test process
------------------------------------------------

The tails bench's test on the stand-in circuit ran the bench inside pytest's own process, and there d_cosim lost the search's last output event (done rising) in about 3% of runs (2 of 64 with eight runs at once, and 1 in 6 whole suites in a clean clone under CI). The search had ended on the right code, so only done was missing, and the bench failed as it should. The same bench on the same stand-in in a plain Python process kept every event in 128 runs, eight at a time, as did every sign-off run of the tails bench. With pytest's fault handler turned off no run failed in 32, which points at the signal handling around the Icarus shim's thread, but the cause was not proven. The test now runs the bench in a process of its own, as signoff does.

Trim search that hung on a path with capitals
---------------------------------------------

The first CI run on a clean clone in /tmp/tmp.CNrgmQaYqg hung in all three tails runs at the start of the logic's transient. ngspice lowercases the deck, the d_cosim model's sim_args included, so the .vvp was sought at /tmp/tmp.cnrgmqayqg/..., which does not exist. Icarus' shim then stops with both of its threads waiting, where it should report the missing file, and the run never ends. The runs in the project's own folder had passed only because its path holds no capitals. ngspice now works in the run folder during that transient and gets the bare file name, trim_search.vvp, and the bench refuses a name with capitals before it loads the deck. The d_cosim test runs in a folder named with capitals.

Every dc-sweep point solved from scratch
----------------------------------------

A whole CI run took 28 minutes and 159 CPU-minutes on an 8-core machine, 83% of it in the trim bench. Its ngspice log showed dynamic gmin stepping at every point of every code and temperature sweep. In the HSPICE compatibility mode, which the kit's netlists are parsed in, ngspice 45 calls its full operating-point search at every dc-sweep point from the junction guess instead of starting from the last point, and in this circuit plain Newton from that guess never converges, so each point also spent 100 iterations before gmin stepping began. ``noopiter`` in the sign-off's ngspice options now sends every operating point straight to gmin stepping, with the same solutions to every printed digit (trim at tt, 1.62 V: 42 to 30 CPU-seconds). The trim and model benches' temperature sweeps now run in ngspice's own mode after the kit has been parsed in HSPICE mode (reuref/spice.py, ``Session.sweeps_from_last_point``), so each point starts from the one before, with the tolerance tightened to 1e-5 while they do. Their currents then lie within 2e-7 of a sweep from scratch, and the same run takes 17 CPU-seconds. The code sweeps stay in HSPICE mode, because the trim pins jump between codes and a continued point fails there too.

False operating point of the sum deck at ff_hot
-----------------------------------------------

The first sum deck of the model handed the pass cascode's current to the pass units' gates through a current-controlled source. At ff_hot and -20 C ngspice found a state with CBIAS at -17.6 V, held by gate current, and the bench's amplifier check failed the run. CBIAS now comes from a real diode connection, the gates on the cascode's drain, with a level-shift source set from a first operating point at each temperature, and that deck has no such state.

Pass units read high under a short cascode
------------------------------------------

With the pass units' gates on the drain of their L 0.5 cascode, that drain sat about 0.2 V above NR2, which lifted the pass units' drains by 9.3 mV and read b 0.042% high (tt). The level-shift source now puts the cascode's drain at NR2's voltage at every temperature.

Slope factor that a quadratic did not fit
-----------------------------------------

n(T) from the core alone left -0.054 to +0.042% from a quadratic over -20 to 85 C, more than every other parameter. It is now a cubic, which leaves 0.007%.

IBIAS released with ISUM
------------------------

The first power-down released IBIAS and ISUM together at the end of the timer. IBIAS charges the tail cascodes' gates from its 4 uA in about 1.5 us, so they rose after ISUM, ISUM overshot to 1.0 V and the tails reached 107 uA (ss_cold, code 15). IBIAS is now released with the core when PD falls, and once the start-up kick is over, and it has settled before the timer lets ISUM go.

ISUM clamp that jolted the tails on entry
-----------------------------------------

At W 4 the ISUM clamp pulled the mirror's gates down so fast when PD rose that their overlap dragged the main devices' drains, and the tails jumped by 20% for a few ns (ff_hot). At W 2 it still holds ISUM under 0.14 V at the kick's peak of about 100 uA, and the jump is gone.

That last claim was wrong. In the sign-off run of commit 76de84e (wake bench, schematic, output saved at the solver's own steps) every tail still jumps by 25 to 35% of its value within 1 us of PD rising, at every corner and code and after every PD length (35% at ss_cold, code 0). hold pulled ISUM down at about 10 mV/ns in the same few nanoseconds in which the IBIAS clamp was still cutting the tail cascodes. The clamp keeps W 2, and its gate is now slewed from hold through 500 kOhm and 1 pF, so it stays under its threshold for about 0.1 us, by which time IBIAS is at VSS and the tails are off. The wake bench's new row pd_entry_peak reads 0.02 to 0.15% at the three corners and both codes (the .ci/run of commit 47874a2).

Leaky power-down logic
----------------------

With the Schmitt inverters at L 0.15 they leaked 13 and 27 nA in power-down at ff_hot, a large share of the 0.1 uA aimed at. Every logic device of the power-down path is now minimum width at L 0.5. The power-down current is 0.22 uA at ff_hot, about 107 nA of it the minimum-length trim pin buffers of reuref_trim, and 0.006 to 0.008 uA at tt and ss_cold (wake bench, schematic). The leakage bench later found 148 nA in those buffers, and they are now L 0.5 (Trim pin buffers and a detector that leaked in power-down, below).

Release timer started by PD alone
---------------------------------

On the 100 us supply ramp the core starts late, and a timer that ran from PD alone let ISUM go while the core overshot, 29% at ss_cold, code 0 (the start-up without power-down gave 4.6%). The timer now waits while the start-up kick is armed, and the overshoot was then 1.8% there. In the sign-off run of commit 76de84e, after the later changes to the timer, the 100 us ramp overshoots by 4.2% at ss_cold, code 0, and by up to 10.1% at ff_hot, code 15, where the tails start while VDD is still near 0.8 V (startup bench, overshoot_pct). No row limits it.

Release timer that broke every operating point
----------------------------------------------

The first release timer charged its 2 pF up towards run through 1.4 MOhm into a Schmitt inverter. In a DC solution gmin stepping first pulls every node towards VSS, so the timer node had to pass the Schmitt inverter through its hysteresis on the way, and at that fold dynamic gmin stepping, true gmin stepping and source stepping all failed. ngspice then fell back on a transient operating point, short enough to leave ISUM partly clamped, at 2 to 9 of 38 operating points a model run (every tail up to 0.37% off at tt, transistor drift 53 against 24 ppm/C), and a trim run took three times as long. The timer now runs the other way: a PMOS presets it to VDD in power-down, it runs down through 1.16 MOhm towards pdi, and an inverter after the Schmitt inverter keeps hold's sense. In operation the timer node rests at VSS, where gmin stepping pulls it anyway, and no operating point falls back (model runs at all three corners). The wake and the overshoot were as before, 2.8 to 5.0 us and at most 0.66% (2.8 to 5.1 us and at most 0.68% in the sign-off run of commit 76de84e, the 15 ns PD pulse aside).

Wake read on the wrong integration steps
----------------------------------------

Gear integration at 100 ns steps smoothed the mirror's rise and read the wake 0.2 us early against a run at 10 ns steps (ss_cold, code 15), and plain trapezoidal steps rang by 3% from step to step after a wake at ff_hot, code 0, which read as a wake of 15 us. The wake bench integrates by the trapezoidal rule with a little damping (xmu 0.45), checked against runs at 10 ns steps.

Plot numbers moved by the code search
-------------------------------------

With the code search in the noise deck, ``setplot noise1`` failed with "no such plot named noise1", because every reset of the search moves ngspice's plot numbers. The deck now reaches each spectrum as the plot before its totals.

Mirror rows that cannot cancel a quadratic gradient
---------------------------------------------------

No row order that mirrors each branch's pair of units about the row's centre gives every branch the same sum of squared distances, so the redrawn mirror's rows are not mirrored pairs. The pattern came from a search over orders with every branch's first and second moments equal (doc/layout.rst).

Tails that rose twice after a short PD pulse
--------------------------------------------

A review of the power-down mode found that a 50 ns PD pulse at ss_cold took the core down while the release timer was still half preset (XMtset at W 1 needed about 50 ns to fill 2 pF). After PD fell the tails rose to 40% of their value within 0.2 us, fell back to zero when the re-armed kick preset the timer, and rose again at 3.6 us, a microsecond early, and both wake rows still passed. A scan of pulse lengths on the next fix found the same double rise at 14 ns. hold is now a NAND of run, kickb and done, so it rises the moment PD rises or the core is disarmed, and XMtset is W 8, which presets the timer in about 10 ns. Pulses of 10 and 12 ns now only dip the tails (to 14% and 8%), pulses from 14 ns up run the whole timer, and no case rises twice (ss_cold, code 15, scratch runs of the wake deck). That scan missed a width: on the final netlists a 16 ns pulse still makes the tails rise twice (the last note on this page). The wake bench gained a 15 ns case and counts the rises of each tail, which the project row wake_rises holds to one.

Step from code 7 to 8 over 2.2% in the mismatch run
---------------------------------------------------

With the power-down devices and the longer mirror units in the netlist, the kit drew other mismatch values for every sample, and sample 7 of the tt mismatch run stepped 2.204% from code 7 to 8 at 1.62 V, against 2.17% at most before (trim_step_mismatch, 2.2% at most). The steps of that die ran from 2.11 to 2.20%, which is the DNL of the binary legs and not a common shift: the step from 7 to 8 is the bit 3 leg less the three lower legs, so one unit's mismatch counts about eight times in it. Over the 30 samples that step had a sigma of about 0.025 points on a nominal 2.155%, so a die over 2.2% was about an even chance. Each DAC's bit 3 leg is now two strings of two units in parallel, the same conductance at four times the area, which halves its share.

Tails that rose twice after a 16 ns PD pulse
--------------------------------------------

The wake bench holds the 15 ns pulse, but the widths next to it were not proved. In scratch runs of the wake deck taken from the sign-off run of commit 76de84e (ss_cold, code 15, schematic), with its second pulse set to 16, 18, 20, 25 and 30 ns, the 16 ns pulse took the core down while the release timer was still being preset, and every tail rose twice (wake_rises 2, with wake and wake_overshoot still met). From 18 ns up the tails rose once. The cause is the race between PD and the timer's preset that a fixed grid of widths cannot rule out. The pulse bench, run on those netlists, found more: pulses of about 2.5 to 10 ns at ss_cold, code 15, 2.5 to 5 ns at tt, code 0 and 4.5 to 5.1 ns at ff_hot, code 15 left the tails at 11 to 74% of their value and let them overshoot by 11 to 41% when PD fell. PD now passes an RC filter (40 kOhm, 0.15 pF) before the Schmitt inverter, a stretcher makes every pulse past the filter at least about 50 ns long, which presets the timer in full, and the internal PD then stays high until the ISUM clamp's slewed gate is near the top, so every pulse that passes the filter runs the whole release. The pulse bench finds the boundary between ignored and taken pulses by bisection at every corner and code and judges the widths beside it and a few fixed ones, and the project row pd_pulse_neither counts the pulses that fall in neither class.

Clamp detector that let the kick in early
-----------------------------------------

The internal PD waits for the ISUM clamp's gate before it lets the kick go, so that the clamp can hold the kick's peak. With a plain inverter on the gate it let go at about 0.8 V, where the clamp could not yet sink the sum. The kick then came with ISUM at 0.78 V, the tails came back to 27% and fell again, and wake_rises read 2 (tt, code 0, 100 ns PD pulse, scratch run). An inverter with an lvt pfet and a weak nfet switched at 1.6 V at ff_hot but at 1.0 V at ss_cold, where the kick still found ISUM at 0.83 V. The detector now has a diode-connected nfet under its input nfet, so it switches at the higher of VDD less the lvt threshold and two nfet thresholds, 1.41, 1.38 and 1.54 V at tt, ss_cold and ff_hot once its lvt pfet was lengthened to L 4 for leakage. ISUM at the kick's peak after the shortest pulse taken is then 0.088 to 0.136 V (pd_kick_isum, the .ci/run of commit 47874a2). A feedback nfet pulls the detector's output to VSS once it has switched, because the diode would otherwise leave it resting near 0.6 V on the next gate.

Wake lengthened by the clamp's slew
-----------------------------------

Every pulse that passes the filter now holds pdi until the clamp's gate is near the top, about 1 us, and only then does the core restart and the release timer run. After a short pulse the wake is therefore about a microsecond longer than before. In the .ci/run of commit 47874a2 it is 5.3 to 6.5 us at ss_cold against the 5 us target, 4.1 to 4.9 us at tt and 3.3 to 4.0 us at ff_hot, the longest after the shortest pulses. The slower release adds about 0.3 us after long pulses too. The limit is 10 us.

Tails that still source on a wake
---------------------------------

The slower release of the ISUM clamp was meant to hold the current that the tails source on a wake under 1 uA. It did not: the most negative tail is still -1.2 to -2.1 uA (wake bench, the .ci/run of commit 47874a2), where the review of the power-down mode had found up to about -3 uA at ff_hot, code 15. A run at 2 ns steps (tt, code 15) shows the cause. While ISUM is held and IBIAS is up, the main devices' drains float at about 0.58 V, and as ISUM rises towards the main devices' threshold their forming channels draw electrons from those drains and pump them to 2.3 V. The tails then source for about 5 ns while the drains come back down through the cascodes. Only a much slower release (several microseconds, so a longer wake) would let the main devices' own current keep the drains down. The figure is reported by the row wake_lowest_tail.

Start-up latch with a second operating point
--------------------------------------------

The first internal PD was a latch that held pdi high until the timer was preset and the clamp's gate was up. Outside power-down its second state is not a DC solution, because a high pdi presets the timer and raises the clamp, which clear it again, but gmin stepping crossed that loop with difficulty. Dynamic and true gmin stepping failed at every operating point, source stepping rescued most, and at 1.98 V seven points a trim run fell back on a transient operating point, which gave trim_step 55.8% and drift 557 ppm/C (trim bench, tt). A review then found operating points at tt that converged on a state with pdi and the latch's other node near mid-rail, the tails 0.9 to 1.2% low, and no fallback reported. The latch is gone: the timer is now preset and run down by the stretched PD, which does not depend on pdi, so no loop through pdi holds itself, and gmin stepping converges at every code. A bench whose operating point falls back on a transient now fails.

Runt from the PD Schmitt inverter at the filter's boundary
----------------------------------------------------------

A pulse at the filter's boundary raises the filtered PD just to the Schmitt inverter's threshold, and its output then falls only part of the way and returns. Through a plain gate that runt reached pdi for a few nanoseconds, long enough for the IBIAS clamp to dip the tails to 93.4% without a release, a pulse in neither class (6.74 ns, ff_hot, code 0, pulse bench). The stretcher is now read by a second Schmitt inverter, so its node either stays under the threshold or gives a full pulse of at least 49 ns (ff_hot, at the boundary), and the pulse bench finds no pulse in neither class at any corner.

Clamp flag that outlived the clamp
----------------------------------

The detector's feedback nfet held its flag after the clamp was let go, until the clamp's gate had fallen to 0.44 to 1.28 V. A PD pulse that came in that window, 0.19 to 0.86 us into the release, was let through with the clamp off. At ss_cold, code 15 a second 20 ns pulse 0.6 us after hold fell sent the tails to 33%, back to zero and up again 4.9 us later, which wake_rises counts as two (a review's scratch runs). A pfet now sets the flag whenever hold is low, and the same case rises once.

Operating points that took twice as long
----------------------------------------

With the power-down logic of the clean transitions, gmin stepping from the junction guess took about 370 iterations an operating point against 152 before, 0.45 to 0.63 s against 0.16 to 0.29 s at tt. Adding any one of the filter, the clamp's RC or the IBIAS kick clamp alone gave about 330, so the earlier count was the exception. A trim run took 27.6 s against 18.6 s, and CI would have gone over its CPU budget. A dc sweep of the code from the last point was slower still (11.5 s for 16 codes against 8.1 s for 16 operating points). The trim and pulse benches now solve one operating point at code 8, load the deck again with every node set to it, and start each later point by Newton's method from there, which finds the same points to 5e-10 (tt, ss_cold and ff_hot) and takes a trim run to 15.3 s. A point that Newton's method misses still falls back on gmin stepping.

Trim pin buffers and a detector that leaked in power-down
---------------------------------------------------------

The leakage bench found that the trim pin buffers at L 0.15 had one pfet a pin off with the whole supply across it, 36.9 nA each at ff_hot, 148 of the 218 nA in power-down (schematic). At L 0.5 the cell draws 0.04 nA. The clamp detector's lvt pfet, off in power-down, then leaked 77 nA at L 0.5, and is L 4. pd_current at ff_hot is 71 nA (wake bench, the .ci/run of commit 47874a2).
