* noise: track-mode noise across each sampling capacitor, an estimate from .noise
xcore inp inn vcm phi1e phi1 phi2 phi2b bp bn topp topn vdd 0 th_core
xcaps bp bn topp topn 0 sample_caps
xcmp topp topn 0 vdd 0 cmp_input

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
vinp inp_src 0 dc {vcm} ac 1
rinp inp_src inp 50
vinn inn_src 0 dc {vcm}
rinn inn_src inn 50

* hold until 30 ns, then track; the operating point takes the dc (track) values
vphi1e phi1e 0 dc {vdd} pulse(0 {vdd} 30n 100p 100p 200n 400n)
vphi1 phi1 0 dc {vdd} pulse(0 {vdd} 30.5n 100p 100p 200n 400n)
vphi2 phi2 0 dc 0 pulse({vdd} 0 29n 100p 100p 200n 400n)
vphi2b phi2b 0 dc {vdd} pulse(0 {vdd} 29n 100p 100p 200n 400n)

* Boosted gates float on their boost capacitors in track, which an operating point cannot
* hold, so each is forced to the value the transient gives at mid-track. The forcing
* switches stay open during the transient.
vforce_ctl force_ctl 0 dc 0
.model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
vforce_bp force_bp 0 dc 0
sforce_bp xcore.xbsp.gate force_bp force_ctl 0 force_switch
vforce_bn force_bn 0 dc 0
sforce_bn xcore.xbsn.gate force_bn force_ctl 0 force_switch
vforce_top force_top 0 dc 0
sforce_top xcore.xtop.gate force_top force_ctl 0 force_switch

* The kit's cap_cmim puts 55 mohm in series with the top plate of every unit, 14 mohm for the
* four units of a side in parallel. The noise is read at the plates, which the extracted netlist
* names, and that white noise is in no held sample, so the band ends at 100 ghz, 250 times the
* loop pole. There it adds 5.5 uv a side at 125 c (0.4 uv to the total in power), and the loop's
* own noise past 100 ghz is below 0.1 uv.
.control
tran 50p 100n
meas tran gate_bp find v(xcore.xbsp.gate) at=100n
meas tran gate_bn find v(xcore.xbsn.gate) at=100n
meas tran gate_top find v(xcore.xtop.gate) at=100n
alter vforce_bp dc = gate_bp
alter vforce_bn dc = gate_bn
alter vforce_top dc = gate_top
alter vforce_ctl dc = 1

noise v(topp,bp) vinp dec 10 1 1e11
let half_uv = onoise_total * 1e6
set noise_bp = "$&half_uv"
noise v(topn,bn) vinp dec 10 1 1e11
let half_uv = onoise_total * 1e6
set noise_bn = "$&half_uv"
let noise_uv = sqrt($noise_bp^2 + $noise_bn^2)
echo "noise_bp_uv = $noise_bp"
echo "noise_bn_uv = $noise_bn"
echo "noise_uv = $&noise_uv"
op
let boost_bp_v = v(xcore.xbsp.gate) - v(inp)
echo "boost_bp_v = $&boost_bp_v"
.endc
.end
