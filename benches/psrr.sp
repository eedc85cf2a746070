reuref supply ripple testbench
.include ../netlist/reuref.spice

.param vdd=1.8
.param ripple_hz=1e3

* supply with ripple
Vsupply vdd 0 dc {vdd} ac 1 sin({vdd} 0.1 {ripple_hz})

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

* trim pins, and the code by the trim rule
.include trim_rule.inc

.control
set wr_singlescale
set wr_vecnames

* small signal
op
wrdata psrr_op.txt v(code_probe) v(temperature) v(vdd) i(vhold0) i(vhold1) i(vhold2) i(vhold3)
ac dec 10 1k 500meg
wrdata psrr_ac.txt i(vhold0) i(vhold1) i(vhold2) i(vhold3)

* 100 mV sine on the supply
* 1.33 MHz is the loop's crossover at tt, code 8, 27 C and 1.8 V (loop bench).
* Vectors made in the const plot stay in view after each new transient.
setplot const
compose ripple_freqs values 1e3 1e5 1.33e6 1e7
compose ripple_periods values 2 5 20 20
* The two highest frequencies step at a hundredth of a period from the start, so their settle is
* kept at 5 us: the ripple read after 5 us equalled that after 20 us to four digits at every corner
* (tt, ss_cold and ff_hot, netlists of commit 4a49b54), and 20 us at 1 ns steps took 68 of the
* bench's 109 s at tt.
compose ripple_settles values 20e-6 20e-6 5e-6 5e-6
echo frequency settle > psrr_runs.txt
let run = 0
while run < length(ripple_freqs)
  let freq = ripple_freqs[run]
  let settle = ripple_settles[run]
  let step = 1 / freq / 100
  let stop = settle + ripple_periods[run] / freq
  alterparam ripple_hz = $&freq
  reset
  tran $&step $&stop 0 $&step
  set file = "psrr_tran{$&run}.txt"
  wrdata $file v(vdd) i(vhold0) i(vhold1) i(vhold2) i(vhold3)
  echo $&freq $&settle >> psrr_runs.txt
  let run = run + 1
end
.endc
