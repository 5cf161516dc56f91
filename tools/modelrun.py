"""Decks around the Verilog-A model: calibration with the logic through d_cosim, and AC in run mode."""
from pathlib import Path

import benchrun
from benchrun import CODE_BITS, ROOT, BenchError

OSDI = ROOT / "build" / "model" / "aurtune.osdi"
RCAL = 10e3
VLOAD = 1.4
# detector at tt, from the model bench's detector run: rising delay of the delay cell in the auto-zero
# and strobe paths, lag of the preamp into the store and of both stages to the latch input
SAMPLE_DELAY_NS = 5.74
STORE_LAG_NS = 8.88
COMPARE_LAG_NS = 1.82


def card(params, vddd):
    """The model card; params overrides the model's defaults, and the pins switch at half of VDDD."""
    values = dict(params, vth=vddd / 2)
    return ".model aurmod aurtune_biquad " + " ".join(f"{name}={value:.6g}" for name, value in sorted(values.items()))


def instance(bw_pins="bwo0 bwo1"):
    return f"Nmodel iin n1 lp bp hp {' '.join(CODE_BITS)} {bw_pins} half done aurmod"


def detector(vddd, delay_ns=SAMPLE_DELAY_NS, fall_ns=None, store_lag_ns=STORE_LAG_NS, compare_lag_ns=COMPARE_LAG_NS):
    """Rcal into VLOAD, a sample at the delayed auto-zero and a latch at the delayed strobe.

    delay_ns delays rising edges and fall_ns (delay_ns unless given) falling ones, so the store opens
    fall_ns after the auto-zero falls and the latch fires delay_ns after the strobe rises. The store
    takes the lowpass node through a buffer and a lag of store_lag_ns, and the comparator through one of
    compare_lag_ns, so that neither loads Rcal.
    """
    fall_ns = delay_ns if fall_ns is None else fall_ns
    return f"""
* lowpass output through Rcal into VLOAD
Rcal lp vload {RCAL:g}
Vload vload 0 {VLOAD}

* auto-zero and strobe through the delay cell
Asample [az strobe] [az_seen strobe_seen] sampling
.model sampling adc_bridge in_low={vddd / 2} in_high={vddd / 2}
Adelayaz az_seen az_delayed late
Adelaystrobe strobe_seen strobe_delayed late
.model late d_buffer rise_delay={delay_ns:.4g}n fall_delay={fall_ns:.4g}n
Aazlevel [az_delayed] [az_late] azlevel
.model azlevel dac_bridge out_low=0 out_high=1 t_rise=200p t_fall=200p

* preamp lags of the detector, behind buffers
Estorein storein 0 lp 0 1
Rstorelag storein storelag 1k
Cstorelag storelag 0 {store_lag_ns:.4g}p
Ecomparein comparein 0 lp 0 1
Rcomparelag comparein comparelag 1k
Ccomparelag comparelag 0 {compare_lag_ns:.4g}p

* auto-zero store, then the sign of the lagged lowpass change at the strobe
* The 1 uV offset keeps the comparator off its threshold at the operating point, where lp and held are
* equal and the analog and event solutions otherwise alternate without end once vref differs from VLOAD.
Estore storedrive 0 storelag 0 1
Sstore storedrive held az_late 0 store
.model store sw vt=0.5 vh=0 ron=1 roff=1e13
Chold held 0 1p
Bdiff diff 0 v=v(comparelag) - v(held) + 1u
Acompare [diff] [rose] compare
.model compare adc_bridge in_low=0 in_high=0
Alatch rose strobe_delayed null null sign_bit null latch
.model latch d_dff clk_delay=100p set_delay=100p reset_delay=100p
Asign [sign_bit] [sign] signlevel
.model signlevel dac_bridge out_low=0 out_high={vddd} t_rise=200p t_fall=200p
"""


def tone(vddd, amplitude_ua=1.5):
    """Calibration tone into N1, on only while cal is high."""
    return f"""
* calibration tone, +-{amplitude_ua} uA into n1 while cal is high
Btone 0 n1 i={amplitude_ua}e-6 * (2 * v(tone) / {vddd} - 1) * v(cal) / {vddd}
"""


