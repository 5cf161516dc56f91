* CCCII+ cell, npn13G2 and weak-inversion PMOS translinear loop

.subckt cccii y x z io vcn vcp vdda vss

* io diode and bias copies
XMio io io vdda vdda sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; L=2 for copy accuracy, VSG 1.25 V at 40 uA ss_cold
XMbase base io vdda vdda sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; same as XMio
XMstack ncascode io vdda vdda sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; same as XMio

* sink reference and nmos cascode gate
XMsink sink sink vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; wide so the y sink keeps 0.3 V at 20 uA, ss_cold
XMncb ncascode ncascode sink vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; replica of XMbotcas

* pmos cascode gate, quarter-size replica of XMtop and XMtopcas
* The gate tracks Io, so the output mirror drain sits at the diode's own VSD from 0.25 to 40 uA.
* A fixed vcp from bias costs about 2% of alpha at the ends of that range, so vcp is not used here.
XMrep1 replica replica vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; XMtop/4
XMrep2 pcascode pcascode replica vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; XMtopcas/4
XMrepsink pcascode sink vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; Io/4

* y side of the loop
* Self-heating is off on every npn13G2: at 20 uA and 0.8 V it is below 0.2 K, and its limiter
* returns NaN at zero current, which stops the operating point.
* Q1 and Q3 are each two units in parallel, so the pair can be drawn in common centroid.
XQ1a base base y vss npn13G2 Nx=1 selft=0
XQ1b base base y vss npn13G2 Nx=1 selft=0
* M2 and M4 are split in halves so that the layout can interleave them. Its dummy gates and dummy
* npn13G2 units have every terminal on one net, and LVS drops them, so they are not listed here.
XM2a gate gate y y sg13_hv_pmos w=10u l=0.45u ng=2 as=1.9p ad=1.9p ps=10.76u pd=10.76u ; gm/ID 20 at 2 uA in weak inversion, well on source
XM2b gate gate y y sg13_hv_pmos w=10u l=0.45u ng=2 as=1.9p ad=1.9p ps=10.76u pd=10.76u
XMysink gate sink vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matches XMsink

* x side of the loop, collector behind a ground-referred cascode
XQ3a collector base x vss npn13G2 Nx=1 selft=0 ; two units, as for Q1
XQ3b collector base x vss npn13G2 Nx=1 selft=0
XMcas pmirror vcn collector vss sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; drain between two fingers, least junction on pmirror
XM4a nmirror gate x x sg13_hv_pmos w=10u l=0.45u ng=2 as=1.9p ad=1.9p ps=10.76u pd=10.76u ; matches XM2a
XM4b nmirror gate x x sg13_hv_pmos w=10u l=0.45u ng=2 as=1.9p ad=1.9p ps=10.76u pd=10.76u

* top mirror to z
XMtop pmirror pmirror vdda vdda sg13_hv_pmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; gm/ID 13 at 2 uA for delay, VSG 1.06 V at 20 uA ss_cold, drain between two fingers
XMtopout pout pmirror vdda vdda sg13_hv_pmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matches XMtop
XMtopcas z pcascode pout vdda sg13_hv_pmos w=4u l=0.45u ng=2 as=0.76p ad=1.36p ps=4.76u pd=9.36u ; matches XMtop, source between two fingers on pout

* bottom mirror to z
XMbot nmirror nmirror vss vss sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; short for delay, keeps XM4 saturated at 20 uA, drain between two fingers
XMbotout nout nmirror vss vss sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; matches XMbot
XMbotcas z ncascode nout vss sg13_hv_nmos w=2u l=0.45u ng=2 as=0.38p ad=0.68p ps=2.76u pd=5.36u ; matches XMbot, source between two fingers on nout

.ends cccii
