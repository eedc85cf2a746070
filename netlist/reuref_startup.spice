* reuref_startup: kicks the PTAT core out of its zero-current state

.subckt reuref_startup VDD VSS NGATE PBIAS

* weak pull-up, well under 1 uA
XMpull kick VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense, sinks several uA once NGATE reaches the core's gate voltage
XMsense kick NGATE VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* injection, pulls pbias down while kick is high
* Released, it leaks at most 3.4e-5% of I_P (ff_hot), far under the 0.1% allowed.
XMinject PBIAS kick VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

Cw_kick kick VSS 5f

.ends reuref_startup
