* reuref model: bench copies of the gate lines that the blocks share

* PBIAS from five core units as a diode, fed the core's current from outside
.subckt model_pbias VDD PBIAS
XMD0 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD3 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD4 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends model_pbias

* CBIAS from thirteen pass units under a PCAS cascode, fed the pass current from outside
* The units' gates go to the cascode's drain, so they sit at the 0.55 V or so of source-drain
* voltage that XMPcas leaves them in reuref_ctat, where a diode on their own drains would give
* them their whole source-gate voltage. The deck puts a source between DRAIN and CBIAS, so that
* the cascode's drain sits at NR2's voltage as well. With the drain on CBIAS, about 0.2 V higher,
* the short cascode lifted the units' drains by 9 mV and read b 0.04% high at tt.
.subckt model_cbias VDD PCAS CBIAS DRAIN
XMP0 pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP5 pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP6 pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP7 pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP8 pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP9 pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP10 pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP11 pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP12 pass CBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPcas DRAIN PCAS pass VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends model_cbias
