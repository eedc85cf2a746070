* reuref_sum: a * I_P + b * I_C from low-voltage cascoded PMOS copies

.subckt reuref_sum VDD VSS PBIAS PCAS CBIAS ISUM IBIAS

* PTAT share, twelve 2 uA pbias units, as 12:15 against the CTAT share gave the flattest box at tt
XMA00 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA01 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA02 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA03 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA04 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA05 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA06 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA07 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA08 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA09 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA10 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA11 copy PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CTAT share, fifteen cbias units, each a copy of one pass unit
XMB00 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB01 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB02 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB03 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB04 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB05 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB06 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB07 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB08 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB09 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB10 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB11 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB12 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB13 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB14 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* one cascode for both shares, so every copy sees the same drain voltage
* W 100 keeps its Vsg low at 50 uA, which leaves the copies in saturation at the 1.52 V trough
XMSC ISUM PCAS copy VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=0.5 nf=5 ad=8.7 as=11.6 pd=42.9 ps=60.06

* 4 uA PTAT copy for the tail mirror's cascode bias
XMI0 ibc PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI1 ibc PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIcas IBIAS PCAS ibc VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
Cw_copy copy VSS 30f
Cw_isum ISUM VSS 30f

.ends reuref_sum
