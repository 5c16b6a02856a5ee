.subckt sample_caps bp bn topp topn vss

* sampling capacitors
xcp topp bp cap_cmim w=36.5u l=36.5u ; 2.00 pF at typical from 1.5 fF/um2 and 40 aF/um, one square a side
xcn topn bn cap_cmim w=36.5u l=36.5u ; matched to xcp

* estimated parasitics
cbp bp vss 14f ; estimated parasitic, metal5 bottom plate 37.7 um square after the 0.6 um MIM.c enclosure, at 7.1 aF/um2 and 27.5 aF/um to substrate (kit magic extraction rules, metal5 to substrate)
cbn bn vss 14f ; estimated parasitic, as cbp
ctp topp vss 2f ; estimated wire load, 20 um topmetal1 lead-out from the capacitor edge
ctn topn vss 2f ; estimated wire load, as ctp

.ends sample_caps
