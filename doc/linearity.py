"""Transistor linearity record of lna_top in both gains, and the model check against it."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "doc/datasheet.toml"
RUNS = ROOT / "build" / "linearity"
SUMMARY = RUNS / "summary.txt"
MODEL_CHECK = RUNS / "model_check.txt"
PLOT = ROOT / "doc" / "datasheet_compression.png"

CORNERS = ("typical", "slow_hot", "fast_cold", "slow_cold")
MODES = {0: "high", 1: "low"}
DECKS = {"compression": "benches/compression.sp", "two_tone": "benches/two_tone.sp",
         "strong_signal": "benches/stress.sp", "noise": "benches/noise.sp"}

# Available power per tone in dBm. The first level of each compression sweep
# is its small-signal reference, and the typical sweeps step by 0.5 dB across
# the 1 dB point.
COMPRESSION_DBM = {
    0: (-30, -6, -5, -4, -3, -2.5, -2, -1.5, -1, 0, 2),
    1: (-17, 0, 4, 7, 9, 10, 11, 11.5, 12, 12.5, 13, 14, 15),
}
CORNER_COMPRESSION_DBM = {
    0: (-30, -6, -5, -4, -3, -2, -1, 0),
    1: (-17, 8, 9, 10, 11, 12, 13, 14),
}
TWO_TONE_DBM = {0: (-35, -28), 1: (-22, -15)}

# The strong-signal runs read both gains at each level.
STRESS_CORNERS = ("fast_cold", "typical")
STRESS_DBM = (-30, -27, -24, -22, -20, -18, -16, -14, -12, -11, -10, -9, -8, -7, -6, -5, -4, -2, 0)
STRESS_LIMIT_V = 1.45

# The gain step's input limit is taken where the off bypass passes 5 uA of DC.
SWITCH_LEAK_UA = 5.0

MODEL_NAMES = ("p1db_dbm", "p1db_low_dbm", "iip3_lower_dbm", "iip3_upper_dbm", "iip3_dbm",
               "iip3_lower_low_dbm", "iip3_upper_low_dbm", "iip3_low_dbm", "nf_db", "nf_low_db")

LANES = 4

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class LinearityError(Exception):
    pass


def relative(path):
    return str(Path(path).relative_to(ROOT))


# reading printed figures

def scan_figures(text, names, where):
    """The named figures printed as 'name = number', each with one finite value, leaving out those not printed."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise LinearityError(f"{where}: unreadable figure in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise LinearityError(f"{where}: {match[1]} printed as {match[2]}")
        if match[1] in values and values[match[1]] != value:
            raise LinearityError(f"{where}: {match[1]} printed twice, {values[match[1]]:g} and {value:g}")
        values[match[1]] = value
    return values


def read_figures(text, names, where):
    values = scan_figures(text, names, where)
    missing = [name for name in names if name not in values]
    if missing:
        raise LinearityError(f"{where}: no {', '.join(missing)} printed")
    return values


def statements(text):
    """Deck lines as ngspice reads them: continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = " ".join(raw.split())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def deck_matches(deck_text, run_text):
    """Whether every line of the deck but its title, includes and parameters is in the run's deck, in order."""
    wanted = [line for line in statements(deck_text)[1:]
              if not line.lower().startswith((".include", ".lib", ".param"))]
    found = iter(statements(run_text))
    return all(any(line == other for other in found) for line in wanted)


# arithmetic

def p1db(levels, gains, where):
    """Input level where the gain has fallen 1 dB under the first level's, and the two levels around it."""
    compression = np.asarray(gains, dtype=float) - gains[0]
    below = np.flatnonzero(compression <= -1.0)
    if below.size == 0:
        raise LinearityError(f"{where}: the sweep to {levels[-1]:g} dBm never compresses by 1 dB "
                             f"(least {compression.min():+.2f} dB)")
    index = below[0]
    level = np.interp(-1.0, [compression[index], compression[index - 1]], [levels[index], levels[index - 1]])
    return float(level), (levels[index - 1], levels[index])


