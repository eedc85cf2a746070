Layout
======

reuref_mirror is drawn by layout/reuref_layout.py with klayout.db on the kit's layers. ``make gds`` writes build/gds/reuref_mirror.gds, and ``make layout-png`` makes doc/img/reuref_mirror.png from it. The cell is 214.9 um by 79.65 um (17,117 um2) and uses li, met1 and met2 only.

.. image:: img/reuref_mirror.png

Main array
----------

The forty main units sit in four rows of twelve. A unit (W 16, L 8 in the schematic) is drawn as two fingers of W 8, L 8 on either side of its drain, and neighbouring units share a source strip. Every unit is therefore the same source-drain-source group, with the same current directions as every other unit. LVS merges the fingers of a branch back into its eight units (W 128, L 8 in all).

Each row holds two units of every branch, at equal distances either side of the row's centre, and the order from the centre outward moves by one place from row to row. Every branch's centroid is thus the centre of the array, and each branch takes four of the five distances from the centre. The rows from the top, with R for the reference (sref), 0 to 3 for the outputs and D for a dummy:

::

    row 3   D  1  0  R  3  2 | 2  3  R  0  1  D
    row 2   D  0  R  3  2  1 | 1  2  3  R  0  D
    row 1   D  R  3  2  1  0 | 0  1  2  3  R  D
    row 0   D  3  2  1  0  R | R  0  1  2  3  D

A dummy unit closes each end of every row, eight in all, with gate, drain, source and body on VSS. LVS drops them as shorted devices, along with the schematic's XMD0 and XMD1.

The gates of a row are tied by a poly bar under it, contacted under every drain and joined on a met2 line (ISUM). Each drain is strapped up in met1 to its branch's met2 track above the row. The tracks run out to met1 trunks beside the array, with sref, s0, s1 and ISUM on the left and s2 and s3 on the right.

Cascode band
------------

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
---------------------

Each row, and the band, sits on a substrate tap strip (tap, psdm, licon, li and mcon) under a met1 bus 2.9 um wide, and every source strap runs down into it. A met1 trunk 2 um wide runs up the middle source strip of every row and joins the five buses. VSS is labelled on it at the centre of the array, which is where the level above must connect, so the source current spreads outward from the centre along each bus. VSS is the only ground, and no diffusion is more than 12.6 um from a tap (the kit's latch-up rule allows 15 um).

Every branch has two units in every row, so a drop along the centre trunk moves all five branches alike. What differs between branches is the drop along each row's bus, from the centre out to a unit's source straps.

VSS drop between branches
-------------------------

Extraction gives capacitance only, so this drop is computed, not simulated. We model each row's bus as a resistor ladder with a node at every source strap (17.2 um apart on a bus 2.9 um wide). Each strap is 0.32 um wide and about 5.05 um long from the bus to the middle of its contact column, and the centre trunk is 2 um wide. Each unit sinks 6.25 uA (50 uA over eight units), split between its two source straps. That is 62.5 uA a row and 250 uA in all, the four tails and the reference. The met1 sheet resistance is 125 mOhm/sq, and 145 mOhm/sq in the high-resistance corner of the kit's Magic extraction rules.

At 145 mOhm/sq the end of a row sits 67 uV above its centre, and the branches' mean source rises over their eight units are:

========= ==================
Branch    Mean rise (uV)
========= ==================
sref      58.9
s0        54.9
s1        52.2
s2        51.8
s3        65.8
========= ==================

The largest difference between branch groups is 14 uV (12 uV at 125 mOhm/sq), against a budget of 0.05 mV for the VSS rail between groups (reuref architecture, section Budgets). At the main devices' gm/Id of 11.8 /V (schematic operating point at tt) that moves a tail by about 0.017%. Each strap's licon column adds about 8.5 Ohm (23 licons of 185 Ohm, and the mcons), which raises every unit alike except those next to a dummy, whose outer strap carries half the current. With it the largest difference is 13.6 uV. The figure is no longer true if the bus width, the strap widths or the row order change, and must then be computed again.

Checks
------

``signoff run signoff/reuref_mirror.toml`` finds no error in the kit's KLayout deck or in Magic's full rules, matches 50 devices and 7 ports in LVS, and judges mirror_gain on the extracted netlist with 852 fF of wiring capacitance. The row takes each tail against the 50 uA input, with 4 uA on IBIAS and the tails held at 0.5 V and at 1.2 V through 50 ohm.

========= ==================== ====================
Corner    Tails at 0.5 V (%)   Tails at 1.2 V (%)
========= ==================== ====================
tt        -0.0188              0.0337
ss_cold   -0.0185              0.0282
ff_hot    -0.0210              0.0440
========= ==================== ====================

The four tails agree to four digits here, because the row runs without mismatch. In the whole circuit at tt (``signoff sim`` with the extracted mirror in place of its schematic), the tail error after power-up is 1.0231% against 1.0232% with the schematic. The worst pair of the 30-sample matching run is 0.686% against 0.438% with the schematic. Both are met. The extracted netlist holds each branch as sixteen fingers, so a sample takes its random numbers in another order than with the schematic, and the two runs are different dies.
