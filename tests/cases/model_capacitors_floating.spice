* capacitor parser case: a unit between two signal nodes, which the model can't place
.subckt filter n1 n2 vss
XCa n1 n2 cap_cmim w=76.9u l=76.9u
Cw_n1 n1 vss 10f
.ends filter
