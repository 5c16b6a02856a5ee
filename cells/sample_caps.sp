.subckt sample_caps bp bn topp topn vss

* sampling capacitors, units of one common-centroid row
xcp1 topp bp cap_cmim w=18.2u l=18.2u ; 1.5 fF/um2 and 40 aF/um give 500 fF, four a side 2.00 pF
xcp2 topp bp cap_cmim w=18.2u l=18.2u ; as xcp1
xcp3 topp bp cap_cmim w=18.2u l=18.2u ; as xcp1
xcp4 topp bp cap_cmim w=18.2u l=18.2u ; as xcp1
xcn1 topn bn cap_cmim w=18.2u l=18.2u ; matched to xcp1
xcn2 topn bn cap_cmim w=18.2u l=18.2u ; matched to xcp2
xcn3 topn bn cap_cmim w=18.2u l=18.2u ; matched to xcp3
xcn4 topn bn cap_cmim w=18.2u l=18.2u ; matched to xcp4

* the dummy units have both plates on vss and no line here

.ends sample_caps
