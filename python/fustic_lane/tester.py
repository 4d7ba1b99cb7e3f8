"""Tester procedure: gain inferred from the DC readings of det and rep."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from fustic_lane.detector import amplitude_from_shift

# Slope factor of the followers, fitted once at typical and held fixed
SLOPE_FACTOR = 1.21

# Terminated over unterminated output swing at 5.8 GHz, from the extracted
# core at typical, integrated at 1 ps
LOAD_RATIO = 0.532

# -25 dBm available into 100 ohm differential, as peak differential EMF
AVAILABLE_DBM = -25.0
SOURCE_OHM = 100.0
SOURCE_EMF_PEAK = math.sqrt(8.0 * SOURCE_OHM * 1e-3 * 10 ** (AVAILABLE_DBM / 10))

# A run swept in tone level (--at pin_dbm=...) passes its level here
LEVEL_VARIABLE = "SIGNOFF_PIN_DBM"

# Low gain is screened with the tone raised by the step's nominal size, so
# the detector sees the swing it sees in high gain.
NOMINAL_STEP_DB = 13.0
MODES = ("high", "low")
MODE_VARIABLE = "SIGNOFF_GAIN_LOW"

# Read timing after each select edge
SETTLE_S = 30e-9
WINDOW_S = 8e-9

# Reported when det sits at or below rep, so the row fails with a figure
FLOOR_GAIN_DB = -100.0

WAVEFORM_FILE = "test_out.txt"
S21_FILE = "s21_db.txt"
COLUMNS = ("time", "v(test_out)", "v(test_sel1)", "v(test_sel0)")


class TesterError(Exception):
    pass


def existing_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise TesterError(f"{path}: {what} is missing")
    return path


def read_waveform(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = existing_file(path, "waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TesterError(f"{path}: waveform file is empty")
    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise TesterError(f"{path}: header lacks {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise TesterError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TesterError(f"{path}:{number}: unreadable number in {' '.join(fields)}") from None
    if len(rows) < 2:
        raise TesterError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TesterError(f"{path}: non-finite sample")
    columns = {name: data[:, header.index(name)] for name in COLUMNS}
    if np.any(np.diff(columns["time"]) <= 0):
        raise TesterError(f"{path}: time does not increase")
    return columns


def read_s21(path):
    path = existing_file(path, "S21 file")
    text = path.read_text().split("=")
    try:
        value = float(text[1]) if len(text) == 2 and text[0].strip() == "s21_db" else None
    except ValueError:
        value = None
    if value is None or not math.isfinite(value):
        raise TesterError(f"{path}: no 's21_db = number' line")
    return value


def select_phase(time, sel1, sel0, code, vdd):
    """First and last time of the first stretch where test_sel reads code."""
    high = vdd / 2
    state = (sel1 > high).astype(int) * 2 + (sel0 > high).astype(int)
    hits = np.flatnonzero(state == code)
    if hits.size == 0:
        raise TesterError(f"test_sel never reads {code:02b}")
    breaks = np.flatnonzero(np.diff(hits) > 1)
    last = hits[breaks[0]] if breaks.size else hits[-1]
    return time[hits[0]], time[last]


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise TesterError(f"fewer than two samples between {start:.3e} and {stop:.3e} s")
    t = time[inside]
    v = value[inside]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def settled_reading(columns, code, vdd):
    start, stop = select_phase(columns["time"], columns["v(test_sel1)"],
                               columns["v(test_sel0)"], code, vdd)
    if stop - start < SETTLE_S + WINDOW_S:
        raise TesterError(f"test_sel {code:02b} lasts {(stop - start) * 1e9:.1f} ns, "
                          f"under the {(SETTLE_S + WINDOW_S) * 1e9:.0f} ns the read needs")
    begin = start + SETTLE_S
    return window_mean(columns["time"], columns["v(test_out)"], begin, begin + WINDOW_S)


def source_emf_peak(available_dbm):
    return math.sqrt(8.0 * SOURCE_OHM * 1e-3 * 10 ** (available_dbm / 10))


def inferred_s21_db(amplitude, available_dbm=AVAILABLE_DBM):
    """S21 implied by the open swing per side at rf_out."""
    return 20 * math.log10(4 * amplitude * LOAD_RATIO / source_emf_peak(available_dbm))


def measure(folder, temp_c, vdd, available_dbm=AVAILABLE_DBM):
    folder = Path(folder)
    columns = read_waveform(folder / WAVEFORM_FILE)
    det = settled_reading(columns, 0b01, vdd)
    rep = settled_reading(columns, 0b10, vdd)
    s21 = read_s21(folder / S21_FILE)
    result = {"det_v": det, "rep_v": rep, "det_minus_rep_mv": (det - rep) * 1e3}
    if det > rep:
        try:
            amplitude = amplitude_from_shift(det - rep, SLOPE_FACTOR, temp_c)
        except ValueError as error:
            raise TesterError(str(error)) from None
        result["amplitude_mv"] = amplitude * 1e3
        inferred = inferred_s21_db(amplitude, available_dbm)
    else:
        inferred = FLOOR_GAIN_DB
        result["note"] = "det is not above rep, so no gain can be inferred"
    result["inferred_s21_db"] = inferred
    result["gain_error_db"] = inferred - s21
    return result


def environment_float(name):
    value = os.environ.get(name)
    if value is None:
        raise TesterError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise TesterError(f"{name}={value!r} is not a number") from None


def run_parser(description):
    """Options of a post that reads one run: its folder and the test temperature."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float, help="test temperature in C (default $SIGNOFF_TEMP)")
    return parser


