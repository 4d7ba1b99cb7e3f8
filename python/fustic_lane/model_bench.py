"""The model bench: block runs of one corner, the model on them, and the transistor S21 beside it."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from fustic_lane.model import (ASSIGNMENT, CORE_PORTS, SIDES, LnaModel, ModelError, assignments,
                               db, differential, evaluate, port_names, read_block_results,
                               read_coils, read_columns, read_matrix, spice_lines)

COILS = "spice/lna_coils.spice"
TOP = "spice/lna_top.spice"
BIAS = "spice/lna_bias.spice"
DETECTOR = "spice/lna_detector.spice"
DECKS = {"core": "benches/model_core.sp", "pair": "benches/model_pair.sp",
         "detector": "benches/model_detector.sp", "top": "benches/model_top.sp"}
TOP_S = "top_s.txt"
SWEEP = "pair_sweep.txt"

TIMEOUT_S = 600
CHOKE_H = 1.0

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")


class BenchError(Exception):
    pass


# Netlist pieces

def subcircuits(text):
    """Subcircuits of a netlist: name -> (pins, params text, body lines)."""
    found = {}
    current = None
    for number, line in spice_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise BenchError(f"line {number}: .subckt inside {current}")
            head = line.split(None, 2)[2] if len(tokens) > 2 else ""
            head = head.replace("params:", " ")
            current = tokens[1]
            found[current] = (tuple(ASSIGNMENT.sub(" ", head).split()), head, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise BenchError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current][2].append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    return found


def instance(line):
    """Name, nodes and cell of an X line."""
    tokens = ASSIGNMENT.sub(" ", line).split()
    return tokens[0], tokens[1:-1], tokens[-1]


def top_without_coils(text):
    """lna_top's lines for the top level, less the coil instance, and the instance's parameters."""
    cells = subcircuits(text)
    if "lna_top" not in cells:
        raise BenchError(f"{TOP}: no subcircuit lna_top")
    pins, head, body = cells["lna_top"]
    scope = {}
    for name, value in assignments(head):
        scope[name] = evaluate(value, scope)
    kept, coils = [], []
    for line in body:
        if line.startswith("x") and instance(line)[2] == "lna_coils":
            coils.append(line)
        elif line.startswith("."):
            raise BenchError(f"{TOP}: {line.split()[0]} inside lna_top")
        else:
            kept.append(line)
    if len(coils) != 1:
        raise BenchError(f"{TOP}: {len(coils)} instances of lna_coils in lna_top")
    name, nodes, _ = instance(coils[0])
    params = {key: evaluate(value, scope) for key, value in assignments(coils[0][len(name):])}
    # vss is the bench's ground
    kept = [" ".join("0" if token == "vss" else token for token in line.split()) for line in kept]
    nodes = ["0" if node == "vss" else node for node in nodes]
    lines = [f".param {key}={value!r}" for key, value in scope.items()] + kept
    cores = [instance(line) for line in kept if line.startswith("x") and instance(line)[2] == "lna_core"]
    if len(cores) != 1:
        raise BenchError(f"{TOP}: {len(cores)} instances of lna_core in lna_top")
    return "\n".join(lines), tuple(nodes), params, cores[0][0]


def gate_nets(netlist_text, cell="lna_core"):
    """The pair's gate net of each side inside the core, as a hierarchical name below it."""
    cells = subcircuits(netlist_text)
    if cell not in cells:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    devices = []

    def expand(name, mapping, prefix):
        pins, _, body = cells[name]
        for line in body:
            if not line.startswith("x"):
                continue
            label, nodes, model = instance(line)
            nets = [mapping.get(node, prefix + node) for node in nodes]
            if model in cells:
                inner_pins = cells[model][0]
                if len(inner_pins) != len(nodes):
                    raise BenchError(f"{label} gives {model} {len(nodes)} nodes for {len(inner_pins)} pins")
                expand(model, dict(zip(inner_pins, nets)), f"{prefix}{label}.")
            elif model == "sg13_lv_nmos" and len(nets) == 4:
                devices.append(nets)

    expand(cell, {pin: pin for pin in cells[cell][0]}, "")
    gates = {}
    for side in SIDES:
        found = {gate for drain, gate, source, _ in devices
                 if {drain, source} == {f"rf_out{side}", f"src_{side}"}}
        if len(found) != 1:
            raise BenchError(f"{cell}: {len(found)} gate nets for the pair's {side} side")
        gates[side] = found.pop()
    return gates


