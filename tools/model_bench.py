#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py   Verilog-A model against the transistors, one corner
# ------------------------------------------------------------------------------
import cmath
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import biquads  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5
SETTINGS = [("4k", 0, 0), ("10k", 0, 1), ("20k", 1, 0)]
STAGES = [("low", "biquad_low_q"), ("mid", "biquad_mid_q"), ("high", "biquad_high_q")]
MIM = "sky130_fd_pr__cap_mim_m3_1"
DIFFERENTIAL_V = 0.4
# Large-signal limits are taken in the 10 kHz setting alone and used in all three,
# to keep the bench short. Input levels are fractions of vdd / 2 over mid-rail,
# output levels volts from the rail, the last of which is the reference.
LARGE_SETTING = "10k"
LEVELS = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]
EDGES_V = [0.01, 0.02, 0.03, 0.05, 0.08, 0.3]
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"

# Equal-C stage of the cascade, the frequency at which the excess phase is taken
CEQ = sum(row[5] for row in biquads.BIQUADS) / len(biquads.BIQUADS)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Numbers and tables
# ------------------------------------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def spice_value(text):
    match = VALUE.match(text.strip())
    if not match:
        raise BenchError(f"not a SPICE value: {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def read_table(path, names):
    """Rows of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    lines = [line.split() for line in lines if line.strip()]
    if not lines or lines[0][1:] != names[1:]:
        raise BenchError(f"{path}: header {lines[0] if lines else None} does not end in {names[1:]}")
    rows = []
    for fields in lines[1:]:
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}: garbled row {fields}")
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}: garbled row {fields}")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two rows")
    return rows


def printed(log, name):
    """The one value that ngspice printed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"ngspice printed {name} {len(found)} times")
    return spice_value(found[0])


def interpolate_log(points, frequency):
    """Linear in log frequency between the two rows around frequency."""
    for (f1, y1), (f2, y2) in zip(points, points[1:]):
        if f1 <= frequency <= f2:
            weight = math.log(frequency / f1) / math.log(f2 / f1)
            return y1 + weight * (y2 - y1)
    raise BenchError(f"{frequency:.4g} Hz is outside the sweep")


def cutoff(frequencies, gains_db):
    """First -3.0103 dB crossing against the first point of the sweep."""
    reference = gains_db[0]
    points = list(zip(frequencies, [gain - reference for gain in gains_db]))
    for (f1, g1), (f2, g2) in zip(points, points[1:]):
        if g1 > -3.0103 >= g2:
            weight = (-3.0103 - g1) / (g2 - g1)
            return f1 * (f2 / f1) ** weight
    raise BenchError("the response never falls by 3 dB")


def error_pct(model, transistors):
    if transistors <= 0 or model <= 0:
        raise BenchError(f"cutoffs must be positive: model {model}, transistors {transistors}")
    return abs(model / transistors - 1) * 100


# ------------------------------------------------------------------------------
# OTA parameters
# ------------------------------------------------------------------------------
# AC rows: frequency, then real and imaginary parts of y21 (output current over
# differential input), y22 (output admittance), y11p and y11n (input admittances).

OTA_KEYS = ("itail", "copy", "n", "knee", "width", "top", "bottom", "rounding", "gout", "tau", "cinp", "cinn", "cout")
AC_NAMES = ["frequency", "y21r", "y21i", "y22r", "y22i", "ypr", "ypi", "ynr", "yni"]


def rolloff(levels, currents, reference):
    """Knee and width of a logistic roll-off of a current with a level.

    Points between 5 % and 95 % of the reference current are fitted as
    ln(1 / f - 1) = (level - knee) / width, where f is the current's fraction.
    """
    points = [(level, math.log(reference / current - 1)) for level, current in zip(levels, currents)
              if 0.05 * reference < current < 0.95 * reference]
    if len(points) < 2:
        raise BenchError(f"{len(points)} levels fall on the roll-off, two at least are needed")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
    if slope <= 0:
        raise BenchError("the current does not fall along the levels")
    return mean_x - mean_y / slope, 1 / slope


