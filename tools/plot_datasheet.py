#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_datasheet.py   Draws the datasheet curves into doc/
# ------------------------------------------------------------------------------

import argparse
import math
import pathlib
import subprocess
import sys
import tomllib

ROOT    = pathlib.Path(__file__).resolve().parents[1]
CONFIG  = "signoff/drift_sieve.toml"
LIMITS  = ROOT / "signoff/drift_sieve.limits.toml"
RUNS    = ROOT / "build/signoff"
RECORDS = ROOT / "build/records"
DOC     = ROOT / "doc"

CORNERS  = ["typical", "slow", "fast"]
SETTINGS = ["4 kHz (00)", "10 kHz (01)", "20 kHz (10)"]
COLOURS  = ["tab:blue", "tab:orange", "tab:green"]
STYLES   = {"typical": "-", "slow": "--", "fast": ":"}
PLOTS    = ["thd", "response", "noise", "wake"]

# pd_n rises at this time in benches/wake_trace.sp
WAKE_S = 100e-6

TRANSISTORS = "schematic with biquad_high_q extracted"
THD_HEADER  = ["amplitude_mvpp", "thd_dbc"]

class DataError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise DataError(f"{shown(path)}: missing") from None


def numbers(path, number, line, count=2):
    try:
        values = [float(word) for word in line.split()]
    except ValueError:
        values = []
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise DataError(f"{path}:{number}: expected {count} finite numbers, found {line!r}")
    return values


def read_wrdata(path):
    """Two columns from ngspice wrdata with wr_singlescale, as (scale, values)."""
    rows = [numbers(path, number, line)
            for number, line in enumerate(read_text(path).splitlines(), 1) if line.strip()]
    if not rows:
        raise DataError(f"{path}: no rows")
    return [row[0] for row in rows], [row[1] for row in rows]


