import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from fustic_lane import tester
from fustic_lane.detector import amplitude_from_shift, shift_from_amplitude, thermal_voltage

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def write_run(folder, det, rep, s21_db=12.0, det_ns=70.0, rep_ns=70.0, ripple=2e-3, step_ps=20.0):
    """A run folder as the detector deck leaves it: test_out while test_sel goes 00, 01, 10."""
    edges = [2.0, 2.0 + det_ns, 2.0 + det_ns + rep_ns]
    time = np.arange(0.0, edges[2] + 1e-9, step_ps * 1e-3) * 1e-9
    sel0 = np.where((time >= edges[0] * 1e-9) & (time < edges[1] * 1e-9), VDD, 0.0)
    sel1 = np.where(time >= edges[1] * 1e-9, VDD, 0.0)
    out = np.zeros_like(time)
    tau = 4e-9
    in_det = (time >= edges[0] * 1e-9) & (time < edges[1] * 1e-9)
    in_rep = time >= edges[1] * 1e-9
    out[in_det] = det - (det - 0.0) * np.exp(-(time[in_det] - edges[0] * 1e-9) / tau)
    out[in_rep] = rep + (det - rep) * np.exp(-(time[in_rep] - edges[1] * 1e-9) / tau)
    out += ripple * np.sin(2 * math.pi * 11.6e9 * time)
    rows = ["time v(test_out) v(test_sel1) v(test_sel0)"]
    rows += [f"{t:.10e} {v:.10e} {s1:.4e} {s0:.4e}" for t, v, s1, s0 in zip(time, out, sel1, sel0)]
    Path(folder, tester.WAVEFORM_FILE).write_text("\n".join(rows) + "\n")
    Path(folder, tester.S21_FILE).write_text(f"s21_db = {s21_db}\n")
    return folder


def levels_for(amplitude, temp_c, rep=0.80):
    return rep + shift_from_amplitude(amplitude, tester.SLOPE_FACTOR, temp_c), rep


def s21_for(amplitude):
    return 20 * math.log10(4 * amplitude * tester.LOAD_RATIO / tester.SOURCE_EMF_PEAK)


# detector law

@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 85.0])
@pytest.mark.parametrize("amplitude", [0.02, 0.056, 0.1, 0.17, 0.3])
def test_law_round_trip(amplitude, temp_c):
    shift = shift_from_amplitude(amplitude, 1.3, temp_c)
    assert amplitude_from_shift(shift, 1.3, temp_c) == pytest.approx(amplitude, rel=1e-6)


def test_56_mv_reads_56_mv():
    # The law without the body effect would read this shift as about 48 mV.
    shift = shift_from_amplitude(0.056, 1.3, 27.0)
    assert abs(amplitude_from_shift(shift, 1.3, 27.0) - 0.056) < 0.3e-3

    ut = thermal_voltage(27.0)
    wrong = amplitude_from_shift(shift / 1.3, 1.3, 27.0)
    assert shift == pytest.approx(ut * math.log(np.i0(0.056 / (1.3 * ut))), rel=1e-9)
    assert abs(wrong - 0.048) < 1e-3


def test_law_rejects_bad_input():
    with pytest.raises(ValueError):
        amplitude_from_shift(0.0, 1.3, 27.0)
    with pytest.raises(ValueError):
        amplitude_from_shift(-1e-3, 1.3, 27.0)
    with pytest.raises(ValueError):
        amplitude_from_shift(5.0, 1.3, 27.0)
    with pytest.raises(ValueError):
        shift_from_amplitude(0.1, 0.0, 27.0)


def test_source_emf():
    assert tester.SOURCE_EMF_PEAK == pytest.approx(50.3e-3, rel=1e-3)


# whole procedure on a known sine amplitude

@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 85.0])
@pytest.mark.parametrize("amplitude", [0.10, 0.13, 0.17])
def test_known_amplitude_recovered(tmp_path, amplitude, temp_c):
    det, rep = levels_for(amplitude, temp_c)
    write_run(tmp_path, det, rep, s21_db=s21_for(amplitude) - 0.7)
    result = tester.measure(tmp_path, temp_c, VDD)
    assert result["amplitude_mv"] == pytest.approx(amplitude * 1e3, rel=0.01)
    assert result["gain_error_db"] == pytest.approx(0.7, abs=0.1)


def test_half_amplitude_is_six_db_low(tmp_path):
    det, rep = levels_for(0.065, 27.0)
    write_run(tmp_path, det, rep, s21_db=s21_for(0.13))
    assert tester.measure(tmp_path, 27.0, VDD)["gain_error_db"] == pytest.approx(-6.02, abs=0.1)


def test_temperature_is_used(tmp_path):
    det, rep = levels_for(0.13, 85.0)
    write_run(tmp_path, det, rep, s21_db=s21_for(0.13))
    hot = tester.measure(tmp_path, 85.0, VDD)["gain_error_db"]
    cold = tester.measure(tmp_path, -40.0, VDD)["gain_error_db"]
    assert abs(hot) < 0.1
    assert abs(cold - hot) > 0.5


# det and rep in both orders

def test_det_above_rep_gives_figure(tmp_path):
    write_run(tmp_path, 0.86, 0.80)
    result = tester.measure(tmp_path, 27.0, VDD)
    assert math.isfinite(result["gain_error_db"])
    assert result["det_minus_rep_mv"] == pytest.approx(60.0, abs=0.5)


