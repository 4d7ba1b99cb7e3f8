import math

import numpy as np
import pytest

from fustic_lane import tester
from fustic_lane.detector import shift_from_amplitude

VDD = 1.2
REP = 0.80


def write_run(folder, amplitude, s21_db):
    """test_out holding det for 60 ns, then rep for 60 ns, as the detector deck leaves it."""
    det = REP + shift_from_amplitude(amplitude, tester.SLOPE_FACTOR, 27.0)
    time = np.arange(0.0, 122e-9, 20e-12)
    sel0 = np.where(time < 61e-9, VDD, 0.0)
    sel1 = np.where(time < 61e-9, 0.0, VDD)
    out = np.where(time < 61e-9, det, REP)
    rows = ["time v(test_out) v(test_sel1) v(test_sel0)"]
    rows += [f"{t:.10e} {v:.10e} {s1:.4e} {s0:.4e}" for t, v, s1, s0 in zip(time, out, sel1, sel0)]
    (folder / tester.WAVEFORM_FILE).write_text("\n".join(rows) + "\n")
    (folder / tester.S21_FILE).write_text(f"s21_db = {s21_db}\n")


# -25 dBm available into 100 ohm differential is 50.30 mV of peak differential EMF
EMF_AT_MINUS_25_DBM = 50.297e-3


def test_default_level_is_minus_25_dbm():
    assert tester.SOURCE_EMF_PEAK == pytest.approx(EMF_AT_MINUS_25_DBM, abs=1e-5)
    assert tester.source_emf_peak(-25 + 20 * math.log10(2)) == pytest.approx(2 * EMF_AT_MINUS_25_DBM, rel=1e-4)


def test_default_measure_reads_at_minus_25_dbm(tmp_path):
    write_run(tmp_path, 0.10, 12.0)
    inferred = tester.measure(tmp_path, 27.0, VDD)["inferred_s21_db"]
    assert inferred == pytest.approx(20 * math.log10(4 * 0.10 * tester.LOAD_RATIO / EMF_AT_MINUS_25_DBM), abs=1e-3)


def test_six_db_less_tone_reads_the_same_gain(tmp_path):
    # Half the swing at a quarter of the power is the same gain.
    write_run(tmp_path, 0.10, 12.0)
    loud = tester.measure(tmp_path, 27.0, VDD)["inferred_s21_db"]
    write_run(tmp_path, 0.05, 12.0)
    quiet = tester.measure(tmp_path, 27.0, VDD, tester.AVAILABLE_DBM - 20 * math.log10(2))["inferred_s21_db"]
    assert quiet == pytest.approx(loud, abs=1e-6)


def test_level_from_environment(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 0.05, 12.0)
    monkeypatch.setenv(tester.LEVEL_VARIABLE, "-31")
    assert tester.main(["--dir", str(tmp_path), "--temp", "27", "--vdd", "1.2"]) == 0
    out = capsys.readouterr().out
    assert "tester_pin_dbm = -31" in out
    error = float(next(line for line in out.splitlines() if line.startswith("gain_error_db")).split("=")[1])
    expected = 20 * math.log10(4 * 0.05 * tester.LOAD_RATIO / tester.source_emf_peak(-31.0)) - 12.0
    assert error == pytest.approx(expected, abs=1e-4)


def test_option_overrides_environment(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 0.05, 12.0)
    monkeypatch.setenv(tester.LEVEL_VARIABLE, "-31")
    assert tester.main(["--dir", str(tmp_path), "--temp", "27", "--vdd", "1.2", "--pin-dbm", "-20"]) == 0
    assert "tester_pin_dbm = -20" in capsys.readouterr().out


def test_no_level_prints_as_before(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 0.10, 12.0)
    monkeypatch.delenv(tester.LEVEL_VARIABLE, raising=False)
    assert tester.main(["--dir", str(tmp_path), "--temp", "27", "--vdd", "1.2"]) == 0
    names = [line.split("=")[0].strip() for line in capsys.readouterr().out.splitlines()]
    assert names == ["det_v", "rep_v", "det_minus_rep_mv", "amplitude_mv", "inferred_s21_db", "gain_error_db"]


@pytest.mark.parametrize("value", ["minus thirty", "nan", ""])
def test_unreadable_level_fails(tmp_path, monkeypatch, capsys, value):
    write_run(tmp_path, 0.10, 12.0)
    monkeypatch.setenv(tester.LEVEL_VARIABLE, value)
    assert tester.main(["--dir", str(tmp_path), "--temp", "27", "--vdd", "1.2"]) == 2
    assert "tester: error:" in capsys.readouterr().err


def gain_error(out):
    return float(next(line for line in out.splitlines() if line.startswith("gain_error_db")).split("=")[1])


def test_low_gain_raises_the_tone_by_the_step(tmp_path, monkeypatch, capsys):
    # An S21 lower by the step, seen at a tone raised by the step, gives the same swing.
    low_s21 = 12.0 - tester.NOMINAL_STEP_DB
    write_run(tmp_path, 0.10, low_s21)
    monkeypatch.delenv(tester.LEVEL_VARIABLE, raising=False)
    monkeypatch.setenv(tester.MODE_VARIABLE, "1")
    assert tester.main(["--dir", str(tmp_path), "--temp", "27", "--vdd", "1.2"]) == 0
    out = capsys.readouterr().out
    assert f"tester_pin_dbm = {-25 + tester.NOMINAL_STEP_DB:g}" in out
    level = -25 + tester.NOMINAL_STEP_DB
    emf = EMF_AT_MINUS_25_DBM * 10 ** (tester.NOMINAL_STEP_DB / 20)
    expected = 20 * math.log10(4 * 0.10 * tester.LOAD_RATIO / emf) - low_s21
    assert gain_error(out) == pytest.approx(expected, abs=1e-4)
    assert tester.tone_level("low") == pytest.approx(level)


def test_gain_option_overrides_environment(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 0.10, 12.0)
    monkeypatch.delenv(tester.LEVEL_VARIABLE, raising=False)
    monkeypatch.setenv(tester.MODE_VARIABLE, "1")
    assert tester.main(["--dir", str(tmp_path), "--temp", "27", "--vdd", "1.2", "--gain", "high"]) == 0
    out = capsys.readouterr().out
    assert "tester_pin_dbm" not in out
    assert gain_error(out) == pytest.approx(
        20 * math.log10(4 * 0.10 * tester.LOAD_RATIO / EMF_AT_MINUS_25_DBM) - 12.0, abs=1e-4)


@pytest.mark.parametrize("option, value", [("--gain", "medium"), (None, "0.5"), (None, "low")])
def test_unknown_gain_mode_fails(tmp_path, monkeypatch, capsys, option, value):
    write_run(tmp_path, 0.10, 12.0)
    monkeypatch.delenv(tester.LEVEL_VARIABLE, raising=False)
    arguments = ["--dir", str(tmp_path), "--temp", "27", "--vdd", "1.2"]
    if option:
        arguments += [option, value]
        monkeypatch.delenv(tester.MODE_VARIABLE, raising=False)
    else:
        monkeypatch.setenv(tester.MODE_VARIABLE, value)
    assert tester.main(arguments) == 2
    assert "tester: error:" in capsys.readouterr().err
