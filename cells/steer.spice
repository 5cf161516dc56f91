* steer: input and lowpass steering for calibration, with Rcal
.subckt steer zin n1 vdump lp3 lpout rcal vload cal calb vdda vss

* input buffer Z to n1 in run
XMrunin zin calb n1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 3 kOhm on at 1.4 V against 5 MOhm, small for charge and load
XMrunip zin cal n1 vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input buffer Z to vdump in cal
XMcalin zin cal vdump vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcalip zin calb vdump vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* c3 Z to lpout in run
XMrunln lp3 calb lpout vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrunlp lp3 cal lpout vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* c3 Z to rcal in cal
XMcalln lp3 cal rcal vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcallp lp3 calb rcal vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Rcal
XRcal rcal vload vss rppd w=2u l=77.1u ; 10.0 kOhm at res_typ

* wire loads, estimated
Cw_zin zin vss 3f
Cw_lp3 lp3 vss 3f
Cw_rcal rcal vss 5f
.ends steer
