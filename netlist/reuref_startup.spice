* reuref_startup: kicks the PTAT core out of its zero-current state, and the power-down mode

.subckt reuref_startup VDD VSS PD NGATE PBIAS PCAS CBIAS ISUM IBIAS

* PD input filter, so that a pulse shorter than about its time constant never reaches the Schmitt
* inverter: 40 kOhm and 0.15 pF, about 7 ns at tt, and about 1.7 times that across the corners.
XRf PD pdf VSS sky130_fd_pr__res_high_po w=0.35 l=40
XCf pdf VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7

* PD Schmitt inverter, pinb is low while the filtered PD is high
* The logic devices run at L 0.5. At L 0.15 the two Schmitt inverters leaked
* 13 and 27 nA in power-down at ff_hot.
XSpa spa pdf VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSpb pinb pdf spa VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSpf spa pinb VSS VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSna sna pdf VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSnb pinb pdf sna VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSnf sna pinb VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PD stretcher, pds is charged while pinb is low and runs down through 500 kOhm and 0.1 pF once
* it is high again. The resistor runs to pinn, which is high in power-down, so it draws nothing there.
* XSTp at W 2 fills the 0.1 pF in about 1 ns, within the shortest pulse that pinb passes.
XSTp pds pinb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRst pds pinn VSS sky130_fd_pr__res_high_po w=0.35 l=500
XCst pds VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XSTnn pinn pinb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSTnp pinn pinb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* stretched PD, through a second Schmitt inverter sized as the first, so runp is low while pds is
* high and pdp is its inverse
* A pulse at the filter's boundary can leave pinb a runt. Read through a plain gate, it reached pdi
* as a runt of a few ns, which dipped the tails by 7% without a release (ff_hot, code 0). Through
* this Schmitt inverter pds either stays under its threshold or gives a full pulse, 49 ns at the
* least (ff_hot, at the boundary), which presets the release timer in full (about 10 ns).
XPpa ppa pds VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPpb runp pds ppa VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPpf ppa runp VSS VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPna pna pds VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPnb runp pds pna VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPnf pna runp VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPin pdp runp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPip pdp runp VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* internal PD, pdi = NOT(runp AND (done OR clampon)), high in power-down
* logic at L 0.5 like the rest, its nfets twice the minimum width for their stack of two
* Once the timer is preset (done low), pdi stays high until the ISUM clamp's gate is near the top
* (clampon high), so no kick comes before the clamp can hold its peak. The timer is preset and
* run down by pdp, not pdi, so no loop through pdi holds itself. A latch on pdi that waited for
* the timer and the clamp made gmin stepping fail at every operating point, and source stepping
* at some, which then fell back on a transient operating point.
XLpa pdi runp VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLpb pdi done lpb VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLpc lpb clampon VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLna pdi runp lna VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLnb lna done VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLnc lna clampon VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* run, high in operation
XIrn run pdi VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIrp run pdi VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* clamp detector, clampb falls once the ISUM clamp's gate is near the top of its slew
* Its threshold is the higher of VDD less the lvt pfet's threshold and two nfet thresholds (the
* diode XIcd under XIcn): 1.41, 1.38 and 1.54 V at tt, ss_cold and ff_hot, 78 to 85% of VDD. A
* plain inverter switched at 0.8 V, where the clamp could not yet sink the sum, and the kick then
* put 0.78 V on ISUM. XIcp is L 4 because at L 0.5 it leaked 77 nA in power-down at ff_hot. XIcf
* pulls clampb to VSS once it has fallen, so that no gate rests on the diode's voltage, and is
* weak enough at L 8 for XIcp to pull clampb up again when the clamp is released.
XIcp clampb clg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIcn clampb clg icd VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIcd icd icd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIcf clampb clampon VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* clampb set high whenever hold is low, so a PD that comes while the clamp is let go waits for it
* again. Held low by XIcf alone, clampb stayed low until the gate had fallen to 0.44 V, and a pulse
* 0.6 us into the release was let through with the clamp off: the tails rose to 33%, fell and
* rose again (ss_cold, code 15).
XIcr clampb hold VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIon clampon clampb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIop clampon clampb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* gate line clamps to VDD, released at once
* W 0.42 L 4 takes PBIAS to VDD within 5 us at ss_cold. They were made slow, before the PD filter,
* so that a pulse too short to preset the timer could not take the core down (at W 1 L 0.5 a 15 ns
* pulse did). Nothing needs them faster now, because pdi lasts about 1 us or more for every pulse
* that passes the filter.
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

* release timer, 1.16 MOhm at the minimum width and 2 pF, from the supply down towards pdp
* The sum took 4.2 us to settle after a power-up with PD high (ss_cold, code 0). hold now falls
* 4.4 us after PD falls from a 2 us pulse, and 5.6 us after a 20 ns pulse, for which pdi is held
* 1.4 us while the clamp's gate slews (ss_cold, code 0).
* The timer node rests at VSS in operation, where gmin stepping pulls it too, so an operating point
* never takes the Schmitt inverter through its hysteresis. A timer that charged up towards run
* made ngspice's operating points fail and fall back on a transient at most temperatures.
XRtm0 tcap tm1 VSS sky130_fd_pr__res_high_po w=0.35 l=290
XRtm1 tm1 tm2 VSS sky130_fd_pr__res_high_po w=0.35 l=290
XRtm2 tm2 tm3 VSS sky130_fd_pr__res_high_po w=0.35 l=290
XRtm3 tm3 pdp VSS sky130_fd_pr__res_high_po w=0.35 l=290
XCtm tcap VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* timer preset, fills the 2 pF from VDD in about 10 ns
* At W 1 a 50 ns PD pulse took the core down with the timer half preset, and the tails rose
* twice (ss_cold, code 15). runp now keeps it on for about 50 ns at the least.
XMtset tcap runp VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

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
* W 2 holds ISUM under 0.14 V at the kick's peak. Its gate is slewed through 500 kOhm and 1 pF
* (about 0.5 us at tt). Driven straight from hold it pulled ISUM down at 10 mV/ns while the tail
* cascodes were still on, and every tail jumped by 25 to 35% on entry. Slewed, the gate stays
* under the clamp's threshold until the IBIAS clamp has cut the cascodes, and on release it lets
* ISUM go over about 0.5 us (tt).
XRs0 hold rs1 VSS sky130_fd_pr__res_high_po w=0.35 l=125
XRs1 rs1 rs2 VSS sky130_fd_pr__res_high_po w=0.35 l=125
XRs2 rs2 rs3 VSS sky130_fd_pr__res_high_po w=0.35 l=125
XRs3 rs3 clg VSS sky130_fd_pr__res_high_po w=0.35 l=125
XCs clg VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCLis ISUM clg VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IBIAS clamp, minimum size, released with the core
* IBIAS charges the tail cascodes' gates from 4 uA in about 1.5 us, so it settles while ISUM is
* still held. Released together with ISUM, it let ISUM overshoot to 1.0 V and the tails to twice
* their value (ss_cold, code 15).
XCLib IBIAS pdi VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* also held while the kick is armed, so that the kick's current on ISUM never reaches the tails
XCLik IBIAS kick VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
Cw_kick kick VSS 5f
Cw_run run VSS 10f
Cw_pdp pdp VSS 5f
Cw_pinn pinn VSS 5f
Cw_pinb pinb VSS 5f
Cw_runp runp VSS 5f
Cw_clampon clampon VSS 5f
Cw_clampb clampb VSS 5f
Cw_pdi pdi VSS 10f
Cw_tcap tcap VSS 5f
Cw_done done VSS 5f
Cw_hold hold VSS 5f

.ends reuref_startup
