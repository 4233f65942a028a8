# ------------------------------------------------------------------------------
# test_tune_bench.py   Tuned bench arithmetic on known answers
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import tune_bench  # noqa: E402

VDD = 1.8


def levels(code):
    """trimb7 .. trimb0 for a code, active low."""
    return [0.0 if code >> bit & 1 else VDD for bit in range(7, -1, -1)]


# ------------------------------------------------------------------------------
# Code
# ------------------------------------------------------------------------------

def test_code_known_answers():
    assert tune_bench.code_from_levels(levels(100), VDD) == 100
    assert tune_bench.code_from_levels(levels(1), VDD) == 1
    assert tune_bench.code_from_levels(levels(128), VDD) == 128
    assert tune_bench.code_from_levels(levels(255), VDD) == 255


def test_code_bit_order():
    # trimb7 first: a low first level is the MSB, not the LSB
    assert tune_bench.code_from_levels([0.0] + [VDD] * 7, VDD) == 128
    assert tune_bench.code_from_levels([VDD] * 7 + [0.0], VDD) == 1


def test_code_is_active_low():
    assert tune_bench.code_from_levels([VDD] * 8, VDD) == 0
    assert tune_bench.code_from_levels([0.02] * 8, VDD) == 255


def test_code_mid_level_fails():
    with pytest.raises(tune_bench.BenchError):
        tune_bench.code_from_levels([0.9] + [VDD] * 7, VDD)


def test_code_wrong_count_fails():
    with pytest.raises(tune_bench.BenchError):
        tune_bench.code_from_levels([VDD] * 7, VDD)


def test_code_off_rail_fails():
    with pytest.raises(tune_bench.BenchError):
        tune_bench.code_from_levels([5.0] + [VDD] * 7, VDD)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def ramp(settle, level=0.95, start=0.9, stop=1e-3, points=1001):
    """A made-up output that moves linearly from start to level, reached at settle."""
    times = [stop * index / (points - 1) for index in range(points)]
    values = [start + (level - start) * min(time / settle, 1.0) for time in times]
    return times, values


def test_wake_known_answer():
    times, values = ramp(400e-6)
    # the band of 2 mV is entered 2 mV / 50 mV of the ramp before it ends
    assert tune_bench.wake_time(times, values, 0.95, 0.0) == pytest.approx(384e-6, abs=2e-6)


def test_wake_counts_from_start():
    times, values = ramp(400e-6)
    assert tune_bench.wake_time(times, values, 0.95, 100e-6) == pytest.approx(284e-6, abs=2e-6)


def test_wake_takes_the_last_excursion():
    times, values = ramp(200e-6)
    values[700] += 0.01
    assert tune_bench.wake_time(times, values, 0.95, 0.0) == pytest.approx(times[700], abs=1e-9)


def test_wake_against_the_other_side():
    times, values = ramp(400e-6, level=0.85)
    assert tune_bench.wake_time(times, values, 0.85, 0.0) == pytest.approx(384e-6, abs=2e-6)


def test_wake_never_settled_fails():
    times, values = ramp(400e-6)
    with pytest.raises(tune_bench.BenchError):
        tune_bench.wake_time(times, values, 0.90, 0.0)


def test_wake_ragged_fails():
    times, values = ramp(400e-6)
    with pytest.raises(tune_bench.BenchError):
        tune_bench.wake_time(times, values[:-1], 0.95, 0.0)


def test_wake_empty_fails():
    with pytest.raises(tune_bench.BenchError):
        tune_bench.wake_time([], [], 0.95, 0.0)
