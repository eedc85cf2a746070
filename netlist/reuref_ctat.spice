* reuref_ctat: V_EB of a pnp forced across the R2 DAC, gives I_C

.subckt reuref_ctat VDD VSS PBIAS PCAS CBIAS NR2 TAPR TAPE

* pnp feed, five 2 uA PTAT units, so the pnp never runs at zero current once the core runs
XMFa feed PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFb feed PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFc feed PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFd feed PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFe feed PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFcas EMIT PCAS feed VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* diode-connected pnp, collector and base at VSS
XQ1 VSS VSS EMIT sky130_fd_pr__pnp_05v5_W3p40L3p40

* pass PMOS, thirteen 2 uA units, the CTAT current and the R2 tap divider
* W 4 L 8 has the core unit's area at four times its current density. The higher Vsg is the
* second stage's source-drain voltage, which kept XMO in triode at fs and 85 C with W 8 L 4 units.
XMPa pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPb pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPc pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPd pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPe pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPf pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPg pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPh pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPi pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPj pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPk pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPl pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPm pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pass cascode from the copies' line, so the pass sees the copies' drain voltage
XMPcas NR2 PCAS pass VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* matched taps, 4 of 9 units, bring both amplifier inputs near 0.33 V
XRTE0 EMIT te1 VSS sky130_fd_pr__res_high_po w=1 l=154.5
XRTE1 te1 te2 VSS sky130_fd_pr__res_high_po w=1 l=154.5
XRTE2 te2 te3 VSS sky130_fd_pr__res_high_po w=1 l=154.5
XRTE3 te3 te4 VSS sky130_fd_pr__res_high_po w=1 l=154.5
XRTE4 te4 TAPE VSS sky130_fd_pr__res_high_po w=1 l=154.5
XRTE5 TAPE be1 VSS sky130_fd_pr__res_high_po w=1 l=154.5
XRTE6 be1 be2 VSS sky130_fd_pr__res_high_po w=1 l=154.5
XRTE7 be2 be3 VSS sky130_fd_pr__res_high_po w=1 l=154.5
XRTE8 be3 VSS VSS sky130_fd_pr__res_high_po w=1 l=154.5
XRTR0 NR2 tr1 VSS sky130_fd_pr__res_high_po w=1 l=154.5
XRTR1 tr1 tr2 VSS sky130_fd_pr__res_high_po w=1 l=154.5
XRTR2 tr2 tr3 VSS sky130_fd_pr__res_high_po w=1 l=154.5
XRTR3 tr3 tr4 VSS sky130_fd_pr__res_high_po w=1 l=154.5
XRTR4 tr4 TAPR VSS sky130_fd_pr__res_high_po w=1 l=154.5
XRTR5 TAPR br1 VSS sky130_fd_pr__res_high_po w=1 l=154.5
XRTR6 br1 br2 VSS sky130_fd_pr__res_high_po w=1 l=154.5
XRTR7 br2 br3 VSS sky130_fd_pr__res_high_po w=1 l=154.5
XRTR8 br3 VSS VSS sky130_fd_pr__res_high_po w=1 l=154.5

* cbias decoupling to VDD, about 3 pF, keeps the pass gate on VDD above the loop's crossover
XCcb VDD CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wire loads
Cw_emit EMIT VSS 10f
Cw_cbias CBIAS VSS 30f
Cw_tapr TAPR VSS 5f
Cw_tape TAPE VSS 5f

.ends reuref_ctat
