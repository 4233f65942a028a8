#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_response.py   Plots the magnitude response of the three settings
# ------------------------------------------------------------------------------
"""Runs the response bench at typical through signoff sim and writes doc/response.png."""

import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/drift_sieve.sim.response/spec/response/typical"
LABELS = ["4 kHz (code 00)", "10 kHz (code 01)", "20 kHz (code 10)"]


def read(path):
    frequencies, gains = [], []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path}: unexpected line {line!r}")
        frequencies.append(float(words[0]))
        gains.append(float(words[1]))
    if not frequencies:
        raise ValueError(f"{path}: no data")
    return frequencies, gains


def main():
    done = subprocess.run(["signoff", "sim", "signoff/drift_sieve.toml", "response", "--corner", "typical"],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"plot_response: the response bench failed:\n{done.stdout}{done.stderr}")
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for code, label in enumerate(LABELS):
        frequencies, gains = read(RUN / f"response_{code}.txt")
        axes.semilogx(frequencies, gains, label=label)
    axes.set_xlim(100, 1e6)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title("Drift-Sieve response, schematic with biquad_high_q extracted, tt 1.8 V 27 C", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/response.png")
    print("wrote doc/response.png")


if __name__ == "__main__":
    main()