def rising_crossing(levels, values, limit, where):
    """Level where values first reach limit, linear between the two levels around it."""
    values = np.asarray(values, dtype=float)
    if values[0] >= limit:
        raise LinearityError(f"{where}: already {values[0]:.3f} at {levels[0]:g} dBm, at or over {limit:g}")
    above = np.flatnonzero(values >= limit)
    if above.size == 0:
        raise LinearityError(f"{where}: the sweep to {levels[-1]:g} dBm never reaches {limit:g} "
                             f"(greatest {values.max():.3f})")
    index = above[0]
    share = (limit - values[index - 1]) / (values[index] - values[index - 1])
    return float(levels[index - 1] + share * (levels[index] - levels[index - 1])), (levels[index - 1], levels[index])


def worse_product(lower, upper):
    """The lower of two intercepts, and which product gave it."""
    return (lower, "lower") if lower <= upper else (upper, "upper")


# runs

class Run:
    """One signoff sim call: one bench at one corner, gain and tone level."""

    def __init__(self, bench, corner="typical", gain_low=None, level=None, logs=("run.log",)):
        self.bench = bench
        self.corner = corner
        self.gain_low = gain_low
        self.level = level
        self.logs = logs
        self.at = {key: value for key, value in (("pin_dbm", level), ("gain_low", gain_low)) if value is not None}
        parts = [bench, corner]
        if gain_low is not None:
            parts.append(MODES[gain_low])
        if level is not None:
            parts.append(f"{level:g}dbm")
        self.name = "_".join(parts)
        self.out = RUNS / self.name
        self.log = RUNS / f"{self.name}.log"
        self.timing = RUNS / f"{self.name}.time"

    def command(self):
        command = ["signoff", "sim", "-j", "1", "--out", relative(self.out), CONFIG, self.bench,
                   "--corner", self.corner, "--samples", "0"]
        for key, value in self.at.items():
            command += ["--at", f"{key}={value:g}"]
        return command

    def text(self):
        return " ".join(self.command())

    @property
    def folder(self):
        suffix = "".join(f"_{key}_{float(value)}" for key, value in sorted(self.at.items()))
        return self.out / "spec" / self.bench / (self.corner + suffix)

    def simulate(self):
        shutil.rmtree(self.out, ignore_errors=True)
        self.timing.unlink(missing_ok=True)
        start = time.monotonic()
        with open(self.log, "w") as stream:
            process = subprocess.Popen(self.command(), cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                       env={**os.environ, "OMP_NUM_THREADS": "1"})
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        if process.returncode != 0:
            raise LinearityError(f"{self.text()} exited with {process.returncode}, see {relative(self.log)}")
        self.timing.write_text(f"{time.monotonic() - start:.1f} {usage.ru_utime + usage.ru_stime:.1f}\n")
        return self

    def figures(self, names):
        if not self.folder.is_dir():
            raise LinearityError(f"{relative(self.folder)}: no such run folder ({self.text()})")
        deck = DECKS.get(self.bench)
        if deck:
            run_deck = self.folder / "run.sp"
            if not run_deck.is_file() or not deck_matches((ROOT / deck).read_text(), run_deck.read_text()):
                raise LinearityError(f"{relative(self.folder)}: its deck is not today's {deck}, so run it again")
        text = ""
        for log in self.logs:
            path = self.folder / log
            if not path.is_file():
                raise LinearityError(f"{relative(path)} is missing")
            text += path.read_text(errors="replace") + "\n"
        return read_figures(text, names, relative(self.folder))

    def seconds(self):
        """Wall and CPU seconds of the last simulation by this script, if it left them."""
        try:
            wall, cpu = (float(field) for field in self.timing.read_text().split())
        except (OSError, ValueError):
            return None
        return wall, cpu


def compression_levels(corner, gain_low):
    return COMPRESSION_DBM[gain_low] if corner == "typical" else CORNER_COMPRESSION_DBM[gain_low]


COMPRESSION = {(corner, gain_low, level): Run("compression", corner, gain_low, level)
               for corner in CORNERS for gain_low in MODES for level in compression_levels(corner, gain_low)}
TWO_TONE = {(gain_low, level): Run("two_tone", "typical", gain_low, level)
            for gain_low, levels in TWO_TONE_DBM.items() for level in levels}
STRESS = {(corner, level): Run("strong_signal", corner, level=level) for corner in STRESS_CORNERS for level in STRESS_DBM}
NOISE = Run("noise")
MODEL = Run("model", logs=("command.log",))


