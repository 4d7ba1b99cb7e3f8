"""Input P1dB, two-tone IIP3 and the off switches' DC currents in both gains, at typical."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "doc/datasheet.toml"
RUNS = ROOT / "build" / "step_linearity"
RECORD = RUNS / "summary.txt"

# available power per tone in dBm; low gain sits near the step higher
COMPRESSION_DBM = {0: (-30, -10, -6, -4, -2, 0, 2, 4), 1: (-17, 0, 4, 7, 9, 11, 13, 15)}
TWO_TONE_DBM = {0: (-35, -28), 1: (-22, -15)}
MODES = {0: "high", 1: "low"}
LANES = 4

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class RecordError(Exception):
    pass


def run(bench, gain_low, level):
    name = f"{bench}_{MODES[gain_low]}_{level:g}dbm"
    out = RUNS / name
    command = ["signoff", "sim", "-j", "1", "--out", str(out.relative_to(ROOT)), CONFIG, bench,
               "--corner", "typical", "--samples", "0", "--at", f"pin_dbm={level:g}",
               "--at", f"gain_low={gain_low}"]
    log = RUNS / f"{name}.log"
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise RecordError(f"{' '.join(command)} exited with {status}, see {log}")
    folders = list((out / "spec" / bench).glob("typical*"))
    if len(folders) != 1:
        raise RecordError(f"{out}: {len(folders)} run folders")
    figures = {}
    for line in (folders[0] / "run.log").read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return (bench, gain_low, level), figures


def need(figures, key, name):
    if name not in figures:
        raise RecordError(f"{key}: no {name} printed")
    return figures[name]


def p1db(levels, gains):
    """Input level where the gain falls 1 dB under the weakest tone's."""
    compression = np.asarray(gains) - gains[0]
    below = np.flatnonzero(compression <= -1.0)
    if below.size == 0:
        raise RecordError(f"the sweep to {levels[-1]:g} dBm never compresses by 1 dB")
    k = below[0]
    return float(np.interp(-1.0, [compression[k], compression[k - 1]], [levels[k], levels[k - 1]]))


def main():
    RUNS.mkdir(parents=True, exist_ok=True)
    jobs = [("compression", mode, level) for mode, levels in COMPRESSION_DBM.items() for level in levels]
    jobs += [("two_tone", mode, level) for mode, levels in TWO_TONE_DBM.items() for level in levels]
    with ThreadPoolExecutor(max_workers=LANES) as pool:
        results = dict(pool.map(lambda job: run(*job), jobs))

    lines = ["mode  P1dB (dBm)  two-tone level (dBm)  IIP3 lower/upper/worse (dBm)"]
    summary = {}
    for mode, name in MODES.items():
        levels = COMPRESSION_DBM[mode]
        gains = [need(results[("compression", mode, level)], level, "gain_db") for level in levels]
        summary[name] = {"p1db": p1db(levels, gains), "iip3": []}
        for level in TWO_TONE_DBM[mode]:
            figures = results[("two_tone", mode, level)]
            products = [need(figures, level, key) for key in ("iip3_low_dbm", "iip3_high_dbm", "iip3_dbm")]
            summary[name]["iip3"].append(products[2])
            lines.append(f"{name:5} {summary[name]['p1db']:10.2f}  {level:20g}  "
                         + " / ".join(f"{value:.2f}" for value in products))
    lines.append("")
    lines.append("mode  bench        level (dBm)  bypass DC (uA)  shunt DC (uA)")
    for (bench, mode, level), figures in sorted(results.items()):
        lines.append(f"{MODES[mode]:5} {bench:12} {level:11g}  {need(figures, level, 'bypass_dc_ua'):14.3f}"
                     f"  {need(figures, level, 'shunt_dc_ua'):13.3f}")
    lines.append("")
    lift_p1db = summary["low"]["p1db"] - summary["high"]["p1db"]
    lift_iip3 = min(summary["low"]["iip3"]) - min(summary["high"]["iip3"])
    lines.append(f"low gain over high gain: P1dB {lift_p1db:+.2f} dB, worse IIP3 {lift_iip3:+.2f} dB")
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"step_linearity: {error}", file=sys.stderr)
        sys.exit(1)
