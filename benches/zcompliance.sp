input cell Z compliance: the voltage range where Z delivers its current

* supply and bias block
Vdda vdda 0 {vdd}
Iref 0 iref 10u
Rref iref 0 10meg
Xbias iref vref vdump vload vcn vcp ib_dac ib_in ib_c5 ib_tone ib_det ib_block hold vdda 0 bias
Vsinks sinks 0 {vdd-0.8}
Vdac sinks ib_dac 0
Vc5 sinks ib_c5 0
Vtone sinks ib_tone 0
Vdet sinks ib_det 0
Vblock sinks ib_block 0

* input cell with the largest input of either sign, Z swept
Xinput vref x z ib_in vcn vcp vdda 0 cccii
Ix 0 x dc 0
Vz z 0 1.4

.options method=gear reltol=1e-4

.control
set num_threads=1
let low = 0
let high = 10
foreach input -4.3e-6 4.3e-6
  alter ix dc = $input
  dc vz 0.5 2.6 0.01
  let iz = -i(vz)
  let reference = iz[90]
  let k = 0
  while k < length(iz)
    if abs(iz[k] - reference) < 0.1e-6
      break
    end
    let k = k + 1
  end
  let first = v(z)[k]
  if first > low
    let low = first
  end
  let k = length(iz) - 1
  while k > 0
    if abs(iz[k] - reference) < 0.1e-6
      break
    end
    let k = k - 1
  end
  let last = v(z)[k]
  if last < high
    let high = last
  end
end
echo "z_low_v = $&low"
echo "z_high_v = $&high"
.endc
.end