def ordered(runs):
    """Longest first, so that the lanes end close together: two tones, then strong tones before weak."""
    weight = {"two_tone": 0, "noise": 1, "model": 1, "compression": 2, "strong_signal": 3}
    return sorted(runs, key=lambda run: (weight[run.bench], -(run.level if run.level is not None else 0)))


def record_runs():
    return ordered(list(TWO_TONE.values()) + list(COMPRESSION.values()) + list(STRESS.values()))


def model_check_runs(reuse_transistors):
    if reuse_transistors:
        # The record of make datasheet holds no noise run, so it is made here.
        return [NOISE, MODEL]
    compression = [run for (corner, _, _), run in COMPRESSION.items() if corner == "typical"]
    two_tone = [TWO_TONE[gain_low, levels[0]] for gain_low, levels in TWO_TONE_DBM.items()]
    return ordered(two_tone + compression + [NOISE, MODEL])


def simulate(runs, lanes):
    """Every run, lanes at a time. After a failure no further run starts."""
    RUNS.mkdir(parents=True, exist_ok=True)
    failures = []
    with ThreadPoolExecutor(max_workers=lanes) as pool:
        futures = [pool.submit(run.simulate) for run in runs]
        for future in as_completed(futures):
            if future.cancelled():
                continue
            try:
                print(f"linearity: done {future.result().text()}", flush=True)
            except LinearityError as error:
                failures.append(str(error))
                for other in futures:
                    other.cancel()
    if failures:
        raise LinearityError("; ".join(failures))


# records

def read_compression(corner, gain_low):
    levels = compression_levels(corner, gain_low)
    names = ("gain_db", "idd_ma", "bypass_dc_ua", "shunt_dc_ua")
    table = [COMPRESSION[corner, gain_low, level].figures(names) for level in levels]
    sweep = {name: np.array([row[name] for row in table]) for name in names}
    sweep["pin_dbm"] = np.array(levels, dtype=float)
    where = f"compression at {corner}, {MODES[gain_low]} gain"
    sweep["p1db_dbm"], sweep["bracket"] = p1db(levels, sweep["gain_db"], where)
    return sweep


def read_two_tone(gain_low):
    names = ("gain_db", "iip3_low_dbm", "iip3_high_dbm", "iip3_dbm", "bypass_dc_ua", "shunt_dc_ua")
    rows = {}
    for level in TWO_TONE_DBM[gain_low]:
        run = TWO_TONE[gain_low, level]
        row = run.figures(names)
        row["worse_dbm"], row["worse"] = worse_product(row["iip3_low_dbm"], row["iip3_high_dbm"])
        if abs(row["worse_dbm"] - row["iip3_dbm"]) > 0.01:
            raise LinearityError(f"{relative(run.folder)}: iip3_dbm {row['iip3_dbm']:g} is not the worse of "
                                 f"{row['iip3_low_dbm']:g} and {row['iip3_high_dbm']:g}")
        rows[level] = row
    return rows


def read_stress(corner):
    names = [f"{kind}_peak_{mode}_v" for mode in MODES.values() for kind in ("vds", "vgd", "vgs")]
    table = []
    for level in STRESS_DBM:
        run = STRESS[corner, level]
        row = run.figures(names + ["pin_avail_dbm"])
        if abs(row["pin_avail_dbm"] - level) > 1e-6:
            raise LinearityError(f"{relative(run.folder)}: the deck applied {row['pin_avail_dbm']:g} dBm, "
                                 f"not {level:g} dBm")
        table.append(row)
    sweep = {name: np.array([row[name] for row in table]) for name in names}
    sweep["pin_dbm"] = np.array(STRESS_DBM, dtype=float)
    for mode in MODES.values():
        where = f"strong_signal at {corner}, {mode} gain"
        level, bracket = rising_crossing(STRESS_DBM, sweep[f"vds_peak_{mode}_v"], STRESS_LIMIT_V, where)
        sweep[f"limit_{mode}_dbm"] = level
        sweep[f"bracket_{mode}"] = bracket
        for kind in ("vgd", "vgs"):
            sweep[f"{kind}_at_limit_{mode}_v"] = float(np.interp(level, STRESS_DBM, sweep[f"{kind}_peak_{mode}_v"]))
    return sweep


def step_limit(sweep):
    """Level where the low-gain bypass leak passes SWITCH_LEAK_UA, on a log scale between two levels."""
    leak = np.maximum(sweep["bypass_dc_ua"], 1e-6)
    level, bracket = rising_crossing(list(sweep["pin_dbm"]), np.log10(leak), math.log10(SWITCH_LEAK_UA),
                                     "the off bypass in low gain at typical")
    return level, bracket