def ota_parameters(ac_rows, rising, falling, supply, temp):
    """Model parameters of one OTA from its AC sweep, its output currents at
    +DIFFERENTIAL_V and -DIFFERENTIAL_V, and its supply current at rest."""
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    first = ac_rows[0]
    gm = first[1]
    if gm <= 0:
        raise BenchError(f"transconductance {gm:.4g} S is not positive")

    # large signal, the pair switched over
    imax = (rising - falling) / 2
    if imax <= 0:
        raise BenchError(f"output current {imax:.4g} A does not rise with the input")
    tail = supply - imax
    if tail <= 0:
        raise BenchError(f"supply current {supply:.4g} A is below the output current {imax:.4g} A")

    # excess phase and capacitances at the stage's natural frequency
    f0 = gm / (2 * math.pi * CEQ)
    omega = 2 * math.pi * f0
    phases = [(row[0], cmath.phase(complex(row[1], row[2]))) for row in ac_rows]
    lag = -interpolate_log(phases, f0)
    if not 0 <= lag < math.pi / 2:
        raise BenchError(f"excess phase {math.degrees(lag):.2f} deg at {f0:.4g} Hz is not a lag under 90 deg")

    def capacitance(column):
        return interpolate_log([(row[0], row[column]) for row in ac_rows], f0) / omega

    return {
        "itail": tail,
        "copy": imax / tail,
        "n": imax / (2 * thermal * gm),
        "gm": gm,
        "gout": first[3],
        "tau": math.tan(lag) / omega,
        "cinp": max(capacitance(6), 0.0),
        "cinn": max(capacitance(8), 0.0),
        "cout": max(capacitance(4), 0.0),
        "f0": f0,
        "lag_deg": math.degrees(lag),
    }


# ------------------------------------------------------------------------------
# Node capacitances of a biquad netlist
# ------------------------------------------------------------------------------

def subckt_text(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"no subcircuit {name}")
    return match.group(0)


def elements(text):
    lines = []
    for raw in text.split("\n"):
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    return [line.split() for line in lines]


def mim_units(text):
    """Drawn MIM units of a biquad as (node, other node, w, l)."""
    units = []
    for fields in elements(text):
        if fields[0][0].lower() == "x" and MIM in fields:
            position = fields.index(MIM)
            nodes = fields[1:position]
            sizes = dict(field.lower().split("=", 1) for field in fields[position + 1:] if "=" in field)
            if len(nodes) != 2 or "w" not in sizes or "l" not in sizes:
                raise BenchError(f"cannot read MIM unit {' '.join(fields)}")
            units.append((nodes[0], nodes[1], spice_value(sizes["w"]), spice_value(sizes["l"])))
    return units


def node_capacitances(text, unit_capacitance):
    """c1 and c2 to AC ground, cx from c1 to out and cin on the input of one biquad.

    unit_capacitance maps (w, l) of a MIM unit to its value at the corner. Every
    capacitor from c1, out or in to any other net counts as to ground, because
    those nets carry no signal of this stage.
    """
    signal = {"c1", "out", "in"}
    totals = {"c1": 0.0, "out": 0.0, "in": 0.0, "cx": 0.0}
    pieces = []
    for fields in elements(text):
        if fields[0][0].lower() == "c" and len(fields) >= 4:
            pieces.append((fields[1], fields[2], spice_value(fields[3])))
    for first, second, width, length in mim_units(text):
        if (width, length) not in unit_capacitance:
            raise BenchError(f"no value for MIM unit {width} x {length}")
        pieces.append((first, second, unit_capacitance[(width, length)]))
    for first, second, value in pieces:
        nodes = {first, second}
        if nodes == {"c1", "out"}:
            totals["cx"] += value
        elif len(nodes & signal) == 1:
            totals[(nodes & signal).pop()] += value
    if totals["c1"] <= 0 or totals["out"] <= 0:
        raise BenchError("a biquad without capacitance on c1 or out")
    return {"c1": totals["c1"], "c2": totals["out"], "cx": totals["cx"], "cin": totals["in"]}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def fixture(header, netlist):
    return "\n".join([
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'cmref.sp'}",
        f".include {ROOT / 'benches' / 'tuner_off.inc'}",
        f".include {ROOT / 'build' / 'control' / 'control_xspice.sp'}",
        ".options klu",
        "",
    ])


def trim_pins(name):
    return " ".join(f"trimb{bit}_{name}" for bit in range(7, -1, -1))


