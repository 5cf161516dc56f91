* bias: 1.4 V references, cascode gates and current sinks from IREF

.subckt bias iref vref vdump vload vcn vcp ib_dac ib_in ib_c5 ib_tone ib_det ib_block hold vdda vss

* reference diode
XMref iref iref vss vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 1 uA/um, about 0.8 V on the pin

* nmos cascode gate
XMnstack ncascode pbias vdda vdda sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 uA
XMncas2 ncascode ncascode nstack vss sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; sink cascode density
XMncas1 nstack nstack vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; sink density

* pmos reference, the lower diode gives vcp
XMpsource vcp iref vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5 uA
XMpref pbias pbias vdda vdda sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 0.5 uA/um
XMpref2 vcp vcp pbias vdda sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; vcp about vdda-2.2 V at tt

* current sinks, cascoded
XMsdac dac_source iref vss vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 10 uA
XMcdac ib_dac ncascode dac_source vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMsin in_source iref vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4 uA, the input cell's Z offset scales with it
XMcin ib_in ncascode in_source vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsc5 c5_source iref vss vss sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 20 uA
XMcc5 ib_c5 ncascode c5_source vss sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMstone tone_source iref vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5 uA
XMctone ib_tone ncascode tone_source vss sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMsdet det_source iref vss vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 10 uA
XMcdet ib_det ncascode det_source vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMsblock block_source iref vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 8 uA
XMcblock ib_block ncascode block_source vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* follower gate string
* The replica diode sits between the resistors so the followers' VGS cancels and their outputs land on the tap.
* The tap is a fraction of vdda less part of a VGS (1.41 V at tt, 1.19 V at ss_cold, 1.64 V at ff_hot),
* which keeps the headroom above and below the cells balanced at 3.0 V.
XRga vdda follower_gate vss rhigh w=0.5u l=180u
XMfrep follower_gate follower_gate ref_tap vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same density as the followers
XRgb ref_tap vss vss rhigh w=0.5u l=290u
* The 1 pF that keeps the three outputs apart at 2 MHz is split between the rails like the string, so the
* gate tracks vdda while the supply ramps instead of lagging it by the string's 0.4 us.
XCfgatetop follower_gate vdda cap_cmim w=20.5u l=20.5u ; 0.62 pF
XCfgatebottom follower_gate vss cap_cmim w=16u l=16u ; 0.38 pF

* npn collector cascode gate string
* vcn sits one replica VGS above a tap at 1.95 V, so the npn collectors in the cells stay 0.4 to 0.6 V above X
* and their VCE stays below 0.9 V at every corner.
XRna vdda vcn vss rhigh w=0.5u l=70u
XMnrep vcn vcn cascode_tap vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as XMcas in cccii
XRnb cascode_tap vss vss rhigh w=0.5u l=390u
XCvcn vcn vss cap_cmim w=26u l=26u ; 1 pF against collector swing on six gates

* vref follower
* Each output is a super source follower. The 0.1 pF Miller capacitor sets the loop bandwidth and keeps the
* output below 1 kOhm at 2 MHz with up to 1 pF of load.
* The vref follower runs at four times the current of the other two and reaches the cells through a 2 kOhm,
* 5 pF lowpass, because its noise reaches Rcal through c1 and c3. The resistor also damps the follower
* against the 5 pF, which alone would peak near 20 MHz.
XMrsource ref_drive source_gate vdda vdda sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 8 uA
XRsgate pbias source_gate vss rhigh w=0.5u l=200u ; 540 kOhm and 1 pF keep pbias noise off the follower
XCsgate source_gate vdda cap_cmim w=26u l=26u
XMrfollow ref_drive follower_gate ref_out vss sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; four units at the density of XMfrep
XMrpush ref_out ref_drive vdda vdda sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 6 uA idle
XMrsink ref_out iref vss vss sg13_hv_nmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u ; 14 uA, sinks up to 6 uA
XCref ref_drive ref_out cap_cmim w=8u l=8u
XMrbypass pbias ready source_gate vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; shorts the gate filter while holding
XRvref ref_out vref vss rppd w=1u l=7.7u ; 2 kOhm
XMvrefbypass ref_out hold vref vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; the precharge of C1 draws through it while holding
XCvref vref vss cap_cmim w=57.7u l=57.7u ; 5 pF

