#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tune_bench.py   Tuned cutoff, code and wake-up, one corner
# ------------------------------------------------------------------------------
import math
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from model_bench import BenchError, SPICEINIT, ngspice, printed, read_table  # noqa: E402

# name, sel1, sel0, nominal cutoff in Hz
SETTINGS = [("4k", 0, 0, 4000.0), ("10k", 0, 1, 10000.0), ("20k", 1, 0, 20000.0)]
BITS = 8
CODE_LOW, CODE_HIGH = 0, 2 ** BITS - 1
PD_RISE_S = 10e-6
WAKE_STOP_S = 1.1e-3
# Under mismatch only the code and the cutoff are judged, so the transient
# stops shortly after the 400 periods from the bias running to ready.
TUNING_STOP_S = 450e-6
WAKE_BAND_V = 2e-3
INPUT_OFFSET_V = 0.05
LEVELS = ["cells/drift_sieve.sp", "cells/biquad_low_q.sp", "cells/biquad_mid_q.sp", "cells/cmref.sp",
          "cells/tuner.sp", "cells/master.sp"]
DIGITAL = "build/control/control_xspice.sp"
GATES = "build/control/control.sp"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def code_from_levels(levels, vdd):
    """The code held by the trim switches, from trimb7 .. trimb0 (active low)."""
    if len(levels) != BITS:
        raise BenchError(f"{len(levels)} trim levels, {BITS} expected")
    code = 0
    for level in levels:
        if not math.isfinite(level) or level < -0.1 * vdd or level > 1.1 * vdd:
            raise BenchError(f"trim level {level} V is off the rails")
        if 0.2 * vdd < level < 0.8 * vdd:
            raise BenchError(f"trim level {level} V is neither low nor high")
        code = 2 * code + (1 if level < 0.5 * vdd else 0)
    return code


def wake_time(times, values, level, start, band=WAKE_BAND_V):
    """Time from start until the output last enters the band about level."""
    if len(times) != len(values) or len(times) < 2:
        raise BenchError("the output waveform is empty or ragged")
    if times[-1] <= start:
        raise BenchError("the output waveform ends before the wake")
    if abs(values[-1] - level) > band:
        raise BenchError(f"the output ends {1e3 * (values[-1] - level):.2f} mV from its settled level")
    last_out = start
    for time, value in zip(times, values):
        if time >= start and abs(value - level) > band:
            last_out = time
    return last_out - start


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def includes(header, netlist, control=DIGITAL):
    return "\n".join([f".include {header}", f".include {netlist}"]
                     + [f".include {ROOT / level}" for level in LEVELS + [control]]) + "\n.options klu\n"


def pins(sel1, sel0, offset, ac=""):
    return f"""
vdd     vdd    0   {{vdd}}
vsrc    src    0   dc {{vdd/2 + {offset}}} {ac}
rsrc    src    in  10k
vsel1   sel1d  0   {{vdd*{sel1}}}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   {{vdd*{sel0}}}
rsel0   sel0d  sel0  1k
cload   out    0   2p
"""


def clock(control):
    """The 1.024 MHz clock: digital on the digital models' clock gate, or through
    1 kOhm with 5 ns edges on the transistors."""
    if control == DIGITAL:
        return ("aclk    0      clk   clock\n"
                ".model clock d_osc cntl_array=[-1 1] freq_array=[1.024meg 1.024meg]\n")
    return "vclk    clkd   0   pulse(0 {vdd} 0 5n 5n 483.3n 976.6n)\nrclk    clkd   clk  1k\n"


def tuning_deck(header, netlist, sel1, sel0, stop, control=DIGITAL):
    """The macro from power-down with tune high and the clock running."""
    return includes(header, netlist, control) + pins(sel1, sel0, INPUT_OFFSET_V) + f"""
vpd     pdd    0   pwl(0 0 {PD_RISE_S} 0 {PD_RISE_S + 10e-9} {{vdd}})
rpd     pdd    pd_n  1k
{clock(control)}vtune   tuned  0   {{vdd}}
rtune   tuned  tune  1k
cready  ready  0   50f
xdut    vdd 0 in out sel1 sel0 pd_n clk tune ready  drift_sieve
.csparam supply={{vdd}}

.control
set wr_vecnames
set wr_singlescale
let half = supply / 2
set half = "$&half"
save v(out) v(ready) v(xdut.bias_ok) i(vdd) {" ".join(f"v(xdut.trimb{bit})" for bit in range(BITS - 1, -1, -1))}
tran 1u {stop} 0 1u
meas tran ok_s when v(xdut.bias_ok)=$half rise=1
meas tran ready_s when v(ready)=$half rise=1
meas tran first_s when v(xdut.trimb7)=$half fall=1
meas tran supply_a avg i(vdd) from=ok_s to=ready_s
let supply_ua = -1e6 * supply_a
print supply_ua
{chr(10).join(f"meas tran trimb{bit}_v find v(xdut.trimb{bit}) at={stop * 0.999}" for bit in range(BITS - 1, -1, -1))}
wrdata output v(out)
.endc
.end
"""


