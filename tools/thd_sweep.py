#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# thd_sweep.py   THD against amplitude on the transistors, every corner
# ------------------------------------------------------------------------------

import argparse
import collections
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from model_records import THD_LIMIT_DBC, limit_crossing  # noqa: E402

CONFIG  = "signoff/drift_sieve.toml"
CORNERS = ["typical", "slow", "fast"]
RUNS    = ROOT / "build" / "signoff"
RECORDS = ROOT / "build" / "records"

AMPLITUDES_MVPP  = [100, 200, 300, 400, 500, 600, 700]
ALWAYS_MVPP      = 500
QUANTITIES       = ["fundamental_mv", "thd_dbc", "h2_dbc", "h3_dbc"]
HEADER           = ["amplitude_mvpp", "thd_dbc", "h2_dbc", "h3_dbc"]
TARGET_CORNER    = "slow"
TARGET_MVPP      = 380.0
TARGET_RANGE_DB  = 64.0

PRINTED = re.compile(r"^(fundamental|thd|h2|h3)_(\d+)_(mv|dbc)\s*=\s*(\S+)\s*$", re.MULTILINE)


Point = collections.namedtuple("Point", ["amplitude_mvpp", "fundamental_mv", "thd_dbc", "h2_dbc", "h3_dbc"])


class SweepError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_log(path):
    try:
        return pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise SweepError(f"{path}: missing") from None


