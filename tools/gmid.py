#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gmid.py   gm/ID, ID/W, gds and inversion tables from ngspice
# ------------------------------------------------------------------------------
"""Writes one CSV table per device, length and temperature under build/gmid/."""

import argparse
import csv
import math
import os
import pathlib
import subprocess
import sys

KIT = "/sky130A/libs.tech/combined/sky130.lib.spice"
BOLTZMANN_OVER_Q = 8.617333e-5

# device, polarity, lengths in um
DEVICES = [
    ("pfet_01v8_lvt", "p", [1.0, 2.0]),
    ("pfet_01v8", "p", [1.0, 4.0, 8.0]),
    ("nfet_01v8", "n", [1.0, 4.0, 10.0]),
]
TEMPERATURES = [0, 27, 70]
WIDTH = 20.0
VDS = 0.9


def deck(device, polarity, length, temp, corner):
    name = f"sky130_fd_pr__{device}"
    probe = f"@m.xdut.m{name}"
    if polarity == "n":
        dut = f"xdut d g 0 0 {name} w={WIDTH} l={length} ad={WIDTH*0.29:.3f} as={WIDTH*0.29:.3f} pd={2*(WIDTH+0.29):.3f} ps={2*(WIDTH+0.29):.3f}"
        sources = f"vd d 0 {VDS}\nvg g 0 0"
    else:
        dut = f"xdut d g 0 0 {name} w={WIDTH} l={length} ad={WIDTH*0.29:.3f} as={WIDTH*0.29:.3f} pd={2*(WIDTH+0.29):.3f} ps={2*(WIDTH+0.29):.3f}"
        sources = f"vd d 0 {-VDS}\nvg g 0 0"
    sweep = "0 1.2 0.01" if polarity == "n" else "0 -1.2 -0.01"
    return f"""* gm/ID table {device} L={length} {temp} C
.lib {os.environ['PDK_ROOT']}{KIT} {corner}
.temp {temp}
{sources}
{dut}
.save {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg]
.control
dc vg {sweep}
wrdata table.txt {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg]
.endc
.end
"""


def read_table(path):
    rows = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 8:
            raise ValueError(f"{path}: unexpected line {line!r}")
        vgs, ident, _, gm, _, gds, _, cgg = map(float, words)
        rows.append((abs(vgs), abs(ident), abs(gm), abs(gds), abs(cgg)))
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def with_inversion(rows, temp):
    """gm/ID and the inversion coefficient from the EKV relation, n taken from the peak gm/ID."""
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    ratios = [gm / ident if ident > 1e-15 else 0.0 for _, ident, gm, _, _ in rows]
    slope = 1.0 / (max(ratios) * thermal)
    table = []
    for (vgs, ident, gm, gds, cgg), ratio in zip(rows, ratios):
        if ident <= 1e-15:
            continue
        x = min(ratio * slope * thermal, 0.999999)
        inversion = ((2.0 / x - 1.0) ** 2 - 1.0) / 4.0
        table.append((vgs, ident, ident / WIDTH, ratio, gds, cgg, slope, inversion))
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    for device, polarity, lengths in DEVICES:
        for length in lengths:
            for temp in TEMPERATURES:
                folder = out / "run" / f"{device}_l{length:g}_{temp}c"
                folder.mkdir(parents=True, exist_ok=True)
                (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
                (folder / "table.sp").write_text(deck(device, polarity, length, temp, args.corner))
                done = subprocess.run(["ngspice", "-b", "table.sp"], cwd=folder, capture_output=True, text=True)
                if done.returncode != 0 or not (folder / "table.txt").exists():
                    sys.exit(f"gmid: ngspice failed for {device} L={length} at {temp} C; see {folder}")
                table = with_inversion(read_table(folder / "table.txt"), temp)
                path = out / f"{device}_l{length:g}_{temp}c_{args.corner}.csv"
                with open(path, "w", newline="") as stream:
                    writer = csv.writer(stream)
                    writer.writerow(["vgs_v", "id_a", "id_per_w_a_um", "gm_id_per_v", "gds_s", "cgg_f", "n", "inversion"])
                    writer.writerows([[f"{value:.6g}" for value in row] for row in table])
                print(f"wrote {path}")


if __name__ == "__main__":
    main()
