* reuref_ptat: weak-inversion beta multiplier, I_P about 10 uA

.subckt reuref_ptat VDD VSS PBIAS PCAS NGATE NR1

* 1:8 pair, one unit each, nf=4 fingers of 18 um
* W/L 144 puts the unit at an inversion coefficient near 0.1 at 10 uA
XM1 NGATE NGATE VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=0.5 nf=4 ad=10.44 as=15.66 pd=38.32 ps=57.48
XM2a n2 NGATE NR1 VSS sky130_fd_pr__nfet_01v8 W=72 L=0.5 nf=4 ad=10.44 as=15.66 pd=38.32 ps=57.48
XM2b n2 NGATE NR1 VSS sky130_fd_pr__nfet_01v8 W=72 L=0.5 nf=4 ad=10.44 as=15.66 pd=38.32 ps=57.48
XM2c n2 NGATE NR1 VSS sky130_fd_pr__nfet_01v8 W=72 L=0.5 nf=4 ad=10.44 as=15.66 pd=38.32 ps=57.48
XM2d n2 NGATE NR1 VSS sky130_fd_pr__nfet_01v8 W=72 L=0.5 nf=4 ad=10.44 as=15.66 pd=38.32 ps=57.48
XM2e n2 NGATE NR1 VSS sky130_fd_pr__nfet_01v8 W=72 L=0.5 nf=4 ad=10.44 as=15.66 pd=38.32 ps=57.48
XM2f n2 NGATE NR1 VSS sky130_fd_pr__nfet_01v8 W=72 L=0.5 nf=4 ad=10.44 as=15.66 pd=38.32 ps=57.48
XM2g n2 NGATE NR1 VSS sky130_fd_pr__nfet_01v8 W=72 L=0.5 nf=4 ad=10.44 as=15.66 pd=38.32 ps=57.48
XM2h n2 NGATE NR1 VSS sky130_fd_pr__nfet_01v8 W=72 L=0.5 nf=4 ad=10.44 as=15.66 pd=38.32 ps=57.48

* M2 cascode holds the pair's drains near their gates, so VDD does not reach I_P
XM2cas PBIAS ncasn n2 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS mirror, five 2 uA units a side, same unit as every pbias copy
* W 8 L 4 has four times the gate area of W 4 L 2 at the same W/L, so it halves the unit's
* mismatch and keeps the Vsg that the headroom of every stack was set with
XMP1a p1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1b p1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1c p1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1d p1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1e p1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2a PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2b PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2c PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2d PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2e PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MP1 cascode gives MP1 the same drain voltage as the copies
XMP1cas NGATE PCAS p1 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pcas line, a 5 uA sink into a narrow diode
* The sink copies the ncasn diode, a pbias copy, and not NGATE. With NGATE low at power-up
* pcas would float high and shut MP1's cascode, which kept the core off at ss_cold.
* A change in the sink's current moves pcas by a share of the diode's 0.6 V overdrive, and near
* the loop's crossover the amplifier's Miller capacitor hands that on to cbias. XMNpc sits just
* under saturation below the wide XMNpcc (self-cascode), which raises the sink's output
* resistance from 3.5 to 12 MOhm at ss_cold.
XMNpc pcs ncasn VSS VSS sky130_fd_pr__nfet_01v8 W=2.8 L=4 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMNpcc PCAS ncasn pcs VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPpc PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2.4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ncasn line, one 2 uA copy into a long diode
* The copy stays an uncascoded unit. A cascode from pcas left both lines at zero current after
* power-up, and a longer copy tracked I_P less exactly, moved M2's drain through XM2cas and raised
* the trim step by 0.01 points. The 9 mV/V that ncasn keeps at low frequency is corrected by
* the CTAT loop, and XCpc filters it out of pcas above 200 kHz.
XMPnc ncasn PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNnc ncasn ncasn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate line decoupling to VDD, 3.4 to 4.7 pF on pbias and 12 pF on pcas
* About 50 fF on pbias goes to VSS (wire, XM2cas's drain and overlap, the amplifier's
* uncascoded copies), and above the diode's pole pbias leaves VDD by that divider.
XCpb VDD PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCpc VDD PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=20 ad=23.2 as=23.2 pd=160.6 ps=160.6

* ncasn decoupling to VSS, 2.9 pF, against XM2cas's overlap to pbias
XCnc VSS ncasn VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends reuref_ptat
