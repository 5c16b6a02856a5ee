hold_switch on-resistance in hold

.option num_threads=1

vdd vdd_s 0 {vdd}
rdd vdd_s vdd 50
vphi phi_s 0 {vdd}
rphi phi_s phi 50
vphib phib_s 0 0
rphib phib_s phib 50

* plates 5 mV either side of the level
vbp1 bp1_s 0 0.605
rbp1 bp1_s bp1 50
vbn1 bn1_s 0 0.595
rbn1 bn1_s bn1 50
vcm1 vcm1_s 0 0.6
rcm1 vcm1_s vcm1 50
x1 bp1 bn1 vcm1 phi phib vdd 0 hold_switch

* both plates 5 mV above vcm
vbp2 bp2_s 0 0.605
rbp2 bp2_s bp2 50
vbn2 bn2_s 0 0.605
rbn2 bn2_s bn2 50
vcm2 vcm2_s 0 0.6
rcm2 vcm2_s vcm2 50
x2 bp2 bn2 vcm2 phi phib vdd 0 hold_switch

* off, plates at the ends of the range
vdd3 vdd3_s 0 {vdd}
rdd3 vdd3_s vdd3 50
vphi3 phi3_s 0 0
rphi3 phi3_s phi3 50
vphib3 phib3_s 0 {vdd}
rphib3 phib3_s phib3 50
vbp3 bp3_s 0 0.9
rbp3 bp3_s bp3 50
vbn3 bn3_s 0 0.3
rbn3 bn3_s bn3 50
vcm3 vcm3_s 0 {vcm}
rcm3 vcm3_s vcm3 50
x3 bp3 bn3 vcm3 phi3 phib3 vdd3 0 hold_switch

.control
let rmax = 0
let tmax = 0
let dmax = 0
let step = 0
let r03 = 0
let r06 = 0
let r09 = 0
foreach level 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9
  let high = $level + 0.005
  let low = $level - 0.005
  alter vbp1 dc = high
  alter vbn1 dc = low
  alter vcm1 dc = $level
  alter vbp2 dc = high
  alter vbn2 dc = high
  alter vcm2 dc = $level
  op

  * tie from the common-mode copy, then the short alone
  let tie = (v(bp2) - v(vcm2)) / (-i(vbp2))
  let across = v(bp1) - v(bn1)
  let total = across / (-i(vbp1))
  let short = across / (-i(vbp1) - (v(bp1) - v(vcm1)) / tie)
  if short > rmax
    let rmax = short
  end
  if tie > tmax
    let tmax = tie
  end
  if total > dmax
    let dmax = total
  end
  echo "level $level short $&short tie $&tie total $&total"
  if step = 0
    let r03 = short
  end
  if step = 6
    let r06 = short
  end
  if step = 12
    let r09 = short
  end
  let step = step + 1
end

* off-state supply leakage
let leak = -i(vdd3) * 1e12

echo "hold_ron_03_ohm = $&r03"
echo "hold_ron_06_ohm = $&r06"
echo "hold_ron_09_ohm = $&r09"
echo "hold_ron_max_ohm = $&rmax"
echo "hold_tie_max_ohm = $&tmax"
echo "hold_rdiff_max_ohm = $&dmax"
echo "hold_off_supply_pa = $&leak"
.endc

.end
