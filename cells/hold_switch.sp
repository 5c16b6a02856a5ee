.subckt hold_switch bp bn vcm phi phib vdd vss

* bottom plate short
xns bp phi bn vss sg13_lv_nmos w=4u l=0.5u ng=1 ; ron_nmos_cold, l 0.5 is lowest at vgs 0.48 vsb 0.6 (18.6 kohm um), with xps and the ties rc/2 0.23 ns at cold into 120 fF a plate
xps bp phib bn vdd sg13_lv_pmos w=6u l=0.26u ng=1 ; ron_pmos_cold, l 0.26 is lowest at vsg 0.6 (36 to 65 kohm um), carries the upper half

* vcm ties
xnp bp phi vcm vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; common mode only, narrow to keep the load on phi small
xpp bp phib vcm vdd sg13_lv_pmos w=1u l=0.26u ng=1 ; common mode only, paired with xnp
xnn bn phi vcm vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; mirror of xnp
xpn bn phib vcm vdd sg13_lv_pmos w=1u l=0.26u ng=1 ; mirror of xpp

.ends hold_switch
