"""Datasheet plots of lna_top and the figures behind them, from signoff sim runs."""

import argparse
import math
import re
import resource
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
sys.path.insert(0, str(ROOT / "python"))

from fustic_lane import model  # noqa: E402
from fustic_lane.model_bench import COILS, TOP, top_without_coils  # noqa: E402

CONFIG = "doc/datasheet.toml"
RUNS = ROOT / "build" / "datasheet"
SUMMARY = RUNS / "summary.txt"
DOC = ROOT / "doc"

CORNERS = ("typical", "slow_hot", "fast_cold", "slow_cold")
BAND_GHZ = (5.725, 5.85)
DETECTOR_LIMIT_DB = 2.0

# sweep levels, available power in dBm
COMPRESSION_DBM = (-40, -30, -20, -14, -10, -7, -4, -2, 0)
DETECTOR_DBM = (-40, -32, -25, -18, -10)

# At -25 and -30 dBm the third-order products sink into the transient's
# numerical floor (IIP3 read 3.0 and 1.4 to 6.6 dBm in runs of the same
# deck), so the two tones are taken at -20 dBm.
TWO_TONE_DBM = -20

# coupling grid of the model's neutralization plot
K_GRID = np.linspace(0.3, 0.95, 66)

# simulations at once, one thread each
LANES = 4


class DatasheetError(Exception):
    pass


def relative(path):
    return str(Path(path).relative_to(ROOT))


# runs

