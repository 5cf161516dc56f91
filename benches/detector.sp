detector, caltone and steer cell bench

* supplies, one source a cell
Vdet vdda_det 0 {vdd}
Vtone vdda_tone 0 {vdd}
Vsteer vdda_steer 0 {vdd}

* bias stand-in, 10 uA and 5 uA sinks
Iref 0 biasref 10u
Rref biasref 0 10meg
XMbref biasref biasref 0 0 sg13_hv_nmos w=16u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMbdet detbias biasref 0 0 sg13_hv_nmos w=16u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMbtone tonebias biasref 0 0 sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* 1.4 V nodes of bias, with their output resistance
Vload loadsrc 0 1.4
Rload loadsrc vload 100
Vdump dumpsrc 0 1.4
Rdump dumpsrc vdump 100

* n1 stand-in and an ammeter for the tone
Vn1 n1src 0 1.4
Rn1 n1 n1src 1k
Vamp toneout n1 0

* input buffer Z and LP pin load
Izin 0 zin 1u
Rzin zin dumpsrc 5meg
Vlp lpsrc 0 1.4
Rlpsrc lpsrc lpbench 100
Rlp lpout lpbench 10k
Clp lpout 0 1p

* c3 Z stand-in with 5 MOhm, 0.2 uA of lowpass DC plus the test steps
* Each decision k sees zero step at the end of az and (mag*sign + sweep) at the strobe.
* Decisions 0 to 15 alternate in sign with falling size, 16 to 40 sweep -60 to +60 uV.
Bin 0 lp3 I=0.2u+v(unit)*(v(mag)*v(sign)+v(sweep))/10k
Rlp3 lp3 loadsrc 5meg
Vunit unit 0 PULSE(0 1 1.725u 20n 20n 260n 500n)
Vsign sign 0 PULSE(1 -1 2.1u 1n 1n 499n 1u)
Vmag mag 0 PWL(0 1m 3.6u 1m 3.601u 300u 4.6u 300u 4.601u 100u 5.6u 100u 5.601u 30u
+ 6.6u 30u 6.601u 10u 7.6u 10u 7.601u 3u 8.6u 3u 8.601u 1u 9.6u 1u 9.601u 0)
Vsweep sweep 0 PWL(0 0 9.6u 0 9.601u -62.75u 21.9u 60.25u 21.901u 0)

* controls at vdda levels, 8 MHz clock and 2 MHz tone, cal high from 0.5 to 22.4 us
Vcal cal 0 PWL(0 0 0.5u 0 0.5002u {vdd} 22.4u {vdd} 22.4002u 0)
Vcalb calb 0 PWL(0 {vdd} 0.5u {vdd} 0.5002u 0 22.4u 0 22.4002u {vdd})
Vtonep tone 0 PULSE(0 {vdd} 1.25u 200p 200p 249.8n 500n)
Vtonen toneb 0 PULSE({vdd} 0 1.25u 200p 200p 249.8n 500n)
Vaz az 0 PULSE(0 {vdd} 1.5u 200p 200p 124.8n 500n)
Vstrobe strobe 0 PULSE(0 {vdd} 1.375u 200p 200p 124.8n 500n)

* cells
Xdet in vload az strobe cal calb detbias out vdda_det 0 detector
Xtone tonebias tone toneb cal calb toneout vdda_tone 0 caltone
Xsteer zin n1 vdump lp3 lpout in vload cal calb vdda_steer 0 steer

* dshift input
Cout out 0 10f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdda_det) v(in) v(vload) v(out) v(az) v(strobe) v(xdet.azint) v(xdet.strobeint)
+ v(xdet.colla) v(xdet.collb) v(xdet.emitter) i(vdet) i(vtone) i(vamp)
tran 0.2n 24u

let half = v(vdda_det)[0]/2
let vdiff = v(in) - v(vload)
let vcea = v(xdet.colla) - v(xdet.emitter)
let vceb = v(xdet.collb) - v(xdet.emitter)

