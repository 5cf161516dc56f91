aurtune bandpass step response at the highest Q setting
.param code=64 bw0=0 bw1=0
.include $ROOT/benches/runmode.spice

* photodiode with a 1 uA step at 1 us
Xpd iin 0 photodiode average=0
Istep iin 0 pwl(0 0 1u 0 1.002u 1u)

* 100 GOhm from every node to ground lets the operating point converge at -40 C and in some mismatch samples, at 14 pA of error
.options method=gear rshunt=1e11
.control
set num_threads=1
save i(v.xbp.vsense)
tran 2n 7u
meas tran final avg i(v.xbp.vsense) from=6u to=7u
let deviation = abs(i(v.xbp.vsense) - final)
meas tran early max deviation from=1u to=2u
meas tran late max deviation from=5u to=6u
let ratio = late / early
echo "settle_ratio = $&ratio"
.endc
.end
