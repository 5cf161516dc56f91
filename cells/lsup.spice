* vddd to vdda level shifter
.subckt lsup in out outb vddd vdda vss

* input copy inverted on vddd
XMIN inb in vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP inb in vddd vddd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; hv PMOS is weak at 1.08 V gate drive

* pull-downs
XMN1 na in vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.7u pd=12.7u ; still flips at vddd 0.95 V, ss, -40 C, 3.6 V
XMN2 nb inb vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.7u pd=12.7u

* cross-coupled loads
XMP1 na nb vdda vdda sg13_hv_pmos w=0.4u l=0.8u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; weak enough to lose, strong enough to keep the fall delay near 1 ns
XMP2 nb na vdda vdda sg13_hv_pmos w=0.4u l=0.8u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* output buffers
XMON out na vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOP out na vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBN outb nb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP outb nb vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads, estimated
Cw_na na vss 2f
Cw_nb nb vss 2f
.ends lsup
