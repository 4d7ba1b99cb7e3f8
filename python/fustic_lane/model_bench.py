"""The model bench: block runs of the extracted core, the compact model on them, and lna_top beside it."""

import os
import re
import subprocess
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from fustic_lane import distortion
from fustic_lane.model import (BOLTZMANN, C_MIXER, FREQUENCY, Device, Half, ModelError, Pad, Windings,
                               complex_fields, db, k_null, mixed_mode, neutralization_error_pct, noise_figure_db,
                               s12_against_k, small_signal)

TIMEOUT_S = 300

# grids of the derivatives, their wider span and the wide grid of the swing, in V
FINE_SPAN, WIDE_SPAN, STEP = 0.006, 0.020, 0.001
BULK_STEPS = 4
WIDE_GATE, WIDE_DRAIN = (-0.6, 1.8, 0.03), (-0.4, 2.8, 0.05)

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")


class BenchError(Exception):
    pass


# Result files

def read_table(path, columns, rows=None, appended=False):
    """A wrdata file as a float array, with its header checked; appended files repeat it."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise BenchError(f"{path.name} is empty")
    header = lines[0].split()
    # an op plot's scale is whichever vector comes first
    if columns[0] == "*" and header:
        header[0] = "*"
    if header != columns:
        raise BenchError(f"{path.name}: header {' '.join(header[:6])} ..., expected {' '.join(columns[:6])} ...")
    body = [line.split() for line in lines[1:] if line.strip() and not (appended and line.split() == lines[0].split())]
    if not body or any(len(tokens) != len(columns) for tokens in body):
        raise BenchError(f"{path.name}: no rows, or rows of the wrong width")
    try:
        data = np.array([[float(token) for token in tokens] for tokens in body])
    except ValueError as error:
        raise BenchError(f"{path.name}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: a value is not finite")
    if rows is not None and len(data) != rows:
        raise BenchError(f"{path.name}: {len(data)} rows, expected {rows}")
    return data


def read_matrix(path, prefix, size, rows=3):
    """Complex matrices prefix_i_j from a wrdata file, one per frequency."""
    names = [f"{prefix}_{i}_{j}" for i in range(1, size + 1) for j in range(1, size + 1)]
    data = read_table(path, ["frequency"] + [name for name in names for _ in (0, 1)], rows)
    values = data[:, 1::2] + 1j * data[:, 2::2]
    return data[:, 0], values.reshape(len(data), size, size)


def matrix_names(prefix, size):
    return " ".join(f"{prefix}_{i}_{j}" for i in range(1, size + 1) for j in range(1, size + 1))


def at_frequency(frequencies, frequency=FREQUENCY):
    index = int(np.argmin(np.abs(frequencies - frequency)))
    if abs(frequencies[index] - frequency) > 1e3:
        raise BenchError(f"no point at {frequency / 1e9:g} GHz")
    return index


# Parameters from the block runs

def windings(folder):
    """Each side's coils from their impedances, with the coupling's sign."""
    data = read_table(folder / "coils_z.txt", ["frequency"] + [name for name in
                      ("z_1_1", "z_2_2", "z_3_3", "z_4_4", "z_5_5", "z_6_6", "z_3_5", "z_4_6") for _ in (0, 1)], 3)
    row = data[at_frequency(data[:, 0])]
    z = row[1::2] + 1j * row[2::2]
    omega = 2 * np.pi * row[0]
    sides = {}
    for index, side in enumerate("pn"):
        gate, source, drain, mutual = z[index], z[2 + index], z[4 + index], z[6 + index]
        # a current into the drain end enters the winding's undotted end
        sides[side] = Windings(lg=gate.imag / omega, r_lg=gate.real, ld=drain.imag / omega, r_ld=drain.real,
                               ls=source.imag / omega, r_ls=source.real, m=-mutual.imag / omega)
    return sides


def device(y, omega):
    """Hybrid-pi of one side from the admittance of its gin, gate, source and drain nets."""
    gin, gate, source, drain = range(4)
    row = y.sum(axis=1)
    z_cb = -1 / y[gin, gate]
    z_gs = -1 / y[gate, source]
    cgs = -1 / (omega * z_gs.imag)
    rg = z_gs.real
    cgd = -y[gate, drain].imag / omega
    gm = (y[drain, gate] - y[gate, drain]) * (1 + 1j * omega * rg * cgs)
    y_ds = -y[source, drain]

    # the bulk's transconductance is what the drain's row lacks to sum to its own load
    gmb = -(y[drain, source] + y_ds + gm / (1 + 1j * omega * rg * cgs))
    return Device(gm=gm, gmb=gmb, cgs=cgs, rg=rg, cgd=cgd, gds=y_ds.real, cds=y_ds.imag / omega,
                  cdd=(row[drain] + gmb).imag / omega, gdd=(row[drain] + gmb).real,
                  csb=(row[source] - gmb).imag / omega, cgb=row[gate].imag / omega, rb=1 / row[gate].real,
                  cb=-1 / (omega * z_cb.imag), r_cb=z_cb.real, c_gin=row[gin].imag / omega)


def pair_devices(folder):
    """Each side's device in both modes, from the 8-port of the pair deck."""
    frequencies, y = read_matrix(folder / "pair_y.txt", "y", 8)
    index = at_frequency(frequencies)
    omega = 2 * np.pi * frequencies[index]
    y = y[index]
    found = {}
    for side, own, other in (("p", slice(0, 4), slice(4, 8)), ("n", slice(4, 8), slice(0, 4))):
        found[side] = {"differential": device(y[own, own] - y[own, other], omega),
                       "common": device(y[own, own] + y[own, other], omega)}
    return found


