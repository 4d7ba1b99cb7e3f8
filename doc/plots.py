"""Datasheet plots of lna_top and the figures behind them, from signoff sim runs."""

import argparse
import math
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.image  # noqa: E402
import PIL.Image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

CONFIG = "doc/datasheet.toml"
CROSSINGS_CONFIG = "corners/crossings.toml"
LIMITS = ("signoff/lna.limits.toml", "signoff/lna.toml")
TOP = "spice/lna_top.spice"
RUNS = ROOT / "build" / "datasheet"
SUMMARY = RUNS / "summary.txt"
DOC = ROOT / "doc"

CORNERS = ("typical", "slow_hot", "fast_cold", "slow_cold")
BAND_GHZ = (5.725, 5.85)

# sweep levels, available power in dBm
DETECTOR_DBM = (-40, -32, -25, -18, -10)
TESTER_DBM = {"high": -25, "low": -12}

# Coil sweeps of the ds_coils bench at typical, each with its design value.
# The return inductance is swept in both taps of a side together.
COIL_SWEEPS = {
    "coil_qg": (8, (5, 6, 7, 10, 12)),
    "coil_qt": (8, (5, 6, 7, 10, 12)),
    "coil_k": (0.7, (0.5, 0.6, 0.65, 0.75, 0.8)),
    "coil_lg": (1, (0.9, 0.95, 1.05, 1.1)),
    "coil_ld": (1, (0.9, 0.95, 1.05, 1.1)),
    "coil_ls": (1, (0.9, 0.95, 1.05, 1.1)),
    "coil_cterm": (0, (10e-15, 20e-15, 40e-15, 80e-15)),
    "coil_cww": (0, (20e-15, 40e-15, 80e-15, 160e-15)),
    "coil_return": (0, (25e-12, 50e-12, 100e-12, 200e-12)),
}
RETURN_TAPS = ("coil_return_vdd", "coil_return_vss")

# the pair's array and the detector's row in lna_core, in um
MATCHING_WINDOWS = {"pair": (60, 0, 104, 31), "detector": (53, 67, 111, 91)}

# simulations at once, one thread each
LANES = 3


class DatasheetError(Exception):
    pass


def relative(path):
    return str(Path(path).relative_to(ROOT))


# runs