def ac_deck(header, netlist, sel1, sel0, code):
    """The blocks at the code found, with the control's static outputs as levels."""
    enables = {(0, 0): "0 0 1 0", (0, 1): "0 1 0 1", (1, 0): "1 0 1 0"}[(sel1, sel0)]
    en = dict(zip(["en3", "en2", "en1", "en0"], enables.split()))
    levels = {**en, "hold": "0", "run": "1", "awake": "1", "tm": "1", "men": "0", "rst": "0", "az1": "0",
              "az2": "0", "ca": "0", "cb": "0", "pol": "0", "intg": "0", "thr3": "0", "thr2": "0",
              "thr1": "0", "thr0": "0"}
    for bit in range(BITS):
        levels[f"trimb{bit}"] = "0" if code >> bit & 1 else "1"
    sources = "\n".join(f"v{name:<7} {name:<6} 0   {{vdd*{level}}}" for name, level in levels.items())
    return includes(header, netlist) + pins(sel1, sel0, INPUT_OFFSET_V, "ac 1") + sources + """
xbias   vbn awake bias_ok vdd 0                              bias
xbank   vbn vcm en3 en2 en1 en0 vtune top half vdd 0         bank
xtrim   vtune top half tm trimb7 trimb6 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vdd 0  trim
xcmref  vcm vbn hold run vdd 0                               cmref
xlow    in     stage1 vtune vcm hold run vdd 0               biquad_low_q
xmid    stage1 stage2 vtune vcm hold run vdd 0               biquad_mid_q
xhigh   stage2 out    vtune vcm hold run vdd 0               biquad_high_q
xtuner  vtune vcm vbn men pol intg rst ca cb az1 az2 thr3 thr2 thr1 thr0 comp vdd 0  tuner

.control
op
let settled_v = v(out)
print settled_v
ac dec 100 100 1meg
meas ac g0 find vdb(out) at=100
let gain = vdb(out) - g0
meas ac f3db_hz when gain=-3.0103 fall=1
.endc
.end
"""


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def tune_setting(folder, header, netlist, vdd, name, sel1, sel0, wake):
    stop = WAKE_STOP_S if wake else TUNING_STOP_S
    log = ngspice(folder, f"tuning_{name}", tuning_deck(header, netlist, sel1, sel0, stop))
    levels = [printed(log, f"trimb{bit}_v") for bit in range(BITS - 1, -1, -1)]
    code = code_from_levels(levels, vdd)
    figures = {f"code_{name}": code,
               f"code_end_{name}": int(code in (CODE_LOW, CODE_HIGH))}
    # The tuning runs from the first code change (trimb7 falls for the first
    # trial) to ready. The wait before it covers the bias start-up.
    tuning = 1e6 * (printed(log, "ready_s") - printed(log, "first_s"))
    if name == "20k":
        figures["supply_tuning_ua"] = printed(log, "supply_ua")

    log = ngspice(folder, f"ac_{name}", ac_deck(header, netlist, sel1, sel0, code))
    figures[f"tuned_{name}_hz"] = printed(log, "f3db_hz")
    if wake:
        level = printed(log, "settled_v")
        rows = read_table(folder / "output", ["time", "v(out)"])
        times = [row[0] for row in rows]
        figures[f"wake_{name}_us"] = 1e6 * wake_time(times, [row[1] for row in rows], level, PD_RISE_S)
        figures[f"tuning_{name}_us"] = tuning
    return figures


def gates_code(folder, header, netlist, vdd):
    """The code of the 20 kHz setting with control as transistors."""
    log = ngspice(folder, "tuning_gates_20k", tuning_deck(header, netlist, 1, 0, TUNING_STOP_S, GATES))
    return code_from_levels([printed(log, f"trimb{bit}_v") for bit in range(BITS - 1, -1, -1)], vdd)


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"tune_bench.py: needs SIGNOFF_DIR, _HEADER, _NETLIST and _VDD ({error})")
    try:
        # Mismatch samples, and corners that set wake = 0, judge the code and cutoff alone.
        sample = "MC_MM_SWITCH=1" in pathlib.Path(header).read_text().replace(" ", "")
        wake = not sample and os.environ.get("SIGNOFF_WAKE", os.environ.get("SIGNOFF_wake", "1")) != "0"
        (folder / ".spiceinit").write_text(SPICEINIT)
        # Under mismatch the 4 kHz setting alone is tuned, where the spread is widest
        # and the master is smallest, because every tuning is a transient of 400
        # clock periods.
        figures = {}
        settings = SETTINGS[2:] if "--gates" in sys.argv[1:] else SETTINGS[:1] if sample else SETTINGS
        for name, sel1, sel0, _ in settings:
            figures.update(tune_setting(folder, header, netlist, vdd, name, sel1, sel0, wake))
        # With --gates the 20 kHz tuning runs once more with control as transistors,
        # and must reach the code of the digital models. It takes longer than the
        # rest of the bench, so it is a bench of its own (tuned_gates) outside CI.
        if "--gates" in sys.argv[1:]:
            figures = {"code_20k": figures["code_20k"],
                       "gates_code_diff_20k": abs(gates_code(folder, header, netlist, vdd) - figures["code_20k"])}
        for key, value in figures.items():
            print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    except (BenchError, OSError) as error:
        sys.exit(f"tune_bench.py: {error}")


if __name__ == "__main__":
    main()
