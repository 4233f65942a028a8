#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_records.py   Stopband, THD and spectrum records on the model
# ------------------------------------------------------------------------------

import math
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402
from model_bench import BenchError, SETTINGS  # noqa: E402

CORNERS = ["typical", "slow", "fast"]
RECORDS = ROOT / "build" / "records"
RUNS = ROOT / "build" / "signoff" / "drift_sieve.sim.model" / "spec" / "model"
STOPBAND_HZ = [160e3, 500e3, 1e6]
THD_SETTING = "10k"
THD_LIMIT_DBC = -40.0
HARMONICS = 9
STEP_MVPP = 100


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def stopband(frequencies, gains_db):
    """Cutoff, attenuation at STOPBAND_HZ and the least attenuation from 160 kHz to the end."""
    reference = gains_db[0]
    values = {"f3db_hz": model_bench.cutoff(frequencies, gains_db)}
    points = list(zip(frequencies, gains_db))
    for frequency in STOPBAND_HZ:
        values[f"atten_{frequency / 1e3:g}k_db"] = reference - model_bench.interpolate_log(points, frequency)
    above = [gain for frequency, gain in points if frequency > STOPBAND_HZ[0]]
    values["least_above_160k_db"] = min([values["atten_160k_db"]] + [reference - gain for gain in above])
    return values


def thd_dbc(harmonics):
    """THD of harmonics 2 to 5 over the fundamental, as the thd bench takes it."""
    if len(harmonics) < 5 or harmonics[0] <= 0:
        raise BenchError("THD needs a positive fundamental and four harmonics")
    rest = math.sqrt(sum(value ** 2 for value in harmonics[1:5]))
    if rest <= 0:
        raise BenchError("no harmonic content, so the run cannot be right")
    return 20 * math.log10(rest / harmonics[0])


