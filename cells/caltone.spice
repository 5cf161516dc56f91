* caltone: steered +-1.5 uA calibration tone into n1
.subckt caltone ibias tone toneb cal calb out vdda vss

* reference, 5 uA in ten units
XMpin ibias calb pgate vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpref pgate pgate vdda vdda sg13_hv_pmos w=50u l=4u ng=10 as=10.2p ad=8.5p ps=64.08u pd=53.4u ; gm/ID 10 at 0.5 uA a unit, hv PMOS table at L=4u

* source, +1.5 uA
XMpsrc pout pgate vdda vdda sg13_hv_pmos w=15u l=4u ng=3 as=3.4p ad=3.4p ps=21.36u pd=21.36u ; three units of XMpref

* copy for the sink reference
* Its drain sits within 0.2 V of the source unit's drain, so the two match without a cascode.
XMpcopy ncas pgate vdda vdda sg13_hv_pmos w=15u l=4u ng=3 as=3.4p ad=3.4p ps=21.36u pd=21.36u ; three units of XMpref
XMncasref ncas ncas ngate vss sg13_hv_nmos w=4.8u l=1u ng=3 as=1.088p ad=1.088p ps=7.76u pd=7.76u
XMnref ngate ngate vss vss sg13_hv_nmos w=4.8u l=4u ng=3 as=1.088p ad=1.088p ps=7.76u pd=7.76u ; gm/ID 10 at 0.5 uA a finger, hv NMOS table at L=4u

* sink, -1.5 uA
* The stacked diodes give the sink the drain voltage of its reference. The hv NMOS output
* conductance at L=4u is about eight times the PMOS one, so the sink alone needs the cascode.
XMnsnk nsrc ngate vss vss sg13_hv_nmos w=4.8u l=4u ng=3 as=1.088p ad=1.088p ps=7.76u pd=7.76u ; matches XMnref
XMnsnkcas nout ncas nsrc vss sg13_hv_nmos w=4.8u l=1u ng=3 as=1.088p ad=1.088p ps=7.76u pd=7.76u ; matches XMncasref

* dump node held near out
* 3 uA through two diodes keeps the dump between 1.35 and 1.46 V while it takes +1.5 or
* -1.5 uA, so pout and nout hardly move when the tone switches.
XMphold dump pgate vdda vdda sg13_hv_pmos w=30u l=4u ng=6 as=6.8p ad=5.1p ps=42.72u pd=32.04u ; six units, 3 uA
XMndump1 dump dump dumpmid vss sg13_hv_nmos w=18u l=1u ng=3 as=4.08p ad=4.08p ps=25.36u pd=25.36u ; weak inversion for a small swing
XMndump2 dumpmid dumpmid vss vss sg13_hv_nmos w=18u l=1u ng=3 as=4.08p ad=4.08p ps=25.36u pd=25.36u

* steering
XMpon out toneb pout vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small for little feedthrough
XMpdump dump tone pout vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnon out toneb nout vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMndump dump tone nout vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down parking
XMppark pgate cal vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnpinpark ibias calb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnpark1 ngate calb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnpark2 ncas calb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads, estimated
Cw_out out vss 5f
Cw_pout pout vss 2f
Cw_nout nout vss 2f
Cw_dump dump vss 3f
.ends caltone