def read_record():
    return {
        "compression": {(corner, gain_low): read_compression(corner, gain_low)
                        for corner in CORNERS for gain_low in MODES},
        "two_tone": {gain_low: read_two_tone(gain_low) for gain_low in MODES},
        "stress": {corner: read_stress(corner) for corner in STRESS_CORNERS},
    }


def run_folders(runs):
    return ", ".join(relative(run.folder) for run in runs)


def summary_lines(record):
    lines = ["Linearity of lna_top on transistors (extracted core), written by doc/linearity.py",
             "from the run folders named with each figure", ""]

    lines += ["Input P1dB (dBm), 50 ohm after 20 pF and 150 fF per side"]
    for (corner, gain_low), sweep in record["compression"].items():
        low, high = sweep["bracket"]
        runs = [COMPRESSION[corner, gain_low, level] for level in (sweep["pin_dbm"][0], low, high)]
        lines.append(f"  {corner:9} {MODES[gain_low]:4} {sweep['p1db_dbm']:7.2f}  "
                     f"(from {low:g} and {high:g} dBm against {sweep['pin_dbm'][0]:g} dBm)  {run_folders(runs)}")
    lines.append("")

    lines += ["Compression sweeps at typical: level (dBm), gain (dB), supply (mA), off bypass and shunt DC (uA)"]
    for gain_low in MODES:
        sweep = record["compression"]["typical", gain_low]
        for index, level in enumerate(sweep["pin_dbm"]):
            lines.append(f"  {MODES[gain_low]:4} {level:6g} {sweep['gain_db'][index]:8.3f} {sweep['idd_ma'][index]:7.2f}"
                         f" {sweep['bypass_dc_ua'][index]:10.3f} {sweep['shunt_dc_ua'][index]:9.3f}  "
                         f"{relative(COMPRESSION['typical', gain_low, level].folder)}")
    lines.append("")

    level, (below, above) = step_limit(record["compression"]["typical", 1])
    runs = [COMPRESSION["typical", 1, below], COMPRESSION["typical", 1, above]]
    lines += [f"Gain step input limit, low gain at typical, off bypass at {SWITCH_LEAK_UA:g} uA DC: "
              f"{level:.1f} dBm (between {below:g} and {above:g} dBm)  {run_folders(runs)}", ""]

    lines += ["Two tones at 5.75 and 5.85 GHz, typical: IIP3 (dBm) of each product, its move between the levels"]
    for gain_low, rows in record["two_tone"].items():
        first, second = TWO_TONE_DBM[gain_low]
        for level, row in rows.items():
            lines.append(f"  {MODES[gain_low]:4} {level:4g} dBm  lower {row['iip3_low_dbm']:6.2f}  upper "
                         f"{row['iip3_high_dbm']:6.2f}  worse {row['iip3_dbm']:6.2f} ({row['worse']})  "
                         f"gain {row['gain_db']:.2f} dB  bypass {row['bypass_dc_ua']:.3f} uA  "
                         f"shunt {row['shunt_dc_ua']:.3f} uA  {relative(TWO_TONE[gain_low, level].folder)}")
        move = {name: rows[second][name] - rows[first][name] for name in ("iip3_low_dbm", "iip3_high_dbm", "iip3_dbm")}
        lines.append(f"  {MODES[gain_low]:4} move from {first:g} to {second:g} dBm: lower {move['iip3_low_dbm']:+.2f} dB, "
                     f"upper {move['iip3_high_dbm']:+.2f} dB, worse {move['iip3_dbm']:+.2f} dB")
    for index, name in enumerate(("lower", "higher")):
        lift = (record["two_tone"][1][TWO_TONE_DBM[1][index]]["iip3_dbm"]
                - record["two_tone"][0][TWO_TONE_DBM[0][index]]["iip3_dbm"])
        lines.append(f"  low over high gain, worse IIP3 at the {name} levels: {lift:+.2f} dB")
    lift = record["compression"]["typical", 1]["p1db_dbm"] - record["compression"]["typical", 0]["p1db_dbm"]
    lines += [f"  low over high gain, P1dB at typical: {lift:+.2f} dB", ""]

    lines += [f"Largest continuous input, mixer's 150 fF alone: drain-source peak at {STRESS_LIMIT_V:g} V "
              "(dBm), with the gate-drain and gate-source peaks there (V)"]
    for corner, sweep in record["stress"].items():
        for mode in MODES.values():
            below, above = sweep[f"bracket_{mode}"]
            runs = [STRESS[corner, below], STRESS[corner, above]]
            lines.append(f"  {corner:9} {mode:4} {sweep[f'limit_{mode}_dbm']:6.1f}  gate-drain "
                         f"{sweep[f'vgd_at_limit_{mode}_v']:.3f}  gate-source {sweep[f'vgs_at_limit_{mode}_v']:.3f}"
                         f"  (between {below:g} and {above:g} dBm)  {run_folders(runs)}")
    lines.append("")

    lines += ["Strong-signal sweeps: level (dBm), drain-source, gate-drain, gate-source peaks (V), high then low gain"]
    for corner, sweep in record["stress"].items():
        for index, level in enumerate(sweep["pin_dbm"]):
            peaks = "  ".join(" ".join(f"{sweep[f'{kind}_peak_{mode}_v'][index]:.3f}" for kind in ("vds", "vgd", "vgs"))
                              for mode in ("high", "low"))
            lines.append(f"  {corner:9} {level:4g}  {peaks}  {relative(STRESS[corner, level].folder)}")
    return lines


