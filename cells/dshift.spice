* vdda to vddd down-shifter
.subckt dshift in out vddd vss

* thick-oxide input stage on vddd
XMIN mid in vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP mid in vddd vddd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide PMOS against a 3.6 V NMOS gate drive

* output inverter
XMON out mid vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOP out mid vddd vddd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads, estimated
Cw_mid mid vss 1f
.ends dshift
