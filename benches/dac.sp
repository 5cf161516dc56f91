aurtune dac bench: code law, carry, half step, output ratios, settling

.lib cornerMOShv.lib mos_tt
.include ../cells/dac.spice

.param vdd=3.3
.param codea=60 codeb=60 half=0 bw=1 vpin=2.4 tstep=200n
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}
.options method=gear reltol=1e-4

Vvdda vdda 0 {vdd}

* bias sink, cascoded in the real block
Ibias ibias 0 10u
Rbias ibias 0 1G

* code bits at vdda level, step from codea to codeb at tstep
* The 2 kOhm series resistors stand in for the lsup output and give the bits real edges.
Vc0 c0s 0 PWL(0 {vdd*bit(codea,0)} {tstep} {vdd*bit(codea,0)} {tstep+1n} {vdd*bit(codeb,0)})
Vc1 c1s 0 PWL(0 {vdd*bit(codea,1)} {tstep} {vdd*bit(codea,1)} {tstep+1n} {vdd*bit(codeb,1)})
Vc2 c2s 0 PWL(0 {vdd*bit(codea,2)} {tstep} {vdd*bit(codea,2)} {tstep+1n} {vdd*bit(codeb,2)})
Vc3 c3s 0 PWL(0 {vdd*bit(codea,3)} {tstep} {vdd*bit(codea,3)} {tstep+1n} {vdd*bit(codeb,3)})
Vc4 c4s 0 PWL(0 {vdd*bit(codea,4)} {tstep} {vdd*bit(codea,4)} {tstep+1n} {vdd*bit(codeb,4)})
Vc5 c5s 0 PWL(0 {vdd*bit(codea,5)} {tstep} {vdd*bit(codea,5)} {tstep+1n} {vdd*bit(codeb,5)})
Vc6 c6s 0 PWL(0 {vdd*bit(codea,6)} {tstep} {vdd*bit(codea,6)} {tstep+1n} {vdd*bit(codeb,6)})
Vcb0 cb0s 0 PWL(0 {vdd*(1-bit(codea,0))} {tstep} {vdd*(1-bit(codea,0))} {tstep+1n} {vdd*(1-bit(codeb,0))})
Vcb1 cb1s 0 PWL(0 {vdd*(1-bit(codea,1))} {tstep} {vdd*(1-bit(codea,1))} {tstep+1n} {vdd*(1-bit(codeb,1))})
Vcb2 cb2s 0 PWL(0 {vdd*(1-bit(codea,2))} {tstep} {vdd*(1-bit(codea,2))} {tstep+1n} {vdd*(1-bit(codeb,2))})
Vcb3 cb3s 0 PWL(0 {vdd*(1-bit(codea,3))} {tstep} {vdd*(1-bit(codea,3))} {tstep+1n} {vdd*(1-bit(codeb,3))})
Vcb4 cb4s 0 PWL(0 {vdd*(1-bit(codea,4))} {tstep} {vdd*(1-bit(codea,4))} {tstep+1n} {vdd*(1-bit(codeb,4))})
Vcb5 cb5s 0 PWL(0 {vdd*(1-bit(codea,5))} {tstep} {vdd*(1-bit(codea,5))} {tstep+1n} {vdd*(1-bit(codeb,5))})
Vcb6 cb6s 0 PWL(0 {vdd*(1-bit(codea,6))} {tstep} {vdd*(1-bit(codea,6))} {tstep+1n} {vdd*(1-bit(codeb,6))})
Rc0 c0s c0 2k
Rc1 c1s c1 2k
Rc2 c2s c2 2k
Rc3 c3s c3 2k
Rc4 c4s c4 2k
Rc5 c5s c5 2k
Rc6 c6s c6 2k
Rcb0 cb0s cb0 2k
Rcb1 cb1s cb1 2k
Rcb2 cb2s cb2 2k
Rcb3 cb3s cb3 2k
Rcb4 cb4s cb4 2k
Rcb5 cb5s cb5 2k
Rcb6 cb6s cb6 2k

