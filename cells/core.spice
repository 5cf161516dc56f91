* aurtune analog core
.subckt core iin lp bp hp iref code0 code1 code2 code3 code4 code5 code6 bw0 bw1 tone az strobe cal done sign
+ vdda vddd vss

* references and bias currents
Xbias iref vref vdump vload vcn vcp ib_dac ib_in ib_c5 ib_tone ib_det ib_block hold vdda vss bias

* level shifters from the logic
Xup0 code0 c0 cb0 vddd vdda vss lsup
Xup1 code1 c1 cb1 vddd vdda vss lsup
Xup2 code2 c2 cb2 vddd vdda vss lsup
Xup3 code3 c3 cb3 vddd vdda vss lsup
Xup4 code4 c4 cb4 vddd vdda vss lsup
Xup5 code5 c5 cb5 vddd vdda vss lsup
Xup6 code6 c6 cb6 vddd vdda vss lsup
Xupbw0 bw0 bwh0 bwb0 vddd vdda vss lsup
Xupbw1 bw1 bwh1 bwb1 vddd vdda vss lsup
Xuptone tone toneh toneb vddd vdda vss lsup
Xupaz az azh azb vddd vdda vss lsup
Xupstrobe strobe strobeh strobeb vddd vdda vss lsup
Xupcal cal calh calb vddd vdda vss lsup
Xupdone done doneh doneb vddd vdda vss lsup

* code DAC, the half step follows the end of calibration
Xdac ib_dac c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 bwh0 bwh1 bwb0 bwb1 doneh doneb io1 io2 io3 io4
+ vdda vss dac

* input buffer, steering and highpass
* The input reaches n1 only after calibration, and then without its DC, so the filter sees nearly
* the same DC at n1 before, during and after calibration.
Xinput vref iin zin ib_in vcn vcp vdda vss cccii
Xhighpass zin highpass_out ib_block vdda vss highpass
Xsteer highpass_out n1 vdump lp3 lp rcal vload doneb doneh vdda vss steer

* filter
Xfilter n1 nx n2 n3 lp3 bp hp vref io1 io2 io3 io4 ib_c5 vcn vcp vdda vss biquad

* filter precharge
* While bias holds, n1 and n2 are tied to vref, so the filter starts at its operating point and does
* not ring at reset release.
XMprecharge1 n1 hold vref vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; wide for the 35.5 pF of C1
XMprecharge2 n2 hold vref vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The input pin is held as well, because its cell gets Io only once the pbias stack has headroom and
* the photodiode would pull iin below ground, past 1.5 V VCE on the cell's npn13G2.
XMprechargein iin hold vref vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* calibration tone and detector
Xtone ib_tone toneh toneb calh calb n1 vdda vss caltone
* The sample instants are delayed like the signal through the tone switch, the cells, Rcal and the
* preamp, so that the lock point lands near the filter centre rather than about 3% above it.
Xdelayaz azh az_late vdda vss delay
Xdelaystrobe strobeh strobe_late vdda vss delay
Xdetector rcal vload az_late strobe_late calh calb ib_det sign_high vdda vss detector
Xdown sign_high sign vddd vss dshift

* wire loads, estimated
Cw_zin zin vss 15f
Cw_lp3 lp3 vss 15f
Cw_rcal rcal vss 20f
Cw_sign sign_high vss 10f
Cw_hold hold vss 10f
.ends core