def run_folder_and_temp(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise TesterError("no run folder: give --dir or set SIGNOFF_DIR")
    temp_c = args.temp if args.temp is not None else environment_float("SIGNOFF_TEMP")
    return Path(folder), temp_c


def tone_level(mode):
    """The tone a tester applies in each gain mode."""
    if mode not in MODES:
        raise TesterError(f"gain mode {mode!r} is neither high nor low")
    return AVAILABLE_DBM + (NOMINAL_STEP_DB if mode == "low" else 0.0)


def mode_from_environment():
    if MODE_VARIABLE not in os.environ:
        return "high"
    value = environment_float(MODE_VARIABLE)
    if value not in (0.0, 1.0):
        raise TesterError(f"{MODE_VARIABLE}={value:g} is neither 0 nor 1")
    return "low" if value else "high"


def main(argv=None):
    parser = run_parser("Infer S21 from the detector readings of one run.")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    parser.add_argument("--gain", help=f"gain mode, high or low (default from ${MODE_VARIABLE}, else high)")
    parser.add_argument("--pin-dbm", type=float,
                        help=f"available tone power in dBm (default ${LEVEL_VARIABLE}, "
                             f"else {AVAILABLE_DBM:g} in high gain and {AVAILABLE_DBM + NOMINAL_STEP_DB:g} in low)")
    args = parser.parse_args(argv)
    try:
        folder, temp_c = run_folder_and_temp(args)
        vdd = args.vdd if args.vdd is not None else environment_float("SIGNOFF_VDD")
        mode = args.gain if args.gain is not None else mode_from_environment()
        level = args.pin_dbm
        if level is None and LEVEL_VARIABLE in os.environ:
            level = environment_float(LEVEL_VARIABLE)
        if level is not None and not math.isfinite(level):
            raise TesterError(f"tone level {level} is not a number")
        result = measure(folder, temp_c, vdd, tone_level(mode) if level is None else level)
    except TesterError as error:
        print(f"tester: error: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        if name == "note":
            print(f"tester: {value}")
        else:
            print(f"{name} = {value:.6g}")
    # Only a run told its level or mode says so, which keeps the default printout as it was.
    if level is not None or mode == "low":
        print(f"tester_pin_dbm = {tone_level(mode) if level is None else level:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
