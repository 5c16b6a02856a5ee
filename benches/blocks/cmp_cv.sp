cmp_input gate capacitance in reset

.option num_threads=1

vdd vdd_s 0 {vdd}
rdd vdd_s vdd 50
vclk clkc_s 0 0
rclk clkc_s clkc 50

* other input held at vcm
vpos1 pos1_s 0 dc 0.6 ac 1
rpos1 pos1_s pos1 50
vneg1 neg1_s 0 {vcm}
rneg1 neg1_s neg1 50
x1 pos1 neg1 clkc vdd 0 cmp_input

* other input mirrored about vcm, as the held top plates move
vpos2 pos2_s 0 dc 0.6 ac 1
rpos2 pos2_s pos2 50
vneg2 neg2_s 0 {vcm}
rneg2 neg2_s neg2 50
x2 pos2 neg2 clkc vdd 0 cmp_input

* reference capacitor through the same source
vref ref_s 0 dc 0.6 ac 1
rref ref_s ref 50
cref ref 0 10f

.csparam common = {vcm}

.control
let omega = 2 * pi * 1e6
let lowest = 1e3
let highest = 0
let reference = 0
let step = 0
let c03 = 0
let c06 = 0
let c09 = 0
foreach level 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9
  let mirror = 2 * common - $level
  alter vpos1 dc = $level
  alter vpos2 dc = $level
  alter vneg2 dc = mirror
  alter vref dc = $level
  ac lin 1 1meg 1meg

  let held = imag(-i(vpos1) / v(pos1)) / omega * 1e15
  let moving = imag(-i(vpos2) / v(pos2)) / omega * 1e15
  let reference = imag(-i(vref) / v(ref)) / omega * 1e15
  echo "level $level held $&held mirrored $&moving reference $&reference"
  if held < lowest
    let lowest = held
  end
  if moving < lowest
    let lowest = moving
  end
  if held > highest
    let highest = held
  end
  if moving > highest
    let highest = moving
  end
  if step = 0
    let c03 = held
  end
  if step = 6
    let c06 = held
  end
  if step = 12
    let c09 = held
  end
  let step = step + 1
end

let change = highest - lowest
echo "cin_ff_03 = $&c03"
echo "cin_ff_06 = $&c06"
echo "cin_ff_09 = $&c09"
echo "cin_change_ff = $&change"
echo "cref_ff = $&reference"
.endc

.end
