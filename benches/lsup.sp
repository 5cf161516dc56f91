aurtune lsup and dshift bench: delays at the running corner

.lib cornerMOShv.lib mos_tt
.include ../cells/lsup.spice
.include ../cells/dshift.spice

.param vdd=3.3 vddd=1.2
.options method=gear reltol=1e-4

Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}

* logic input, 200 ps edges through 50 Ohm
Vin ins 0 PULSE(0 {vddd} 10n 200p 200p 40n 100n)
Rin ins in 50

* lsup, loaded by a dac switch pair and its wiring
Xup in out outb vddd vdda 0 lsup
XMLa vdda out vdda vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLb vdda outb vdda vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw_out out 0 20f
Cw_outb outb 0 20f

* dshift back to vddd, loaded by a logic input
Xdown out back vddd 0 dshift
Cw_back back 0 5f

.control
set num_threads=1
tran 10p 120n
let level = v(vddd)[0]/2
set low_half = "$&level"
let level = v(vdda)[0]/2
set high_half = "$&level"

meas tran lsup_rise_s trig v(in) val=$low_half rise=1 targ v(out) val=$high_half rise=1
meas tran lsup_fall_s trig v(in) val=$low_half fall=1 targ v(out) val=$high_half fall=1
meas tran lsupb_fall_s trig v(in) val=$low_half rise=1 targ v(outb) val=$high_half fall=1
meas tran lsupb_rise_s trig v(in) val=$low_half fall=1 targ v(outb) val=$high_half rise=1
meas tran dshift_rise_s trig v(out) val=$high_half rise=1 targ v(back) val=$low_half rise=1
meas tran dshift_fall_s trig v(out) val=$high_half fall=1 targ v(back) val=$low_half fall=1
meas tran out_high max v(out) from=40n to=50n
meas tran out_low min v(out) from=90n to=100n
meas tran back_high max v(back) from=40n to=50n
meas tran back_low min v(back) from=90n to=100n
meas tran idle_vdda avg i(vvdda) from=30n to=50n

let lsup_rise_ns = lsup_rise_s*1e9
let lsup_fall_ns = lsup_fall_s*1e9
let lsupb_rise_ns = lsupb_rise_s*1e9
let lsupb_fall_ns = lsupb_fall_s*1e9
let dshift_rise_ns = dshift_rise_s*1e9
let dshift_fall_ns = dshift_fall_s*1e9
let out_swing_frac = (out_high - out_low)/v(vdda)[0]
let back_swing_frac = (back_high - back_low)/v(vddd)[0]
print lsup_rise_ns lsup_fall_ns lsupb_rise_ns lsupb_fall_ns dshift_rise_ns dshift_fall_ns
let idle_vdda_pa = abs(idle_vdda)*1e12
print out_swing_frac back_swing_frac idle_vdda_pa
.endc

.end