def operating_point(folder):
    names = ("vg", "vs", "vd", "id")
    data = read_table(folder / "pair_op.txt", ["*"] + [f"{name}_{side}" for side in "pn" for name in names], 1)[0]
    return {side: dict(zip(names, data[1 + 4 * index:5 + 4 * index])) for index, side in enumerate("pn")}


def gammas(folder, devices, temperature):
    """Channel noise factor of each side, less its gate resistance's share."""
    data = read_table(folder / "drain_noise.txt", ["frequency", "sp_p", "sp_n"], 3)
    row = data[at_frequency(data[:, 0])]
    found = {}
    for side, density in zip("pn", row[1:]):
        part = devices[side]["differential"]
        kt4 = 4 * BOLTZMANN * temperature
        found[side] = (density ** 2 / kt4 - part.rg * abs(part.gm) ** 2) / part.gm.real
    return found


def detector(folder):
    """The detector's G and C at each drain, in both modes."""
    frequencies, y = read_matrix(folder / "detector_y.txt", "y", 2)
    index = at_frequency(frequencies)
    omega = 2 * np.pi * frequencies[index]
    y = y[index]
    return {mode: (load.real, load.imag / omega)
            for mode, load in (("differential", y[0, 0] - y[0, 1]), ("common", y[0, 0] + y[0, 1]))}


def pads(folder):
    """The pad's per-side admittance, high and low gain, in both modes."""
    found = {}
    for gain in ("high", "low"):
        frequencies, s = read_matrix(folder / f"step_{gain}.txt", "s", 4)
        s = s[at_frequency(frequencies)]
        found[gain] = {mode: Pad.from_s(mixed_mode(s, mode)) for mode in ("differential", "common")}
    return found


def transistor(folder):
    """lna_top's Sdd at 5.8 GHz and its worst S11 over the band, both gains."""
    found = {}
    for gain in ("high", "low"):
        frequencies, s = read_matrix(folder / f"top_{gain}.txt", "s", 4, rows=6)
        sdd = [mixed_mode(matrix, "differential") for matrix in s]
        center = sdd[at_frequency(frequencies)]
        found[gain] = {"s21": db(center[1, 0]), "s12": db(center[0, 1]),
                       "s11": max(db(matrix[0, 0]) for matrix in sdd)}
    return found