def limit_crossing(amplitudes, thds, limit=THD_LIMIT_DBC):
    """Amplitude at which THD first rises through the limit, linear between points, or None."""
    points = list(zip(amplitudes, thds))
    if points and points[0][1] >= limit:
        return points[0][0]
    for (a1, t1), (a2, t2) in zip(points, points[1:]):
        if t1 < limit <= t2:
            return a1 + (limit - t1) / (t2 - t1) * (a2 - a1)
    return None


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def thd_deck(parameters, amplitudes_mvpp):
    """One cascade for each amplitude at 1 kHz, the thd bench's window and integrals."""
    lines = [f".include {parameters}", f".include {ROOT / 'model' / 'drift_sieve_model.sp'}",
             ".options reltol=1e-5 abstol=1e-14 vntol=1e-8", "vref ref 0 {vdd/2}"]
    for index, amplitude in enumerate(amplitudes_mvpp):
        lines += [f"vsrc{index} src{index} 0 dc {{vdd/2}} sin({{vdd/2}} {amplitude / 2000} 1k)",
                  f"rsrc{index} src{index} in{index} 10k",
                  f"xmodel{index} in{index} out{index} ref drift_sieve_model {model_bench.ota_keys(THD_SETTING)}",
                  f"cload{index} out{index} 0 2p"]
    saved = " ".join(f"v(out{index})" for index in range(len(amplitudes_mvpp)))
    lines += [".control", f"save {saved}", "tran 2u 5m 0 2u", f"linearize {saved}",
              "let phase = 2 * pi * 1k * time"]
    for index in range(len(amplitudes_mvpp)):
        for harmonic in range(1, HARMONICS + 1):
            lines += [f"let in_phase = v(out{index}) * sin({harmonic} * phase)",
                      f"let quadrature = v(out{index}) * cos({harmonic} * phase)",
                      "meas tran si integ in_phase from=3m to=5m",
                      "meas tran sq integ quadrature from=3m to=5m",
                      "let amplitude = sqrt(si^2 + sq^2) * 1k",
                      f'echo "harmonic_{index}_{harmonic} = $&amplitude"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def parameters_of_every_corner():
    """The model bench at every corner, whose parameter files the records read."""
    done = subprocess.run(["signoff", "sim", "signoff/drift_sieve.toml", "model", "--corner", ",".join(CORNERS),
                           "-j", "3"], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode != 0:
        raise BenchError(f"the model bench failed:\n{done.stdout}{done.stderr}")
    for corner in CORNERS:
        folder = RECORDS / corner
        folder.mkdir(parents=True, exist_ok=True)
        source = RUNS / corner / "model_parameters.inc"
        if not source.is_file():
            raise BenchError(f"{source} is missing")
        shutil.copy(source, folder / "model_parameters.inc")
        (folder / ".spiceinit").write_text(model_bench.SPICEINIT + f"osdi {ROOT / 'build/model/ota_model.osdi'}\n")


def vdd_of(folder):
    for line in (folder / "model_parameters.inc").read_text().split("\n"):
        if line.startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise BenchError(f"{folder}: no vdd in the parameter file")


def stopband_record(folder):
    model_bench.ngspice(folder, "stopband", model_bench.model_deck("model_parameters.inc", "dec 50 100 1meg"))
    rows = {}
    for name, _, _ in SETTINGS:
        table = model_bench.read_table(folder / f"model_{name}", ["frequency", f"gain_{name}"])
        rows[name] = stopband([row[0] for row in table], [row[1] for row in table])
    return rows


def thd_record(folder):
    vdd = vdd_of(folder)
    amplitudes = list(range(STEP_MVPP, int(vdd * 1000) - 50, STEP_MVPP))
    log = model_bench.ngspice(folder, "thd", thd_deck("model_parameters.inc", amplitudes))
    spectra = [[model_bench.printed(log, f"harmonic_{index}_{harmonic}") for harmonic in range(1, HARMONICS + 1)]
               for index in range(len(amplitudes))]
    return amplitudes, spectra


def main():
    RECORDS.mkdir(parents=True, exist_ok=True)
    try:
        parameters_of_every_corner()
        summary = ["Model records, written by tools/model_records.py (make model-records)", ""]
        for corner in CORNERS:
            folder = RECORDS / corner
            rows = stopband_record(folder)
            keys = list(next(iter(rows.values())))
            summary.append(f"stopband at {corner}: setting " + " ".join(keys))
            for name, values in rows.items():
                summary.append(f"  {name:4s} " + " ".join(f"{values[key]:.1f}" for key in keys))

            amplitudes, spectra = thd_record(folder)
            thds = [thd_dbc(spectrum) for spectrum in spectra]
            lines = ["amplitude_mvpp thd_dbc"] + [f"{a} {t:.2f}" for a, t in zip(amplitudes, thds)]
            (RECORDS / f"thd_{corner}.txt").write_text("\n".join(lines) + "\n")
            crossing = limit_crossing(amplitudes, thds)
            summary.append(f"THD at {corner}, {THD_SETTING} setting, 1 kHz: "
                           + ", ".join(f"{a} mVpp {t:.1f} dBc" for a, t in zip(amplitudes, thds)))
            summary.append(f"  reaches {THD_LIMIT_DBC:g} dBc at "
                           + (f"{crossing:.0f} mVpp" if crossing else f"no amplitude up to {amplitudes[-1]} mVpp"))
            if corner == "typical":
                spectrum = spectra[0]
                lines = ["harmonic level_dbc"] + [f"{k + 1} {20 * math.log10(v / spectrum[0]):.2f}"
                                                  for k, v in enumerate(spectrum)]
                (RECORDS / "spectrum_typical.txt").write_text("\n".join(lines) + "\n")
                summary.append(f"spectrum at typical, {amplitudes[0]} mVpp: fundamental {spectrum[0] * 1e3:.2f} mV, "
                               + ", ".join(line.replace(" ", ": ") + " dBc" for line in lines[2:]))
            summary.append("")
    except BenchError as error:
        sys.exit(f"model_records.py: {error}")
    (RECORDS / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))


if __name__ == "__main__":
    main()
