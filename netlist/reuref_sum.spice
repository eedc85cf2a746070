* reuref_sum: a * I_P + b * I_C from low-voltage cascoded PMOS copies

.subckt reuref_sum VDD VSS PBIAS PCAS CBIAS ISUM IBIAS

* PTAT share, twelve 2 uA pbias units, as 12:15 against the CTAT share gave the flattest box at tt
* W 8.32 puts the share 4% above twelve core units and the CTAT units' W 7.72 puts theirs 3.5% under
* fifteen pass units. Both keep L 4 of the core, and together they restore the flat box (24 ppm/C, tt)
* that W 4 L 2 copies got from their own Vds error.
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
XMB00 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7.72 L=4 ad=2.239 as=2.239 pd=16.02 ps=16.02
XMB01 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7.72 L=4 ad=2.239 as=2.239 pd=16.02 ps=16.02
XMB02 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7.72 L=4 ad=2.239 as=2.239 pd=16.02 ps=16.02
XMB03 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7.72 L=4 ad=2.239 as=2.239 pd=16.02 ps=16.02
XMB04 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7.72 L=4 ad=2.239 as=2.239 pd=16.02 ps=16.02
XMB05 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7.72 L=4 ad=2.239 as=2.239 pd=16.02 ps=16.02
XMB06 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7.72 L=4 ad=2.239 as=2.239 pd=16.02 ps=16.02
XMB07 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7.72 L=4 ad=2.239 as=2.239 pd=16.02 ps=16.02
XMB08 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7.72 L=4 ad=2.239 as=2.239 pd=16.02 ps=16.02
XMB09 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7.72 L=4 ad=2.239 as=2.239 pd=16.02 ps=16.02
XMB10 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7.72 L=4 ad=2.239 as=2.239 pd=16.02 ps=16.02
XMB11 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7.72 L=4 ad=2.239 as=2.239 pd=16.02 ps=16.02
XMB12 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7.72 L=4 ad=2.239 as=2.239 pd=16.02 ps=16.02
XMB13 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7.72 L=4 ad=2.239 as=2.239 pd=16.02 ps=16.02
XMB14 copy CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7.72 L=4 ad=2.239 as=2.239 pd=16.02 ps=16.02

* one cascode for both shares, so every copy sees the same drain voltage
* W 100 keeps its Vsg low at 50 uA, which leaves the copies in saturation at the 1.52 V trough
XMSC ISUM PCAS copy VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=0.5 nf=5 ad=8.7 as=11.6 pd=42.9 ps=60.06

* 4 uA PTAT copy for the tail mirror's cascode bias
XMI0 ibc PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI1 ibc PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIcas IBIAS PCAS ibc VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
Cw_copy copy VSS 30f
Cw_isum ISUM VSS 30f

.ends reuref_sum
