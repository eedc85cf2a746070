reuref_ptat line regulation testbench

* The start-up and the R1 DAC are not drawn, so their schematics come in here.
.include ../netlist/reuref_startup.spice
.include ../netlist/reuref_trim.spice

.param vdd=1.8 code=8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* supply and trim pins
Vsupply vdd 0 dc {vdd}
Etrim0 trim0_drive 0 vdd 0 {bit0}
Etrim1 trim1_drive 0 vdd 0 {bit1}
Etrim2 trim2_drive 0 vdd 0 {bit2}
Etrim3 trim3_drive 0 vdd 0 {bit3}
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k

* power-down pin held low through 1k
Vpd pd_drive 0 dc 0
Rpd pd_drive pd 1k

* core and start-up, I_P read on its way into the R1 DAC
xdut vdd 0 pbias pcas ngate nr1_pin reuref_ptat
* The start-up's clamps of cbias, isum and ibias sit on their rails here, off while PD is low.
xstartup vdd 0 pd ngate pbias pcas vdd 0 0 reuref_startup
Vread nr1_pin nr1 dc 0
xtrim vdd 0 nr1 nr2 trim0 trim1 trim2 trim3 reuref_trim

* load as the copies see it, four pbias units under one pcas cascode into an NMOS diode
XMcopy0 copy pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcopy1 copy pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcopy2 copy pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcopy3 copy pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcas sink pcas copy vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsink sink sink 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The row is the change over the whole supply range, so every run steps through 1.62, 1.8
* and 1.98 V whatever the corner's own supply.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter vsupply dc = 1.62
op
wrdata ptat_low.txt v(vdd) i(vread)

alter vsupply dc = 1.8
op
wrdata ptat_mid.txt v(vdd) i(vread)

alter vsupply dc = 1.98
op
wrdata ptat_high.txt v(vdd) i(vread)
.endc