def calibration_deck(params, vddd, release_us=2.05, stop_us=22.0, bw=1, average_ua=0.0, pd_tone_ua=0.0,
                     tone_ua=1.5, delay_ns=SAMPLE_DELAY_NS, fall_ns=None, store_lag_ns=STORE_LAG_NS,
                     compare_lag_ns=COMPARE_LAG_NS, temp=27.0, extra=""):
    """The model calibrated by the logic from reset release; prints cal_time_us and the code pin levels."""
    return f"""aurtune model calibrated by the logic
.include $ROOT/benches/fixture.spice
.temp {temp}
{card(params, vddd)}
{instance()}

* photodiode
Xpd iin 0 photodiode average={average_ua}u
Ipdtone iin 0 sin(0 {pd_tone_ua}u 2meg)

* outputs
Xbp bp 0 outload
Xhp hp 0 outload
{detector(vddd, delay_ns, fall_ns, store_lag_ns, compare_lag_ns)}
{tone(vddd, tone_ua)}
{benchrun.logic(vddd, release_us, bw)}
{extra}
.options method=gear
.control
pre_osdi {OSDI}
set num_threads=1
save done cal tone az strobe sign n1 lp bp {' '.join(CODE_BITS)}
tran 2n {stop_us}u
meas tran done_at when v(done)={vddd / 2} rise=1
let cal_time = (done_at - {release_us}e-6) * 1e6
echo "cal_time_us = $&cal_time"
""" + "\n".join(f"meas tran level{bit} find v(code{bit}) at={stop_us}u\necho \"level{bit} = $&level{bit}\""
                 for bit in range(7)) + """
.endc
.end
"""


def code_from_levels(values, vddd):
    """The 7-bit code read from the printed pin levels; a level between the rails is an error."""
    code = 0
    for bit in range(7):
        level = values.get(f"level{bit}")
        if level is None:
            raise BenchError(f"no level of code{bit}")
        if level > 0.9 * vddd:
            code |= 1 << bit
        elif level > 0.1 * vddd:
            raise BenchError(f"code{bit} sits at {level:.3f} V, between the rails")
    return code


def calibrate(params, vddd, folder, name="calibration", **options):
    """Run a calibration of the model; returns the final code and the calibration time."""
    if not OSDI.is_file():
        raise BenchError(f"no {OSDI}; run make")
    values = benchrun.figures(benchrun.run_ngspice(calibration_deck(params, vddd, **options), Path(folder), name))
    if "cal_time_us" not in values:
        raise BenchError("the model's calibration printed no cal_time_us")
    return code_from_levels(values, vddd), values["cal_time_us"]


def run_mode(params, vddd, code, bw=1, average_ua=0.0, half=1, temp=27.0):
    """The model in run mode at one code, with the photodiode and the pin loads, and no analysis."""
    levels = "\n".join(f"V{pin} {pin} 0 {vddd * ((code >> bit) & 1)}" for bit, pin in enumerate(CODE_BITS))
    return f"""
.include $ROOT/benches/fixture.spice
.temp {temp}
{card(params, vddd)}
{instance("bw0 bw1")}
{levels}
Vbw0 bw0 0 {vddd * (bw & 1)}
Vbw1 bw1 0 {vddd * (bw >> 1 & 1)}
Vhalf half 0 {vddd * half}
Vdone done 0 {vddd}
Xpd iin 0 photodiode average={average_ua}u
Xlp lp 0 outload
Xbp bp 0 outload
Xhp hp 0 outload
"""


def ac_deck(params, vddd, code, **options):
    return f"""aurtune model in run mode at code {code}
{run_mode(params, vddd, code, **options)}
.control
pre_osdi {OSDI}
set num_threads=1
{benchrun.AC_SWEEP}
.endc
.end
"""


def bandpass(params, vddd, code, folder, **options):
    """Centre and Q of the model's bandpass at one code, from an AC run."""
    if not OSDI.is_file():
        raise BenchError(f"no {OSDI}; run make")
    benchrun.run_ngspice(ac_deck(params, vddd, code, **options), Path(folder), "ac")
    return benchrun.bandpass_from(Path(folder))