def timing_lines(runs):
    kinds = {}
    for run in runs:
        kind = run.bench if run.bench != "compression" else f"compression, {MODES[run.gain_low]} gain"
        seconds = run.seconds()
        if seconds:
            kinds.setdefault(kind, []).append(seconds)
    if not kinds:
        return []
    lines = ["", "Run times of this script's own runs: count, mean and longest wall (min), mean CPU (min)"]
    for kind, times in kinds.items():
        wall = [entry[0] / 60 for entry in times]
        cpu = [entry[1] / 60 for entry in times]
        lines.append(f"  {kind:24} {len(times):3d} {np.mean(wall):6.1f} {max(wall):6.1f} {np.mean(cpu):6.1f}")
    return lines


# plot

def plot(record):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 6.4))
    for gain_low, color in ((0, "C0"), (1, "C1")):
        sweep = record["compression"]["typical", gain_low]
        mode = MODES[gain_low]
        upper.plot(sweep["pin_dbm"], sweep["gain_db"], "o-", color=color, markersize=3, label=f"{mode} gain")
        point = sweep["p1db_dbm"]
        gain = float(np.interp(point, sweep["pin_dbm"], sweep["gain_db"]))
        upper.plot([point], [gain], "v", color="C3", markersize=7)
        upper.annotate(f"P1dB {point:.1f} dBm", (point, gain), xytext=(-30, -18), textcoords="offset points",
                       fontsize=8)
    upper.axhline(10, color="C3", linewidth=0.9, linestyle="--", label="S21 limit, high gain")
    upper.set_xlabel("available input power (dBm)")
    upper.set_ylabel("gain (dB)")
    upper.set_title("Single tone at 5.8 GHz, typical, 50 ohm and 150 fF per side", fontsize=9)
    upper.legend(fontsize=8)
    upper.grid(True, color="0.85", linewidth=0.6)

    for corner, line in (("typical", "-"), ("fast_cold", "--")):
        sweep = record["stress"][corner]
        for mode, color in (("high", "C0"), ("low", "C1")):
            lower.plot(sweep["pin_dbm"], sweep[f"vds_peak_{mode}_v"], line, color=color, marker="o", markersize=3,
                       label=f"{mode} gain, {corner}")
    lower.axhline(STRESS_LIMIT_V, color="C3", linewidth=0.9, linestyle="--", label=f"{STRESS_LIMIT_V:g} V, own limit")
    lower.set_xlabel("available input power (dBm)")
    lower.set_ylabel("drain-source peak (V)")
    lower.set_title("Mixer's 150 fF alone, no 50 ohm ports", fontsize=9)
    lower.legend(fontsize=8)
    lower.grid(True, color="0.85", linewidth=0.6)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=80)
    plt.close(figure)


# model check

