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

* settling in hold, plates released from 0.3 and 0.9 V into 120 fF each
* The load is the top of the 100 to 120 fF that a plate carries in the macro (off main switch and
* its dummy, the sample capacitor's bottom parasitic and strap, the hold and wake switches). The
* figure comes from this transient, from the decay of the plate difference from 6 mV to 0.6 mV,
* where both plates sit near vcm and the switch is weakest.
vphi4 phi4_s 0 pulse(0 {vdd} 0.5n 50p 50p 10n 20n)
rphi4 phi4_s phi4 50
vphib4 phib4_s 0 pulse({vdd} 0 0.5n 50p 50p 10n 20n)
rphib4 phib4_s phib4 50
vcm4 vcm4_s 0 {vcm}
rcm4 vcm4_s vcm4 50
cplate4p bp4 0 120f
cplate4n bn4 0 120f
x4 bp4 bn4 vcm4 phi4 phib4 vdd 0 hold_switch
.ic v(bp4)=0.9 v(bn4)=0.3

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

* differential time constant late in the settling, and the residue 3 ns into hold
tran 5p 4n 0 5p uic
let across4 = v(bp4) - v(bn4)
meas tran early when across4=6m
meas tran late when across4=0.6m
meas tran residue find across4 at=3.55n
let rc_half = (late - early) * 1e9 / ln(10)
let residue_uv = residue * 1e6

echo "hold_rc_half_ns = $&rc_half"
echo "hold_residue_3ns_uv = $&residue_uv"
.endc

.end
