Mismatch of the untrimmed tail
==============================

Before trim, the mean of the four tails at code 8 varies from die to die by about 0.9% (one sigma, tt). The largest share comes from the reference core, its MP2 side and M1 first, then from the error amplifier's input pair and from the PMOS units that copy pbias and cbias. The tail mirror, the resistors and the pnp add little. The trim has to absorb three sigma of this spread on top of the resistor corner, so the figure sets how much reach the trim needs past 50 uA.

The sensitivities and group sigmas below are from the schematic at tt, and the mismatch run is from the whole circuit with reuref_ptat and reuref_mirror extracted. The table is made by ``make contributors`` and kept beside this page in ``doc/mismatch_contributors.csv``, whose first line names the netlists it measured. The model of the reference reads that file.

How the figures are made
------------------------

A matched group is a set of unit instances whose common offset moves the tail, for example the five MP2 units of the core or the twelve PTAT copies of the sum. For each group we need two numbers.

The sensitivity ``S`` is the change of the mean tail, in % of the tail, for a 1 mV offset of the group. A generated copy of the netlist has a 0 V source in series with the gates of each group (the emitter of the pnp), and the mean tail is taken at code 8, 27 C and 1.8 V with the tails held at 0.85 V through 50 ohm, once with every source at 0 V and once with one source at 1 mV. A positive offset raises the units' gates against the rest of the circuit. For a resistor group, every unit's value is raised by 0.1% instead, and ``S`` is in % of the tail per % of value. The steps are small enough to be linear: ``S`` of the MP2 side changes by under 1% between 0.2 mV and 3 mV.

The group's sigma comes from the kit's own mismatch models. Each group's unit is placed 300 times in a deck at the terminal voltages of the group's first unit, with the tt mismatch models on (seed 1). The spread of their currents, divided by the gm that a 1 mV gate step gives, is the unit's sigma as a gate offset, and for a resistor the spread of its value. The sigma of a group of ``n`` units is that of their mean, ``sigma_unit / sqrt(n)``.

Note that the gate-offset sigma is not the kit's sigma of Vt. For the W 8 L 4 lvt unit the kit draws Vt with 1.93 mV (10.89 mV um over the root of its area), but in the model a Vt shift moves the current only about 0.85 times as far as the same shift of the gate, so the unit counts as 1.63 mV. Using the Vt sigma would overstate every PMOS group by a sixth.

A group's contribution is ``S`` times its sigma, and the groups add in root-mean-square because their draws are independent.

Contributors
------------

Groups are listed by size of contribution. The sign is that of ``S``: it shows which way the tail moves when the group's gates rise. The 42 groups not listed (the pcas and ncasn lines, the DAC and tap resistors, the pnp and its feed, the cascodes and the rest of the amplifier) add 0.10% together in root-mean-square, none of them more than 0.05%.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - Unit
     - Sigma of the group
     - Sensitivity
     - Contribution
   * - core mirror, MP2 side (pbias diode)
     - 5
     - W 8 L 4
     - 0.728 mV
     - +0.716 %/mV
     - +0.521%
   * - core pair, M1
     - 1
     - W 72 L 0.5 nf 4
     - 0.646 mV
     - -0.648 %/mV
     - -0.419%
   * - amplifier input, INN side
     - 2
     - W 12 L 1.5
     - 1.688 mV
     - +0.158 %/mV
     - +0.266%
   * - amplifier input, INP side
     - 2
     - W 12 L 1.5
     - 1.688 mV
     - -0.158 %/mV
     - -0.266%
   * - PTAT copies of the sum
     - 12
     - W 8.32 L 4
     - 0.461 mV
     - -0.423 %/mV
     - -0.195%
   * - core mirror, MP1 side
     - 5
     - W 8 L 4
     - 0.728 mV
     - -0.250 %/mV
     - -0.182%
   * - amplifier load, output side
     - 1
     - W 20 L 8
     - 0.637 mV
     - -0.260 %/mV
     - -0.166%
   * - amplifier load, diode side
     - 1
     - W 20 L 8
     - 0.637 mV
     - +0.260 %/mV
     - +0.166%
   * - amplifier folding sink, INN side
     - 1
     - W 24 L 8
     - 0.258 mV
     - +0.637 %/mV
     - +0.164%
   * - amplifier folding sink, INP side
     - 1
     - W 24 L 8
     - 0.258 mV
     - -0.637 %/mV
     - -0.164%
   * - core pair, M2
     - 8
     - W 72 L 0.5 nf 4
     - 0.229 mV
     - +0.654 %/mV
     - +0.149%
   * - pass units
     - 13
     - W 4 L 8
     - 0.404 mV
     - +0.274 %/mV
     - +0.111%
   * - tail mirror, reference
     - 8
     - W 13 L 10
     - 0.112 mV
     - -0.940 %/mV
     - -0.105%
   * - CTAT copies of the sum
     - 15
     - W 3.86 L 8
     - 0.384 mV
     - -0.273 %/mV
     - -0.105%
   * - tail mirror, four outputs
     - 32
     - W 13 L 10
     - 0.056 mV
     - +0.944 %/mV
     - +0.053%

The root-mean-square sum of all 57 groups is 0.92%.

Sum against the mismatch run
----------------------------

The mismatch run takes the untrimmed tails at code 8 through signoff's own sample mechanism (30 fixed-seed samples, tt, kit mismatch models on every device). It gives a sigma of 0.88% of the 50.45 uA sample mean, against 0.92% for the sum of the table. A sigma from 30 samples scatters by about 13% by itself, so the two agree.

What the table means
--------------------

The first netlists had a sum of 2.24% (2.16% in a 100-sample run, 1.84% in the 30-sample one). Almost two thirds of that variance came from the error amplifier, whose input pair had 13 uS a side against 83 uS in each folding sink and 53 uS in each load, so a sink offset counted 6.4 times at the input, and the 4-of-9 taps multiplied the input offset by 9/4. The rest came mostly from the W 4 L 2 PMOS units. Three changes brought the sum to 0.96%: the sinks and loads at four times the area at the same W/L, every pbias and cbias unit at W 8 L 4 (four times the area at the same W/L, so the Vsg that every stack was set with is kept), and an input pair of W 12 L 1.5 with 31 uS a side. The copies of the sum were retuned to W 8.32 and W 7.72 because the longer units took away part of the temperature slope that the copies' own drain-voltage error had given the PTAT share. doc/design_failures.rst has the figures of each step.

Later the pass units and the CTAT copies went to W 4 L 8, and the folding sinks to W 24 L 8, to keep the amplifier in saturation at fs and 85 C, which brought the sum to 0.92%. The tail mirror's units then went from W 16 L 8 to W 13 L 10 for a lower gm/I and less noise in each tail, which lowered the sensitivity to their offset from 1.16 to 0.94 %/mV at almost the same area. What is left is spread over the core (MP2 0.52%, M1 0.42%, MP1 0.18%, M2 0.15%), the input pair (0.27% a side), the amplifier's loads and sinks (about 0.17% each) and the copies and pass units (0.10 to 0.19%). The core's pair and mirror also set its inversion level, on which the trim step depends, so they are the last place to add area.

At 0.9% one sigma, three sigma is about 2.7%, against 2.36% of reach past 50 uA that the trim leaves at ff_hot. The project row trim_reach, which asks for 5.5%, is therefore out of reach, and the after-trim error of a die three sigma out at a resistor corner is left to the model.