def derivatives(folder, point):
    """Taylor coefficients of the drain current at the operating point, and how gm3 moves with step and span."""
    center = (point["vg"] - point["vs"], point["vd"] - point["vs"], -point["vs"])
    fine = distortion.grid(read_table(folder / "dc_fine.txt", ["v-sweep", "vgs", "vds", "vbs", "id"],
                                      appended=True), (1, 2, 3))
    span = distortion.grid(read_table(folder / "dc_span.txt", ["v-sweep", "vgs", "vds", "id"]), (1, 2))
    wide = distortion.grid(read_table(folder / "dc_wide.txt", ["v-sweep", "vgs", "vds", "id"]), (1, 2))
    coefficients = distortion.taylor(fine, center, 1)
    gm3 = coefficients[3, 0, 0]
    shifts = {"gm3_step_shift_pct": 100 * (distortion.taylor(fine, center, 2)[3, 0, 0] / gm3 - 1),
              "gm3_span_shift_pct": 100 * (distortion.taylor(span, center[:2], 1)[3, 0] / gm3 - 1)}
    return coefficients, distortion.Surface(wide), shifts


# Decks and runs

def probe_netlist(netlist, folder, gates=("xpair_gate_p", "xpair_gate_n")):
    """The netlist with a copy of lna_core whose pins add the pair's gate nets, so a deck can reach them."""
    text = Path(netlist).read_text()
    head = re.search(r"^\.subckt\s+lna_core\s+(.*)$", text, re.M | re.I)
    end = re.search(r"^\.ends\b.*$", text[head.end():], re.M | re.I) if head else None
    if end is None:
        raise BenchError(f"{netlist}: no subcircuit lna_core")
    body = text[head.end():head.end() + end.start()]
    for gate in gates:
        if not re.search(rf"\s{gate}\s", body):
            raise BenchError(f"{netlist}: lna_core holds no net {gate}")
    copy = f".subckt lna_core_probe {head.group(1)} {' '.join(gates)}{body}.ends lna_core_probe\n"
    path = folder / "core_probe.spice"
    path.write_text(text + "\n* lna_core with the pair's gates as pins, for the model's block runs\n" + copy)
    return path


def number(value):
    return f"{float(value):.12g}"


def sweep(center, span, step):
    return f"{center - span:.6f} {center + span:.6f} {step:g}"


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"the template leaves {', '.join(sorted(set(left)))} unfilled")
    return text


def run(root, folder, name, values):
    """One deck, filled from its template and run alone in the run folder."""
    deck = folder / f"model_{name}.sp"
    deck.write_text(fill((root / "benches" / f"model_{name}.sp").read_text(), values))
    log = folder / f"model_{name}.log"
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice ran past {TIMEOUT_S} s") from None
    except OSError as error:
        raise BenchError(f"{deck.name}: ngspice did not start ({error})") from None
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}, see {log.name}")
    # A singular DC matrix that gmin or source stepping then solves leaves a
    # true operating point, but one that ends in a transient op leaves an
    # answer that is not the bias.
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) or re.search(r"transient op|stepping failed", line, re.I)]
    if errors:
        raise BenchError(f"{deck.name}: {errors[0]} (see {log.name})")


