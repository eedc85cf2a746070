reuref tail output admittance testbench
.include ../netlist/reuref.spice

.param vdd=1.8

* supply
Vsupply vdd 0 dc {vdd}

* power-down pin held low through 1k, as a driver on VDD would
Vpd pd_drive 0 dc 0
Rpd pd_drive pd 1k

* tail nodes held through 50 ohm, each pin read by a 0 V source
Vhold0 hold0 0 dc 0.85 ac 0
Vhold1 hold1 0 dc 0.85 ac 0
Vhold2 hold2 0 dc 0.85 ac 0
Vhold3 hold3 0 dc 0.85 ac 0
Rload0 hold0 sense0 50
Rload1 hold1 sense1 50
Rload2 hold2 sense2 50
Rload3 hold3 sense3 50
Vsense0 sense0 iout0 dc 0
Vsense1 sense1 iout1 dc 0
Vsense2 sense2 iout2 dc 0
Vsense3 sense3 iout3 dc 0

xdut vdd 0 iout0 iout1 iout2 iout3 trim0 trim1 trim2 trim3 pd reuref

* trim pins, and the code by the trim rule
.include trim_rule.inc

* Each tail is driven alone, so its admittance holds no share of its neighbours'.
* 4 GHz is twice the modulator's clock, where the multiplier's tail node carries signal.
.control
set wr_singlescale
set wr_vecnames
setplot const
compose admittance_holds values 0.5 1.2
let hold_index = 0
while hold_index < length(admittance_holds)
  let hold = admittance_holds[hold_index]
  alter vhold0 dc = $&hold
  alter vhold1 dc = $&hold
  alter vhold2 dc = $&hold
  alter vhold3 dc = $&hold
  op
  set op_file = "admittance_op{$&hold_index}.txt"
  wrdata $op_file v(code_probe) v(temperature) v(vdd) v(hold0) v(hold1) v(hold2) v(hold3) i(vhold0) i(vhold1) i(vhold2) i(vhold3)
  setplot const
  let branch = 0
  while branch < 4
    alter @vhold{$&branch}[acmag] = 1
    ac dec 10 100k 10g
    set ac_file = "admittance_ac{$&hold_index}_{$&branch}.txt"
    wrdata $ac_file v(iout{$&branch}) i(vsense{$&branch})
    alter @vhold{$&branch}[acmag] = 0
    setplot const
    let branch = branch + 1
  end
  setplot const
  let hold_index = hold_index + 1
end
.endc
