* aurtune core in run mode at the code and bandwidth given by .param code, bw0 and bw1
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/core.spice

Xcore iin lp bp hp iref code0 code1 code2 code3 code4 code5 code6 bw0 bw1 tone az strobe cal done sign vdda vddd 0 core

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* pins
Xiref iref 0 irefsource
Xlp lp 0 outload
Xbp bp 0 outload
Xhp hp 0 outload

* run mode at the chosen code
Xcode0 code0 0 logicdrive level={vddd*(floor(code/1) - 2*floor(code/2))}
Xcode1 code1 0 logicdrive level={vddd*(floor(code/2) - 2*floor(code/4))}
Xcode2 code2 0 logicdrive level={vddd*(floor(code/4) - 2*floor(code/8))}
Xcode3 code3 0 logicdrive level={vddd*(floor(code/8) - 2*floor(code/16))}
Xcode4 code4 0 logicdrive level={vddd*(floor(code/16) - 2*floor(code/32))}
Xcode5 code5 0 logicdrive level={vddd*(floor(code/32) - 2*floor(code/64))}
Xcode6 code6 0 logicdrive level={vddd*(floor(code/64) - 2*floor(code/128))}
Xbw0 bw0 0 logicdrive level={vddd*bw0}
Xbw1 bw1 0 logicdrive level={vddd*bw1}
Xtone tone 0 logicdrive level=0
Xaz az 0 logicdrive level=0
Xstrobe strobe 0 logicdrive level=0
Xcal cal 0 logicdrive level=0
Xdone done 0 logicdrive level={vddd}

