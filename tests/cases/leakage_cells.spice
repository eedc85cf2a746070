* cells as signoff writes them
* leaf_logic
.subckt leaf_logic VDD VSS IN OUT
XIa OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122
+ pd=1.42 ps=1.42
XIb OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR1 OUT m VSS sky130_fd_pr__res_high_po w=1 l=10
XQ1 VSS VSS m sky130_fd_pr__pnp_05v5_W3p40L3p40
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw_out OUT VSS 5f
.ends leaf_logic
* leaf_sink, extracted by Magic
.subckt leaf_sink VSS IN OUT
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
C0 IN VSS 1.5f
.ends leaf_sink
