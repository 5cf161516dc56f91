* capacitor parser case: two subcircuits, kit units and plain wire loads, inline comments
.subckt other a vss
XCo a vss cap_cmim w=10u l=10u
.ends other

.subckt filter n1 n2 nx vss
XCa n1 vss cap_cmim w=76.9u l=76.9u ; first unit
XCb n1 vss cap_cmim w=76.9u l=76.9u
XCc n2 vss cap_cmim l=50.7u w=50.7u $ reversed keys
Xamp n1 n2 vss amplifier gain=2
Cw_n1 n1 vss 10f
Cw_n2 n2 vss 5f
Cw_n2b n2 vss 2.5f
Cw_nx nx vss 0.01p
.ends filter