def ota_deck(header, netlist):
    """Control, bias, bank and reference as in the macro, and six OTAs on vtune, for every setting.

    Each setting has its own copy, because a reset to change the setting reloads the kit.
    """
    lines = [fixture(header, netlist), f"""
* supply, drives, reference
vdd     vdd     0  {{vdd}}
vmid    mid     0  {{vdd/2}}
vhigh   high    0  {{vdd}}
vdiff   diff    0  dc 0 ac 1
vswitch switch  0  {DIFFERENTIAL_V}
"""]
    for name, sel1, sel0 in SETTINGS:
        pins = " ".join("high" if bit else "0" for bit in (sel1, sel0))
        lines.append(f"""
* {name} setting
xcontrol_{name}  {pins} high 0 0 ok_{name} comp_{name} en3_{name} en2_{name} en1_{name} en0_{name}
+                hold_{name} run_{name} awake_{name} ready_{name} tm_{name} {trim_pins(name)}
+                men_{name} rst_{name} az1_{name} az2_{name} ca_{name} cb_{name} pol_{name}
+                intg_{name} thr3_{name} thr2_{name} thr1_{name} thr0_{name} vdd 0  control
xbias_{name}     vbn_{name} awake_{name} ok_{name} vdd 0  bias
xbank_{name}     vbn_{name} vcm_{name} en3_{name} en2_{name} en1_{name} en0_{name} vtune_{name}
+                top_{name} half_{name} vdd 0  bank
xtrim_{name}     vtune_{name} top_{name} half_{name} tm_{name} {trim_pins(name)} vdd 0  trim
xtuner_{name}    vtune_{name} vcm_{name} vbn_{name} men_{name} pol_{name} intg_{name} rst_{name}
+                ca_{name} cb_{name} az1_{name} az2_{name} thr3_{name} thr2_{name} thr1_{name}
+                thr0_{name} comp_{name} vdd 0  tuner
xcmref_{name}    vcm_{name} vbn_{name} hold_{name} run_{name} vdd 0  cmref
epa_{name}       inpa_{name} mid diff 0 0.5
ena_{name}       inna_{name} mid diff 0 -0.5
vouta_{name}     outa_{name} mid 0
vsupa_{name}     vdda_{name} vdd 0
xa_{name}        inpa_{name} inna_{name} outa_{name} vtune_{name} vdda_{name} 0  ota
vy_{name}        outb_{name} mid dc 0 ac 1
xb_{name}        mid mid outb_{name} vtune_{name} vdd 0  ota
vip_{name}       inpc_{name} mid dc 0 ac 1
voutc_{name}     outc_{name} mid 0
xc_{name}        inpc_{name} mid outc_{name} vtune_{name} vdd 0  ota
vin_{name}       innd_{name} mid dc 0 ac 1
voutd_{name}     outd_{name} mid 0
xd_{name}        mid innd_{name} outd_{name} vtune_{name} vdd 0  ota
epe_{name}       inpe_{name} mid switch 0 0.5
ene_{name}       inne_{name} mid switch 0 -0.5
voute_{name}     oute_{name} mid 0
xe_{name}        inpe_{name} inne_{name} oute_{name} vtune_{name} vdd 0  ota
voutf_{name}     outf_{name} mid 0
xf_{name}        inne_{name} inpe_{name} outf_{name} vtune_{name} vdd 0  ota""")
    lines += ["", f"* large signal, {LARGE_SETTING} setting", "vtop top 0 {vdd}"]
    for step, level in enumerate(LEVELS):
        lines += [f"vlevel{step} level{step} mid {{vdd/2*{level}}}", f"vsupg{step} vddg{step} vdd 0",
                  f"voutg{step} outg{step} mid 0",
                  f"xg{step} level{step} level{step} outg{step} vtune_{LARGE_SETTING} vddg{step} 0  ota"]
    for step, edge in enumerate(EDGES_V):
        lines += [f"vsource{step} outh{step} top -{edge}",
                  f"xh{step} inpe_{LARGE_SETTING} inne_{LARGE_SETTING} outh{step} vtune_{LARGE_SETTING} vdd 0  ota",
                  f"vsink{step} outl{step} 0 {edge}",
                  f"xl{step} inne_{LARGE_SETTING} inpe_{LARGE_SETTING} outl{step} vtune_{LARGE_SETTING} vdd 0  ota"]
    # Source currents flow from the + node through the source, so the current
    # that an OTA drives into its output is i(vouta) and the current that it
    # draws from a drive is -i(v...).
    # Saving only the sources keeps the AC sweep from storing every inner node.
    saved = " ".join(f"i(vouta_{name}) i(vsupa_{name}) i(vy_{name}) i(vip_{name}) i(vin_{name}) "
                     f"i(voute_{name}) i(voutf_{name})"
                     for name, _, _ in SETTINGS)
    saved += " " + " ".join(f"i(vsupg{step})" for step in range(len(LEVELS)))
    saved += " " + " ".join(f"i(vsource{step}) i(vsink{step})" for step in range(len(EDGES_V)))
    lines += ["", ".control", "set wr_vecnames", "set wr_singlescale", f"save v(diff) {saved}", "op"]
    for step in range(len(LEVELS)):
        lines += [f"let level = -i(vsupg{step})", f'echo "level_{step} = $&level"']
    for step in range(len(EDGES_V)):
        lines += [f"let source = i(vsource{step})", f'echo "source_{step} = $&source"',
                  f"let sink = -i(vsink{step})", f'echo "sink_{step} = $&sink"']
    for code, (name, _, _) in enumerate(SETTINGS):
        lines += [f"let supply = -i(vsupa_{name})", f'echo "supply_{code} = $&supply"',
                  f"let rising = i(voute_{name})", f'echo "rising_{code} = $&rising"',
                  f"let falling = i(voutf_{name})", f'echo "falling_{code} = $&falling"']
    lines += ["ac dec 40 10 1meg"]
    for code, (name, _, _) in enumerate(SETTINGS):
        lines += [f"let y21r = real(i(vouta_{name}))", f"let y21i = imag(i(vouta_{name}))",
                  f"let y22r = real(-i(vy_{name}))", f"let y22i = imag(-i(vy_{name}))",
                  f"let ypr = real(-i(vip_{name}))", f"let ypi = imag(-i(vip_{name}))",
                  f"let ynr = real(-i(vin_{name}))", f"let yni = imag(-i(vin_{name}))",
                  f"wrdata ac_{code} y21r y21i y22r y22i ypr ypi ynr yni"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def mim_deck(sizes):
    lines = ["vdrive drive 0 dc 0 ac 1"]
    for index, (width, length) in enumerate(sizes):
        lines.append(f"vsense{index} drive top{index} 0")
        lines.append(f"xunit{index} top{index} 0 {MIM} w={width} l={length}")
    lines += [".control", "ac lin 1 10k 10k"]
    for index in range(len(sizes)):
        lines.append(f"let unit{index} = imag(i(vsense{index})) / (2 * pi * 10k)")
        lines.append(f'echo "unit_{index} = $&unit{index}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def macro_deck(header, netlist):
    """The ac bench's fixture: input through 10 kOhm, pins through 1 kOhm, 2 pF load."""
    cells = "\n".join(f".include {ROOT / 'cells' / name}.sp"
                      for name in ["drift_sieve", "biquad_low_q", "biquad_mid_q", "cmref"])
    lines = [fixture(header, netlist), cells, """
.param sel1=0 sel0=0
vdd     vdd    0   {vdd}
vsrc    src    0   dc {vdd/2} ac 1
rsrc    src    in  10k
vsel1   sel1d  0   {vdd*sel1}
rsel1   sel1d  sel1  1k
vsel0   sel0d  0   {vdd*sel0}
rsel0   sel0d  sel0  1k
vpd     pdd    0   {vdd}
rpd     pdd    pd_n  1k
cload   out    0   2p
vclk    clk     0  0
vtune   tune    0  0
xdut    vdd 0 in out sel1 sel0 pd_n clk tune ready  drift_sieve

.control
set wr_vecnames
set wr_singlescale
save v(out)"""]
    for code, (name, sel1, sel0) in enumerate(SETTINGS):
        lines += [f"alterparam sel1={sel1}", f"alterparam sel0={sel0}", "reset",
                  "ac dec 100 100 1meg", "let gain = vdb(out)", f"wrdata transistors_{name} gain"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parameter_lines(temp, vdd, capacitances, otas):
    lines = ["* Model parameters of one corner, written by tools/model_bench.py", f".temp {temp}", f".param vdd={vdd}"]
    for stage, values in capacitances.items():
        lines.append(".param " + " ".join(f"{key}_{stage}={values[key]:.6e}" for key in ("c1", "c2", "cx", "cin")))
    for name, values in otas.items():
        lines.append(".param " + " ".join(f"{key}_{name}={values[key]:.6e}"
                                          for key in OTA_KEYS))
    return "\n".join(lines) + "\n"


def model_deck(parameters, frequencies="dec 100 100 1meg"):
    """The cascade of every setting from the input through 10 kOhm into the 2 pF load."""
    lines = [f".include {parameters}", f".include {ROOT / 'model' / 'drift_sieve_model.sp'}",
             "vref ref 0 {vdd/2}"]
    for name, _, _ in SETTINGS:
        lines += [f"vsrc_{name} src_{name} 0 dc {{vdd/2}} ac 1", f"rsrc_{name} src_{name} in_{name} 10k",
                  f"xmodel_{name} in_{name} out_{name} ref drift_sieve_model {ota_keys(name)}",
                  f"cload_{name} out_{name} 0 2p"]
    lines += [".control", "set wr_vecnames", "set wr_singlescale", f"ac {frequencies}"]
    for name, _, _ in SETTINGS:
        lines += [f"let gain_{name} = vdb(out_{name})", f"wrdata model_{name} gain_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ota_keys(name):
    return " ".join(f"{key}={{{key}_{name}}}" for key in OTA_KEYS)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* model: {name}\n" + text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|error:|simulation interrupted|not found|aborted", log,
                                           re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice failed on {deck}, see {name}.log")
    return log


def extract(folder, header, netlist, temp, vdd):
    """Model parameters of every setting, and the biquads' node capacitances."""
    ota_log = ngspice(folder, "ota", ota_deck(header, netlist))
    otas = {}
    for code, (name, _, _) in enumerate(SETTINGS):
        ac_rows = read_table(folder / f"ac_{code}", AC_NAMES)
        supply = printed(ota_log, f"supply_{code}")
        otas[name] = ota_parameters(ac_rows, printed(ota_log, f"rising_{code}"), printed(ota_log, f"falling_{code}"),
                                    supply, temp)

    # large signal, one setting
    large = otas[LARGE_SETTING]
    supplies = [printed(ota_log, f"level_{step}") for step in range(len(LEVELS))]
    knee, width = rolloff([vdd / 2 * level for level in LEVELS], supplies, large["itail"] * (1 + large["copy"]))
    sources = [printed(ota_log, f"source_{step}") for step in range(len(EDGES_V))]
    sinks = [printed(ota_log, f"sink_{step}") for step in range(len(EDGES_V))]
    levels = [vdd / 2 - edge for edge in EDGES_V]
    top, top_edge = rolloff(levels[:-1], sources[:-1], sources[-1])
    bottom, bottom_edge = rolloff(levels[:-1], sinks[:-1], sinks[-1])
    for values in otas.values():
        values.update(knee=knee, width=width, top=top, bottom=bottom, rounding=(top_edge + bottom_edge) / 2)

    # Low and mid are schematics in cells/, high is the extracted netlist.
    texts = {
        "low": subckt_text((ROOT / "cells" / "biquad_low_q.sp").read_text(), "biquad_low_q"),
        "mid": subckt_text((ROOT / "cells" / "biquad_mid_q.sp").read_text(), "biquad_mid_q"),
        "high": subckt_text(pathlib.Path(netlist).read_text(), "biquad_high_q"),
    }
    sizes = sorted({(width, length) for text in texts.values() for _, _, width, length in mim_units(text)})
    mim_log = ngspice(folder, "mim", f".include {header}\n" + mim_deck(sizes))
    units = {size: printed(mim_log, f"unit_{index}") for index, size in enumerate(sizes)}
    capacitances = {stage: node_capacitances(text, units) for stage, text in texts.items()}
    return capacitances, otas


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"model_bench.py: needs SIGNOFF_DIR, _HEADER, _NETLIST, _TEMP and _VDD ({error})")
    osdi = ROOT / "build" / "model" / "ota_model.osdi"
    try:
        if not osdi.is_file():
            raise BenchError(f"{osdi} is missing; run make model")
        (folder / ".spiceinit").write_text(SPICEINIT + f"osdi {osdi}\n")

        capacitances, otas = extract(folder, header, netlist, temp, vdd)
        (folder / "model_parameters.inc").write_text(parameter_lines(temp, vdd, capacitances, otas))
        ngspice(folder, "macro", macro_deck(header, netlist))
        ngspice(folder, "cascade", model_deck("model_parameters.inc"))

        for name, _, _ in SETTINGS:
            rows = read_table(folder / f"transistors_{name}", ["frequency", "gain"])
            transistors = cutoff([row[0] for row in rows], [row[1] for row in rows])
            rows = read_table(folder / f"model_{name}", ["frequency", f"gain_{name}"])
            model = cutoff([row[0] for row in rows], [row[1] for row in rows])
            print(f"f3db_{name}_hz = {transistors:.1f}")
            print(f"model_f3db_{name}_hz = {model:.1f}")
            print(f"error_{name}_pct = {error_pct(model, transistors):.3f}")
    except BenchError as error:
        sys.exit(f"model_bench.py: {error}")


if __name__ == "__main__":
    main()
