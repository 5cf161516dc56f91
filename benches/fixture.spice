* bench loads and sources around the aurtune pins

* photodiode: current out of the pin, 2 pF and 10 MOhm
.subckt photodiode pin vss average=2u
Ipd pin vss dc {average} ac 1
Cpd pin vss 2p
Rpd pin vss 10meg
.ends photodiode

* output: 10 kOhm and 1 pF into a 1.4 V bench source through 100 Ohm
.subckt outload pin vss
Cload pin vss 1p
Rload pin mid 10k
Rsource mid sense 100
Vsense sense vss 1.4
.ends outload

* reference current into the pin, 10 MOhm source impedance
.subckt irefsource pin vss
Iref vss pin 10u
Rref pin vss 10meg
.ends irefsource

* static logic level through 50 Ohm
.subckt logicdrive pin vss level=0
Vdrive drive vss dc {level}
Rdrive drive pin 50
.ends logicdrive
