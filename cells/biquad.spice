* plus-type CCCII universal biquad, five cells and three grounded MIM capacitors

.subckt biquad n1 nx n2 n3 lp bp hp vref io1 io2 io3 io4 io5 vcn vcp vdda vss

* conveyors
Xc1 vref n1 n2 io1 vcn vcp vdda vss cccii
Xc2 n2 nx n1 io2 vcn vcp vdda vss cccii
Xc3 vref nx lp io3 vcn vcp vdda vss cccii
Xc4 vref n1 bp io4 vcn vcp vdda vss cccii
Xc5 n1 n3 hp io5 vcn vcp vdda vss cccii

* integrating capacitors
* C1 and C2 follow the measured Rx*Io (17.0 mV at Io1, 19.6 mV at Io2) and alpha (0.98) rather than the
* ideal 15 mV. That puts fo at 2.00 MHz for Io1 = 1.95 uA and Q near 2 with Io2 = 4*Io1 and Io4 = Io1.
* C3 is one C1 unit, so the HP passband gain stays at 0.25.
XC1a n1 vss cap_cmim w=76.9u l=76.9u ; four 8.9 pF units, 35.5 pF
XC1b n1 vss cap_cmim w=76.9u l=76.9u
XC1c n1 vss cap_cmim w=76.9u l=76.9u
XC1d n1 vss cap_cmim w=76.9u l=76.9u
XC2 n2 vss cap_cmim w=50.7u l=50.7u ; 3.86 pF
XC3 n3 vss cap_cmim w=76.9u l=76.9u ; 8.9 pF, HP pole near 16 MHz at Io5 = 20 uA

* wire loads, estimated
Cw_n1 n1 vss 10f
Cw_n2 n2 vss 10f
Cw_nx nx vss 10f
Cw_n3 n3 vss 10f

.ends biquad
