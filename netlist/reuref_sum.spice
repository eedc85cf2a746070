* reuref_sum: a * I_P + b * I_C from low-voltage cascoded PMOS copies

.subckt reuref_sum VDD VSS PBIAS PCAS CBIAS ISUM IBIAS

* PTAT share, twelve 2 uA pbias units, as 12:15 against the CTAT share gave the flattest box at tt
* W 8.32 puts the share 4% above twelve core units and the CTAT units' W 3.86 puts theirs 3.5% under
* fifteen pass units. Each keeps the L of the line it copies, and together they give the flat box
* that W 4 L 2 copies once got from their own Vds error.
XMA00 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8.32 L=4 ad=2.413 as=2.413 pd=17.22 ps=17.22
XMA01 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8.32 L=4 ad=2.413 as=2.413 pd=17.22 ps=17.22
XMA02 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8.32 L=4 ad=2.413 as=2.413 pd=17.22 ps=17.22
XMA03 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8.32 L=4 ad=2.413 as=2.413 pd=17.22 ps=17.22
XMA04 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8.32 L=4 ad=2.413 as=2.413 pd=17.22 ps=17.22
XMA05 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8.32 L=4 ad=2.413 as=2.413 pd=17.22 ps=17.22
XMA06 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8.32 L=4 ad=2.413 as=2.413 pd=17.22 ps=17.22
XMA07 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8.32 L=4 ad=2.413 as=2.413 pd=17.22 ps=17.22
XMA08 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8.32 L=4 ad=2.413 as=2.413 pd=17.22 ps=17.22
XMA09 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8.32 L=4 ad=2.413 as=2.413 pd=17.22 ps=17.22
XMA10 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8.32 L=4 ad=2.413 as=2.413 pd=17.22 ps=17.22
XMA11 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8.32 L=4 ad=2.413 as=2.413 pd=17.22 ps=17.22

* CTAT share, fifteen cbias units, each a copy of one pass unit
XMB00 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.86 L=8 ad=1.119 as=1.119 pd=8.3 ps=8.3
XMB01 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.86 L=8 ad=1.119 as=1.119 pd=8.3 ps=8.3
XMB02 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.86 L=8 ad=1.119 as=1.119 pd=8.3 ps=8.3
XMB03 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.86 L=8 ad=1.119 as=1.119 pd=8.3 ps=8.3
XMB04 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.86 L=8 ad=1.119 as=1.119 pd=8.3 ps=8.3
XMB05 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.86 L=8 ad=1.119 as=1.119 pd=8.3 ps=8.3
XMB06 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.86 L=8 ad=1.119 as=1.119 pd=8.3 ps=8.3
XMB07 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.86 L=8 ad=1.119 as=1.119 pd=8.3 ps=8.3
XMB08 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.86 L=8 ad=1.119 as=1.119 pd=8.3 ps=8.3
XMB09 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.86 L=8 ad=1.119 as=1.119 pd=8.3 ps=8.3
XMB10 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.86 L=8 ad=1.119 as=1.119 pd=8.3 ps=8.3
XMB11 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.86 L=8 ad=1.119 as=1.119 pd=8.3 ps=8.3
XMB12 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.86 L=8 ad=1.119 as=1.119 pd=8.3 ps=8.3
XMB13 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.86 L=8 ad=1.119 as=1.119 pd=8.3 ps=8.3
XMB14 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.86 L=8 ad=1.119 as=1.119 pd=8.3 ps=8.3

* one cascode for both shares, so every copy sees the same drain voltage
* W 100 keeps its Vsg low at 50 uA, which leaves the copies in saturation at the 1.52 V trough
XMSC ISUM PCAS copy VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=0.5 nf=5 ad=8.7 as=11.6 pd=42.9 ps=60.06

* 4 uA PTAT copy for the tail mirror's cascode bias
XMI0 ibc PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI1 ibc PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIcas IBIAS PCAS ibc VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IBIAS decoupling to VSS, 3.4 pF, beside the mirror's own 0.85 pF
* Near 500 MHz the IBIAS copy's drain junction and overlaps carried 7 to 11 mV/V of VDD onto the
* tail cascodes' gates, 1.5% of a tail for 100 mV at fs, 85 C and 1.62 V.
XCib VSS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wire loads
Cw_copy copy VSS 30f
Cw_isum ISUM VSS 30f

.ends reuref_sum
