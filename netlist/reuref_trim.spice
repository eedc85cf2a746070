* reuref_trim: R1 and R2 conductance DACs, 4 bits from pins

.subckt reuref_trim VDD VSS NR1 NR2 TRIM0 TRIM1 TRIM2 TRIM3

* pin buffers, two inverters each
* They run at L 0.5, as the power-down logic does. At L 0.15 the PMOS that was off leaked 37 nA
* a pin at ff_hot, 148 of the 218 nA drawn in power-down, and at L 0.5 the cell draws 0.04 nA.
XIa0 trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIb0 trim0_b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIc0 bit0 trim0_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XId0 bit0 trim0_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIa1 trim1_b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIb1 trim1_b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIc1 bit1 trim1_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XId1 bit1 trim1_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIa2 trim2_b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIb2 trim2_b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIc2 bit2 trim2_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XId2 bit2 trim2_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIa3 trim3_b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIb3 trim3_b TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIc3 bit3 trim3_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XId3 bit3 trim3_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* R1 DAC, unit U1 = w 1 l 112 (about 36.7 k), bit k leg = 2^(3-k) units in series
* base leg, five parallel units a little longer than U1, sets the step to about 2.15%
XR1b0 r1top r1b VSS sky130_fd_pr__res_high_po w=1 l=118.9
XR1b1 r1top r1b VSS sky130_fd_pr__res_high_po w=1 l=118.9
XR1b2 r1top r1b VSS sky130_fd_pr__res_high_po w=1 l=118.9
XR1b3 r1top r1b VSS sky130_fd_pr__res_high_po w=1 l=118.9
XR1b4 r1top r1b VSS sky130_fd_pr__res_high_po w=1 l=118.9
* bit 3 leg, two strings of two units in parallel, one unit's conductance at four times its area
* A single unit's mismatch, eight times over in the step from code 7 to 8, took that step past
* 2.2% in one die of the mismatch run.
XR1s3a r1top r1s3m1 VSS sky130_fd_pr__res_high_po w=1 l=112
XR1s3b r1s3m1 r1s3 VSS sky130_fd_pr__res_high_po w=1 l=112
XR1s3c r1top r1s3m2 VSS sky130_fd_pr__res_high_po w=1 l=112
XR1s3d r1s3m2 r1s3 VSS sky130_fd_pr__res_high_po w=1 l=112
XR1s2a r1top r1s2m VSS sky130_fd_pr__res_high_po w=1 l=112
XR1s2b r1s2m r1s2 VSS sky130_fd_pr__res_high_po w=1 l=112
XR1s1a r1top r1s1m1 VSS sky130_fd_pr__res_high_po w=1 l=112
XR1s1b r1s1m1 r1s1m2 VSS sky130_fd_pr__res_high_po w=1 l=112
XR1s1c r1s1m2 r1s1m3 VSS sky130_fd_pr__res_high_po w=1 l=112
XR1s1d r1s1m3 r1s1 VSS sky130_fd_pr__res_high_po w=1 l=112
XR1s0a r1top r1s0m1 VSS sky130_fd_pr__res_high_po w=1 l=112
XR1s0b r1s0m1 r1s0m2 VSS sky130_fd_pr__res_high_po w=1 l=112
XR1s0c r1s0m2 r1s0m3 VSS sky130_fd_pr__res_high_po w=1 l=112
XR1s0d r1s0m3 r1s0m4 VSS sky130_fd_pr__res_high_po w=1 l=112
XR1s0e r1s0m4 r1s0m5 VSS sky130_fd_pr__res_high_po w=1 l=112
XR1s0f r1s0m5 r1s0m6 VSS sky130_fd_pr__res_high_po w=1 l=112
XR1s0g r1s0m6 r1s0m7 VSS sky130_fd_pr__res_high_po w=1 l=112
XR1s0h r1s0m7 r1s0 VSS sky130_fd_pr__res_high_po w=1 l=112