def coil_feeds(coils):
    """The coil subcircuit with every inductor a 1 H choke and no coupling.

    The feeds carry the windings' DC resistance, so the pair keeps lna_top's
    bias, and the chokes leave the core nodes open at 5.8 GHz. A 0 V source at
    the supply end of each drain path reads that side's drain current.
    """
    lines = [f".subckt model_feeds {' '.join(coils.pins)}"]
    sensed = {}
    for side in SIDES:
        path = coils.chain(f"rf_out{side}", "vdd")
        sensed[path[-1][1].name] = side
    for element in coils.two_terminal():
        if element.kind == "c":
            continue
        nodes = list(element.nodes)
        if element.name in sensed:
            side = sensed[element.name]
            nodes = [f"sense_{side}" if node == "vdd" else node for node in nodes]
            lines.append(f"vsense_{side} vdd sense_{side} 0")
        value = CHOKE_H if element.kind == "l" else element.value
        lines.append(f"{element.name} {nodes[0]} {nodes[1]} {value!r}")
    lines.append(".ends model_feeds")
    return "\n".join(lines)


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"the template leaves {', '.join(sorted(set(left)))} unfilled")
    return text


# Runs

def run_ngspice(folder, deck):
    log = folder / (Path(deck).stem + ".log")
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return f"{deck}: ngspice ran past {TIMEOUT_S} s"
    except OSError as error:
        return f"{deck}: ngspice did not start ({error})"
    if result.returncode != 0:
        return f"{deck}: ngspice exited with {result.returncode}, see {log}"
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I)]
    if errors:
        return f"{deck}: {errors[0].strip()} (see {log})"
    return None


def write_decks(root, folder, header, netlist):
    """The completed decks in the run folder, less the detector's, which needs the pair's run."""
    top_text, coil_nodes, coil_params, core = top_without_coils((root / TOP).read_text())
    coils = read_coils(root / COILS, params=coil_params)
    gates = gate_nets(Path(netlist).read_text())
    values = {
        "HEADER": str(header),
        "NETLIST": str(netlist),
        "TOP_FILE": str(root / TOP),
        "BIAS": str(root / BIAS),
        "DETECTOR": str(root / DETECTOR),
        "TOP": top_text,
        "FEEDS": coil_feeds(coils),
        "COIL_NODES": " ".join(coil_nodes),
        "GATE_P": f"{core}.{gates['p']}",
        "GATE_N": f"{core}.{gates['n']}",
        "Y": " ".join(port_names("y", CORE_PORTS)),
        "CY": " ".join(port_names("cy", CORE_PORTS)),
        "S": " ".join(port_names("s", range(1, 5))),
    }
    for name, template in DECKS.items():
        if name != "detector":
            (folder / f"model_{name}.sp").write_text(fill((root / template).read_text(), values))
    return coils, values


def write_detector_deck(root, folder, values):
    """The detector's deck, with its inputs at the drain voltages of the pair's operating point."""
    columns = read_columns(folder / SWEEP, ["vd_p", "vd_n"])
    operating = int(np.argmin(np.abs(columns["scale"])))
    drains = {"DRAIN_P": repr(float(columns["vd_p"][operating])),
              "DRAIN_N": repr(float(columns["vd_n"][operating]))}
    deck = folder / "model_detector.sp"
    deck.write_text(fill((root / DECKS["detector"]).read_text(), {**values, **drains}))


def run_all(folder, decks):
    """Each deck in turn, one ngspice run at a time, as each sign-off worker holds one core."""
    failures = [failure for failure in (run_ngspice(folder, deck) for deck in decks) if failure]
    if failures:
        raise BenchError("; ".join(failures))


def transistor_sdd(folder):
    frequencies, s = read_matrix(folder / TOP_S, "s", range(1, 5))
    return np.real(frequencies), [differential(matrix) for matrix in s]


def main():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print(f"model: error: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 2
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
        coils, values = write_decks(root, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        run_all(folder, ["model_core.sp", "model_pair.sp"])
        write_detector_deck(root, folder, values)
        run_all(folder, ["model_detector.sp", "model_top.sp"])
        model = LnaModel(coils, read_block_results(folder, temperature))
        figures = model.figures()
        frequencies, transistor = transistor_sdd(folder)
        center = int(np.argmin(np.abs(frequencies - model.frequency)))
        if abs(frequencies[center] - model.frequency) > 1e3:
            raise BenchError(f"{TOP_S}: no point at {model.frequency / 1e9:g} GHz")
    except (BenchError, ModelError, ValueError, OSError, np.linalg.LinAlgError) as error:
        print(f"model {os.environ['SIGNOFF_CORNER']}: error: {error}", file=sys.stderr)
        return 1
    reference = {
        "s21_transistor_db": db(transistor[center][1, 0]),
        "s11_transistor_db": max(db(sdd[0, 0]) for sdd in transistor),
        "s12_transistor_db": db(transistor[center][0, 1]),
    }
    print(f"s21_error_db = {figures['s21_db'] - reference['s21_transistor_db']:.4f}")
    for name, value in {**figures, **reference}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