class Run:
    """One signoff sim call: one bench at one corner, with its --at values if any."""

    def __init__(self, bench, corner="typical", level=None, at=(), config=CONFIG):
        self.bench = bench
        self.corner = corner
        self.level = level
        self.at = tuple(at)
        self.config = config
        self.name = bench if corner == "typical" else f"{bench}_{corner}"
        if level is not None:
            self.name += f"_{level:g}dbm"
        self.name += "".join(f"_{key}_{value:g}" for key, value in self.at)

    def command(self):
        command = ["signoff", "sim", "-j", "1", "--out", relative(RUNS / self.name), self.config, self.bench,
                   "--corner", self.corner, "--samples", "0"]
        if self.level is not None:
            command += ["--at", f"pin_dbm={self.level:g}"]
        for key, value in self.at:
            command += ["--at", f"{key}={value:g}"]
        return command

    def text(self):
        return " ".join(self.command())

    @property
    def folder(self):
        name = self.corner if self.level is None else f"{self.corner}_pin_dbm_{float(self.level)}"
        name += "".join(f"_{key}_{float(value)}" for key, value in self.at)
        return RUNS / self.name / "spec" / self.bench / name

    @property
    def log(self):
        return RUNS / f"{self.name}.log"

    def finished(self):
        return (self.folder / "run.log").is_file() or (self.folder / "command.log").is_file()

    def simulate(self):
        start = time.monotonic()
        with open(self.log, "w") as stream:
            status = subprocess.run(self.command(), cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
        self.seconds = time.monotonic() - start
        if status != 0:
            raise DatasheetError(f"{self.text()} exited with {status}, see {relative(self.log)}")
        return self


def crossing_corners():
    with open(ROOT / CROSSINGS_CONFIG, "rb") as stream:
        return tuple(corner["name"] for corner in tomllib.load(stream)["corner"])


def coil_runs():
    design_run = Run("ds_coils")
    runs = {}
    for name, (design, values) in COIL_SWEEPS.items():
        runs[name] = {design: design_run}
        for value in values:
            at = [(tap, value) for tap in RETURN_TAPS] if name == "coil_return" else [(name, value)]
            runs[name][value] = Run("ds_coils", at=at)
    return runs


SPARAMS = {corner: Run("sparams", corner) for corner in CORNERS}
NOISES = {corner: Run("noise", corner) for corner in CORNERS}
NOISE = NOISES["typical"]
APPLICATION = {corner: Run("ds_app", corner) for corner in CORNERS}
POWER = {corner: Run("ds_power", corner) for corner in CORNERS + crossing_corners()}
TESTER = {(mode, corner): Run("detector", corner, at=([("gain_low", 1)] if mode == "low" else [])
                                                  + [("pin_dbm", TESTER_DBM[mode])])
          for mode in TESTER_DBM for corner in CORNERS}
DETECTOR = {level: TESTER["high", "typical"] if level == TESTER_DBM["high"]
            else Run("detector", at=[("pin_dbm", level)]) for level in DETECTOR_DBM}
COILS = coil_runs()
MODEL = Run("model")

# Longest first, so that the lanes end close together. Strong tones cut the
# time step, so the detector sweep starts from its top level.
ALL_RUNS = (
    [DETECTOR[level] for level in sorted(DETECTOR_DBM, reverse=True) if level != TESTER_DBM["high"]]
    + list(TESTER.values())
    + [MODEL]
    + list(POWER.values())
    + list(SPARAMS.values()) + list(NOISES.values()) + list(APPLICATION.values())
    + list({id(run): run for sweep in COILS.values() for run in sweep.values()}.values())
)

def simulate(runs):
    """Every run, LANES at a time. After a failure no further run starts."""
    RUNS.mkdir(parents=True, exist_ok=True)
    failures = []
    with ThreadPoolExecutor(max_workers=LANES) as pool:
        futures = [pool.submit(run.simulate) for run in runs]
        for future in as_completed(futures):
            if future.cancelled():
                continue
            try:
                run = future.result()
                print(f"plots: done in {run.seconds / 60:.1f} min: {run.text()}", flush=True)
            except DatasheetError as error:
                failures.append(str(error))
                for other in futures:
                    other.cancel()
    if failures:
        raise DatasheetError("; ".join(failures))


# reading run folders

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def existing(path):
    if not path.is_file():
        raise DatasheetError(f"{relative(path)} is missing")
    return path


def figures(run, names, logs=("run.log",)):
    """The named figures that a run printed as 'name = number', the last of each."""
    values = {}
    for log in logs:
        path = existing(run.folder / log)
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match and match.group(1) in names:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise DatasheetError(f"{relative(path)}: unreadable line {line!r}") from None
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise DatasheetError(f"{relative(run.folder)}: the run printed no {', '.join(missing)}")
    return values


def table(path, columns, first="frequency"):
    """Columns of a whitespace table whose first line names them, with at least two rows."""
    lines = [line.split() for line in existing(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{relative(path)}: fewer than two rows")
    header = lines[0]
    if header[0] != first:
        raise DatasheetError(f"{relative(path)}: the header starts with {header[0]!r}, not {first!r}")
    absent = [name for name in columns if name not in header]
    if absent:
        raise DatasheetError(f"{relative(path)}: header lacks {', '.join(absent)}")
    if any(len(fields) != len(header) for fields in lines[1:]):
        raise DatasheetError(f"{relative(path)}: rows do not match the header")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise DatasheetError(f"{relative(path)}: unreadable number") from None
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{relative(path)}: non-finite value")
    return {name: data[:, header.index(name)] for name in columns}


def curve(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    return table(path, ("frequency",) + tuple(columns))


def read_s12_against_k(path):
    """The model bench's neutralization sweep: k, S12 and each side's design k against the null."""
    columns = ("k", "s12_db", "error_p_pct", "error_n_pct")
    sweep = table(path, columns, first="k")
    if np.any(np.diff(sweep["k"]) <= 0):
        raise DatasheetError(f"{relative(path)}: k does not increase")
    return sweep


def design_coupling(path):
    """k of lna_top's own default, which the coils take."""
    text = existing(path).read_text()
    match = re.search(r"^\.subckt\s+lna_top\b.*?\sk=([0-9.]+)", text, re.MULTILINE)
    if not match:
        raise DatasheetError(f"{relative(path)}: no default k on lna_top")
    return float(match.group(1))


def limits():
    """min and max of every row in the specification and the project's own rows."""
    rows = {}
    for name in LIMITS:
        with open(ROOT / name, "rb") as stream:
            for spec in tomllib.load(stream).get("spec", []):
                rows[spec["name"]] = (spec.get("min"), spec.get("max"))
    return rows


def limit(rows, name, side):
    value = rows.get(name, (None, None))[0 if side == "min" else 1]
    if value is None:
        raise DatasheetError(f"no {side} limit on row {name}")
    return value


TESTER_NAMES = ("s21_db", "pin_avail_dbm", "rf_out_amplitude_mv", "det_v", "rep_v", "det_minus_rep_mv",
                "inferred_s21_db", "gain_error_db", "tester_pin_dbm")


def read_tester(run, level):
    row = figures(run, TESTER_NAMES, logs=("run.log", "post.log"))
    if abs(row["tester_pin_dbm"] - level) > 1e-9:
        raise DatasheetError(f"{relative(run.folder)}: the tester took the tone as "
                             f"{row['tester_pin_dbm']:g} dBm, not {level:g} dBm")
    if abs(row["pin_avail_dbm"] - level) > 0.05:
        raise DatasheetError(f"{relative(run.folder)}: the deck applied "
                             f"{row['pin_avail_dbm']:.2f} dBm, not {level:g} dBm")
    return row


def read_detector():
    rows = [read_tester(DETECTOR[level], level) for level in DETECTOR_DBM]
    sweep = {name: np.array([row[name] for row in rows]) for name in TESTER_NAMES}
    sweep["pin_dbm"] = np.array(DETECTOR_DBM, dtype=float)
    return sweep


SPARAMS_NAMES = ("s21_db", "s11_db", "s12_db", "s22_db", "k_min", "delta_max", "power_mw",
                 "s21_low_db", "step_db", "s11_low_db", "s12_low_db", "k_min_low", "delta_max_low")
NOISE_NAMES = ("nf_db", "nf_low_db", "nf_low_margin_db")
APPLICATION_NAMES = ("s22_app_db", "zout_re_ohm", "zout_im_ohm", "rout_par_ohm", "cout_par_ff", "app_gain_db",
                     "swing_mv", "swing_n_mv", "s22_low_db", "zout_low_re_ohm", "zout_low_im_ohm",
                     "rout_low_par_ohm", "cout_low_par_ff", "app_gain_low_db", "swing_low_mv", "swing_low_tone_mv")
POWER_NAMES = ("powerdown_ua", "viref_off_v", "power_mw", "viref_v", "vbias_v", "vbias_settle_ns", "idd_settle_ns",
               "test_out_00_v", "test_out_01_v", "test_out_01_end_v", "test_out_10_v", "test_out_10_end_v",
               "test_out_11_v", "test_out_11_end_v")
COIL_NAMES = ("s21_db", "s11_db", "s12_db", "nf_db")
APPLICATION_CURVES = ("s21", "s11", "s12", "s22")


def read_coils():
    sweeps = {}
    for name, runs in COILS.items():
        values = sorted(runs)
        rows = [figures(runs[value], COIL_NAMES) for value in values]
        sweeps[name] = {"value": np.array(values, dtype=float)}
        sweeps[name].update({figure: np.array([row[figure] for row in rows]) for figure in COIL_NAMES})
    return sweeps


def read_neutralization():
    return {"sweep": read_s12_against_k(MODEL.folder / "s12_against_k.txt"), "k_design": design_coupling(ROOT / TOP)}


def read_all():
    return {
        "sparams": {corner: figures(run, SPARAMS_NAMES) for corner, run in SPARAMS.items()},
        "noise": {corner: figures(run, NOISE_NAMES) for corner, run in NOISES.items()},
        "nf_curves": {corner: curve(run.folder / "nf_curve.txt", ("nf_all",)) for corner, run in NOISES.items()},
        "application": {corner: figures(run, APPLICATION_NAMES) for corner, run in APPLICATION.items()},
        "application_curves": {(mode, corner): curve(run.folder / f"ds_sparams_{mode}.txt", APPLICATION_CURVES)
                               for corner, run in APPLICATION.items() for mode in ("high", "low")},
        "power": {corner: figures(run, POWER_NAMES) for corner, run in POWER.items()},
        "tester": {key: read_tester(run, TESTER_DBM[key[0]]) for key, run in TESTER.items()},
        "detector": read_detector(),
        "coils": read_coils(),
        "limits": limits(),
    }


# plots

def style(axes, ylabel):
    axes.set_ylabel(ylabel)
    axes.grid(True, color="0.85", linewidth=0.6)


def limit_line(axes, value, label=None, **options):
    axes.axhline(value, color="C3", linewidth=0.9, linestyle="--", label=label, **options)


def save(figure, name):
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    # a palette of 64 colours keeps the committed pictures small
    with PIL.Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=64)
    small.save(path, optimize=True)
    return path


def plot_sparams(sweeps):
    rows = sweeps["limits"]
    bounds = {"s21": limit(rows, "s21", "min"), "s11": limit(rows, "s11", "max"), "s12": limit(rows, "s12", "max")}
    figure, panels = plt.subplots(3, 1, figsize=(6.4, 7.6), sharex=True)
    for name, axes, label in zip(("s21", "s11", "s12"), panels, ("S21 (dB)", "S11 (dB)", "S12 (dB)")):
        for index, corner in enumerate(CORNERS):
            for mode, line in (("high", "-"), ("low", "--")):
                data = sweeps["application_curves"][mode, corner]
                axes.plot(data["frequency"] / 1e9, data[name], line, color=f"C{index}", linewidth=1.0,
                          label=f"{corner}, {mode} gain")
        axes.axvspan(*BAND_GHZ, color="0.88")
        style(axes, label)
    limit_line(panels[0], bounds["s21"], "limit, high gain")
    panels[1].hlines(bounds["s11"], *BAND_GHZ, color="C3", linewidth=1.6, label="limit in band")
    limit_line(panels[2], bounds["s12"], "limit")
    panels[2].set_ylim(top=max(panels[2].get_ylim()[1], bounds["s12"] + 5))
    panels[0].legend(fontsize=7, ncol=2)
    panels[1].legend(fontsize=7, loc="lower right")
    panels[2].legend(fontsize=7, loc="lower right")
    panels[-1].set_xlabel("frequency (GHz)")
    panels[-1].set_xlim(1, 20)
    figure.suptitle("Differential S-parameters, 100 ohm ports, 150 fF per side, both gains", fontsize=10)
    return save(figure, "datasheet_sparams.png")


def plot_nf(sweeps):
    rows = sweeps["limits"]
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for index, corner in enumerate(CORNERS):
        data = sweeps["nf_curves"][corner]
        axes.plot(data["frequency"] / 1e9, data["nf_all"], color=f"C{index}", linewidth=1.2, label=corner)
    axes.axvspan(*BAND_GHZ, color="0.88")
    limit_line(axes, limit(rows, "nf", "max"), "limit")
    axes.axhline(limit(rows, "nf_typical", "max"), color="C3", linewidth=0.8, linestyle=":",
                 label="stretch, typical")
    style(axes, "NF (dB)")
    axes.legend(fontsize=7, ncol=3)
    axes.set_xlabel("frequency (GHz)")
    axes.set_title("Noise figure in high gain, 290 K source, at the four corners", fontsize=10)
    return save(figure, "datasheet_nf.png")


def plot_detector(sweeps):
    rows = sweeps["limits"]
    sweep = sweeps["detector"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    upper.semilogy(sweep["pin_dbm"], sweep["det_minus_rep_mv"], "o-", color="C0", label="high gain, typical")
    style(upper, "det - rep (mV)")
    lower.plot(sweep["pin_dbm"], sweep["gain_error_db"], "o-", color="C0", label="high gain, typical")
    for index, corner in enumerate(CORNERS):
        high = sweeps["tester"]["high", corner]
        low = sweeps["tester"]["low", corner]
        lower.plot(TESTER_DBM["high"], high["gain_error_db"], "s", color=f"C{index}", markersize=5,
                   label=f"high gain, {corner}")
        lower.plot(TESTER_DBM["low"], low["gain_error_db"], "^", color=f"C{index}", markersize=6,
                   label=f"low gain, {corner}")
    limit_line(lower, limit(rows, "detector_gain", "min"), "limit")
    limit_line(lower, limit(rows, "detector_gain", "max"))
    style(lower, "tester gain error (dB)")
    lower.legend(fontsize=6, ncol=3, loc="lower left")
    lower.set_xlabel("available input power (dBm)")
    figure.suptitle("Detector test mode, mixer load alone", fontsize=10)
    return save(figure, "datasheet_detector.png")


def coil_margins(sweep, rows):
    """Each figure's distance from its row's limit, positive where the row holds."""
    return {"S21": sweep["s21_db"] - limit(rows, "s21", "min"),
            "S11": limit(rows, "s11", "max") - sweep["s11_db"],
            "S12": limit(rows, "s12", "max") - sweep["s12_db"],
            "NF": limit(rows, "nf", "max") - sweep["nf_db"]}


COIL_AXES = {
    "coil_qg": ("gate coil Q", 1), "coil_qt": ("transformer Q", 1), "coil_k": ("k", 1),
    "coil_lg": ("Lg against design", 1), "coil_ld": ("Ld against design", 1), "coil_ls": ("Ls against design", 1),
    "coil_cterm": ("terminal capacitance (fF)", 1e15), "coil_cww": ("inter-winding capacitance (fF)", 1e15),
    "coil_return": ("return inductance a tap (pH)", 1e12),
}


def plot_coils(sweeps):
    rows = sweeps["limits"]
    figure, panels = plt.subplots(3, 3, figsize=(9.6, 8.0), sharey=True)
    for axes, (name, (label, scale)) in zip(panels.flat, COIL_AXES.items()):
        sweep = sweeps["coils"][name]
        for index, (figure_name, margin) in enumerate(coil_margins(sweep, rows).items()):
            axes.plot(sweep["value"] * scale, margin, "o-", color=f"C{index}", markersize=3, label=figure_name)
        axes.axvline(COIL_SWEEPS[name][0] * scale, color="0.4", linewidth=0.8, linestyle=":")
        limit_line(axes, 0)
        axes.set_xlabel(label, fontsize=8)
        axes.grid(True, color="0.85", linewidth=0.6)
    for axes in panels[:, 0]:
        axes.set_ylabel("margin to limit (dB)")
    panels[0, 0].legend(fontsize=7)
    figure.suptitle("Coil sweeps at typical, high gain: each row's margin, design value dotted", fontsize=10)
    return save(figure, "datasheet_coils.png")


def plot_neutralization(sweeps):
    data = read_neutralization()
    rows = sweeps["limits"]
    sweep = data["sweep"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    upper.plot(sweep["k"], sweep["s12_db"], color="C0", linewidth=1.2)
    limit_line(upper, limit(rows, "s12", "max"), "limit")
    upper.set_ylim(top=max(upper.get_ylim()[1], limit(rows, "s12", "max") + 5))
    style(upper, "S12 (dB)")
    lower.plot(sweep["k"], sweep["error_p_pct"], color="C1", linewidth=1.2, label="p side")
    lower.plot(sweep["k"], sweep["error_n_pct"], "--", color="C2", linewidth=1.2, label="n side")
    limit_line(lower, limit(rows, "model_neutralization", "min"), "limit")
    limit_line(lower, limit(rows, "model_neutralization", "max"))
    for axes in (upper, lower):
        axes.axvline(data["k_design"], color="0.4", linewidth=0.8, linestyle=":")
    style(lower, "k against the null (%)")
    lower.legend(fontsize=8)
    lower.set_xlabel("coupling k of both transformers")
    figure.suptitle("Neutralization from the model bench at typical", fontsize=10)
    return save(figure, "datasheet_neutralization.png")


def plot_matching(sweeps):
    pictures = {}
    for name, window in MATCHING_WINDOWS.items():
        path = RUNS / f"layout_{name}.png"
        path.unlink(missing_ok=True)
        width = 700
        height = round(width * (window[3] - window[1]) / (window[2] - window[0]))
        command = [sys.executable, "layout/lna_core.py", "--png", relative(path),
                   "--window", *map(str, window), "--size", str(width), str(height)]
        status = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if status.returncode != 0 or not path.is_file():
            raise DatasheetError(f"{' '.join(command)} failed: {status.stderr.strip()[-300:]}")
        pictures[name] = matplotlib.image.imread(path)
    figure, panels = plt.subplots(2, 1, figsize=(6.4, 7.0), gridspec_kw={"height_ratios": (31, 24)})
    titles = {"pair": "pair, two rows of two-finger units, ABBABAABABBABAAB",
              "detector": "detector row, PRNR five times then RNRP five times"}
    for axes, (name, image) in zip(panels, pictures.items()):
        x1, y1, x2, y2 = MATCHING_WINDOWS[name]
        axes.imshow(image, extent=(x1, x2, y1, y2))
        axes.set_title(titles[name], fontsize=9)
        axes.set_xlabel("x (um)", fontsize=8)
        axes.set_ylabel("y (um)", fontsize=8)
        axes.tick_params(labelsize=7)
    figure.suptitle("lna_core, the matched rows (layout/lna_core.py)", fontsize=10)
    return save(figure, "datasheet_matching.png")


# Each plot takes the sweeps of read_all and returns the path it wrote.
PLOTS = (plot_sparams, plot_nf, plot_detector, plot_coils, plot_neutralization, plot_matching)


# summary

def figure_block(title, runs, values, names):
    """One table of figures, a column for each run."""
    keys = list(runs)
    width = max(len(name) for name in names)
    lines = [title, " " * width + "".join(f"  {str(key):>14}" for key in keys)]
    for name in names:
        lines.append(f"{name:<{width}}" + "".join(f"  {values[key][name]:>14.5g}" for key in keys))
    lines += ["runs: " + ", ".join(relative(runs[key].folder) for key in keys), ""]
    return lines


def coil_block(sweeps):
    lines = ["ds_coils sweeps at typical, high gain"]
    for name, sweep in sweeps["coils"].items():
        label, scale = COIL_AXES[name]
        lines.append(f"  {name} ({label})")
        for index, value in enumerate(sweep["value"]):
            lines.append(f"    {value * scale:10.4g}" + "".join(f"  {figure} {sweep[figure][index]:8.3f}"
                                                          for figure in COIL_NAMES))
    return lines + [""]


def summary_lines(sweeps):
    lines = []
    lines += figure_block("sparams, both gains", SPARAMS, sweeps["sparams"], SPARAMS_NAMES)
    lines += figure_block("noise, both gains", NOISES, sweeps["noise"], NOISE_NAMES)
    lines += figure_block("ds_app, mixer load alone", APPLICATION, sweeps["application"], APPLICATION_NAMES)
    lines += figure_block("ds_power, no tone", POWER, sweeps["power"], POWER_NAMES)
    tester = {f"{mode} {corner}": row for (mode, corner), row in sweeps["tester"].items()}
    tester_runs = {f"{mode} {corner}": run for (mode, corner), run in TESTER.items()}
    lines += figure_block("detector and tester, high gain at -25 dBm, low at -12 dBm", tester_runs, tester,
                          TESTER_NAMES)
    detector = {level: {name: sweeps["detector"][name][index] for name in TESTER_NAMES}
                for index, level in enumerate(DETECTOR_DBM)}
    lines += figure_block("detector sweep at typical, high gain", DETECTOR, detector, TESTER_NAMES)
    lines += coil_block(sweeps)
    return lines


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "benches", "spice", "layout", "doc/datasheet.toml"],
                           cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown commit"
    return head.stdout.strip() + (" with changes to benches, spice or layout" if dirty.stdout.strip() else "")


def write_summary(lines, runs, failures, seconds, cpu_seconds):
    text = ["Datasheet figures of lna_top, written by doc/plots.py", "",
            f"Runs made on commit {revision()}, from the repository root:"]
    text += [f"  {run.text()}" for run in runs] + [""]
    if seconds is not None:
        text += [f"Simulation took {seconds / 60:.1f} min of wall time and {cpu_seconds / 60:.1f} min of CPU, "
                 f"at most {LANES} runs at once.", ""]
    text += lines
    if failures:
        text += ["Not drawn:"] + [f"  {failure}" for failure in failures]
    SUMMARY.write_text("\n".join(text) + "\n")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the datasheet sweeps and draw the datasheet plots.")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in build/datasheet")
    parser.add_argument("--missing", action="store_true", help="run only what build/datasheet lacks, then read all")
    args = parser.parse_args(argv)
    runs = ALL_RUNS
    seconds = cpu_seconds = None
    SUMMARY.unlink(missing_ok=True)
    try:
        if not args.reuse:
            start = time.monotonic()
            simulate([run for run in runs if not (args.missing and run.finished())])
            seconds = time.monotonic() - start
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            cpu_seconds = usage.ru_utime + usage.ru_stime
        sweeps = read_all()
    except DatasheetError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1

    # A plot whose run is missing or unreadable is reported and the others are still drawn.
    paths, failures = [], []
    for plot in PLOTS:
        try:
            paths.append(plot(sweeps))
        except DatasheetError as error:
            failures.append(f"{plot.__name__}: {error}")
    text = write_summary(summary_lines(sweeps), runs, failures, seconds, cpu_seconds)
    print("\n".join(text))
    for path in paths:
        print(f"plots: wrote {relative(path)}, {path.stat().st_size / 1024:.0f} kB")
    for failure in failures:
        print(f"plots: error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
