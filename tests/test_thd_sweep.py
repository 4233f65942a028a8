# ------------------------------------------------------------------------------
# test_thd_sweep.py   Readers and arithmetic of the THD sweep records
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import plot_datasheet  # noqa: E402
import thd_sweep  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def sweep_log(rows):
    """A run log in the deck's form from (amplitude, thd, h2, h3) rows."""
    lines = []
    for amplitude, thd, h2, h3 in rows:
        lines += [f"fundamental_{amplitude}_mv = {amplitude / 2:.10e}", f"thd_{amplitude}_dbc = {thd:.10e}",
                  f"h2_{amplitude}_dbc = {h2:.10e}", f"h3_{amplitude}_dbc = {h3:.10e}"]
    return "\n".join(lines) + "\n"


SHORT = [(100, -60.0, -61.0, -67.0), (200, -55.0, -56.0, -62.0), (300, -50.0, -52.0, -54.5),
         (400, -45.0, -48.0, -48.25), (500, -35.0, -41.0, -36.5)]


# run logs

def test_sweep_known_answer():
    rows = thd_sweep.read_sweep(CASES / "thd_sweep_run.log")
    assert [row.amplitude_mvpp for row in rows] == [100, 200, 300, 400, 500]
    assert [row.thd_dbc for row in rows] == [-60.0, -55.0, -50.0, -45.0, -35.0]
    assert [row.h2_dbc for row in rows] == [-61.0, -56.0, -52.0, -48.0, -41.0]
    assert [row.h3_dbc for row in rows] == [-67.0, -62.0, -54.5, -48.25, -36.5]
    assert rows[2].fundamental_mv == 150.0


def test_sweep_garbled():
    with pytest.raises(thd_sweep.SweepError, match="h2_300_dbc"):
        thd_sweep.read_sweep(CASES / "thd_sweep_garbled.log")


def test_sweep_missing(tmp_path):
    with pytest.raises(thd_sweep.SweepError, match="missing"):
        thd_sweep.read_sweep(tmp_path / "run.log")


@pytest.mark.parametrize("text", [
    "",
    "Error: no such vector thd_100_dbc\n",
    sweep_log(SHORT).replace("h3_300_dbc", "h3_300_db"),
    sweep_log(SHORT).replace("thd_400_dbc = -4.5000000000e+01", "thd_400_dbc = nan"),
    sweep_log(SHORT) + "thd_200_dbc = -5.5000000000e+01\n",
    sweep_log(SHORT[:4]),
    sweep_log([row for row in SHORT if row[0] != 200]),
    sweep_log(SHORT[:4] + [(500, -45.0, -46.0, -50.0)]),
    sweep_log(SHORT + [(600, -30.0, -31.0, -33.0)]),
])
def test_sweep_incomplete_or_inconsistent(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(thd_sweep.SweepError):
        thd_sweep.read_sweep(path)


def test_noise_known_answer():
    assert thd_sweep.read_noise(CASES / "noise_run.log") == 75.0


@pytest.mark.parametrize("text", ["", "out_uvrms = 7.5e+01\nout_uvrms = 7.6e+01\n", "out_uvrms = -7.5e+01\n",
                                  "out_uvrms = 7.5e+0\x00\n", "out_4k_uvrms = 9.0e+01\n"])
def test_noise_garbled(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(thd_sweep.SweepError):
        thd_sweep.read_noise(path)


def test_noise_missing(tmp_path):
    with pytest.raises(thd_sweep.SweepError, match="missing"):
        thd_sweep.read_noise(tmp_path / "run.log")


# arithmetic

def test_crossing_known_answer():
    rows = thd_sweep.read_sweep(CASES / "thd_sweep_run.log")
    assert thd_sweep.crossing(rows) == pytest.approx(450.0)


def test_dynamic_range_known_answer():
    # 282.84 mVpp is 100 mVrms, a thousand times 100 uVrms
    assert thd_sweep.dynamic_range_db(200 * math.sqrt(2), 100.0) == pytest.approx(60.0)
    assert thd_sweep.dynamic_range_db(400.0, 50.0) == pytest.approx(69.03, abs=0.01)
    with pytest.raises(thd_sweep.SweepError):
        thd_sweep.dynamic_range_db(400.0, 0.0)


def test_corner_result_at_the_crossing():
    rows = thd_sweep.read_sweep(CASES / "thd_sweep_run.log")
    reached, amplitude, range_db, bound = thd_sweep.corner_result(rows, 75.0)
    assert (reached, amplitude, bound) == (pytest.approx(450.0), pytest.approx(450.0), False)
    assert range_db == pytest.approx(20 * math.log10(450e-3 / (2 * math.sqrt(2)) / 75e-6))


def test_corner_result_never_reached():
    rows = thd_sweep.read_sweep(CASES / "thd_sweep_long.log")
    reached, amplitude, range_db, bound = thd_sweep.corner_result(rows, 75.0)
    assert reached is None and amplitude == 700 and bound
    assert range_db == pytest.approx(20 * math.log10(700e-3 / (2 * math.sqrt(2)) / 75e-6))


def test_lowest_range_both_orders():
    results = {"typical": (450.0, 450.0, 66.5, False), "slow": (380.0, 380.0, 63.9, False)}
    assert thd_sweep.lowest_range(results) == ("slow", 63.9)
    assert thd_sweep.lowest_range(dict(reversed(results.items()))) == ("slow", 63.9)
    with pytest.raises(thd_sweep.SweepError):
        thd_sweep.lowest_range({})


# records

def test_record_reads_back_for_the_plot(tmp_path):
    rows = thd_sweep.read_sweep(CASES / "thd_sweep_run.log")
    path = tmp_path / "thd_sweep_typical.txt"
    path.write_text(thd_sweep.record_text("typical", "schematic", rows))
    assert plot_datasheet.read_thd(path) == ([100.0, 200.0, 300.0, 400.0, 500.0], [-60.0, -55.0, -50.0, -45.0, -35.0])


# summary

def summary(slow_rows, slow_noise):
    sweeps = {"typical": thd_sweep.read_sweep(CASES / "thd_sweep_long.log"), "slow": slow_rows}
    noises = {"typical": 60.0, "slow": slow_noise}
    results = {corner: thd_sweep.corner_result(sweeps[corner], noises[corner]) for corner in sweeps}
    return thd_sweep.summary_text("schematic", sweeps, noises, results)


def test_summary_targets_met():
    text = summary(thd_sweep.read_sweep(CASES / "thd_sweep_run.log"), 50.0)
    assert "at 380 mVpp or more at slow: 450 mVpp, met" in text
    assert "lowest 70.1 dB at slow, met" in text
    assert "dynamic range at 700 mVpp: more than 72.3 dB" in text


def test_summary_targets_missed():
    rows = thd_sweep.read_sweep(CASES / "thd_sweep_run.log")
    early = [row._replace(thd_dbc=row.thd_dbc + 10) for row in rows]
    text = summary(early, 150.0)
    assert "at 380 mVpp or more at slow: 300 mVpp, missed" in text
    assert "lowest 57.0 dB at slow, missed" in text
