cccii cell bench: Rx*Io, alpha, delays, Z resistance and npn VCE

.param io_bias=2u rhold=1e12

* supply and bias block
Vdda vdda 0 {vdd}
Iref 0 iref 10u
Rref iref 0 10meg
Xbias iref vref vdump vload vcn vcp ib_dac ib_in ib_c5 ib_tone ib_det ib_block hold vdda 0 bias
* bias sinks into a fixed load
Vsinks sinks 0 {vdd-0.8}
* ib_dac into a copy of the dac's reference diode, which the start-up circuit senses before it lets hold go
XMRa ar ib_dac vdda vdda sg13_hv_pmos w=0.3u l=10u m=318 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRb ib_dac ib_dac ar vdda sg13_hv_pmos w=0.3u l=10u m=318 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Vin sinks ib_in 0
Vc5 sinks ib_c5 0
Vtone sinks ib_tone 0
Vdet sinks ib_det 0
Vblock sinks ib_block 0

* cell under test, bias current sunk out of io
Xdut y x z io vcn vcp vdda 0 cccii
Iio io 0 {io_bias}

* y driven from vref, z held at vref, x free or held at vref
Ey ybuf 0 vref 0 1
Vy y ybuf dc 0 ac 0
Ix 0 x dc 0 ac 0
Ehold xhold 0 vref 0 1
Rhold x xmeter {rhold}
Vhold xmeter xhold 0
Ez zbuf 0 vref 0 1
Vz z zbuf dc 0 ac 0

.options method=gear reltol=1e-4

.control
set num_threads=1
let w0 = 2*pi*2e6
compose currents values 0.25e-6 0.5e-6 1e-6 2e-6 4e-6 8e-6 20e-6 40e-6
let rx_io = currents * 0
compose io_pair values 1.95e-6 7.8e-6
let xz_ns = io_pair * 0
let yx_ns = io_pair * 0
let alpha = 0
let z_rout = 0
let vce_max = 0
let k = 0

* Rx*Io and npn VCE over the bias range
while k < length(currents)
  let ib = currents[k]
  alterparam io_bias = $&ib
  reset
  op
  let vce_y = v(xdut.base) - v(y)
  let vce_x = v(xdut.collector) - v(x)
  if vce_y > vce_max
    let vce_max = vce_y
  end
  if vce_x > vce_max
    let vce_max = vce_x
  end
  alter @ix[acmag] = 1
  ac lin 1 1k 1k
  let rx_io[k] = real(v(x)) * ib * 1000
  let k = k + 1
end
let rx_io_0u25 = rx_io[0]
let rx_io_0u5 = rx_io[1]
let rx_io_1u = rx_io[2]
let rx_io_2u = rx_io[3]
let rx_io_4u = rx_io[4]
let rx_io_8u = rx_io[5]
let rx_io_20u = rx_io[6]
let rx_io_40u = rx_io[7]
echo "rx_io_0u25_mv = $&rx_io_0u25"
echo "rx_io_0u5_mv = $&rx_io_0u5"
echo "rx_io_1u_mv = $&rx_io_1u"
echo "rx_io_2u_mv = $&rx_io_2u"
echo "rx_io_4u_mv = $&rx_io_4u"
echo "rx_io_8u_mv = $&rx_io_8u"
echo "rx_io_20u_mv = $&rx_io_20u"
echo "rx_io_40u_mv = $&rx_io_40u"
echo "npn_vce_max_v = $&vce_max"

* bias levels that benches/cccii_cell.sp takes over
op
let vref_v = v(vref)
let vcn_v = v(vcn)
let vcp_v = v(vcp)
let hold_v = v(hold)
echo "vref_v = $&vref_v"
echo "vcn_v = $&vcn_v"
echo "vcp_v = $&vcp_v"
echo "hold_v = $&hold_v"

* alpha and X to Z delay at Io1 and Io2
let k = 0
while k < 2
  let ib = io_pair[k]
  alterparam io_bias = $&ib
  alterparam rhold = 1e12
  reset
  alter @ix[acmag] = 1
  ac lin 3 1k 2e6
  let iz = -i(vz)
  let xz_ns[k] = -cph(iz)[2] / w0 * 1e9
  if k = 0
    let alpha = real(iz[0])
  end

* Y to X delay, x held at vref so the x current follows y
  alterparam rhold = 1m
  reset
  alter @vy[acmag] = 1
  ac lin 3 1k 2e6
  let ixh = i(vhold)
  let yx_ns[k] = -cph(ixh)[2] / w0 * 1e9
  let k = k + 1
end
let xz_io1 = xz_ns[0]
let xz_io2 = xz_ns[1]
let yx_io1 = yx_ns[0]
let yx_io2 = yx_ns[1]
echo "alpha = $&alpha"
echo "xz_delay_io1_ns = $&xz_io1"
echo "xz_delay_io2_ns = $&xz_io2"
echo "yx_delay_io1_ns = $&yx_io1"
echo "yx_delay_io2_ns = $&yx_io2"
let loop_delay = xz_io1 + yx_io2 + xz_io2
echo "loop_delay_ns = $&loop_delay"

* Z output resistance at 2 uA
alterparam io_bias = 2u
alterparam rhold = 1e12
reset
alter @vz[acmag] = 1
ac lin 1 1k 1k
let z_rout = 1e-6 / abs(i(vz))
echo "z_rout_2u_mohm = $&z_rout"
.endc

.end
