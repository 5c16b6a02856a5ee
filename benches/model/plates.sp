model plates: top-plate capacitance in hold, sampling and bottom-plate capacitance, hold feedthrough

.option num_threads=1

vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}
vhigh high 0 {vdd}

* top-plate load in hold, plates driven in opposite directions
vloadp loadp_src 0 dc 0.6 ac 1
vloadn loadn_src 0 dc 0.6 ac 1 180
rloadp loadp_src loadp 1
rloadn loadn_src loadn 1
xload_core vcm vcm vcm 0 0 high 0 load_bp load_bn loadp loadn vdd 0 th_core
xload_cmp loadp loadn 0 vdd 0 cmp_input
xload_wake load_bp load_bn loadp loadn vcm 0 high 0 vdd 0 wake_switch
* wire loads of the top level on each top plate
cload_wirep loadp 0 4f
cload_wiren loadn 0 4f

* sampling capacitor, top plate and bottom plate at the same common mode
vcs_top cs_top 0 dc 0.6 ac 1
vcs_bottom cs_bottom 0 dc 0.6
xcs cs_bottom cs_bottom_n cs_top cs_top_n 0 sample_caps
vcs_bottom_n cs_bottom_n 0 dc 0.6
vcs_top_n cs_top_n 0 dc 0.6

* bottom-plate parasitic with every switch open, the sampling capacitor carrying no current
vbottomp bottomp 0 dc 0.6 ac 1
vbottomn bottomn 0 dc 0.6 ac 1
vbottom_top bottom_top 0 dc 0.6 ac 1
xbottom_core vcm vcm vcm 0 0 0 high bottomp bottomn bottom_top bottom_top vdd 0 th_core
xbottom_caps bottomp bottomn bottom_top bottom_top 0 sample_caps
xbottom_wake bottomp bottomn bottom_top bottom_top vcm 0 high 0 vdd 0 wake_switch
cbottom_wirep bottomp 0 5f
cbottom_wiren bottomn 0 5f

* hold feedthrough, whole sampling network in hold, differential input through 50 ohm
vfeedp feedp_src 0 dc 0.6 ac 0.5
vfeedn feedn_src 0 dc 0.6 ac 0.5 180
rfeedp feedp_src feedp 50
rfeedn feedn_src feedn 50
xfeed_core feedp feedn vcm 0 0 high 0 feed_bp feed_bn feed_topp feed_topn vdd 0 th_core
xfeed_caps feed_bp feed_bn feed_topp feed_topn 0 sample_caps
xfeed_cmp feed_topp feed_topn 0 vdd 0 cmp_input
xfeed_wake feed_bp feed_bn feed_topp feed_topn vcm 0 high 0 vdd 0 wake_switch
cfeed_wirep feed_topp 0 4f
cfeed_wiren feed_topn 0 4f
cfeed_bp feed_bp 0 5f
cfeed_bn feed_bn 0 5f
* the held top plates float; a 1 gohm bias sets their operating point and nothing at the signal frequency
rfeed_biasp feed_topp vcm 1g
rfeed_biasn feed_topn vcm 1g

* hold short and ties, bottom plates 5 mV either side of vcm
vshortp shortp 0 dc {vcm+5m}
vshortn shortn 0 dc {vcm-5m}
xshort_core vcm vcm vcm 0 0 high 0 shortp shortn vcm vcm vdd 0 th_core

.csparam common = {vcm}
.csparam frequency = 9.6875e6

.control
let omega = 2 * pi * frequency
let index = 1
foreach level 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9
  let mirror = 2 * common - $level
  alter vloadp dc = $level
  alter vloadn dc = mirror
  alter vfeedp dc = $level
  alter vfeedn dc = mirror
  ac lin 1 $&frequency $&frequency
  let load = imag(-i(vloadp)) / omega * 1e15
  let held = v(feed_topp) - v(feed_topn)
  let held_real = real(held)
  let held_imag = imag(held)
  echo "plate_level_v_$&index = $level"
  echo "plate_ff_$&index = $&load"
  echo "feed_real_$&index = $&held_real"
  echo "feed_imag_$&index = $&held_imag"
  let index = index + 1
end
alter vloadp dc = common
alter vloadn dc = common
alter vfeedp dc = common
alter vfeedn dc = common
ac lin 1 $&frequency $&frequency
let sampling = imag(i(vcs_bottom)) / omega * 1e15
let sampling_top = imag(-i(vcs_top)) / omega * 1e15 - sampling
let bottom = imag(-i(vbottomp)) / omega * 1e15
echo "sampling_ff = $&sampling"
echo "sampling_top_ff = $&sampling_top"
echo "bottom_ff = $&bottom"
echo "frequency_hz = $&frequency"

op
let short = 10m / (-i(vshortp) + i(vshortn)) * 2
echo "short_ohm = $&short"
.endc

.end
