# ------------------------------------------------------------------------------
# test_plot_datasheet.py   Readers and THD plot of the datasheet curves
# ------------------------------------------------------------------------------

import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import plot_datasheet  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


# wrdata
# wrdata_response.txt holds the first rows that the response bench wrote for
# code 00 at typical.

def test_wrdata_known_answer():
    frequencies, gains = plot_datasheet.read_wrdata(CASES / "wrdata_response.txt")
    assert frequencies == pytest.approx([100.0, 105.92537252, 112.20184543])
    assert gains == pytest.approx([-0.13082511621, -0.13094451828, -0.13107845204])


@pytest.mark.parametrize("text", ["", "\n\n", " 1.0e+02 -1.3e-01\n 1.1e+02\n", " 1.0e+02 nan\n",
                                  " 1.0e+02 -1.3e-01 4.0\n", "Error: no such vector\n"])
def test_wrdata_garbled(tmp_path, text):
    path = tmp_path / "response_0.txt"
    path.write_text(text)
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.read_wrdata(path)


def test_wrdata_missing(tmp_path):
    with pytest.raises(plot_datasheet.DataError, match="missing"):
        plot_datasheet.read_wrdata(tmp_path / "response_0.txt")


# THD records

def test_thd_known_answer():
    amplitudes, distortions = plot_datasheet.read_thd(CASES / "thd_amplitude.txt")
    assert amplitudes == [100.0, 200.0, 500.0, 1000.0]
    assert distortions == [-92.0, -86.5, -78.0, -71.25]


def test_thd_sweep_record():
    amplitudes, distortions = plot_datasheet.read_thd(CASES / "thd_sweep_record.txt")
    assert amplitudes == [100.0, 200.0, 500.0]
    assert distortions == [-57.5, -50.9, -39.0]


def test_thd_garbled():
    with pytest.raises(plot_datasheet.DataError, match=":4:"):
        plot_datasheet.read_thd(CASES / "thd_garbled.txt")


@pytest.mark.parametrize("text", ["100 -92.0\n", "# header only\namplitude_mvpp thd_dbc\n",
                                  "thd_dbc amplitude_mvpp\n100 -92.0\n",
                                  "amplitude_mvpp thd_dbc h2_dbc h3_dbc\n100 -92.0\n"])
def test_thd_header_and_rows(tmp_path, text):
    path = tmp_path / "thd_typical.txt"
    path.write_text(text)
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.read_thd(path)


# THD plot

def test_thd_plot(tmp_path):
    import matplotlib  # noqa: F401
    for corner in plot_datasheet.CORNERS:
        shutil.copy(CASES / "thd_sweep_record.txt", tmp_path / f"thd_sweep_{corner}.txt")
    plot_datasheet.main(["thd", "--records", str(tmp_path), "--out", str(tmp_path)])
    assert (tmp_path / "thd_amplitude.png").stat().st_size > 0


def test_thd_plot_missing_record(tmp_path):
    shutil.copy(CASES / "thd_sweep_record.txt", tmp_path / "thd_sweep_typical.txt")
    with pytest.raises(SystemExit, match="thd_sweep_slow.txt: missing"):
        plot_datasheet.main(["thd", "--records", str(tmp_path), "--out", str(tmp_path)])
    assert not (tmp_path / "thd_amplitude.png").exists()
