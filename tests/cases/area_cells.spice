* two-level netlist with known device footprints
.subckt unit a b vss
XM1 a b vss vss sg13_hv_nmos w=2u l=1u ng=2
XR1 a b vss rhigh w=0.5u l=10u
.ends unit

.subckt top a b vss
Xu1 a b vss unit
Xu2 a b vss unit
Xu3 b a vss leaf
XC1 a vss cap_cmim w=10u l=10u
+ m=2
.ends top

.subckt leaf a b vss
XQ1 a b vss vss npn13G2 Nx=1
XM2 a b vss vss sg13_hv_pmos w=1u l=0.5u m=2
.ends leaf