def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(f"{str(cell):<{width}}" for cell, width in zip(cells, widths)).rstrip()  # noqa: E731
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def model_check():
    """Writes the comparison table, misses included, and fails after it if the model run lacked a figure."""
    path = relative(MODEL.folder / "command.log")
    if not MODEL.folder.is_dir():
        raise LinearityError(f"{relative(MODEL.folder)}: no such run folder ({MODEL.text()})")
    if not (MODEL.folder / "command.log").is_file():
        raise LinearityError(f"{path} is missing")
    model = scan_figures((MODEL.folder / "command.log").read_text(errors="replace"), MODEL_NAMES, path)
    missing = [name for name in MODEL_NAMES if name not in model]

    noise = NOISE.figures(("nf_db", "nf_low_db"))
    compression = {gain_low: read_compression("typical", gain_low) for gain_low in MODES}
    two_tone = {}
    for gain_low, levels in TWO_TONE_DBM.items():
        run = TWO_TONE[gain_low, levels[0]]
        row = run.figures(("iip3_low_dbm", "iip3_high_dbm", "iip3_dbm"))
        two_tone[gain_low] = (row, run, levels[0])

    checks = []
    for gain_low, suffix in ((0, ""), (1, "_low")):
        mode = MODES[gain_low]
        sweep = compression[gain_low]
        low, high = sweep["bracket"]
        sweep_runs = relative(RUNS / f"compression_typical_{mode}_*dbm") + f" ({low:g} and {high:g} dBm)"
        checks.append((f"input P1dB, {mode} gain (dBm)", f"p1db{suffix}_dbm", sweep["p1db_dbm"], sweep_runs))
        row, run, level = two_tone[gain_low]
        for label, model_name, deck_name in (("lower product", f"iip3_lower{suffix}_dbm", "iip3_low_dbm"),
                                             ("upper product", f"iip3_upper{suffix}_dbm", "iip3_high_dbm"),
                                             ("worse product", f"iip3{suffix}_dbm", "iip3_dbm")):
            checks.append((f"IIP3, {label}, {mode} gain, {level:g} dBm tones (dBm)", model_name, row[deck_name],
                           relative(run.folder)))
        checks.append((f"NF, {mode} gain (dB)", f"nf{suffix}_db", noise[f"nf{suffix}_db"], relative(NOISE.folder)))

    rows = []
    for label, name, transistors, run in checks:
        if name in model:
            rows.append((label, f"{model[name]:.2f}", f"{transistors:.2f}", f"{model[name] - transistors:+.2f}",
                         f"{name} in {path}", run))
        else:
            rows.append((label, "missing", f"{transistors:.2f}", "", f"{name} not printed in {path}", run))
    lines = ["Model against transistors at typical", "------------------------------------", ""]
    lines += rst_table(("Figure", "Model", "Transistors", "Difference", "Model run", "Transistor run"), rows)
    MODEL_CHECK.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if missing:
        raise LinearityError(f"the model run printed no {', '.join(missing)} ({path}); "
                             f"the table in {relative(MODEL_CHECK)} marks them missing")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run and read the linearity record of lna_top on transistors.")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in build/linearity")
    parser.add_argument("--model-check", action="store_true",
                        help="only the runs that compare the model with the transistors at typical")
    parser.add_argument("--reuse-transistors", action="store_true",
                        help="with --model-check, run the model and noise benches alone and read the transistor runs")
    parser.add_argument("--lanes", type=int, default=LANES, help="simulations at once, one thread each")
    args = parser.parse_args(argv)
    if args.lanes < 1:
        parser.error("--lanes must be at least 1")
    if args.reuse_transistors and not args.model_check:
        parser.error("--reuse-transistors goes with --model-check")

    RUNS.mkdir(parents=True, exist_ok=True)
    try:
        if args.model_check:
            MODEL_CHECK.unlink(missing_ok=True)
            if not args.reuse:
                simulate(model_check_runs(args.reuse_transistors), args.lanes)
            model_check()
            return 0
        SUMMARY.unlink(missing_ok=True)
        runs = record_runs()
        if not args.reuse:
            simulate(runs, args.lanes)
        record = read_record()
        lines = summary_lines(record) + timing_lines(runs)
        lines += ["", "Runs, from the repository root:"] + [f"  {run.text()}" for run in runs]
        plot(record)
        SUMMARY.write_text("\n".join(lines) + "\n")
    except LinearityError as error:
        print(f"linearity: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"linearity: wrote {relative(SUMMARY)} and {relative(PLOT)}, {PLOT.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
