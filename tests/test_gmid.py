# ------------------------------------------------------------------------------
# test_gmid.py   Sizing-table arithmetic against known devices
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import gmid  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
THERMAL_27C = gmid.BOLTZMANN_OVER_Q * 300.15


def device_rows(slope, inversions, specific=1e-7):
    """A device that follows the EKV relation gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC))), in the table's row form."""
    rows = []
    for step, inversion in enumerate(inversions):
        ident = specific * inversion
        ratio = 2 / (slope * THERMAL_27C * (1 + math.sqrt(1 + 4 * inversion)))
        rows.append((0.01 * step, ident, ratio * ident, 1e-3 * ident, 1e-15))
    return rows


INVERSIONS = [1e-4, 1e-3, 0.01, 0.1, 1.0, 3.0, 10.0]


def test_inversion_of_known_device():
    table = gmid.with_inversion(device_rows(1.3, INVERSIONS), 27)
    assert table[0][6] == pytest.approx(1.3, rel=1e-3)
    for row, inversion in zip(table[2:], INVERSIONS[2:]):
        assert row[7] == pytest.approx(inversion, rel=0.02)


def test_inversion_rises_with_current():
    table = gmid.with_inversion(device_rows(1.3, INVERSIONS), 27)
    assert [row[7] for row in table] == sorted(row[7] for row in table)
    assert table[-1][7] > 2 * table[-2][7]


def test_gm_over_id_halves_at_inversion_two():
    # 2 / (1 + sqrt(9)) = 0.5 of the weak-inversion peak
    table = gmid.with_inversion(device_rows(1.3, [1e-5, 2.0]), 27)
    assert table[-1][3] * 1.3 * THERMAL_27C == pytest.approx(0.5, rel=0.01)
    assert table[-1][7] == pytest.approx(2.0, rel=0.01)


def test_read_table_known_file():
    rows = gmid.read_table(CASES / "gmid_table.txt")
    assert rows[0] == (0.0, 1e-12, 3e-11, 1e-13, 2e-14)
    assert rows[1][0] == pytest.approx(0.01)


def test_read_table_garbled(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0 1e-12 0 3e-11\n")
    with pytest.raises(ValueError):
        gmid.read_table(path)


def test_read_table_empty(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("\n")
    with pytest.raises(ValueError):
        gmid.read_table(path)


def test_read_table_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.read_table(tmp_path / "none.txt")