* static controls
Vbw0 bw0s 0 {vdd*bit(bw,0)}
Vbw1 bw1s 0 {vdd*bit(bw,1)}
Vbwb0 bwb0s 0 {vdd*(1-bit(bw,0))}
Vbwb1 bwb1s 0 {vdd*(1-bit(bw,1))}
Vhalf halfs 0 {vdd*half}
Vhalfb halfbs 0 {vdd*(1-half)}
Rbw0 bw0s bw0 2k
Rbw1 bw1s bw1 2k
Rbwb0 bwb0s bwb0 2k
Rbwb1 bwb1s bwb1 2k
Rhalf halfs half 2k
Rhalfb halfbs halfb 2k

* outputs into cccii io pins, held at vpin
Vio1 io1 0 {vpin}
Vio2 io2 0 {vpin}
Vio3 io3 0 {vpin}
Vio4 io4 0 {vpin}

Xdac ibias c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 bw0 bw1 bwb0 bwb1 half halfb io1 io2 io3 io4 vdda 0 dac

.control
set num_threads=1

* code law
alterparam codea=0
alterparam codeb=0
reset
op
let value = -i(vio1)
set io1_0 = "$&value"

alterparam codea=63
alterparam codeb=63
reset
op
let value = -i(vio1)
set io1_63 = "$&value"

alterparam codea=64
alterparam codeb=64
reset
op
let value = -i(vio1)
set io1_64 = "$&value"

alterparam codea=127
alterparam codeb=127
reset
op
let value = -i(vio1)
set io1_127 = "$&value"
let value = -i(vio2)
set io2_127 = "$&value"

alterparam codea=60
alterparam codeb=60
reset
op
let value = -i(vio1)
set io1_60 = "$&value"
let io2_io1 = i(vio2)/i(vio1)
let io3_io1 = i(vio3)/i(vio1)
let vdda_ua = -i(vvdda)*1e6
let value = i(vio4)/i(vio1)
set bw1 = "$&value"

let lsb = ($io1_127 - $io1_0)/127
set lsb = "$&lsb"
let io1_code0_ua = $io1_0*1e6
let io1_code60_ua = $io1_60*1e6
let io1_code64_ua = $io1_64*1e6
let io1_code127_ua = $io1_127*1e6
let dnl_carry_lsb = ($io1_64 - $io1_63)/$lsb - 1
print io1_code0_ua io1_code60_ua io1_code64_ua io1_code127_ua dnl_carry_lsb
print io2_io1 io3_io1 vdda_ua

* half step at code 60
alterparam half=1
reset
op
let half_step_lsb = (-i(vio1) - $io1_60)/$lsb
print half_step_lsb
alterparam half=0

* Io4 trim at code 60
alterparam bw=0
reset
op
let value = i(vio4)/i(vio1)
set bw0 = "$&value"
alterparam bw=2
reset
op
let value = i(vio4)/i(vio1)
set bw2 = "$&value"
alterparam bw=3
reset
op
let io4_io1_bw0 = $bw0
let io4_io1_bw1 = $bw1
let io4_io1_bw2 = $bw2
let io4_io1_bw3 = i(vio4)/i(vio1)
print io4_io1_bw0 io4_io1_bw1 io4_io1_bw2 io4_io1_bw3
alterparam bw=1

* output compliance at code 127, pins from 2.0 to 2.8 V
alterparam codea=127
alterparam codeb=127
alterparam vpin=2.0
reset
op
let value = -i(vio1)
set io1_low = "$&value"
let value = -i(vio2)
set io2_low = "$&value"
alterparam vpin=2.8
reset
op
let io1_pin_pct = 100*abs(-i(vio1) - $io1_low)/$io1_127
let io2_pin_pct = 100*abs(-i(vio2) - $io2_low)/$io2_127
print io1_pin_pct io2_pin_pct
alterparam vpin=2.4

* settling of the major carry, 63 to 64
alterparam codea=63
alterparam codeb=64
reset
tran 1n 2.2u
let io1_t = -i(vio1)
let final = io1_t[length(io1_t)-1]
let outside = abs(io1_t - final) gt 0.5*$lsb
let settle_ns = max(vecmax(time*outside) - 200e-9, 0)*1e9
print settle_ns

* largest search step, 64 to 32
alterparam codea=64
alterparam codeb=32
reset
tran 1n 2.2u
let io1_t = -i(vio1)
let final = io1_t[length(io1_t)-1]
let outside = abs(io1_t - final) gt 0.5*$lsb
let settle_large_ns = max(vecmax(time*outside) - 200e-9, 0)*1e9
print settle_large_ns
.endc

.end
