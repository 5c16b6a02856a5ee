* pd: supply current with pd high and clk running
.include cells/sulfur_hold.sp
.include benches/macro.sp

vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
vpd pd_src 0 dc {vdd}

vcmb vcm_b 0 {vcm}
vinp inp_src vcm_b sin(0 0.275 9.6875meg)
vinn vcm_b inn_src sin(0 0.275 9.6875meg)

.control
save vvdd#branch
* step capped at 0.2 ns, longer steps across the clock_gen rc gap ended runs on "timestep too small"
tran 50p 300n 0 0.2n
meas tran supply avg vvdd#branch from=100n to=300n
let supply_ua = -supply * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
