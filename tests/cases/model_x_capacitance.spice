* cell with capacitors on x to ground in both orders, a coupling capacitor and a bare C line
.subckt cccii y x z io vcn vcp vdda vss
Cw1 x vss 1.5f
Cw2 vss x 2e-15
Cw3 x y 7f
Cwell1 x vss 1.8233e-14
Cwell2 y vss 14f
.ends cccii

.subckt broken y x vss
Cbad x vss
.ends broken
