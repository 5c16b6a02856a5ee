.subckt wake_switch bp bn topp topn vcm short short_b tie vdd vss

* slow short gates
* Both gates ramp together over about 2 ns. The charge that the nmos gate puts on the floating
* plates before the devices conduct is then taken back by the pmos gate, so a plate that sits
* at a rail is not kicked past it. The ramp also removes the overshoot of the standard cells.
xr_short short short_n vss rhigh w=0.5u l=8u ; about 22 kohm, 2 ns with xc_short
xc_short short_n vss cap_cmim w=8u l=8u ; 97 fF, about seven times the gates it drives
xr_short_b short_b short_p vss rhigh w=0.5u l=8u ; matched to xr_short
xc_short_b short_p vss cap_cmim w=8u l=8u ; matched to xc_short

* short across each capacitor
* Equal nmos and pmos widths cancel their junctions' change on the top plate, which sits on
* the drain, the shared middle finger.
xsn_p topp short_n bp vss sg13_lv_nmos w=3u l=0.26u ng=2 ; with xsp_p 10 kohm at worst, mid-rail at cold, 22 ns into 2.2 pF, 1.6 kohm at fast, wake_ron
xsp_p topp short_p bp vdd sg13_lv_pmos w=3u l=0.26u ng=2 ; carries the upper half, top-plate change 0.04 fF a side with xsn_p, wake_ron
xsn_n topn short_n bn vss sg13_lv_nmos w=3u l=0.26u ng=2 ; mirror of xsn_p
xsp_n topn short_p bn vdd sg13_lv_pmos w=3u l=0.26u ng=2 ; mirror of xsp_p

* slow tie gate
xr_tie tie tie_n vss rhigh w=0.5u l=8u ; about 22 kohm, 2 ns with xc_tie
xc_tie tie_n vss cap_cmim w=8u l=8u ; 97 fF

* bottom plates to vcm
* The closed short takes each top plate along, so no tie device loads a top plate. One nmos
* suffices because its vcm end is never above 0.6 V.
xtn_p bp tie_n vcm vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; 100 kohm at cold, ten times the short there, 10 ns into 0.1 pF of plate parasitics, wake_ron
xtn_n bn tie_n vcm vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; mirror of xtn_p

.ends wake_switch
