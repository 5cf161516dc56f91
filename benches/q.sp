aurtune bandpass Q at one code, default bandwidth
.param code=64 bw0=1 bw1=0
.include $ROOT/benches/runmode.spice

Xpd iin 0 photodiode average=0

* 100 GOhm from every node to ground lets the operating point converge at -40 C and in some mismatch samples, at 14 pA of error
.options method=gear rshunt=1e11
.control
set num_threads=1
set wr_singlescale
* The sweep starts above the input highpass corner (62 to 174 kHz), where the bandpass alone rises.
ac dec 60 300k 100meg
wrdata ac.txt i(v.xbp.vsense)
.endc
.end