def block_runs(root, folder, header, netlist):
    """Every block run in turn, one ngspice at a time, as each sign-off worker holds one core."""
    values = {"HEADER": header, "NETLIST": netlist, "PROBE": probe_netlist(netlist, folder),
              "TOP_FILE": root / "spice/lna_top.spice", "PAIR": root / "spice/lna_pair.spice",
              "BIAS": root / "spice/lna_bias.spice", "DETECTOR": root / "spice/lna_detector.spice",
              "Y": matrix_names("y", 8), "S": matrix_names("s", 4)}
    run(root, folder, "coils", values)
    coils = windings(folder)
    for side in "pn":
        values[f"RLD_{side.upper()}"] = number(coils[side].r_ld)
        values[f"RLS_{side.upper()}"] = number(coils[side].r_ls)
    run(root, folder, "pair", values)
    point = operating_point(folder)
    run(root, folder, "noise", values)

    # the p side's operating point for the schematic half
    op = point["p"]
    values.update(VG=number(op["vg"]), VD=number(op["vd"]), VS=number(op["vs"]),
                  FINE_G=sweep(op["vg"], FINE_SPAN, STEP), FINE_D=sweep(op["vd"], FINE_SPAN, STEP),
                  SPAN_G=sweep(op["vg"], WIDE_SPAN, STEP), SPAN_D=sweep(op["vd"], WIDE_SPAN, STEP),
                  BULK=" ".join(f"{STEP * step:g}" for step in range(-BULK_STEPS, BULK_STEPS + 1)),
                  WIDE_G=" ".join(f"{value:g}" for value in WIDE_GATE),
                  WIDE_D=" ".join(f"{value:g}" for value in WIDE_DRAIN),
                  DRAIN_P=number(point["p"]["vd"]), DRAIN_N=number(point["n"]["vd"]))
    for name in ("dc", "detector", "step", "top"):
        run(root, folder, name, values)
    return coils, point


# Model and figures

def halves(devices, coils, detectors, gamma, pads, temperature):
    """Each side's half circuit in each mode and gain, the detector taken out of the core's drain."""
    found = {}
    for gain in ("high", "low"):
        for mode in ("differential", "common"):
            for side in "pn":
                own, (g, c) = devices[side][mode], detectors[mode]
                rest = replace(own, cdd=own.cdd - c, gdd=own.gdd - g)
                found[gain, mode, side] = Half(rest, coils[side], g, c, gamma[side], pads[gain][mode], temperature)
    return found


def write_parameters(path, circuits):
    """Each side's differential half in TOML with the pad of both gains, for tests and model checks."""
    lines = ["# Compact model parameters of one corner, written by the model bench"]
    for side in "pn":
        half, low = circuits["high", "differential", side], circuits["low", "differential", side]
        tables = {"device": complex_fields(asdict(half.device)), "coils": asdict(half.coils),
                  "half": {"detector_g": half.detector_g, "detector_c": half.detector_c, "gamma": half.gamma,
                           "temperature": half.temperature},
                  "pad_high": {"y_real": half.pad.y.real.tolist(), "y_imag": half.pad.y.imag.tolist()},
                  "pad_low": {"y_real": low.pad.y.real.tolist(), "y_imag": low.pad.y.imag.tolist()}}
        for name, table in tables.items():
            lines.append(f"\n[{side}.{name}]")
            lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    path.write_text("\n".join(lines) + "\n")


def toml_value(value):
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(float(value))


