highpass cell bench: DC leak, passband gain, corner and input node range

* supply and bias block
Vdda vdda 0 {vdd}
Iref 0 iref 10u
Rref iref 0 10meg
Xbias iref vref vdump vload vcn vcp ib_dac ib_in ib_c5 ib_tone ib_det ib_block hold vdda 0 bias
Vsinks sinks 0 {vdd-0.8}
Vdac sinks ib_dac 0
Vin sinks ib_in 0
Vc5 sinks ib_c5 0
Vtone sinks ib_tone 0
Vdet sinks ib_det 0

* cell in run mode, output into a 1.4 V node like n1
Xdut in out ib_block vdda 0 highpass
Iin 0 in dc 0 ac 1
Vout out 0 1.4

.options method=gear reltol=1e-4

.control
set num_threads=1

* DC transfer over the input range
dc iin -4u 4u 0.5u
let iout = -i(vout)
let n = length(iout)
let leak = (iout[n-1] - iout[0]) / 8e-6 * 100
let residual = iout[8] * 1e9
let vin_low = v(in)[0]
let vin_high = v(in)[n-1]
echo "residual_na = $&residual"
echo "dc_leak_pct = $&leak"
echo "vin_low_v = $&vin_low"
echo "vin_high_v = $&vin_high"

* gain at 2 MHz and the corner
op
ac dec 40 100 10meg
let gain = -i(vout)
meas ac gain_2meg find vm(gain) at=2e6
meas ac phase_2meg find vp(gain) at=2e6
let phase_deg = phase_2meg * 180 / pi
meas ac corner when vm(gain)=0.7071 rise=1
let corner_khz = corner / 1e3
echo "phase_2meg_deg = $&phase_deg"
echo "corner_khz = $&corner_khz"
.endc
.end
