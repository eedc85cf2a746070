Layout
======

reuref_mirror and reuref_ptat are drawn by layout/reuref_layout.py with klayout.db on the kit's layers. ``make gds`` writes build/gds/reuref_mirror.gds and build/gds/reuref_ptat.gds, and ``make layout-png`` makes the pictures in doc/img from them. Both cells use li, met1 and met2 only.

reuref_mirror
-------------

The cell is 262.9 um by 73.65 um (19,363 um2).

.. image:: img/reuref_mirror.png

Main array
~~~~~~~~~~

The forty main units sit in four rows of twelve. A unit (W 13, L 10 in the schematic) is drawn as two fingers of W 6.5, L 10 on either side of its drain, and neighbouring units share a source strip. Every unit is therefore the same source-drain-source group, with the same current directions as every other unit. LVS merges the fingers of a branch back into its eight units (W 104, L 10 in all).

Each row holds two units of every branch. We place a unit at its drain, with x in unit pitches (21.2 um) from the array's vertical centre line and y in row pitches (14.6 um) from its horizontal one. Over its eight units every branch then has the same sums:

========================= =======
Sum over a branch's units Value
========================= =======
x, y and xy               0
abs(x)                    20
x squared                 66
y squared                 10
========================= =======

A gradient that is linear or quadratic in x and y, for example a bowl of oxide thickness centred on the array, therefore moves every branch by the same amount. The VSS drop along the buses grows with abs(x), so it too moves the branches nearly alike (below). The sum of squared distances from the array's centre is the same for every branch whatever the ratio of the two pitches (66 unit pitches squared plus 10 row pitches squared, 31,800 um2). No order that mirrors each branch's two units about the row's centre can give equal sums of x squared, so the two halves of a row differ. Terms of third order are not matched. The rows from the top, with R for the reference (sref), 0 to 3 for the outputs and D for a dummy:

::

    row 3   D  1  3  R  2  0 | 1  3  R  2  0  D
    row 2   D  2  0  R  2  1 | 0  3  R  1  3  D
    row 1   D  3  0  0  3  R | R  2  1  1  2  D
    row 0   D  R  1  2  1  3 | 2  0  3  0  R  D

A dummy unit closes each end of every row, eight in all, with gate, drain, source and body on VSS. LVS drops them as shorted devices, along with the schematic's XMD0 and XMD1.

The gates of a row are tied by a poly bar under it, contacted under every drain and joined on a met2 line (ISUM). Each drain is strapped up in met1 to its branch's met2 track above the row. The tracks run out to met1 trunks beside the array, with sref, s0, s1 and ISUM on the left and s2 and s3 on the right.

Cascode band
~~~~~~~~~~~~

A band above the array holds, from the left, XCg (four fingers of W 5, L 20), the cascodes XMCR and XMC0 to XMC3 (eight fingers of W 8, L 1 each), the bias diode XMNB (W 1, L 4) and XCb (two fingers of W 5, L 10). The cascode sources come down to a channel of met2 tracks fed by the trunks, the cascode gates share a met2 line with XMNB and XCb (IBIAS), and each cascode's drains go up to a met2 output track. XCg and XCb have every diffusion strip on VSS.

The ports are met1 labels in the top cell.

=========== =========================================================
Port        Label on
=========== =========================================================
VSS         centre trunk, in the middle of the array
ISUM        left trunk, where the reference cascode's drain track ends
IBIAS       drain strap of XMNB
IOUT0..3    first drain strap of each output cascode
=========== =========================================================

VSS and the substrate
~~~~~~~~~~~~~~~~~~~~~