* sign test, decisions 2 to 15
let smallest = 1
let broken = 0
let delaymax = 0
let k = 2
while k < 16
  let taz = 1.625e-6 + k*0.5e-6
  let tst = taz + 250e-9
  let tread = taz + 675e-9
  meas tran vaz find vdiff at=$&taz
  meas tran vst find vdiff at=$&tst
  meas tran decision find v(out) at=$&tread
  let step = vst - vaz
  let right = (step gt 0 and decision gt half) or (step lt 0 and decision lt half)
  if right and broken eq 0
    if abs(step) lt smallest
      let smallest = abs(step)
    end
    meas tran tdecide when v(out)=$&half td=$&tst
    meas tran tstrobe when v(strobe)=$&half td=$&taz
    if tdecide - tstrobe gt delaymax
      let delaymax = tdecide - tstrobe
    end
  else
    let broken = 1
  end
  let k = k + 1
end

* offset sweep, decisions 16 to 40, in steps of 5 uV
let lastlow = -1
let firsthigh = 1
let k = 16
while k < 41
  let taz = 1.625e-6 + k*0.5e-6
  let tst = taz + 250e-9
  let tread = taz + 675e-9
  meas tran vaz find vdiff at=$&taz
  meas tran vst find vdiff at=$&tst
  meas tran decision find v(out) at=$&tread
  let step = vst - vaz
  if decision lt half
    let lastlow = step
  else
    if firsthigh eq 1
      let firsthigh = step
    end
  end
  let k = k + 1
end
let offset = (lastlow + firsthigh)/2

* tone, steady state over four periods
meas tran tonehigh avg i(vamp) from=12.35u to=12.49u
meas tran tonelow avg i(vamp) from=12.6u to=12.74u
meas tran toneavg avg i(vamp) from=12.25u to=14.25u
* idle values are taken between edges, because az, strobe and tone keep running here
meas tran toneoff find i(vamp) at=23.33u
let toneplus = tonehigh
let toneminus = -tonelow
let tonebalance = 100*toneavg/((toneplus+toneminus)/2)

* supply currents
meas tran idetcal avg i(vdet) from=12.25u to=14.25u
meas tran idetoff find i(vdet) at=23.33u
meas tran itonecal avg i(vtone) from=12.25u to=14.25u
let detcurrent = -idetcal
let detoffcurrent = -idetoff
let tonecurrent = -itonecal

* npn13G2 collector-emitter voltage, with cal low before and after calibration
meas tran vceastart max vcea from=0 to=0.45u
meas tran vcebstart max vceb from=0 to=0.45u
meas tran vceaoff max vcea from=22.5u to=24u
meas tran vceboff max vceb from=22.5u to=24u
meas tran vceacal max vcea from=2u to=22u
meas tran vcebcal max vceb from=2u to=22u
let vceoff = max(max(vceastart,vcebstart),max(vceaoff,vceboff))
let vcecal = max(vceacal,vcebcal)

* internal az and strobe delays
meas tran azdly trig v(az) val=$&half fall=20 targ v(xdet.azint) val=$&half fall=20
meas tran stdly trig v(strobe) val=$&half rise=20 targ v(xdet.strobeint) val=$&half rise=20

* figures
let resolved_step_uv = smallest*1e6
let offset_uv = offset*1e6
let decision_delay_ns = delaymax*1e9
let tone_plus_ua = toneplus*1e6
let tone_minus_ua = toneminus*1e6
let tone_avg_pct = tonebalance
let tone_off_na = toneoff*1e9
let det_current_ua = detcurrent*1e6
let det_off_na = detoffcurrent*1e9
let tone_current_ua = tonecurrent*1e6
let vce_off_v = vceoff
let vce_cal_v = vcecal
let az_delay_ns = azdly*1e9
let strobe_delay_ns = stdly*1e9
print resolved_step_uv offset_uv decision_delay_ns
print tone_plus_ua tone_minus_ua tone_avg_pct tone_off_na
print det_current_ua det_off_na tone_current_ua
print vce_off_v vce_cal_v az_delay_ns strobe_delay_ns
.endc

.end