def read_thd(path):
    """THD records as (amplitudes in mVpp, THD in dBc).

    Lines that start with # are comments. The first other line must be the
    header, which starts with amplitude_mvpp thd_dbc and may name more columns
    (the harmonics), and every line after it holds one number for each column.
    """
    lines = [(number, line) for number, line in enumerate(read_text(path).splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines or lines[0][1].split()[:2] != THD_HEADER:
        raise DataError(f"{path}: the first line must be the header {' '.join(THD_HEADER)}, then any more columns")
    columns = len(lines[0][1].split())
    rows = [numbers(path, number, line, columns) for number, line in lines[1:]]
    if not rows:
        raise DataError(f"{path}: no rows")
    return [row[0] for row in rows], [row[1] for row in rows]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(bench, corners):
    """Runs one bench through signoff sim and returns its folder of runs."""
    out = RUNS / f"plot_{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "-j", str(min(3, len(corners))), "--out", str(out)]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="", flush=True)
    if done.returncode != 0:
        raise DataError(f"signoff sim {bench} failed:\n{done.stdout}{done.stderr}")
    return out / "spec" / bench


def shown(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def corner_names(corners):
    table = {corner["name"]: corner for corner in tomllib.loads(read_text(LIMITS))["corner"]}
    words = []
    for name in corners:
        corner = table[name]
        words.append(f"{name} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)")
    return ", ".join(words)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def new_figure(title, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.set_title(title, fontsize=9)
    figure.text(0.01, 0.01, caption, fontsize=6, color="dimgray")
    axes.grid(True, which="both", linewidth=0.3)
    return figure, axes


def setting_corner_legend(axes, corners):
    from matplotlib.lines import Line2D

    settings = [Line2D([], [], color=colour, label=label) for colour, label in zip(COLOURS, SETTINGS)]
    styles = [Line2D([], [], color="black", linestyle=STYLES[corner], label=corner) for corner in corners]
    first = axes.legend(handles=settings, loc="lower left", fontsize=7)
    axes.add_artist(first)
    axes.legend(handles=styles, loc="upper right", fontsize=7)


def save(figure, out, name):
    out.mkdir(parents=True, exist_ok=True)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / name, dpi=100, metadata={"Software": "tools/plot_datasheet.py"})
    print(f"wrote {shown(out / name)}")


def plot_settings(out, bench, stem, title, ylabel, limits, logarithmic):
    """Every setting at every corner from the files stem_<code>.txt of one bench."""
    runs = simulate(bench, CORNERS)
    figure, axes = new_figure(f"Drift-Sieve {title}, {TRANSISTORS}",
                              f"tools/plot_datasheet.py, bench {bench}, {corner_names(CORNERS)}")
    draw = axes.loglog if logarithmic else axes.semilogx
    for corner in CORNERS:
        for code, colour in enumerate(COLOURS):
            frequencies, values = read_wrdata(runs / corner / f"{stem}_{code}.txt")
            draw(frequencies, values, color=colour, linestyle=STYLES[corner], linewidth=1)
    axes.set_xlim(*limits[:2])
    if len(limits) == 4:
        axes.set_ylim(*limits[2:])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(ylabel)
    setting_corner_legend(axes, CORNERS)
    return figure


def plot_response(out):
    figure = plot_settings(out, "response", "response", "magnitude response", "Gain (dB)",
                           (100, 1e6, -160, 10), logarithmic=False)
    save(figure, out, "response.png")


def plot_noise(out):
    figure = plot_settings(out, "noise_density", "noise_density", "output noise density",
                           "Noise (nV/\u221aHz)", (20, 20e3), logarithmic=True)
    save(figure, out, "noise.png")


def plot_wake(out):
    runs = simulate("wake_trace", ["typical"])
    figure, axes = new_figure(f"Drift-Sieve wake-up, input 50 mV above mid-rail, {TRANSISTORS}",
                              f"tools/plot_datasheet.py, bench wake_trace, {corner_names(['typical'])}")
    for code, (colour, label) in enumerate(zip(COLOURS, SETTINGS)):
        times, levels = read_wrdata(runs / "typical" / f"wake_{code}.txt")
        axes.plot([(time - WAKE_S) * 1e3 for time in times], levels, color=colour, label=label, linewidth=1)
    axes.axhline(50, color="black", linestyle=":", linewidth=0.8, label="input, 50 mV")
    axes.set_xlim(-WAKE_S * 1e3, times[-1] * 1e3 - WAKE_S * 1e3)
    axes.set_xlabel("Time after pd_n rises (ms)")
    axes.set_ylabel("Output above mid-rail (mV)")
    axes.legend(loc="lower right", fontsize=7)
    save(figure, out, "wake.png")


def plot_thd(out, records):
    curves = {corner: read_thd(records / f"thd_sweep_{corner}.txt") for corner in CORNERS}
    figure, axes = new_figure("Drift-Sieve THD against input amplitude, 1 kHz, 10 kHz setting, transistors",
                              f"tools/plot_datasheet.py, {shown(records)}/thd_sweep_<corner>.txt (make thd-sweep), "
                              f"{corner_names(CORNERS)}")
    for corner, (amplitudes, distortions) in curves.items():
        axes.plot(amplitudes, distortions, color="black", linestyle=STYLES[corner], marker=".", label=corner)
    axes.set_xlabel("Input amplitude (mVpp)")
    axes.set_ylabel("THD (dBc)")
    axes.legend(loc="upper left", fontsize=7)
    save(figure, out, "thd_amplitude.png")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet curves.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {' '.join(PLOTS)} (default all)")
    parser.add_argument("--records", type=pathlib.Path, default=RECORDS, help="folder of thd_sweep_<corner>.txt")
    parser.add_argument("--out", type=pathlib.Path, default=DOC, help="folder for the PNGs")
    options = parser.parse_args(arguments)
    unknown = sorted(set(options.plots) - set(PLOTS))
    if unknown:
        parser.error(f"unknown plot {' '.join(unknown)}, expected any of {' '.join(PLOTS)}")

    draw = {"thd":      lambda: plot_thd(options.out, options.records),
            "response": lambda: plot_response(options.out),
            "noise":    lambda: plot_noise(options.out),
            "wake":     lambda: plot_wake(options.out)}

    # THD goes first, so that a missing record stops the script before minutes of simulation.
    try:
        for plot in PLOTS:
            if plot in (options.plots or PLOTS):
                draw[plot]()
    except DataError as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