class Run:
    """One signoff sim call: one bench at one corner, at one tone level if given."""

    def __init__(self, bench, corner="typical", level=None):
        self.bench = bench
        self.corner = corner
        self.level = level
        self.name = bench if corner == "typical" else f"{bench}_{corner}"
        if level is not None:
            self.name += f"_{level:g}dbm"

    def command(self):
        command = ["signoff", "sim", "-j", "1", "--out", relative(RUNS / self.name), CONFIG, self.bench,
                   "--corner", self.corner, "--samples", "0"]
        if self.level is not None:
            command += ["--at", f"pin_dbm={self.level:g}"]
        return command

    def text(self):
        return " ".join(self.command())

    @property
    def folder(self):
        name = self.corner if self.level is None else f"{self.corner}_pin_dbm_{float(self.level)}"
        return RUNS / self.name / "spec" / self.bench / name

    def simulate(self):
        log = RUNS / f"{self.name}.log"
        with open(log, "w") as stream:
            status = subprocess.run(self.command(), cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise DatasheetError(f"{self.text()} exited with {status}, see {relative(log)}")
        return self


SPARAMS = {corner: Run("sparams", corner) for corner in CORNERS}
NOISE = Run("noise")
MODEL = Run("model")
TWO_TONE = Run("two_tone", level=TWO_TONE_DBM)
COMPRESSION = {level: Run("compression", level=level) for level in COMPRESSION_DBM}
DETECTOR = {level: Run("detector", level=level) for level in DETECTOR_DBM}

# Longest first, so that the two lanes end close together. Strong tones cut
# the time step, so each sweep starts from its top level.
ALL_RUNS = (
    [TWO_TONE]
    + [DETECTOR[level] for level in sorted(DETECTOR_DBM, reverse=True)]
    + [COMPRESSION[level] for level in sorted(COMPRESSION_DBM, reverse=True)]
    + list(SPARAMS.values())
    + [NOISE, MODEL]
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
                print(f"plots: done {future.result().text()}", flush=True)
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


def curve(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in existing(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{relative(path)}: fewer than two points")
    header = lines[0]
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


def crossing(x, y, level):
    """First x where y falls through level, by linear interpolation."""
    for index in range(1, len(x)):
        if y[index - 1] > level >= y[index]:
            share = (y[index - 1] - level) / (y[index - 1] - y[index])
            return x[index - 1] + share * (x[index] - x[index - 1])
    raise DatasheetError(f"the compression sweep never falls through {level:g} dB")


def read_compression():
    names = ("gain_db", "idd_ma", "drain_peak_p_v", "drain_peak_n_v", "vds_peak_p_v", "vds_peak_n_v")
    table = [figures(COMPRESSION[level], names) for level in COMPRESSION_DBM]
    sweep = {name: np.array([row[name] for row in table]) for name in names}
    sweep["pin_dbm"] = np.array(COMPRESSION_DBM, dtype=float)
    sweep["compression_db"] = sweep["gain_db"] - sweep["gain_db"][0]
    sweep["p1db_dbm"] = crossing(sweep["pin_dbm"], sweep["compression_db"], -1.0)
    return sweep


def read_detector():
    names = ("pin_avail_dbm", "det_minus_rep_mv", "gain_error_db", "tester_pin_dbm")
    table = []
    for level in DETECTOR_DBM:
        row = figures(DETECTOR[level], names, logs=("run.log", "post.log"))
        if abs(row["tester_pin_dbm"] - level) > 1e-9:
            raise DatasheetError(f"{relative(DETECTOR[level].folder)}: the tester took the tone as "
                                 f"{row['tester_pin_dbm']:g} dBm, not {level:g} dBm")
        if abs(row["pin_avail_dbm"] - level) > 0.05:
            raise DatasheetError(f"{relative(DETECTOR[level].folder)}: the deck applied "
                                 f"{row['pin_avail_dbm']:.2f} dBm, not {level:g} dBm")
        table.append(row)
    sweep = {name: np.array([row[name] for row in table]) for name in names}
    sweep["pin_dbm"] = np.array(DETECTOR_DBM, dtype=float)
    return sweep


def read_model():
    names = ("s21_db", "s12_db", "nf_db", "p1db_dbm", "iip3_dbm", "k_null", "s21_transistor_db")
    values = figures(MODEL, names, logs=("command.log",))
    _, _, params, _ = top_without_coils((ROOT / TOP).read_text())
    try:
        lna = model.LnaModel(model.read_coils(ROOT / COILS, params=params),
                             model.read_block_results(MODEL.folder, 27.0))
        s12, errors = lna.s12_against_k(K_GRID)
    except model.ModelError as error:
        raise DatasheetError(f"model at typical: {error}") from None
    values["k_design"] = params["k"]
    values["k_grid"] = K_GRID
    values["s12_grid_db"] = s12
    values["error_grid_pct"] = errors["p"]
    return values


def read_all():
    return {
        "model": read_model(),
        "sparams": figures(SPARAMS["typical"], ("s21_db",)),
        "sparams_curves": {corner: curve(run.folder / "sparams_curve.txt",
                                         ("frequency", "s21_all", "s11_all", "s12_all"))
                           for corner, run in SPARAMS.items()},
        "noise": figures(NOISE, ("nf_db",)),
        "nf_curve": curve(NOISE.folder / "nf_curve.txt", ("frequency", "nf_all")),
        "two_tone": figures(TWO_TONE, ("gain_db", "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm",
                                       "im3_low_dbc", "im3_high_dbc")),
        "compression": read_compression(),
        "detector": read_detector(),
    }


# plots

def style(axes, ylabel):
    axes.set_ylabel(ylabel)
    axes.grid(True, color="0.85", linewidth=0.6)


def save(figure, name):
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return path


def plot_sparams(sweeps):
    figure, panels = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=True)
    for name, axes, label in zip(("s21_all", "s11_all", "s12_all"), panels, ("S21 (dB)", "S11 (dB)", "S12 (dB)")):
        for corner, data in sweeps["sparams_curves"].items():
            axes.plot(data["frequency"] / 1e9, data[name], linewidth=1.0, label=corner)
        axes.axvspan(*BAND_GHZ, color="0.88")
        style(axes, label)
    panels[0].legend(fontsize=8, ncol=2)
    panels[-1].set_xlabel("frequency (GHz)")
    panels[-1].set_xlim(1, 20)
    figure.suptitle("Differential S-parameters, 100 ohm ports, 150 fF per side", fontsize=10)
    return save(figure, "datasheet_sparams.png")


def plot_nf(sweeps):
    data = sweeps["nf_curve"]
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.plot(data["frequency"] / 1e9, data["nf_all"], color="C0", linewidth=1.2)
    axes.axvspan(*BAND_GHZ, color="0.88")
    style(axes, "NF (dB)")
    axes.set_xlabel("frequency (GHz)")
    axes.set_title("Noise figure at typical, 290 K source", fontsize=10)
    return save(figure, "datasheet_nf.png")


def plot_detector(sweeps):
    sweep = sweeps["detector"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    upper.semilogy(sweep["pin_dbm"], sweep["det_minus_rep_mv"], "o-", color="C0")
    style(upper, "det - rep (mV)")
    lower.plot(sweep["pin_dbm"], sweep["gain_error_db"], "o-", color="C1")
    for limit in (-DETECTOR_LIMIT_DB, DETECTOR_LIMIT_DB):
        lower.axhline(limit, color="C3", linewidth=0.8, linestyle="--")
    style(lower, "tester gain error (dB)")
    lower.set_xlabel("available input power (dBm)")
    figure.suptitle("Detector test mode at typical, mixer load alone", fontsize=10)
    return save(figure, "datasheet_detector.png")


def plot_neutralization(sweeps):
    data = sweeps["model"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    upper.plot(data["k_grid"], data["s12_grid_db"], color="C0", linewidth=1.2)
    upper.axhline(-25, color="C3", linewidth=0.8, linestyle="--")
    style(upper, "S12 (dB)")
    lower.plot(data["k_grid"], data["error_grid_pct"], color="C1", linewidth=1.2)
    lower.axhline(0, color="0.5", linewidth=0.8)
    for axes in (upper, lower):
        axes.axvline(data["k_design"], color="0.4", linewidth=0.8, linestyle=":")
    style(lower, "k against the null (%)")
    lower.set_xlabel("coupling k of both transformers")
    figure.suptitle(f"Neutralization from the model at typical, null at k = {data['k_null']:.3f}", fontsize=10)
    return save(figure, "datasheet_neutralization.png")


# Each plot takes the sweeps of read_all and returns the path it wrote.
PLOTS = (plot_sparams, plot_nf, plot_detector, plot_neutralization)


# summary

def summary_rows(sweeps):
    compression = sweeps["compression"]
    detector = sweeps["detector"]
    two_tone = sweeps["two_tone"]
    p1db = compression["p1db_dbm"]
    pin = compression["pin_dbm"]
    top = COMPRESSION_DBM.index(max(COMPRESSION_DBM))
    quiet = COMPRESSION_DBM.index(min(COMPRESSION_DBM))
    whole_sweep = relative(RUNS / "compression_*dbm")
    tester_level = DETECTOR_DBM.index(-25)
    rows = [
        ("S21 at 5.8 GHz", f"{sweeps['sparams']['s21_db']:.2f} dB", SPARAMS["typical"].folder),
        ("NF at 5.8 GHz", f"{sweeps['noise']['nf_db']:.2f} dB", NOISE.folder),
        (f"single-tone gain at {pin[quiet]:g} dBm", f"{compression['gain_db'][quiet]:.2f} dB",
         COMPRESSION[pin[quiet]].folder),
        ("input P1dB", f"{p1db:.1f} dBm", whole_sweep),
        (f"gain at {pin[top]:g} dBm", f"{compression['gain_db'][top]:.2f} dB", COMPRESSION[pin[top]].folder),
        (f"supply current at {pin[quiet]:g} dBm", f"{compression['idd_ma'][quiet]:.2f} mA",
         COMPRESSION[pin[quiet]].folder),
        ("supply current at input P1dB", f"{np.interp(p1db, pin, compression['idd_ma']):.2f} mA", whole_sweep),
        (f"supply current at {pin[top]:g} dBm", f"{compression['idd_ma'][top]:.2f} mA",
         COMPRESSION[pin[top]].folder),
        ("peak drain voltage at input P1dB, p and n",
         f"{np.interp(p1db, pin, compression['drain_peak_p_v']):.3f} V, "
         f"{np.interp(p1db, pin, compression['drain_peak_n_v']):.3f} V", whole_sweep),
        (f"peak drain voltage at {pin[top]:g} dBm, p and n",
         f"{compression['drain_peak_p_v'][top]:.3f} V, {compression['drain_peak_n_v'][top]:.3f} V",
         COMPRESSION[pin[top]].folder),
        (f"peak drain to source voltage at {pin[top]:g} dBm",
         f"{max(compression['vds_peak_p_v'][top], compression['vds_peak_n_v'][top]):.3f} V",
         COMPRESSION[pin[top]].folder),
        (f"IIP3, two tones of {TWO_TONE_DBM:g} dBm at 5.79 and 5.81 GHz",
         f"{two_tone['iip3_dbm']:.1f} dBm (lower {two_tone['iip3_low_dbm']:.1f}, upper {two_tone['iip3_high_dbm']:.1f})",
         TWO_TONE.folder),
        ("det - rep at -25 dBm", f"{detector['det_minus_rep_mv'][tester_level]:.2f} mV", DETECTOR[-25].folder),
    ]
    for level, shift, error in zip(DETECTOR_DBM, detector["det_minus_rep_mv"], detector["gain_error_db"]):
        rows.append((f"detector at {level:g} dBm, det - rep and gain error", f"{shift:.2f} mV, {error:+.2f} dB",
                     DETECTOR[level].folder))
    return [(name, value, run if isinstance(run, str) else relative(run)) for name, value, run in rows]


def write_summary(rows, runs, seconds, cpu_seconds):
    lines = ["Datasheet figures of lna_top at typical, written by doc/plots.py", ""]
    if rows:
        name_width = max(len(row[0]) for row in rows)
        value_width = max(len(row[1]) for row in rows)
        lines += [f"{name:<{name_width}}  {value:<{value_width}}  {run}" for name, value, run in rows] + [""]
    lines += ["Runs, from the repository root:"] + [f"  {run.text()}" for run in runs]
    if seconds is not None:
        lines += ["", f"Simulation took {seconds / 60:.1f} min of wall time and {cpu_seconds / 60:.1f} min of CPU, "
                      f"at most {LANES} runs at once."]
    SUMMARY.write_text("\n".join(lines) + "\n")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the datasheet sweeps and draw the datasheet plots.")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in build/datasheet")
    args = parser.parse_args(argv)
    runs = ALL_RUNS
    seconds = cpu_seconds = None
    paths = []
    SUMMARY.unlink(missing_ok=True)
    try:
        if not args.reuse:
            start = time.monotonic()
            simulate(runs)
            seconds = time.monotonic() - start
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            cpu_seconds = usage.ru_utime + usage.ru_stime
        sweeps = read_all()
        paths = [plot(sweeps) for plot in PLOTS]
        rows = summary_rows(sweeps)
        lines = write_summary(rows, runs, seconds, cpu_seconds)
    except DatasheetError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for path in paths:
        print(f"plots: wrote {relative(path)}, {path.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
