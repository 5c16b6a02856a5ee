kit cells alone, drain to source inside the clocked stacks and output overshoot

* The supply is the stress row's 1.32 V at every corner, whatever the corner's vdd. Process,
* passives and temperature are the corner's (.temp from signoff).
.param supply=1.32

vsupply vdd_s 0 {supply}
rsupply vdd_s vdd 1

* clean 100 ps edges through 50 ohm, d at least 6.25 ns from any clock edge
vclk clk_s 0 pulse(0 {supply} 0 100p 100p 24.9n 50n)
rclk clk_s clk 50
vd d_s 0 pulse(0 {supply} 6.25n 100p 100p 37.4n 75n)
rd d_s d 50
vreset reset_s 0 {supply}
rreset reset_s reset_b 50

* cells alone, outputs unloaded
xff ff_q clk d reset_b vdd 0 sg13g2_dfrbpq_1
xlatch latch_q d clk vdd 0 sg13g2_dlhq_1
xnand nand_y clk d vdd 0 sg13g2_nand2_1
xand and_x clk d vdd 0 sg13g2_and2_1

* the standard-cell latches find no operating point at ss and -40 C without a shunt to ground
.options method=gear reltol=1e-4 rshunt=1e12
.tran 5p 400n 0 20p

* dfrbpq_1: master and slave stacks with their clocked devices, and the reset stacks
* (xp4 and xp9 share the nodes of xn4 and xn9)
.meas tran ff_xn4 max par('abs(v(xff.db)-v(xff.net6))')
.meas tran ff_xn5 max par('abs(v(xff.net6)-v(xff.net9))')
.meas tran ff_xn6 max par('abs(v(xff.net9)-v(xff.net8))')
.meas tran ff_xn7 max par('abs(v(xff.net8))')
.meas tran ff_xp6 max par('abs(v(xff.net6)-v(xff.net7))')
.meas tran ff_xp5 max par('abs(v(vdd)-v(xff.net7))')
.meas tran ff_xn9 max par('abs(v(xff.net4)-v(xff.net5))')
.meas tran ff_xn10 max par('abs(v(xff.net5)-v(xff.net12))')
.meas tran ff_xn11 max par('abs(v(xff.net12))')
.meas tran ff_xp11 max par('abs(v(xff.net5)-v(xff.net3))')
.meas tran ff_xp10 max par('abs(v(vdd)-v(xff.net3))')
.meas tran ff_xn12 max par('abs(v(xff.net2)-v(xff.net11))')
.meas tran ff_xn13 max par('abs(v(xff.net11))')
.meas tran ff_xn0 max par('abs(v(xff.db)-v(xff.net10))')
.meas tran ff_xn1 max par('abs(v(xff.net10))')
.meas tran dfrbpq_stack_vds_v param='max(max(max(max(ff_xn4,ff_xn5),max(ff_xn6,ff_xn7)),max(max(ff_xp6,ff_xp5),max(ff_xn9,ff_xn10))),max(max(max(ff_xn11,ff_xp11),max(ff_xp10,ff_xn12)),max(max(ff_xn13,ff_xn0),ff_xn1)))'

* dlhq_1: the two clocked stacks of each polarity
.meas tran latch_xp6 max par('abs(v(xlatch.qint)-v(xlatch.net8))')
.meas tran latch_xp5 max par('abs(v(vdd)-v(xlatch.net8))')
.meas tran latch_xn5 max par('abs(v(xlatch.qint)-v(xlatch.net9))')
.meas tran latch_xn6 max par('abs(v(xlatch.net9))')
.meas tran latch_xp4 max par('abs(v(xlatch.net4)-v(xlatch.qint))')
.meas tran latch_xp3 max par('abs(v(vdd)-v(xlatch.net4))')
.meas tran latch_xn3 max par('abs(v(xlatch.qint)-v(xlatch.net7))')
.meas tran latch_xn4 max par('abs(v(xlatch.net7))')
.meas tran dlhq_stack_vds_v param='max(max(max(latch_xp6,latch_xp5),max(latch_xn5,latch_xn6)),max(max(latch_xp4,latch_xp3),max(latch_xn3,latch_xn4)))'

* outputs: highest above ground and lowest below it, each the vds of an output device
.meas tran nand2_peak_v max v(nand_y)
.meas tran nand2_dip_v min v(nand_y)
.meas tran and2_peak_v max v(and_x)
.meas tran and2_dip_v min v(and_x)
.meas tran dfrbpq_q_peak_v max v(ff_q)
.meas tran dlhq_q_peak_v max v(latch_q)

.end
