* aurtune code DAC, Io1 to Io4 sinks
.subckt dac ibias c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 bw0 bw1 bwb0 bwb1 half halfb io1 io2 io3 io4 vdda vss

* PMOS sources are stacks of two w=0.3u l=10u devices, one stack per Iu/2.
* With I_DAC = 4*Io1 a stack carries 31.4 nA at gm/ID 5.3 (DC run, beyond the table's l=8u).

* reference diode, 10 uA out of ibias
XMRa ar ibias vdda vdda sg13_hv_pmos w=0.3u l=10u m=318 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 318 units set Io1 = 1.95 uA at code 60
XMRb ibias ibias ar vdda sg13_hv_pmos w=0.3u l=10u m=318 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* fixed 64 Iu segment
XMFa af ibias vdda vdda sg13_hv_pmos w=0.3u l=10u m=128 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMFb sf ibias af vdda sg13_hv_pmos w=0.3u l=10u m=128 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMFon sum vss sf vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; always on, matches the drop of the bit switches

* half step, Iu/2
XMHa ah ibias vdda vdda sg13_hv_pmos w=0.3u l=10u m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHb sh ibias ah vdda sg13_hv_pmos w=0.3u l=10u m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHon sum halfb sh vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMHoff dump half sh vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* code bits, binary weights
XM0a a0 ibias vdda vdda sg13_hv_pmos w=0.3u l=10u m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM0b s0 ibias a0 vdda sg13_hv_pmos w=0.3u l=10u m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM0on sum cb0 s0 vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small for low charge injection, drop at most 60 mV (64 Iu, ss_cold)
XM0off dump c0 s0 vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XM1a a1 ibias vdda vdda sg13_hv_pmos w=0.3u l=10u m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1b s1 ibias a1 vdda sg13_hv_pmos w=0.3u l=10u m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1on sum cb1 s1 vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1off dump c1 s1 vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XM2a a2 ibias vdda vdda sg13_hv_pmos w=0.3u l=10u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2b s2 ibias a2 vdda sg13_hv_pmos w=0.3u l=10u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2on sum cb2 s2 vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2off dump c2 s2 vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XM3a a3 ibias vdda vdda sg13_hv_pmos w=0.3u l=10u m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3b s3 ibias a3 vdda sg13_hv_pmos w=0.3u l=10u m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3on sum cb3 s3 vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3off dump c3 s3 vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XM4a a4 ibias vdda vdda sg13_hv_pmos w=0.3u l=10u m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM4b s4 ibias a4 vdda sg13_hv_pmos w=0.3u l=10u m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM4on sum cb4 s4 vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4off dump c4 s4 vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XM5a a5 ibias vdda vdda sg13_hv_pmos w=0.3u l=10u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM5b s5 ibias a5 vdda sg13_hv_pmos w=0.3u l=10u m=64 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM5on sum cb5 s5 vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM5off dump c5 s5 vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XM6a a6 ibias vdda vdda sg13_hv_pmos w=0.3u l=10u m=128 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM6b s6 ibias a6 vdda sg13_hv_pmos w=0.3u l=10u m=128 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM6on sum cb6 s6 vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM6off dump c6 s6 vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* I_DAC into a stacked diode
* Mirror and cascode keep one density each, so every output mirror sees the diode's own VDS.
* NMOS units are stacks of two w=2u l=8u devices at Io1/2 each.
XMN0a tn0 ng vss vss sg13_hv_nmos w=2u l=8u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stack gm/ID 4.7 at 1 uA (DC run), one l=8u device is 6.4 in the hv table
XMN0b ng ng tn0 vss sg13_hv_nmos w=2u l=8u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC0 sum sum ng vss sg13_hv_nmos w=2u l=2u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide cascode keeps the sum node low for PMOS headroom

* dump diode, sized like the sum side
XMNDa tnd nd vss vss sg13_hv_nmos w=2u l=8u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNDb nd nd tnd vss sg13_hv_nmos w=2u l=8u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCD dump dump nd vss sg13_hv_nmos w=2u l=2u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Io1, two units
XMN1a tn1 ng vss vss sg13_hv_nmos w=2u l=8u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1b x1 ng tn1 vss sg13_hv_nmos w=2u l=8u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC1 io1 sum x1 vss sg13_hv_nmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Io2, eight units
XMN2a tn2 ng vss vss sg13_hv_nmos w=2u l=8u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2b x2 ng tn2 vss sg13_hv_nmos w=2u l=8u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC2 io2 sum x2 vss sg13_hv_nmos w=2u l=2u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Io3, eight units
XMN3a tn3 ng vss vss sg13_hv_nmos w=2u l=8u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN3b x3 ng tn3 vss sg13_hv_nmos w=2u l=8u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC3 io3 sum x3 vss sg13_hv_nmos w=2u l=2u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Io4 base, one unit
XMN4a tn4 ng vss vss sg13_hv_nmos w=2u l=8u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4b x4 ng tn4 vss sg13_hv_nmos w=2u l=8u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC4 io4 sum x4 vss sg13_hv_nmos w=2u l=2u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Io4 trim, bw0 one unit and bw1 two units
* An unused trim unit is steered to vdda rather than switched off, so its cascode never collapses.
XMN5a tn5 ng vss vss sg13_hv_nmos w=2u l=8u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN5b x5 ng tn5 vss sg13_hv_nmos w=2u l=8u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC5 y5 sum x5 vss sg13_hv_nmos w=2u l=2u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS5on y5 bwb0 io4 vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; PMOS, since an NMOS gate at vdda cannot pass a 2.4 V pin
XMS5off y5 bw0 vdda vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMN6a tn6 ng vss vss sg13_hv_nmos w=2u l=8u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN6b x6 ng tn6 vss sg13_hv_nmos w=2u l=8u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC6 y6 sum x6 vss sg13_hv_nmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS6on y6 bwb1 io4 vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS6off y6 bw1 vdda vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads, estimated
Cw_sum sum vss 10f
Cw_dump dump vss 10f
Cw_ng ng vss 10f
Cw_ibias ibias vdda 5f
.ends dac