def figures(folder, temperature_k, coils, point):
    devices = pair_devices(folder)
    gamma = gammas(folder, devices, temperature_k)
    detectors = detector(folder)
    circuits = halves(devices, coils, detectors, gamma, pads(folder), temperature_k)
    coefficients, surface, shifts = derivatives(folder, point["p"])
    omega = 2 * np.pi * FREQUENCY
    center = (point["p"]["vg"] - point["p"]["vs"], point["p"]["vd"] - point["p"]["vs"])
    out = {}

    for gain, suffix in (("high", ""), ("low", "_low")):
        sides = [circuits[gain, "differential", side] for side in "pn"]
        pairs = [(circuits[gain, "differential", side], circuits[gain, "common", side]) for side in "pn"]
        small = small_signal(sides)
        for name in ("s21", "s11", "s12"):
            out[f"{name}{suffix}_db"] = small[name]
        out[f"nf{suffix}_db"] = noise_figure_db(sides)
        products = distortion.two_tone(coefficients, pairs)
        out[f"iip3{suffix}_dbm"] = min(products.values())
        out[f"iip3_lower{suffix}_dbm"] = products["lower"]
        out[f"iip3_upper{suffix}_dbm"] = products["upper"]
        out[f"p1db{suffix}_dbm"] = distortion.p1db(sides, surface, center)

    write_parameters(folder / "model_parameters.toml", circuits)

    # neutralization, design coupling against each side's null
    nulls = {side: k_null(devices[side]["differential"], coils[side]) for side in "pn"}
    errors = {side: neutralization_error_pct(coils[side], nulls[side]) for side in "pn"}
    worse = max("pn", key=lambda side: abs(errors[side]))
    out["neutralization_error_pct"] = errors[worse]
    out["neutralization_error_p_pct"] = errors["p"]
    out["neutralization_error_n_pct"] = errors["n"]
    out["k_null"] = nulls[worse]
    high = [circuits["high", "differential", side] for side in "pn"]
    rows = s12_against_k(high, [nulls["p"], nulls["n"]], np.round(np.arange(0.30, 0.955, 0.01), 2))
    with open(folder / "s12_against_k.txt", "w") as curve:
        curve.write("k s12_db error_p_pct error_n_pct\n")
        for row in rows:
            curve.write(" ".join(f"{value:.6g}" for value in row) + "\n")

    # detector's share of the tank and the named parameters, p side
    part, windings_p = devices["p"]["differential"], coils["p"]
    detector_g, detector_c = detectors["differential"]
    coil_g = (1 / (windings_p.r_ld + 1j * omega * windings_p.ld)).real
    out["detector_c_share_pct"] = 100 * detector_c / (part.cdd + C_MIXER)
    out["detector_g_share_pct"] = 100 * detector_g / (part.gdd + coil_g)
    out.update(shifts)
    out.update(gm_ms=part.gm.real * 1e3, gmb_ms=part.gmb.real * 1e3, gds_ms=part.gds * 1e3,
               gm_dc_ms=coefficients[1, 0, 0] * 1e3, gmb_dc_ms=coefficients[0, 0, 1] * 1e3,
               gds_dc_ms=coefficients[0, 1, 0] * 1e3, gm2_ms_v=coefficients[2, 0, 0] * 1e3,
               gm3_ms_v2=coefficients[3, 0, 0] * 1e3, cgs_ff=part.cgs * 1e15,
               cgd_ff=part.cgd * 1e15, cdd_ff=(part.cdd - detector_c) * 1e15,
               csb_ff=part.csb * 1e15, cb_pf=part.cb * 1e12, rg_ohm=part.rg, rb_kohm=part.rb / 1e3,
               gamma=gamma["p"], lg_nh=windings_p.lg * 1e9, ld_nh=windings_p.ld * 1e9, ls_nh=windings_p.ls * 1e9,
               k_signed_p=coils["p"].k, k_signed_n=coils["n"].k,
               detector_c_ff=detector_c * 1e15, detector_g_ms=detector_g * 1e3)
    return out


def main():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print(f"model: error: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 2
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    try:
        temperature_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        coils, point = block_runs(root, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        out = figures(folder, temperature_k, coils, point)
        reference = transistor(folder)
        unfinished = [name for name, value in out.items() if not np.isfinite(value)]
        if unfinished:
            raise BenchError(f"no finite value for {', '.join(unfinished)}")
    except (BenchError, ModelError, ValueError, OSError, np.linalg.LinAlgError) as error:
        print(f"model {corner}: error: {error}", file=sys.stderr)
        return 1
    print(f"s21_error_db = {out['s21_db'] - reference['high']['s21']:.4f}")
    print(f"s21_error_low_db = {out['s21_low_db'] - reference['low']['s21']:.4f}")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    print(f"s21_transistor_db = {reference['high']['s21']:.6g}")
    print(f"s21_low_transistor_db = {reference['low']['s21']:.6g}")
    print(f"s11_transistor_db = {reference['high']['s11']:.6g}")
    print(f"s11_low_transistor_db = {reference['low']['s11']:.6g}")
    print(f"s12_transistor_db = {reference['high']['s12']:.6g}")
    print(f"s12_low_transistor_db = {reference['low']['s12']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
