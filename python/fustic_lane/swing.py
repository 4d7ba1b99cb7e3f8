"""Amplitude read back through the tester law from a detector-alone run."""

import math
import sys

from fustic_lane.detector import amplitude_from_shift
from fustic_lane.tester import FLOOR_GAIN_DB, SLOPE_FACTOR, TesterError, existing_file, run_folder_and_temp, run_parser

SWING_FILE = "swing.txt"
NAMES = ("amplitude_mv", "det_minus_rep_mv")


def read_swing(path):
    """The 'name = value' lines that the detector_law deck writes, in volts."""
    path = existing_file(path, "swing file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, _, text = line.partition("=")
        try:
            value = float(text)
        except ValueError:
            raise TesterError(f"{path}:{number}: unreadable line {line!r}") from None
        if name.strip() not in NAMES or not math.isfinite(value):
            raise TesterError(f"{path}:{number}: unexpected line {line!r}")
        values[name.strip()] = value * 1e-3
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise TesterError(f"{path}: no {', '.join(missing)}")
    if values["amplitude_mv"] <= 0:
        raise TesterError(f"{path}: the drive amplitude is not positive")
    return values["amplitude_mv"], values["det_minus_rep_mv"]


def amplitude_error_db(amplitude, shift, temp_c):
    """Law amplitude over the applied one, in dB; the floor where det is not above rep."""
    if shift <= 0:
        return FLOOR_GAIN_DB
    try:
        inferred = amplitude_from_shift(shift, SLOPE_FACTOR, temp_c)
    except ValueError as error:
        raise TesterError(str(error)) from None
    return 20 * math.log10(inferred / amplitude)


def main(argv=None):
    args = run_parser("Read a detector-alone run back through the tester law.").parse_args(argv)
    try:
        folder, temp_c = run_folder_and_temp(args)
        amplitude, shift = read_swing(folder / SWING_FILE)
        error = amplitude_error_db(amplitude, shift, temp_c)
    except TesterError as error:
        print(f"swing: error: {error}", file=sys.stderr)
        return 2
    print(f"amplitude_error_db = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
