# ------------------------------------------------------------------------------
# test_model_records.py   Stopband and THD arithmetic of the model records
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import model_bench  # noqa: E402
import model_records  # noqa: E402


def butterworth(cutoff, order=6, start=100.0, stop=1e6, per_decade=50):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    frequencies = [start * 10 ** (index / per_decade) for index in range(count)]
    return frequencies, [-10 * math.log10(1 + (f / cutoff) ** (2 * order)) for f in frequencies]


def test_stopband_of_known_filter():
    values = model_records.stopband(*butterworth(20e3))
    assert values["f3db_hz"] == pytest.approx(20e3, rel=2e-3)
    assert values["atten_160k_db"] == pytest.approx(120 * math.log10(8), abs=0.1)
    assert values["atten_1000k_db"] == pytest.approx(120 * math.log10(50), abs=0.1)
    assert values["least_above_160k_db"] == pytest.approx(values["atten_160k_db"], abs=0.1)


def test_stopband_takes_the_least_attenuation():
    frequencies, gains = butterworth(20e3)
    bumped = [gain + (60 if 400e3 < f < 450e3 else 0) for f, gain in zip(frequencies, gains)]
    least = model_records.stopband(frequencies, bumped)["least_above_160k_db"]
    assert least < model_records.stopband(frequencies, gains)["least_above_160k_db"]
    assert least == pytest.approx(min(-gain for f, gain in zip(frequencies, bumped) if f >= 160e3), abs=1e-9)


def test_stopband_needs_the_sweep():
    frequencies, gains = butterworth(2e3, stop=100e3)
    with pytest.raises(model_bench.BenchError):
        model_records.stopband(frequencies, gains)


def test_thd_of_known_harmonics():
    assert model_records.thd_dbc([1.0, 0.01, 0.0, 0.0, 0.0]) == pytest.approx(-40.0)
    assert model_records.thd_dbc([0.5, 0.003, 0.004, 0.0, 0.0, 9.0]) == pytest.approx(-40.0)


def test_thd_without_fundamental_or_harmonics_fails():
    with pytest.raises(model_bench.BenchError):
        model_records.thd_dbc([0.0, 0.01, 0.0, 0.0, 0.0])
    with pytest.raises(model_bench.BenchError):
        model_records.thd_dbc([1.0, 0.01])
    with pytest.raises(model_bench.BenchError):
        model_records.thd_dbc([1.0, 0.0, 0.0, 0.0, 0.0])


def test_limit_crossing_between_points():
    assert model_records.limit_crossing([100, 200, 300], [-60.0, -50.0, -30.0]) == pytest.approx(250)
    assert model_records.limit_crossing([100, 200, 300], [-60.0, -50.0, -45.0]) is None
    assert model_records.limit_crossing([100, 200], [-35.0, -20.0]) == 100


def test_limit_crossing_takes_the_first_rise():
    assert model_records.limit_crossing([100, 200, 300, 400], [-50.0, -30.0, -45.0, -30.0]) == pytest.approx(150)