* vdump follower
XMdsource dump_drive pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdfollow dump_drive follower_gate vdump vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdpush vdump dump_drive vdda vdda sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdsink vdump iref vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XCdump dump_drive vdump cap_cmim w=8u l=8u

* vload follower
XMlsource load_drive pbias vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlfollow load_drive follower_gate vload vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlpush vload load_drive vdda vdda sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMlsink vload iref vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XCload load_drive vload cap_cmim w=8u l=8u

* start-up
* The kick pulls the DAC reference diode's 9 pF of gate down soon after the supply, so the cells get Io
* at once. The sense stacks are DAC units, and their copy pulls starting low once the DAC carries about a
* quarter of its current. A capacitor to vdda lifts starting with the supply, because its pull-up waits
* for pbias.
XMsensea sense_mid ib_dac vdda vdda sg13_hv_pmos w=0.3u l=10u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 64 DAC stacks, 2 uA at full current
XMsenseb sense_diode ib_dac sense_mid vdda sg13_hv_pmos w=0.3u l=10u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsensediode sense_diode sense_diode vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsensecopy starting sense_diode vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMstartpull starting pbias vdda vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pbias density, 500 nA
XCstart starting vdda cap_cmim w=6u l=6u ; 55 fF
XMstartedp started starting vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMstartedn started starting vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds started low against the supply ramp
XCstarted started vss cap_cmim w=4u l=4u

* pbias stack headroom
* On a slow ramp the DAC is up long before the pbias and vcp diodes have their headroom (vdda near 2.5 V
* at ss_cold). One finger of the pbias diode against 2 uA from iref raises stacked once the diode
* carries 80% of its current.
XMstackp stacked pbias vdda vdda sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; one XMpref finger, 2.5 uA
XMstackn stacked iref vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA, wide enough to mirror iref
XCstacked stacked vss cap_cmim w=2u l=2u

* hold until the DAC is up and the stack has its headroom
XMholdpa hold started vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMholdpb hold stacked vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMholdna hold started hold_mid vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMholdnb hold_mid stacked vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XChold hold vdda cap_cmim w=4u l=4u
XMreadyp ready hold vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMreadyn ready hold vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCready ready vss cap_cmim w=4u l=4u

* fast copy of the follower gate string
* The gate string settles with 0.4 us and its capacitive split does not match its DC ratio, so a string
* of a tenth of the resistance drives the gate while hold is high. It draws nothing afterwards.
XRfasta vdda fast_gate vss rhigh w=0.5u l=18u
XMfastrep fast_gate fast_gate fast_tap vss sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; ten XMfrep
XRfastb fast_tap fast_bottom vss rhigh w=0.5u l=29u
XMfastoff fast_bottom hold vss vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 0.5% of XRfastb
XMfastn follower_gate hold fast_gate vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfastp follower_gate ready fast_gate vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* While starting, the kick adds about 80 uA to ib_dac.
XMkick ib_dac starting kick_drain vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMkicksink kick_drain iref vss vss sg13_hv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* The drive nodes of the three followers float low while their sources start, which would turn the push
* devices fully on, so they are held at vdda until the DAC is up. They are let go before hold ends, so
* the precharge of C1 runs through the whole follower and not a bare source follower.
XMrstart ref_drive started vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdstart dump_drive started vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlstart load_drive started vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads, estimated
Cw_iref iref vss 10f
Cw_pbias pbias vss 10f
Cw_ncascode ncascode vss 10f
Cw_vref vref vss 20f
Cw_vdump vdump vss 10f
Cw_vload vload vss 10f
Cw_starting starting vss 2f
Cw_hold hold vss 5f

.ends bias
