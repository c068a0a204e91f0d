from pathlib import Path

import pytest

from hodxo import MeasurementError
from hodxo.ngspice import read_figures, read_wrdata

CASES = Path(__file__).parent / "cases"


# WRDATA
def test_wrdata_reads_vectors_by_name():
    data = read_wrdata(CASES / "tran.wrdata", ["time", "V(xp)", "v(xn)"])
    assert len(data["time"]) == 15
    assert data["time"][-1] == pytest.approx(1e-9)
    assert data["V(xp)"][-1] == pytest.approx(3.26273327e-03)
    assert data["v(xn)"][-1] == pytest.approx(5.29769083e-04)


def test_wrdata_joins_complex_columns():
    data = read_wrdata(CASES / "ac.wrdata", ["frequency", "v(xp)", "i(vx)"])
    assert data["frequency"][2] == pytest.approx(76.8e6)
    assert data["i(vx)"][2] == pytest.approx(-1e-3 - 4.82548632e-04j)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "absent.wrdata", ["time"])


def test_wrdata_truncated_row_fails():
    with pytest.raises(MeasurementError, match=r"tran_truncated.wrdata:16: 2 columns"):
        read_wrdata(CASES / "tran_truncated.wrdata", ["time", "v(xp)"])


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" time v(xp)\n", "no data rows"),
    (" 0.0 1.0\n 1.0 2.0\n", "no header"),
    (" time v(xp)\n 0.0 1.0\n 1.0 abc\n", "'abc' is not a number"),
    (" time v(xp)\n 0.0 1.0\n 1.0 nan\n", "not a finite number"),
    (" time v(xp)\n 0.0 1.0\n", r"no vector v\(xn\)"),
])
def test_wrdata_garbled_fails(tmp_path, text, message):
    path = tmp_path / "run.wrdata"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path, ["time", "v(xp)", "v(xn)"])


# FIGURES
def test_figures_take_the_echo_over_the_meas_report():
    # The meas report of late_mv holds volts, the echo after it holds millivolts.
    figures = read_figures(CASES / "figures.log", ["peak_mv", "late_mv"])
    assert figures == {"peak_mv": 8.99975, "late_mv": 7.58118}


def test_figures_from_text():
    text = "Note: loop done\ngrowth_db = 4.73e+01\nperiod_ns = -4\nvdd = 3.3\n"
    assert read_figures(text) == {"growth_db": 47.3, "period_ns": -4.0, "vdd": 3.3}


def test_figures_failed_measure_fails():
    with pytest.raises(MeasurementError, match="late_mv holds nothing"):
        read_figures(CASES / "figures_failed.log", ["peak_mv", "late_mv"])


def test_figures_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_figures(tmp_path / "absent.log")


@pytest.mark.parametrize("text, message", [
    ("growth_db = 4o.2\n", "'4o.2' is not a number"),
    ("growth_db = nan\n", "not a finite number"),
    ("growth_db = 40 dB\n", "not one number"),
    ("period_ns = 13.1\n", "no figure growth_db"),
    ("Note: no figures here\n", "no figure growth_db"),
])
def test_figures_garbled_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        read_figures(text, ["growth_db"])
