reuref power-down and wake testbench
.include ../netlist/reuref.spice

.param vdd=1.8 code=8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* timeline: a power-up with PD high, then six PD pulses, each followed by a wake window
* The 15 ns pulse is about the shortest that takes the core down, where the timer's preset races it.
.param ramp_start=1u ramp_time=1u edge=2n
.param window=15u last_window=20u
.param fall0={ramp_start+ramp_time+5u}
.param rise1={fall0+window} fall1={rise1+15n}
.param rise2={fall1+window} fall2={rise2+50n}
.param rise3={fall2+window} fall3={rise3+200n}
.param rise4={fall3+window} fall4={rise4+2u}
.param rise5={fall4+window} fall5={rise5+20u}
.param rise6={fall5+window} fall6={rise6+100u}
.param stop={fall6+last_window}

* In the 100 us power-down the tails are held at 0.5 V, then at 1.2 V, and back at 0.85 V
* just before PD falls, so that every wake starts from the same output voltage.
.param low_start={rise6+1u} high_start={rise6+50u} back_start={rise6+99.5u}
.param leak_low_from={rise6+45u} leak_low_to={rise6+49.5u}
.param leak_high_from={rise6+95u} leak_high_to={rise6+99.5u}

.csparam fall0={fall0} rise1={rise1} fall1={fall1} rise2={rise2} fall2={fall2}
.csparam rise3={rise3} fall3={fall3} rise4={rise4} fall4={fall4} rise5={rise5} fall5={fall5}
.csparam rise6={rise6} fall6={fall6}
.csparam run_stop={stop} leak_low_from={leak_low_from} leak_low_to={leak_low_to}
.csparam leak_high_from={leak_high_from} leak_high_to={leak_high_to}

* 1 us supply ramp from 0 V, trim pins follow it
Vsupply vdd 0 pwl(0 0 {ramp_start} 0 {ramp_start+ramp_time} {vdd})
Etrim0 trim0_drive 0 vdd 0 {bit0}
Etrim1 trim1_drive 0 vdd 0 {bit1}
Etrim2 trim2_drive 0 vdd 0 {bit2}
Etrim3 trim3_drive 0 vdd 0 {bit3}
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k

* PD from a driver on VDD through 1k, 2 ns edges
Vpdwave pdwave 0 pwl(0 1 {fall0} 1 {fall0+edge} 0
+ {rise1} 0 {rise1+edge} 1 {fall1} 1 {fall1+edge} 0
+ {rise2} 0 {rise2+edge} 1 {fall2} 1 {fall2+edge} 0
+ {rise3} 0 {rise3+edge} 1 {fall3} 1 {fall3+edge} 0
+ {rise4} 0 {rise4+edge} 1 {fall4} 1 {fall4+edge} 0
+ {rise5} 0 {rise5+edge} 1 {fall5} 1 {fall5+edge} 0
+ {rise6} 0 {rise6+edge} 1 {fall6} 1 {fall6+edge} 0)
Bpd pd_drive 0 v = v(vdd) * v(pdwave)
Rpd pd_drive pd 1k

* tail loads, 50 ohm each to one held node, read through their own meters
Vheld held 0 pwl(0 0.85 {low_start} 0.85 {low_start+100n} 0.5 {high_start} 0.5 {high_start+100n} 1.2
+ {back_start} 1.2 {back_start+100n} 0.85)
Vhold0 hold0 held dc 0
Vhold1 hold1 held dc 0
Vhold2 hold2 held dc 0
Vhold3 hold3 held dc 0
Rload0 hold0 iout0 50
Rload1 hold1 iout1 50
Rload2 hold2 iout2 50
Rload3 hold3 iout3 50

xdut vdd 0 iout0 iout1 iout2 iout3 trim0 trim1 trim2 trim3 pd reuref

.save v(vdd) v(pd) v(held) i(vsupply) i(vhold0) i(vhold1) i(vhold2) i(vhold3)

* Trapezoidal integration with a little damping (xmu 0.45). Plain trapezoidal steps rang by 3% on
* the tails after a wake (ff_hot, code 0), and gear at 100 ns steps smoothed the mirror's rise and
* read the wake 0.2 us early against a run at 10 ns steps (ss_cold, code 15).
.option method=trap xmu=0.45

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

echo "fall0 = $&fall0" > wake_times.txt
echo "rise1 = $&rise1" >> wake_times.txt
echo "fall1 = $&fall1" >> wake_times.txt
echo "rise2 = $&rise2" >> wake_times.txt
echo "fall2 = $&fall2" >> wake_times.txt
echo "rise3 = $&rise3" >> wake_times.txt
echo "fall3 = $&fall3" >> wake_times.txt
echo "rise4 = $&rise4" >> wake_times.txt
echo "fall4 = $&fall4" >> wake_times.txt
echo "rise5 = $&rise5" >> wake_times.txt
echo "fall5 = $&fall5" >> wake_times.txt
echo "rise6 = $&rise6" >> wake_times.txt
echo "fall6 = $&fall6" >> wake_times.txt
echo "stop = $&run_stop" >> wake_times.txt
echo "leak_low_from = $&leak_low_from" >> wake_times.txt
echo "leak_low_to = $&leak_low_to" >> wake_times.txt
echo "leak_high_from = $&leak_high_from" >> wake_times.txt
echo "leak_high_to = $&leak_high_to" >> wake_times.txt

tran 10n $&run_stop 0 100n
wrdata wake_tran.txt v(vdd) v(pd) v(held) i(vsupply) i(vhold0) i(vhold1) i(vhold2) i(vhold3)
.endc
