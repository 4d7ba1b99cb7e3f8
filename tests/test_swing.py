import pytest

from fustic_lane import swing
from fustic_lane.detector import shift_from_amplitude
from fustic_lane import tester
from fustic_lane.tester import FLOOR_GAIN_DB, SLOPE_FACTOR


def write_swing(folder, amplitude_mv, shift_mv):
    path = folder / swing.SWING_FILE
    path.write_text(f"amplitude_mv = {amplitude_mv}\ndet_minus_rep_mv = {shift_mv}\n")
    return path


def test_known_swing_reads_back():
    shift = shift_from_amplitude(0.125, SLOPE_FACTOR, 27.0)
    assert swing.amplitude_error_db(0.125, shift, 27.0) == pytest.approx(0.0, abs=1e-6)


def test_half_the_applied_swing_reads_minus_6_db():
    shift = shift_from_amplitude(0.1, SLOPE_FACTOR, 27.0)
    assert swing.amplitude_error_db(0.2, shift, 27.0) == pytest.approx(-6.0206, abs=1e-3)
    assert swing.amplitude_error_db(0.05, shift, 27.0) == pytest.approx(6.0206, abs=1e-3)


def test_det_not_above_rep_gives_the_floor():
    assert swing.amplitude_error_db(0.125, -0.003, 27.0) == FLOOR_GAIN_DB
    assert swing.amplitude_error_db(0.125, 0.0, 27.0) == FLOOR_GAIN_DB


def test_main_prints_the_error(tmp_path, capsys):
    shift = shift_from_amplitude(0.125, SLOPE_FACTOR, 85.0)
    write_swing(tmp_path, 125.0, shift * 1e3)
    assert swing.main(["--dir", str(tmp_path), "--temp", "85"]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "amplitude_error_db"
    assert float(value) == pytest.approx(0.0, abs=1e-4)


def test_reads_millivolts(tmp_path):
    write_swing(tmp_path, 125.0, 62.5)
    assert swing.read_swing(tmp_path / swing.SWING_FILE) == pytest.approx((0.125, 0.0625))


@pytest.mark.parametrize("text", [
    "",
    "amplitude_mv = 125\n",
    "amplitude_mv = 125\ndet_minus_rep_mv = sixty\n",
    "amplitude_mv = 125\ndet_minus_rep_mv = 62\nstray = 1\n",
    "amplitude_mv = 0\ndet_minus_rep_mv = 62\n",
    "amplitude_mv = nan\ndet_minus_rep_mv = 62\n",
])
def test_garbled_swing_file_fails(tmp_path, text):
    path = tmp_path / swing.SWING_FILE
    path.write_text(text)
    with pytest.raises(tester.TesterError):
        swing.read_swing(path)


def test_missing_file_fails(tmp_path, capsys):
    assert swing.main(["--dir", str(tmp_path), "--temp", "27"]) == 2
    assert capsys.readouterr().out == ""
