* Trim pins, and the code chosen by the trim rule before the deck measures.
* The including deck names its supply source vsupply (node vdd) and its tail sources vhold0 to vhold3
* (nodes hold0 to hold3), and includes this file ahead of its own .control section.

.param code=8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* trim pins at 0 or vdd through 1k, following the supply as a driver on VDD would
Etrim0 trim0_drive 0 vdd 0 {bit0}
Etrim1 trim1_drive 0 vdd 0 {bit1}
Etrim2 trim2_drive 0 vdd 0 {bit2}
Etrim3 trim3_drive 0 vdd 0 {bit3}
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k

* code and die temperature, recorded with every operating point
Vcode code_probe 0 dc {code}
Btemperature temperature 0 v=temper

* Successive approximation, MSB first, at 27 C and 1.8 V with the tails at 0.85 V. A trial bit
* stays when the four tails sum to no more than 4 x (50 uA + half of a 2.15% step).
* Each trial reloads the circuit with reset, so the last reset puts back the corner's own supply,
* temperature and tail voltage with the chosen code. The fixed seed keeps the mismatch draw.
.control
set wr_singlescale
set wr_vecnames
setplot const
let trim_threshold = 4 * (50e-6 + 0.5 * 0.0215 * 50e-6)
let trim_code = 0
let trim_bit = 8
let trim_index = 0
while trim_bit ge 1
  let trim_trial = trim_code + trim_bit
  alterparam code = $&trim_trial
  reset
  option temp = 27
  alter vsupply dc = 1.8
  alter vhold0 dc = 0.85
  alter vhold1 dc = 0.85
  alter vhold2 dc = 0.85
  alter vhold3 dc = 0.85
  op
  set trim_file = "trim_trial{$&trim_index}.txt"
  wrdata $trim_file v(code_probe) v(temperature) v(vdd) v(hold0) v(hold1) v(hold2) v(hold3) i(vhold0) i(vhold1) i(vhold2) i(vhold3)
  if -(i(vhold0) + i(vhold1) + i(vhold2) + i(vhold3)) le trim_threshold
    setplot const
    let trim_code = trim_trial
  end
  setplot const
  let trim_bit = trim_bit / 2
  let trim_index = trim_index + 1
end
alterparam code = $&trim_code
reset
.endc