def finite(path, name, text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SweepError(f"{path}: {name} = {text!r} is not a finite number")
    return value


def read_sweep(path):
    """One Point for each amplitude of a thd_sweep run log, in rising amplitude."""
    found = {}
    for match in PRINTED.finditer(read_log(path)):
        stem, amplitude, unit, text = match.groups()
        name = f"{stem}_{unit}"
        key = (int(amplitude), name)
        if key in found:
            raise SweepError(f"{path}: {stem}_{amplitude}_{unit} printed twice")
        found[key] = finite(path, f"{stem}_{amplitude}_{unit}", text)

    amplitudes = sorted({amplitude for amplitude, _ in found})
    expected = [amplitude for amplitude in AMPLITUDES_MVPP if amplitude <= max(amplitudes + [ALWAYS_MVPP])]
    if amplitudes != expected:
        raise SweepError(f"{path}: amplitudes {amplitudes} mVpp, expected {expected}")
    rows = []
    for amplitude in amplitudes:
        lacking = [name for name in QUANTITIES if (amplitude, name) not in found]
        if lacking:
            raise SweepError(f"{path}: {', '.join(lacking)} missing at {amplitude} mVpp")
        rows.append(Point(amplitude, *(found[(amplitude, name)] for name in QUANTITIES)))

    # The deck goes past 500 mVpp only while THD stays under the limit.
    last = rows[-1]
    if last.amplitude_mvpp < AMPLITUDES_MVPP[-1] and last.thd_dbc < THD_LIMIT_DBC:
        raise SweepError(f"{path}: the sweep stops at {last.amplitude_mvpp} mVpp with THD {last.thd_dbc:.1f} dBc")
    for row in rows[:-1]:
        if row.amplitude_mvpp >= ALWAYS_MVPP and row.thd_dbc >= THD_LIMIT_DBC:
            raise SweepError(f"{path}: the sweep goes on past {row.amplitude_mvpp} mVpp, "
                             f"where THD is {row.thd_dbc:.1f} dBc")
    return rows


def read_noise(path):
    """out_uvrms, the 20 kHz setting's output noise, from a noise run log."""
    values = re.findall(r"^out_uvrms\s*=\s*(\S+)\s*$", read_log(path), re.MULTILINE)
    if len(values) != 1:
        raise SweepError(f"{path}: out_uvrms printed {len(values)} times")
    noise = finite(path, "out_uvrms", values[0])
    if noise <= 0:
        raise SweepError(f"{path}: out_uvrms = {noise} is not a noise")
    return noise


# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

def crossing(rows):
    """Amplitude where THD first reaches the limit, linear between points, or None."""
    return limit_crossing([row.amplitude_mvpp for row in rows], [row.thd_dbc for row in rows], THD_LIMIT_DBC)


def dynamic_range_db(amplitude_mvpp, noise_uvrms):
    """Sine of amplitude_mvpp peak to peak, in rms, over the rms noise."""
    if amplitude_mvpp <= 0 or noise_uvrms <= 0:
        raise SweepError(f"no dynamic range for {amplitude_mvpp} mVpp over {noise_uvrms} uVrms")
    return 20 * math.log10((amplitude_mvpp * 1e-3 / (2 * math.sqrt(2))) / (noise_uvrms * 1e-6))


def corner_result(rows, noise_uvrms):
    """(crossing or None, amplitude that the range is taken at, range in dB, whether it is a lower bound)."""
    reached = crossing(rows)
    amplitude = reached if reached is not None else rows[-1].amplitude_mvpp
    return reached, amplitude, dynamic_range_db(amplitude, noise_uvrms), reached is None


def lowest_range(results):
    """(corner, range in dB) of the smallest dynamic range."""
    if not results:
        raise SweepError("no corner to judge")
    corner = min(results, key=lambda name: results[name][2])
    return corner, results[corner][2]


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def record_text(corner, view, rows):
    lines = [f"# THD against amplitude at 1 kHz, 10 kHz setting, {corner}, {view}, written by tools/thd_sweep.py",
             " ".join(HEADER)]
    lines += [f"{row.amplitude_mvpp} {row.thd_dbc:.2f} {row.h2_dbc:.2f} {row.h3_dbc:.2f}" for row in rows]
    return "\n".join(lines) + "\n"


def summary_text(view, sweeps, noises, results):
    lines = [f"THD sweep on the transistors ({view}), 1 kHz, 10 kHz setting, written by tools/thd_sweep.py", ""]
    for corner, rows in sweeps.items():
        reached, amplitude, range_db, bound = results[corner]
        lines.append(f"{corner}: " + ", ".join(f"{row.amplitude_mvpp} mVpp {row.thd_dbc:.1f} dBc "
                                               f"(h2 {row.h2_dbc:.1f}, h3 {row.h3_dbc:.1f})" for row in rows))
        where = f"{reached:.0f} mVpp" if reached is not None else f"no amplitude up to {rows[-1].amplitude_mvpp} mVpp"
        lines.append(f"  reaches {THD_LIMIT_DBC:g} dBc at {where}")
        lines.append(f"  output noise 20 Hz to 20 kHz, 20 kHz setting: {noises[corner]:.2f} uVrms")
        lines.append(f"  dynamic range at {amplitude:.0f} mVpp: {'more than ' if bound else ''}{range_db:.1f} dB")
    lines.append("")

    reached, _, _, _ = results[TARGET_CORNER]
    slow_met = reached is None or reached >= TARGET_MVPP
    where = f"{reached:.0f} mVpp" if reached is not None else "not reached"
    lines.append(f"target: {THD_LIMIT_DBC:g} dBc at {TARGET_MVPP:.0f} mVpp or more at {TARGET_CORNER}: "
                 f"{where}, {'met' if slow_met else 'missed'}")
    corner, range_db = lowest_range(results)
    lines.append(f"target: dynamic range {TARGET_RANGE_DB:.0f} dB or more at every corner: lowest {range_db:.1f} dB "
                 f"at {corner}, {'met' if range_db >= TARGET_RANGE_DB else 'missed'}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def start(bench, corner, schematic):
    out = RUNS / f"thd_sweep_{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    if schematic:
        command.append("--schematic")
    print(" ".join(command), flush=True)
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return process, out / "spec" / bench / corner / "run.log"


def finish(process, bench, corner):
    """Waits for one run. A missed row still leaves its figures, so only a run that failed is an error."""
    output, _ = process.communicate()
    print(output, end="", flush=True)
    lines = [line for line in output.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if process.returncode not in (0, 1) or len(lines) != 1 or "; see " in lines[0] or "Not a sign-off" not in output:
        raise SweepError(f"signoff sim {bench} at {corner} did not run (exit {process.returncode})")


def run_bench(bench, schematic):
    """The bench at every corner as parallel processes, one ngspice thread each; returns the run logs."""
    started = {corner: start(bench, corner, schematic) for corner in CORNERS}
    failures = []
    for corner, (process, _) in started.items():
        try:
            finish(process, bench, corner)
        except SweepError as error:
            failures.append(str(error))
    if failures:
        raise SweepError("; ".join(failures))
    return {corner: log for corner, (_, log) in started.items()}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="THD against amplitude on the transistors at every corner.")
    parser.add_argument("--schematic", action="store_true", help="simulate biquad_high_q as its schematic")
    options = parser.parse_args(arguments)
    view = "schematic" if options.schematic else "schematic with biquad_high_q extracted"

    # Old records go first, so that a failed run never leaves them for the plot.
    for path in RECORDS.glob("thd_sweep_*.txt"):
        path.unlink()

    try:
        sweep_logs = run_bench("thd_sweep", options.schematic)
        noise_logs = run_bench("noise", options.schematic)
        sweeps = {corner: read_sweep(sweep_logs[corner]) for corner in CORNERS}
        noises = {corner: read_noise(noise_logs[corner]) for corner in CORNERS}
        results = {corner: corner_result(sweeps[corner], noises[corner]) for corner in CORNERS}
        summary = summary_text(view, sweeps, noises, results)
    except SweepError as error:
        sys.exit(f"thd_sweep.py: {error}")

    RECORDS.mkdir(parents=True, exist_ok=True)
    for corner, rows in sweeps.items():
        (RECORDS / f"thd_sweep_{corner}.txt").write_text(record_text(corner, view, rows))
    (RECORDS / "thd_sweep_summary.txt").write_text(summary)
    print(summary, end="")


if __name__ == "__main__":
    main()