* series resistors, about 3% of each DAC
* They make the conductance grow a little slower than the code, which cancels the core's own
* convexity. Without them the step grew from 2.14% at code 0 to 2.18% at code 15.
XRS1 NR1 r1top VSS sky130_fd_pr__res_high_po w=4 l=2
XRS2 NR2 r2top VSS sky130_fd_pr__res_high_po w=1 l=2

* R1 switches, width in proportion to leg conductance so every leg sees the same 0.4% of switch
XS1b r1b VDD VSS VSS sky130_fd_pr__nfet_01v8 W=19.5 L=0.15 ad=5.655 as=5.655 pd=39.58 ps=39.58
XS1s3 r1s3 bit3 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1s2 r1s2 bit2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1s1 r1s1 bit1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1s0 r1s0 bit0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* R2 DAC, unit U2 = w 0.69 l 409.2 (about 193 k), same structure
XR2b0 r2top r2b VSS sky130_fd_pr__res_high_po w=0.69 l=416.5
XR2b1 r2top r2b VSS sky130_fd_pr__res_high_po w=0.69 l=416.5
XR2b2 r2top r2b VSS sky130_fd_pr__res_high_po w=0.69 l=416.5
XR2b3 r2top r2b VSS sky130_fd_pr__res_high_po w=0.69 l=416.5
XR2b4 r2top r2b VSS sky130_fd_pr__res_high_po w=0.69 l=416.5
* bit 3 leg, two strings of two units in parallel, as for R1
XR2s3a r2top r2s3m1 VSS sky130_fd_pr__res_high_po w=0.69 l=409.2
XR2s3b r2s3m1 r2s3 VSS sky130_fd_pr__res_high_po w=0.69 l=409.2
XR2s3c r2top r2s3m2 VSS sky130_fd_pr__res_high_po w=0.69 l=409.2
XR2s3d r2s3m2 r2s3 VSS sky130_fd_pr__res_high_po w=0.69 l=409.2
XR2s2a r2top r2s2m VSS sky130_fd_pr__res_high_po w=0.69 l=409.2
XR2s2b r2s2m r2s2 VSS sky130_fd_pr__res_high_po w=0.69 l=409.2
XR2s1a r2top r2s1m1 VSS sky130_fd_pr__res_high_po w=0.69 l=409.2
XR2s1b r2s1m1 r2s1m2 VSS sky130_fd_pr__res_high_po w=0.69 l=409.2
XR2s1c r2s1m2 r2s1m3 VSS sky130_fd_pr__res_high_po w=0.69 l=409.2
XR2s1d r2s1m3 r2s1 VSS sky130_fd_pr__res_high_po w=0.69 l=409.2
XR2s0a r2top r2s0m1 VSS sky130_fd_pr__res_high_po w=0.69 l=409.2
XR2s0b r2s0m1 r2s0m2 VSS sky130_fd_pr__res_high_po w=0.69 l=409.2
XR2s0c r2s0m2 r2s0m3 VSS sky130_fd_pr__res_high_po w=0.69 l=409.2
XR2s0d r2s0m3 r2s0m4 VSS sky130_fd_pr__res_high_po w=0.69 l=409.2
XR2s0e r2s0m4 r2s0m5 VSS sky130_fd_pr__res_high_po w=0.69 l=409.2
XR2s0f r2s0m5 r2s0m6 VSS sky130_fd_pr__res_high_po w=0.69 l=409.2
XR2s0g r2s0m6 r2s0m7 VSS sky130_fd_pr__res_high_po w=0.69 l=409.2
XR2s0h r2s0m7 r2s0 VSS sky130_fd_pr__res_high_po w=0.69 l=409.2

* R2 switches, scaled as for R1
XS2b r2b VDD VSS VSS sky130_fd_pr__nfet_01v8 W=3.9 L=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XS2s3 r2s3 bit3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XS2s2 r2s2 bit2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2s1 r2s1 bit1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2s0 r2s0 bit0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
Cw_nr1 NR1 VSS 40f
Cw_nr2 NR2 VSS 60f

.ends reuref_trim
