reuref start-up testbench
.include ../netlist/reuref.spice

.param vdd=1.8 code=8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param ramp_start=1u ramp_time=1u
.csparam vdd_level={vdd}

* supply ramp from 0 V, trim pins follow it
Vsupply vdd 0 pwl(0 0 {ramp_start} 0 {ramp_start+ramp_time} {vdd})
Etrim0 trim0_drive 0 vdd 0 {bit0}
Etrim1 trim1_drive 0 vdd 0 {bit1}
Etrim2 trim2_drive 0 vdd 0 {bit2}
Etrim3 trim3_drive 0 vdd 0 {bit3}
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k

* power-down pin held low through 1k, as a driver on VDD would
Vpd pd_drive 0 dc 0
Rpd pd_drive pd 1k

* tail loads
Vhold0 hold0 0 dc 0.85
Vhold1 hold1 0 dc 0.85
Vhold2 hold2 0 dc 0.85
Vhold3 hold3 0 dc 0.85
Rload0 hold0 iout0 50
Rload1 hold1 iout1 50
Rload2 hold2 iout2 50
Rload3 hold3 iout3 50

xdut vdd 0 iout0 iout1 iout2 iout3 trim0 trim1 trim2 trim3 pd reuref

* Injection device and the pnp feed are read by name, so a renamed one stops the run
* with "no such vector" instead of reading zero. The feed's five units carry I_P. The core's
* own devices are not read, because its layout is extracted and renumbers them.
.save v(vdd) i(vhold0) i(vhold1) i(vhold2) i(vhold3)
.save @m.xdut.xstartup.xminject.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xctat.xmfa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xctat.xmfb.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xctat.xmfc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xctat.xmfd.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xctat.xmfe.msky130_fd_pr__pfet_01v8_lvt[id]

* Gear integration, because the trapezoidal rule rang by up to 1% from one 0.5 us step
* to the next on the decoupled gate lines, and the 50 us point caught half of it.
.option method=gear

.control
set wr_singlescale
set wr_vecnames

* 1 us and 100 us ramps
setplot const
compose ramp_times values 1e-6 100e-6
let start = 1e-6
echo ramp_start ramp_time vdd > startup_runs.txt
let run = 0
while run < length(ramp_times)
  let ramp = ramp_times[run]
  alterparam ramp_start = $&start
  alterparam ramp_time = $&ramp
  reset
  tran 0.1u 1m 0 0.5u
  set file = "startup_tran{$&run}.txt"
  wrdata $file v(vdd) i(vhold0) i(vhold1) i(vhold2) i(vhold3) @m.xdut.xstartup.xminject.msky130_fd_pr__nfet_01v8[id] @m.xdut.xctat.xmfa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xctat.xmfb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xctat.xmfc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xctat.xmfd.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xctat.xmfe.msky130_fd_pr__pfet_01v8_lvt[id]
  echo $&start $&ramp $&vdd_level >> startup_runs.txt
  let run = run + 1
end
.endc
