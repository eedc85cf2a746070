* reuref_startup: kicks the PTAT core out of its zero-current state, and the power-down mode

.subckt reuref_startup VDD VSS PD NGATE PBIAS PCAS CBIAS ISUM IBIAS

* PD input, Schmitt inverter, run is high in operation
* The logic devices run at L 0.5. At L 0.15 the two Schmitt inverters leaked
* 13 and 27 nA in power-down at ff_hot.
XSpa spa PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSpb run PD spa VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSpf spa run VSS VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSna sna PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSnb run PD sna VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSnf sna run VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pdi, high in power-down
XIpn pdi run VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIpp pdi run VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* gate line clamps to VDD, released at once
* W 0.42 L 4 takes PBIAS to VDD within 5 us at ss_cold. They are slow on purpose, so that a PD
* pulse too short to preset the release timer cannot take the core down (at W 1 L 0.5 a 15 ns
* pulse did, and the tails rose twice).
XCLpb PBIAS run VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCLpc PCAS run VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCLcb CBIAS run VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* core gate to VSS, so the start-up finds NGATE low on release
* minimum width at L 4, slow like the line clamps, and NGATE is at VSS 0.5 us after PD rises (ss_cold)
XCLng NGATE pdi VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* kick pull-up, cut in power-down
* XMcut is minimum size and still far stronger than the L 20 device it feeds
XMcut pullsrc pdi VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* weak, 1.3 uA at ff_hot against the several uA of XMsense
XMpull kick VSS pullsrc VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* kick held at VSS in power-down, where an armed kick would fight the PBIAS clamp
XMkhold kick pdi VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sense, sinks several uA once NGATE reaches the core's gate voltage
XMsense kick NGATE VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* injection, pulls pbias down while kick is high
* Released, it leaks at most 3.4e-5% of I_P (ff_hot), far under the 0.1% allowed.
XMinject PBIAS kick VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release timer, 1.16 MOhm at the minimum width and 2 pF, from the supply down towards pdi
* ISUM goes 4.1 to 4.4 us after PD falls at ss_cold, where the sum took 4.2 us to settle after a
* power-up with PD high (code 0).
* The timer node rests at VSS in operation, where gmin stepping pulls it too, so an operating point
* never takes the Schmitt inverter through its hysteresis. A timer that charged up towards run
* made ngspice's operating points fail and fall back on a transient at most temperatures.
XRtm0 tcap tm1 VSS sky130_fd_pr__res_high_po w=0.35 l=290
XRtm1 tm1 tm2 VSS sky130_fd_pr__res_high_po w=0.35 l=290
XRtm2 tm2 tm3 VSS sky130_fd_pr__res_high_po w=0.35 l=290
XRtm3 tm3 pdi VSS sky130_fd_pr__res_high_po w=0.35 l=290
XCtm tcap VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* timer preset, fills the 2 pF from VDD in about 10 ns
* At W 1 a 50 ns PD pulse took the core down with the timer half preset, and the tails rose
* twice (ss_cold, code 15).
XMtset tcap run VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* kick, inverted for the timer
XKp kickb kick VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XKn kickb kick VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* The timer also waits while the kick is armed. On a slow supply ramp the core starts late, and a
* timer started by run alone let ISUM go as the core overshot (29% at ss_cold, 100 us ramp).
XMtkick tcap kickb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* timer Schmitt inverter, done goes high once the timer has run down
XTpa tpa tcap VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTpb done tcap tpa VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTpf tpa done VSS VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTna tna tcap VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTnb done tcap tna VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTnf tna done VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold, high in power-down, while the kick is armed and until the timer has run down
* A NAND of run, kickb and done, so that hold rises the moment PD rises or the core is disarmed,
* whatever the timer's state.
XHpr hold run VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHpk hold kickb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHpd hold done VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHnr hold run hn1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
XHnk hn1 kickb hn2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
XHnd hn2 done VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1

* ISUM clamp, sinks the whole sum and the kick's peak, released last
* W 2 holds ISUM under 0.14 V at the kick's peak. W 4 pulled the mirror's gates down so fast on
* entry that their overlap dragged the main devices' drains and the tails jumped by 20% (ff_hot).
XCLis ISUM hold VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IBIAS clamp, minimum size, released with the core
* IBIAS charges the tail cascodes' gates from 4 uA in about 1.5 us, so it settles while ISUM is
* still held. Released together with ISUM, it let ISUM overshoot to 1.0 V and the tails to twice
* their value (ss_cold, code 15).
XCLib IBIAS pdi VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
Cw_kick kick VSS 5f
Cw_run run VSS 10f
Cw_pdi pdi VSS 10f
Cw_tcap tcap VSS 5f
Cw_done done VSS 5f
Cw_hold hold VSS 5f

.ends reuref_startup
