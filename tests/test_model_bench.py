# ------------------------------------------------------------------------------
# test_model_bench.py   Model bench arithmetic on known answers
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import model_bench  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
UNITS = {(10.0, 10.0): 0.2e-12, (20.0, 20.0): 0.8e-12}


# ------------------------------------------------------------------------------
# Values and tables
# ------------------------------------------------------------------------------

def test_spice_values():
    assert model_bench.spice_value("20f") == pytest.approx(20e-15)
    assert model_bench.spice_value("1.5meg") == pytest.approx(1.5e6)
    assert model_bench.spice_value("2m") == pytest.approx(2e-3)
    assert model_bench.spice_value("-3.1e-2") == pytest.approx(-0.031)


def test_garbled_value_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_value("twenty")


def write(path, text):
    path.write_text(text)
    return path


def test_table_read(tmp_path):
    path = write(tmp_path / "t", " frequency gain\n 1.0e2 -0.5\n 1.0e3 -3.5\n")
    assert model_bench.read_table(path, ["frequency", "gain"]) == [[100.0, -0.5], [1000.0, -3.5]]


def test_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(tmp_path / "absent", ["frequency", "gain"])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(write(tmp_path / "a", " frequency loss\n 1 2\n 3 4\n"), ["frequency", "gain"])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(write(tmp_path / "b", " frequency gain\n 1 2\n 3 nan\n"), ["frequency", "gain"])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(write(tmp_path / "c", " frequency gain\n 1 2\n 3\n"), ["frequency", "gain"])


def test_printed_value_once():
    log = "supply_0 = 7.04592E-08\nrising_0 = 2e-8\n"
    assert model_bench.printed(log, "supply_0") == pytest.approx(7.04592e-8)
    with pytest.raises(model_bench.BenchError):
        model_bench.printed(log, "supply_1")
    with pytest.raises(model_bench.BenchError):
        model_bench.printed(log + "supply_0 = 1\n", "supply_0")


# ------------------------------------------------------------------------------
# Cutoff and error
# ------------------------------------------------------------------------------

def sweep(response, start=100.0, stop=1e6, per_decade=100):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    frequencies = [start * 10 ** (index / per_decade) for index in range(count)]
    return frequencies, [20 * math.log10(abs(response(f))) for f in frequencies]


def test_cutoff_of_known_filters():
    frequencies, gains = sweep(lambda f: 1 / complex(1, f / 1000), start=1.0)
    assert model_bench.cutoff(frequencies, gains) == pytest.approx(1000, rel=2e-3)
    frequencies, gains = sweep(lambda f: 1 / math.sqrt(1 + (f / 4000) ** 12))
    assert model_bench.cutoff(frequencies, gains) == pytest.approx(4000, rel=2e-3)


def test_cutoff_relative_to_the_passband():
    frequencies, gains = sweep(lambda f: 0.25 / complex(1, f / 2000), start=1.0)
    assert model_bench.cutoff(frequencies, gains) == pytest.approx(2000, rel=2e-3)


def test_flat_response_fails():
    frequencies, gains = sweep(lambda f: 1.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.cutoff(frequencies, gains)


def test_error_is_absolute_either_way():
    assert model_bench.error_pct(1030, 1000) == pytest.approx(3.0)
    assert model_bench.error_pct(970, 1000) == pytest.approx(3.0)
    assert model_bench.error_pct(1000, 970) == pytest.approx(3.0928, rel=1e-4)
    with pytest.raises(model_bench.BenchError):
        model_bench.error_pct(1000, 0)


# ------------------------------------------------------------------------------
# OTA parameters
# ------------------------------------------------------------------------------

GM, TAU, GOUT, CIN, COUT = 3e-7, 1e-6, 1.5e-9, 70e-15, 5e-15


def ota_rows(gm=GM, tau=TAU):
    rows = []
    for frequency in [10 * 10 ** (index / 20) for index in range(101)]:
        omega = 2 * math.pi * frequency
        y21 = gm / complex(1, omega * tau)
        y22 = complex(GOUT, omega * COUT)
        y11 = complex(0, omega * CIN)
        rows.append([frequency, y21.real, y21.imag, y22.real, y22.imag, y11.real, y11.imag, y11.real, y11.imag])
    return rows


def test_ota_parameters_of_known_device():
    thermal = model_bench.BOLTZMANN_OVER_Q * 300.15
    tail, copy, slope = 40e-9, 0.5, 1.4
    imax = copy * tail
    gm = imax / (2 * slope * thermal)
    values = model_bench.ota_parameters(ota_rows(gm=gm), imax, -imax, tail * (1 + copy), 27)
    assert values["itail"] == pytest.approx(tail, rel=1e-6)
    assert values["copy"] == pytest.approx(copy, rel=1e-6)
    assert values["n"] == pytest.approx(slope, rel=1e-3)
    assert values["gm"] == pytest.approx(gm, rel=1e-3)
    assert values["gout"] == pytest.approx(GOUT, rel=1e-6)
    assert values["tau"] == pytest.approx(TAU, rel=0.01)
    assert values["cinp"] == pytest.approx(CIN, rel=0.01)
    assert values["cout"] == pytest.approx(COUT, rel=0.01)


def test_ota_phase_taken_at_the_stage_frequency():
    values = model_bench.ota_parameters(ota_rows(), 1e-8, -1e-8, 3e-8, 27)
    assert values["f0"] == pytest.approx(GM / (2 * math.pi * model_bench.CEQ), rel=1e-5)
    assert values["lag_deg"] == pytest.approx(math.degrees(math.atan(2 * math.pi * values["f0"] * TAU)), rel=0.01)


def test_ota_with_wrong_signs_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.ota_parameters(ota_rows(gm=-GM), 1e-8, -1e-8, 3e-8, 27)
    with pytest.raises(model_bench.BenchError):
        model_bench.ota_parameters(ota_rows(), -1e-8, 1e-8, 3e-8, 27)
    with pytest.raises(model_bench.BenchError):
        model_bench.ota_parameters(ota_rows(), 1e-8, -1e-8, 0.5e-8, 27)
    with pytest.raises(model_bench.BenchError):
        model_bench.ota_parameters(ota_rows(tau=-TAU), 1e-8, -1e-8, 3e-8, 27)


# ------------------------------------------------------------------------------
# Node capacitances
# ------------------------------------------------------------------------------

def case_text():
    return model_bench.subckt_text((CASES / "model_biquad.sp").read_text(), "biquad_case")


def test_node_capacitances_of_known_netlist():
    values = model_bench.node_capacitances(case_text(), UNITS)
    assert values["c1"] == pytest.approx(0.425e-12)
    assert values["c2"] == pytest.approx(3.4e-12)
    assert values["cx"] == pytest.approx(30e-15)
    assert values["cin"] == pytest.approx(7e-15)


def test_mim_units_with_continued_line():
    units = model_bench.mim_units(case_text())
    assert sorted((first, width) for first, _, width, _ in units) == [
        ("c1", 10.0), ("c1", 10.0), ("out", 20.0), ("out", 20.0), ("out", 20.0), ("vss", 20.0)]


def test_unknown_unit_or_subckt_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.node_capacitances(case_text(), {(10.0, 10.0): 0.2e-12})
    with pytest.raises(model_bench.BenchError):
        model_bench.subckt_text((CASES / "model_biquad.sp").read_text(), "biquad_absent")


def test_garbled_capacitor_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.node_capacitances(case_text().replace("20f", "twentyf"), UNITS)
