* reuref_mirror: NMOS low-voltage cascode mirror, reference and four tails

.subckt reuref_mirror VSS ISUM IBIAS IOUT0 IOUT1 IOUT2 IOUT3

* main devices, eight W 13 L 10 units a branch (1040 um2) for 0.25% matching
* L 10 rather than 8 at about the same area lowers gm/Id from 10.6 to 8.6 /V at ff_hot, and with it the tail's
* own channel noise. Vdsat is 0.16, 0.18 and 0.21 V at ss_cold, tt and ff_hot, under the 0.21, 0.24 and
* 0.28 V that the cascode bias leaves with the tails at 0.5 V.
XMR0 sref ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMR1 sref ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMR2 sref ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMR3 sref ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMR4 sref ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMR5 sref ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMR6 sref ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMR7 sref ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM00 s0 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM01 s0 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM02 s0 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM03 s0 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM04 s0 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM05 s0 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM06 s0 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM07 s0 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM10 s1 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM11 s1 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM12 s1 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM13 s1 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM14 s1 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM15 s1 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM16 s1 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM17 s1 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM20 s2 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM21 s2 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM22 s2 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM23 s2 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM24 s2 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM25 s2 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM26 s2 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM27 s2 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM30 s3 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM31 s3 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM32 s3 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM33 s3 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM34 s3 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM35 s3 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM36 s3 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM37 s3 ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
* dummies at the row ends
XMD0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=10 ad=3.77 as=3.77 pd=26.58 ps=26.58

* cascodes in the low-voltage connection, the reference cascode's drain is the gate line
* W 64 L 1 for output resistance, a tail moves under 0.1% between 0.5 and 1.2 V
XMCR ISUM IBIAS sref VSS sky130_fd_pr__nfet_01v8 W=64 L=1 nf=4 ad=9.28 as=13.92 pd=37.16 ps=55.74
XMC0 IOUT0 IBIAS s0 VSS sky130_fd_pr__nfet_01v8 W=64 L=1 nf=4 ad=9.28 as=13.92 pd=37.16 ps=55.74
XMC1 IOUT1 IBIAS s1 VSS sky130_fd_pr__nfet_01v8 W=64 L=1 nf=4 ad=9.28 as=13.92 pd=37.16 ps=55.74
XMC2 IOUT2 IBIAS s2 VSS sky130_fd_pr__nfet_01v8 W=64 L=1 nf=4 ad=9.28 as=13.92 pd=37.16 ps=55.74
XMC3 IOUT3 IBIAS s3 VSS sky130_fd_pr__nfet_01v8 W=64 L=1 nf=4 ad=9.28 as=13.92 pd=37.16 ps=55.74

* cascode bias, 4 uA into a narrow diode, puts about 0.24 V across the main devices at tt
XMNB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate line decoupling to VSS, and the cascode line too because its Cgd reaches every tail
XCb VSS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCg VSS ISUM VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends reuref_mirror
