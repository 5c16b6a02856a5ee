wake_switch on-resistance and top-plate capacitance

.option num_threads=1

vdd vdd_s 0 {vdd}
rdd vdd_s vdd 50

* short on, plates 5 mV either side of the level, bottom plates not tied
vshort1 short1_s 0 {vdd}
rshort1 short1_s short1 50
vshort1_b short1_b_s 0 0
rshort1_b short1_b_s short1_b 50
vtie1 tie1_s 0 0
rtie1 tie1_s tie1 50
vtp1 tp1_s 0 0.605
rtp1 tp1_s tp1 50
vbp1 bp1_s 0 0.595
rbp1 bp1_s bp1 50
vcm1 vcm1_s 0 {vcm}
rcm1 vcm1_s vcm1 50
x1 bp1 bn1 tp1 tn1 vcm1 short1 short1_b tie1 vdd 0 wake_switch
vbn1 bn1 0 {vcm}
vtn1 tn1 0 {vcm}

* tie on, bottom plate 5 mV above vcm, short off
vshort2 short2_s 0 0
rshort2 short2_s short2 50
vshort2_b short2_b_s 0 {vdd}
rshort2_b short2_b_s short2_b 50
vtie2 tie2_s 0 {vdd}
rtie2 tie2_s tie2 50
vbp2 bp2_s 0 0.605
rbp2 bp2_s bp2 50
vcm2 vcm2_s 0 0.6
rcm2 vcm2_s vcm2 50
x2 bp2 bn2 tp2 tn2 vcm2 short2 short2_b tie2 vdd 0 wake_switch
vbn2 bn2 0 {vcm}
vtp2 tp2 0 {vcm}
vtn2 tn2 0 {vcm}

* off, top plate driven for its capacitance, bottom plate at vcm
vshort3 short3 0 0
vshort3_b short3_b 0 {vdd}
vtie3 tie3 0 0
vtp3 tp3_s 0 dc 0.6 ac 1
rtp3 tp3_s tp3 50
vcm3 vcm3 0 {vcm}
x3 vcm3 vcm3 tp3 tp3 vcm3 short3 short3_b tie3 vdd 0 wake_switch

.csparam supply = {vdd}

.control
let omega = 2 * pi * 1e6
let rmax = 0
let tie = 0
let lowest = 1e3
let highest = 0
let change = 0
let leak = 0
let top = supply - 0.1
let level = 0.1
while level < top + 0.001
  let high = level + 0.005
  let low = level - 0.005
  alter vtp1 dc = high
  alter vbp1 dc = low
  op
  let short = (v(tp1) - v(bp1)) / (-i(vtp1))
  if short > rmax
    let rmax = short
  end
  echo "level $&level short $&short"
  let tie = (v(bp2) - v(vcm2)) / (-i(vbp2))
  let level = level + 0.05
end

foreach level 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9
  alter vtp3 dc = $level
  ac lin 1 1meg 1meg
  let both = imag(-i(vtp3) / v(tp3)) / omega * 1e15 / 2
  echo "level $level top plate $&both"
  if both < lowest
    let lowest = both
  end
  if both > highest
    let highest = both
  end
end
let change = highest - lowest

* off-state supply leakage
op
let leak = -i(vdd) * 1e12

echo "wake_short_max_ohm = $&rmax"
echo "wake_tie_ohm = $&tie"
echo "wake_top_cap_ff = $&highest"
echo "wake_top_change_ff = $&change"
echo "wake_off_supply_pa = $&leak"
.endc

.end
