.subckt th_core inp inn vcm phi1e phi1 phi2 phi2b bp bn topp topn vdd vss

* input switches onto the bottom plates
xbsp inp inn bp phi1 vdd vss bootstrap_switch
xbsn inn inp bn phi1 vdd vss bootstrap_switch

* top plates to vcm, opened first
xtop topp topn vcm phi1e vdd vss top_switch

* bottom-plate short in hold
xhold bp bn vcm phi2 phi2b vdd vss hold_switch

.ends