@pytest.mark.parametrize("det, rep", [(0.80, 0.86), (0.80, 0.80)])
def test_det_not_above_rep_fails_with_figure(tmp_path, det, rep):
    write_run(tmp_path, det, rep, s21_db=12.0)
    result = tester.measure(tmp_path, 27.0, VDD)
    assert result["gain_error_db"] == pytest.approx(tester.FLOOR_GAIN_DB - 12.0)
    assert result["gain_error_db"] < -2


def test_main_prints_failing_figure(tmp_path, capsys):
    write_run(tmp_path, 0.80, 0.86)
    assert tester.main(["--dir", str(tmp_path), "--temp", "27", "--vdd", "1.2"]) == 0
    out = capsys.readouterr().out
    assert "gain_error_db = -112" in out
    assert "not above rep" in out


# missing, truncated and garbled input

def test_missing_waveform(tmp_path, capsys):
    Path(tmp_path, tester.S21_FILE).write_text("s21_db = 12\n")
    assert tester.main(["--dir", str(tmp_path), "--temp", "27", "--vdd", "1.2"]) == 2
    assert "waveform file is missing" in capsys.readouterr().err


def test_missing_s21(tmp_path):
    write_run(tmp_path, 0.86, 0.80)
    Path(tmp_path, tester.S21_FILE).unlink()
    with pytest.raises(tester.TesterError, match="S21 file is missing"):
        tester.measure(tmp_path, 27.0, VDD)


@pytest.mark.parametrize("text", ["", "s21_db =\n", "s21_db = twelve\n", "gain = 12\n", "s21_db = nan\n"])
def test_garbled_s21(tmp_path, text):
    write_run(tmp_path, 0.86, 0.80)
    Path(tmp_path, tester.S21_FILE).write_text(text)
    with pytest.raises(tester.TesterError, match="s21_db"):
        tester.measure(tmp_path, 27.0, VDD)


def test_rep_phase_too_short(tmp_path):
    write_run(tmp_path, 0.86, 0.80, rep_ns=30.0)
    with pytest.raises(tester.TesterError, match="test_sel 10 lasts"):
        tester.measure(tmp_path, 27.0, VDD)


def test_file_cut_before_rep(tmp_path):
    write_run(tmp_path, 0.86, 0.80)
    path = Path(tmp_path, tester.WAVEFORM_FILE)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(tester.TesterError, match="never reads 10"):
        tester.measure(tmp_path, 27.0, VDD)


def test_file_cut_mid_line(tmp_path):
    write_run(tmp_path, 0.86, 0.80)
    path = Path(tmp_path, tester.WAVEFORM_FILE)
    text = path.read_text()
    path.write_text(text[: len(text) * 3 // 4 + 7])
    with pytest.raises(tester.TesterError, match="fields where the header has"):
        tester.measure(tmp_path, 27.0, VDD)


@pytest.mark.parametrize("case, message", [
    ("garbled_number.txt", "unreadable number"),
    ("no_select_columns.txt", "header lacks"),
    ("time_backwards.txt", "time does not increase"),
    ("empty.txt", "empty"),
])
def test_garbled_waveform(tmp_path, case, message):
    shutil.copy(CASES / "waveforms" / case, tmp_path / tester.WAVEFORM_FILE)
    Path(tmp_path, tester.S21_FILE).write_text("s21_db = 12\n")
    with pytest.raises(tester.TesterError, match=message):
        tester.measure(tmp_path, 27.0, VDD)


def test_missing_environment(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 0.86, 0.80)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert tester.main([]) == 2
    assert "SIGNOFF_TEMP is not set" in capsys.readouterr().err


def test_reading_beyond_any_swing(tmp_path):
    write_run(tmp_path, 3.0, 0.80)
    with pytest.raises(tester.TesterError, match="beyond"):
        tester.measure(tmp_path, 27.0, VDD)


# temperature law against an independent reading of the follower

BOLTZMANN_OVER_CHARGE = 8.617333262e-5


def sampled_shift(amplitude, temp_c, slope=tester.SLOPE_FACTOR, points=4096):
    """det - rep from the follower's exponential averaged over one sampled cycle.

    A weak-inversion follower on a constant tail settles where the mean of
    exp((A sin - shift) / V_T) over the cycle stays at its idle value, and
    the gate swing reaches the source through the slope factor.
    """
    ut = BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)
    phase = np.linspace(0.0, 2 * math.pi, points, endpoint=False)
    return ut * math.log(np.mean(np.exp(amplitude * np.sin(phase) / (slope * ut))))


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 85.0])
def test_known_sine_at_each_temperature(tmp_path, temp_c):
    amplitude = 0.13
    rep = 0.80
    write_run(tmp_path, rep + sampled_shift(amplitude, temp_c), rep, s21_db=s21_for(amplitude))
    result = tester.measure(tmp_path, temp_c, VDD)
    assert result["amplitude_mv"] == pytest.approx(amplitude * 1e3, rel=0.005)
    assert result["gain_error_db"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("temp_c", [-40.0, 85.0])
def test_reading_at_the_other_end_misses(tmp_path, temp_c):
    # The same shift read at the far end of the range must not pass, so a
    # law that ignores or flips the temperature fails the test above.
    other = -40.0 if temp_c > 0 else 85.0
    rep = 0.80
    write_run(tmp_path, rep + sampled_shift(0.13, temp_c), rep, s21_db=s21_for(0.13))
    assert abs(tester.measure(tmp_path, other, VDD)["gain_error_db"]) > 0.3
