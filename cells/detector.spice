* detector: auto-zeroed npn13G2 preamp and StrongARM latch
.subckt detector in vload az strobe cal calb ibias out vdda vss

* bias input, cut and parked when cal is low
XMpin ibias calb pgate vdda sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpdiode pgate pgate vdda vdda sg13_hv_pmos w=14u l=2u ng=4 as=3.57p ad=2.38p ps=23.04u pd=15.36u ; gm/ID 6 at 2.5 uA a finger, hv PMOS table at L=2u
XMppark pgate cal vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Hold the pin at vss while it is cut off, so the bias sink rests at zero volts instead of floating.
XMnpinpark ibias calb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail mirrors
XMptailref tailgate pgate vdda vdda sg13_hv_pmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u ; one finger of XMpdiode, 2.5 uA
XMntailref tailgate tailgate vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; gm/ID 10 at 2.5 uA, hv NMOS table at L=2u
XMntail emitter tailgate vss vss sg13_hv_nmos w=48u l=2u ng=12 as=9.52p ad=8.16p ps=60.76u pd=52.08u ; 12 fingers, 30 uA
XMntail2 tail2 tailgate vss vss sg13_hv_nmos w=16u l=2u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u ; 4 fingers, 10 uA
XMntailpark tailgate calb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode gate, referred to ground
XMpcas casgate pgate vdda vdda sg13_hv_pmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u ; 2.5 uA
XMncas1 casgate casgate casmid1 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; three wide diodes keep the collectors low enough for 1.5 V VCE at ss_cold start-up
XMncas2 casmid1 casmid1 casmid2 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMncas3 casmid2 casmid2 vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 0.6 pF holds the cascode gate against the latch kick, which otherwise reaches the bases
* through the collectors and turns into a differential step across the unequal source
* resistances of in and vload.
XCcas casgate vss cap_cmim w=20u l=20u
XMncaspark casgate calb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset level for both storage stages
XMpref latchref pgate vdda vdda sg13_hv_pmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u ; 2.5 uA
XMnref1 latchref latchref refmid vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two diodes, 1.77 V at tt
XMnref2 refmid refmid vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCref latchref vss cap_cmim w=10u l=10u

* preamp
* Self-heating is off on both npn13G2: at 15 uA and 1 V it is negligible, and its limiter
* returns NaN at zero current, which stops the operating point with cal low.
XQa colla in emitter vss npn13G2 Nx=1 selft=0
XQb collb vload emitter vss npn13G2 Nx=1 selft=0
XMncasa prea casgate colla vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; gm/ID 10 at 15 uA
XMncasb preb casgate collb vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Tie each collector to its base when cal is low. Otherwise the collectors float between two
* off junctions and keep whatever voltage power-down or the operating point left there.
XMcollparka colla calb in vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcollparkb collb calb vload vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The loads are 41.5 kOhm at typ for a gain of 23. Larger loads add gain and delay, and every
* ns of delay moves the lock point by about 0.3% of fo.
XRloada vdda prea vdda rhigh w=1u l=28u
XRloadb vdda preb vdda rhigh w=1u l=28u

* first offset storage
XCstorea prea sensea cap_cmim w=11.5u l=11.5u ; 200 fF, large against the second stage gates
XCstoreb preb senseb cap_cmim w=11.5u l=11.5u
XMaza sensea azint latchref vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMazb senseb azint latchref vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PMOS halves on azbar make every az switch a transmission gate, because at ss_cold the NMOS alone is
* barely on at latchref and the stores would not settle within the az phase.
XMazpa sensea azbar latchref vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMazpb senseb azbar latchref vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second stage
* It keeps the latch kick off the first storage nodes.
XMgaina gaina sensea tail2 vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; gm/ID 15 at 5 uA, hv NMOS table at L=0.45u
XMgainb gainb senseb tail2 vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRgaina vdda gaina vdda rhigh w=1u l=28u ; gain of 3 at 0.2 V drop, 10 uA tail
XRgainb vdda gainb vdda rhigh w=1u l=28u

* second offset storage, crossed so that out keeps its sign
XCholda gaina latb cap_cmim w=8u l=8u ; 100 fF, large against the latch input
XCholdb gainb lata cap_cmim w=8u l=8u
XMazc lata azint latchref vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMazd latb azint latchref vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMazpc lata azbar latchref vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMazpd latb azbar latchref vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* az and strobe buffers
* Both buffers drive the same load (the latch clock gates and four NMOS az switch gates, real or
* dummy), and both inverters drive four PMOS switch gates, so their delays cancel in the sampled
* difference.
XMazinvp azbar az vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMazinvn azbar az vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMazbufp azint azbar vdda vdda sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMazbufn azint azbar vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMstinvp strobebar strobe vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMstinvn strobebar strobe vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMstbufp strobeint strobebar vdda vdda sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMstbufn strobeint strobebar vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* dummy loads
XMdaztail vss azint vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of XMltail
XMdazres1 vdda azint vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies of the reset devices
XMdazres2 vdda azint vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdazres3 vdda azint vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdazres4 vdda azint vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdstsw1 latchref strobeint latchref vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies of the az switches
XMdstsw2 latchref strobeint latchref vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdstsw3 latchref strobeint latchref vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdstsw4 latchref strobeint latchref vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdstp1 latchref strobebar latchref vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copies of the PMOS az switches
XMdstp2 latchref strobebar latchref vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdstp3 latchref strobebar latchref vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdstp4 latchref strobebar latchref vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* StrongARM latch
XMltail tail strobeint vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlina dra lata tail vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; L=1u for matching
XMlinb drb latb tail vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlna outa outb dra vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlnb outb outa drb vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlpa outa outb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlpb outb outa vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMresoa outa strobeint vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMresob outb strobeint vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMresda dra strobeint vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMresdb drb strobeint vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch output inverters
* Each StrongARM output drives one inverter, and both inverters are in the same state when
* the latch fires, so the previous sign never loads one side more than the other.
XMinvap seta outa vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinvan seta outa vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinvbp setb outb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinvbn setb outb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* set-reset latch, holds the sign through the reset phase
XMsrpa1 srmida seta vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsrpa2 hold holdbar srmida vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsrna1 hold seta vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsrna2 hold holdbar vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsrpb1 srmidb setb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsrpb2 holdbar hold srmidb vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsrnb1 holdbar setb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsrnb2 holdbar hold vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output driver
XMoutp out holdbar vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoutn out holdbar vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads, estimated
Cw_prea prea vss 5f
Cw_preb preb vss 5f
Cw_sensea sensea vss 3f
Cw_senseb senseb vss 3f
Cw_gaina gaina vss 3f
Cw_gainb gainb vss 3f
Cw_lata lata vss 3f
Cw_latb latb vss 3f
Cw_in in vss 3f
Cw_azint azint vss 5f
Cw_strobeint strobeint vss 5f
.ends detector