Each row, and the band, sits on a substrate tap strip (tap, psdm, licon, li and mcon) under a met1 bus 2.9 um wide, and every source strap runs down into it. A met1 trunk 2 um wide runs up the middle source strip of every row and joins the five buses. VSS is labelled on it at the centre of the array, which is where the level above must connect, so the source current spreads outward from the centre along each bus. VSS is the only ground, and no diffusion is more than 12.6 um from a tap (the kit's latch-up rule allows 15 um).

Every branch has two units in every row, so a drop along the centre trunk moves all five branches alike. What differs between branches is the drop along each row's bus, from the centre out to a unit's source straps.

VSS drop between branches
~~~~~~~~~~~~~~~~~~~~~~~~~

Extraction gives capacitance only, so this drop is computed, not simulated. We model each row's bus as a resistor ladder with a node at every source strap (21.2 um apart on a bus 2.9 um wide). Each strap is 0.32 um wide and about 4.3 um long from the bus to the middle of its contact column, and the centre trunk is 2 um wide. Each unit sinks 6.25 uA (50 uA over eight units), split between its two source straps. That is 62.5 uA a row and 250 uA in all, the four tails and the reference. The met1 sheet resistance is 125 mOhm/sq, and 145 mOhm/sq in the high-resistance corner of the kit's Magic extraction rules.

At 145 mOhm/sq the end of a row sits 83 uV above its centre, and the branches' mean source rises over their eight units are:

========= ==================
Branch    Mean rise (uV)
========= ==================
sref      64.8
s0        65.2
s1        65.2
s2        65.4
s3        65.4
========= ==================

The largest difference between branch groups is 0.6 uV (0.55 uV at 125 mOhm/sq), against a budget of 0.05 mV for the VSS rail between groups (reuref architecture, section Budgets). Each strap's licon column adds about 10.3 Ohm (19 licons of 185 Ohm, and the mcons), which raises every unit alike except those next to a dummy, whose outer strap carries half the current. The reference, s2 and s3 have two units next to a dummy and s0 and s1 one, because eight such places can't be shared equally among five branches. With the columns the largest difference is 2.4 uV, which at the main devices' gm/Id of 9.6 /V (schematic operating point at tt, tails at 0.5 V) moves a tail by about 0.002%. The figure is no longer true if the bus width, the strap widths or the row order change, and must then be computed again.

Checks
~~~~~~

``signoff run signoff/reuref_mirror.toml`` finds no error in the kit's KLayout deck or in Magic's full rules, matches 50 devices and 7 ports in LVS, and judges mirror_gain on the extracted netlist with 907 fF of wiring capacitance. The row takes each tail against the 50 uA input, with 4 uA on IBIAS (each source with 20 MOhm beside it) and the tails held at 0.5 V and at 1.2 V through 50 ohm. The table is from that run.

========= ==================== ====================
Corner    Tails at 0.5 V (%)   Tails at 1.2 V (%)
========= ==================== ====================
tt        -0.0373              0.0515
ss_cold   -0.0316              0.0386
ff_hot    -0.0493              0.0756
========= ==================== ====================

The four tails agree to four digits here, because the row runs without mismatch. The same run applies the planted fault tests/faults/mirror_unit_off_by_one.patch, an off-by-one in the left half of each row, and LVS catches it (ISUM shorted to VSS through the dummy that it leaves on the gate bar). In the whole circuit at tt, with the extracted mirror and the other blocks as schematics, the worst pair of the 30-sample matching run is 0.428% (``signoff sim signoff/reuref.toml match --corner tt --samples 30``). The extracted netlist holds each branch as sixteen fingers, so a sample takes its random numbers in another order than with the schematic, and the two are different dies.

reuref_ptat
-----------

The cell is 78.95 um by 116.5 um (9,198 um2).

.. image:: img/reuref_ptat.png

Floorplan
~~~~~~~~~

As in reuref_mirror, the cell is built from bands, each over its own tap strip and met1 bus. The lower three bands hold the 1:8 pair on the left, on substrate taps, and the pcas and pbias decoupling on the right, in an n-well. Above them one band across the cell holds the NMOS cascode XM2cas, the pcas sink (XMNpcc over XMNpc), the ncasn diode XMNnc and XCnc, all on a single ncasn gate bar. The top two bands lie in a second n-well and hold XMP1cas, the pcas diode XMPpc and the ncasn feed XMPnc on the left and the PMOS mirror on the right. Both n-wells are covered with lvtn, so Magic extracts every PMOS as pfet_01v8_lvt.

Each net leaves its band on a met2 track and runs up or down on a met1 trunk in one of three columns: NR1, n2 and NGATE left of the pair, VSS, PCAS, PBIAS, ncasn and p1 in the middle, and VDD on the right edge. No bus reaches into a column, so a trunk crosses the bands without changing layer. The pbias and pcas trunks and their tracks to the capacitors lie over the n-wells, which puts their wiring capacitance on VDD. In the extracted netlist pbias has 55 fF to VDD and 4.4 fF to VSS.

The 1:8 pair
~~~~~~~~~~~~

Every unit (W 72, L 0.5, nf 4) is an island of four fingers of W 18, source strips at both ends, and all nine islands face the same way. They sit 1 um apart in three rows of three, XM1 in the middle. A one-finger dummy island closes each end of every row, six in all, with gate, source and drain on VSS, so that the outer units see diffusion and poly at the same distance as the middle one. The rows from the top, with 1 for XM1, 2 for a unit of XM2 and D for a dummy:

::

    row 2   D  2  2  2  D
    row 1   D  2  1  2  D
    row 0   D  2  2  2  D

The gates of a row are tied by a poly bar under it, contacted under every drain and joined on a met2 line (NGATE). Two met2 tracks over each row pick up the sources (NR1, 6 um above the diffusion's lower edge) and the drains (n2, at 12 um) of the XM2 units. XM1's drains are strapped down to its own gate contacts, and its sources down into the row's bus. Drawn this way a unit is the same four W 18 fingers that nf = 4 describes, so the extracted devices use the same model as the schematic.

PMOS mirror
~~~~~~~~~~~

The ten mirror units (W 8, L 4) are one finger each. We don't split them into narrower fingers, because W 4, L 4 falls in another of the kit's model bins and carries 0.6 to 5% more current per width than the W 8 unit at a source-gate voltage of 0.9 to 0.7 V (tt), and every pbias copy in the other blocks is a W 8 unit. With one finger a unit, two units that share a drain strip must be on the same side, and five units a side can't be paired off, so every unit is an island of its own. The two rows cross:

::

    row 1   D  2  1  2  1  2  D
    row 0   D  1  2  1  2  1  D

Here 1 is a unit of XMP1 (drain p1) and 2 a unit of XMP2 (the diode, drain on pbias). Both sides have their centroid on the middle of the rows. Across the rows the centroids can't meet with five units a side, and XMP1's sits 2.9 um (a fifth of the 14.5 um row pitch) below XMP2's. A dummy island closes each end of each row, with gate, source and drain on VDD.

The gates of a row share a poly bar, contacted under each XMP2 drain, whose strap also goes up to the pbias track. XMP1's drains go up to the p1 track, which runs on to the sources of XMP1cas in the left half.

Other devices
~~~~~~~~~~~~~

XM2cas is four fingers of W 10, XMNpcc and XMP1cas two fingers of W 10, and the others one finger each. The decoupling is folded into fingers of L 20: XCpc is four fingers of W 20 in the two lower bands, XCpb two fingers of W 20 in the third, and XCnc two fingers of W 10 in the cascode band. LVS merges every group of fingers back into its schematic device.

The ports are met1 labels in the top cell.

=========== =========================================================
Port        Label on
=========== =========================================================
VDD         right trunk, where the lower mirror row's bus joins it
VSS         middle pair row's bus, under XM1's middle source strap
PBIAS       middle-column trunk
PCAS        middle-column trunk
NGATE       left trunk
NR1         left trunk, level with the middle pair row's NR1 track
=========== =========================================================

VDD, VSS and the substrate
~~~~~~~~~~~~~~~~~~~~~~~~~~

The NMOS bands sit on substrate taps (psdm) under VSS buses, and the PMOS bands on n-well taps (nsdm) under VDD buses, each bus 2.9 um of met1. The pair's buses and the cascode band's bus run into the VSS trunk (1 um wide) in the middle column, and the capacitors' and the mirror's buses into the VDD trunk (1 um) on the right edge. A narrow n-well tap closes the top of the lower n-well. VSS is the only ground, and no diffusion is more than 12.3 um from a tap.

VSS is labelled under XM1, which is where the level above must connect, so the only drop between XM1's sources and the port is along its own three straps. VDD is labelled on the right trunk at the level of the lower mirror row's bus.

Supply drop between matched units
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These drops are computed, not simulated, because extraction gives capacitance only. We use 125 mOhm/sq for met1 and met2 (145 mOhm/sq in the high-resistance corner of the kit's Magic extraction rules), 185 Ohm for a licon on n-diffusion and 9.3 Ohm for an mcon, and I_P = 9.87 uA (tt).

In the mirror, every unit draws I_P / 5 through one source strap of the same length and the same contacts, so only the buses and the trunk make a difference. Each row's bus is fed from its right end, and the lower bus also carries the 7 uA of XMPpc and XMPnc in from the left half. The upper row's 10 uA comes up 14.5 um of the trunk. XMP1's units then sit on average 20.8 uV and XMP2's 22.9 uV below the VDD label, a difference of 2.1 uV (2.4 uV at 145 mOhm/sq). Each row is symmetric about its middle unit, so a gradient along the buses cancels, and the difference comes from the rows' different shares of the two sides. At a unit's gm/Id of 8.8 /V (W 8, L 4 at 2 uA, tt) that is 0.002% between the sides, which moves I_P by less than 0.001%.

In the pair, what counts is the rise of XM1's sources above the VSS label against that of the XM2 sources above the NR1 label, because the difference adds to the 66.4 mV that R1 holds (tt, code 8). XM1 carries all of I_P in three straps, and its sources sit on average 24.6 uV above the label (10.5 uV in met1 and 14.1 uV in the contact columns). The XM2 units carry I_P / 8 each, mostly through the NR1 tracks and trunk, and sit on average 31.6 uV above theirs. The difference of 7 uV (10 uV at 145 mOhm/sq) lowers I_P by 0.011% (0.015%), alike in every tail and well inside the trim's reach. The figures are no longer true if the buses, the trunks, the row orders or the labels move, and must then be computed again.

Checks
~~~~~~

``signoff run signoff/reuref_ptat.toml`` finds no error in the kit's KLayout deck or in Magic's full rules, matches the 14 devices left after merging and the 6 ports in LVS, and judges core_line on the extracted netlist with 1,038 fF of wiring capacitance. The row takes the change of I_P from 1.62 V to 1.98 V as a share of I_P at 1.8 V, shown below from ``signoff sim signoff/reuref_ptat.toml ptat`` at each corner, on the extracted netlist and with ``--schematic``. Its bench (benches/ptat.sp) places the start-up circuit, the R1 DAC at code 8 and four pbias copies under a pcas cascode around the cell, as in the whole circuit, and includes the start-up and the DAC from their schematics because they are not drawn.

========= ============== ==============
Corner    Extracted (%)  Schematic (%)
========= ============== ==============
tt        0.2358         0.2351
ss_cold   0.2970         0.2947
ff_hot    0.1986         0.1986
========= ============== ==============

In the whole circuit, we ran the benches with both drawn cells extracted in place of their schematics (``signoff sim`` on a copy of signoff/reuref.toml with their layout keys) and with the schematics. The trim bench ran at tt without the mismatch rows. These runs used the amplifier, pass stage and sum as they were before the crossed corners changed their bias (doc/crossed_corners.rst), so they show how far extraction moves each figure, and the README gives the sign-off figures of the design as it is. Every row is met in both. No percentage moves by more than 0.01 points, the drift by more than 0.3 ppm/C or the phase margin by more than 0.02 deg.

================================= ========= ============ ============
Figure                            Corner    Extracted    Schematic
================================= ========= ============ ============
tail error after power-up (%)     tt        1.0092       1.0189
accuracy, worst branch (%)        tt        1.1237       1.1329
drift (ppm/C)                     tt        23.67        23.90
trim_span, least (%)              tt        16.112       16.111
trim_step, greatest (%)           tt        2.1568       2.1567
supply_ripple (%)                 tt        0.3141       0.3200
supply_ripple (%)                 ss_cold   0.3325       0.3369
supply_ripple (%)                 ff_hot    0.3091       0.3178
phase_margin, least (deg)         tt        65.21        65.20
phase_margin, least (deg)         ss_cold   68.60        68.58
phase_margin, least (deg)         ff_hot    60.21        60.21
startup error (%)                 all three 0            0
startup_release (%)               ff_hot    3.52e-5      3.51e-5
================================= ========= ============ ============
