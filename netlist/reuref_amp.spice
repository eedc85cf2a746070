* reuref_amp: two-stage Miller error amplifier, output referenced to VDD

.subckt reuref_amp VDD VSS PBIAS PCAS INP INN OUT

* tail, two pbias units (4 uA), no cascode because the inputs sit near 0.33 V under a 1.52 V trough
XMTa tail PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTb tail PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, two interleaved units a side, bulk on the tail for headroom
* W 12 L 1.5 runs near weak inversion, about 31 uS a side (tt), 2.4 times the gm of W 2 L 4. Referred
* to the input, the sinks and loads then count 2.4 times less, and Cc grows with the gm to hold the crossover.
XMIA1 folda INP tail tail sky130_fd_pr__pfet_01v8_lvt W=12 L=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMIB1 foldb INN tail tail sky130_fd_pr__pfet_01v8_lvt W=12 L=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMIA2 folda INP tail tail sky130_fd_pr__pfet_01v8_lvt W=12 L=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMIB2 foldb INN tail tail sky130_fd_pr__pfet_01v8_lvt W=12 L=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* folding sinks, 12 uA each, so 10 uA runs in each cascode branch
* W 24 L 8 keeps their Vdsat near 0.2 V at 85 C, so folda can sit low enough for the input pair
* The cascode's gm damps the current-buffer loop. At 2 uA it rang near 6 MHz
* and the loop gain crossed unity three times.
XMSA folda nbias VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMSB foldb nbias VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 ad=6.96 as=6.96 pd=48.58 ps=48.58

* folding cascodes
XMCA first ncas folda VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCB loadg ncas foldb VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* load mirror at 10 uA, output on the INP side, W 20 L 8 for matching at the W/L of W 10 L 4
XMLA loada loadg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLB loadb loadg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* load cascodes on the copies' line, loada is the low-impedance node that Cc feeds
XMLCA first PCAS loada VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLCB loadg PCAS loadb VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* second stage, 4 uA, PMOS common source and an NMOS sink at the sinks' L
* XMO's source-drain voltage is the pass units' Vsg, and its gate sets the load cascode's drain.
* W 3 L 4 keeps both XMO and XMLCA 60 mV or more into saturation at fs and 85 C.
XMO OUT first VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMOS OUT nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* current-buffer Miller capacitor, about 9.5 pF, no right-half-plane zero
* Cc goes into the PMOS cascode's source rather than the folding node, because a capacitor to a
* VSS-referenced node would hold cbias to VSS between the loop's crossover and the decoupling pole
* and put supply ripple across the pass PMOS
XCC OUT loada sky130_fd_pr__cap_mim_m3_1 w=69 l=69

* nbias, a 4 uA copy into a diode at the sinks' L
XMNBp nbias PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNBq nbias PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNB nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* nbias decoupling to VSS, 2.9 pF
* Without it, overlaps to VDD-side nodes move nbias by 20 to 30 mV/V between 2 and 10 MHz. The
* load mirror no longer cancels that common-mode step of the folding sinks up there, so first and
* cbias follow it.
XCnb VSS nbias VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ncas, a 2 uA copy into a long diode
* L 10 puts folda at 0.22 V at ss_cold and 0.37 V at fs and 85 C, which keeps the sinks 80 mV and
* the input pair 60 mV into saturation. At L 16 folda reached 0.51 V hot and the pair fell into triode.
XMNCp ncas PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNC ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
Cw_first first VSS 5f
Cw_folda folda VSS 5f
Cw_out OUT VSS 10f

.ends reuref_amp
