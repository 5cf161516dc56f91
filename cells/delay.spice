* matched delay for the auto-zero and strobe paths
.subckt delay in out vdda vss

* four loaded inverters, non-inverting
XMn1 n1 in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so the load sets the delay
XMp1 n1 in vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1 n1 vss cap_cmim w=11u l=11u ; 180 fF
XMn2 n2 n1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp2 n2 n1 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2 n2 vss cap_cmim w=11u l=11u
XMn3 n3 n2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp3 n3 n2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3 n3 vss cap_cmim w=11u l=11u
XMn4 out n3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; output stage drives the detector buffer
XMp4 out n3 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads, estimated
Cw_out out vss 5f
.ends delay
