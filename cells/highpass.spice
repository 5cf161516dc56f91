* highpass: input current minus its lowpassed copy, so the photodiode average never reaches n1
.subckt highpass in out ibias vdda vss

* 8 uA bias into the input diode
XMpbias ibias ibias vdda vdda sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; VSG 1.2 V at 8 uA, leaves 1.4 V for out at 3.0 V
XMpsource in ibias vdda vdda sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* input diode and direct copy
XMin in in vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/ID 2.6 for matching, input node near 1.4 V
XMdirect out in vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* lowpass copy, 1 MOhm and 1.6 pF, 100 kHz
* The capacitor starts from zero at power-up and has settled to the input average long before
* calibration ends, so nothing shorts the resistor.
XRfilter in lowpass vss rhigh w=0.5u l=310u
XCfilter lowpass vss cap_cmim w=32.6u l=32.6u
XMlow return lowpass vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* lowpass copy back into out
XMreturn return return vdda vdda sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 30 MOhm at 8 uA
XMoutput out return vdda vdda sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* wire loads, estimated
Cw_in in vss 5f
Cw_out out vss 5f
Cw_return return vss 3f
.ends highpass
