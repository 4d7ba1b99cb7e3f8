"""Network model of the LNA at one corner, built on block runs of its core."""

import ast
import math
import operator
import re
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import minimize_scalar

FREQUENCY = 5.8e9
Z0 = 50.0
T0 = 290.0
BOLTZMANN = 1.380649e-23

# bench around the IP, as in the sparams and noise benches
LOAD_CAPACITANCE = 150e-15
BLOCK_CAPACITANCE = 10e-12
SOURCE_REFERENCE_OHM = 1e9

# core nodes, in the port order of the block run, whose ports 7 and 8 read
# the pair's gates through a buffer and this resistance
CORE_NODES = ("gin_p", "gin_n", "src_p", "src_n", "rf_outp", "rf_outn")
SENSE_OHM = 50.0
PORT_CAPACITANCE = 1e-6
SIDES = ("p", "n")
AC_GROUND = ("0", "vss", "vdd")

# search range of the S12 null, as signed coupling
NULL_GRID = np.linspace(0.0, 0.99, 100)

COMPRESSION_DB = 1.0

# two-tone spacing, where the difference product of the square term lies
TONE_SPACING = 10e6


class ModelError(Exception):
    """A coil file, block result or solution that the model cannot use."""


# SPICE values

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.I)
SUFFIXED = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])[a-z]*(?![\w.])", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
             ast.UAdd: operator.pos}
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "exp": math.exp, "log": math.log}


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def evaluate(text, params):
    """A SPICE value: a number with its scale suffix, or {expression} of params."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        try:
            return spice_number(text)
        except ValueError:
            pass
    expression = text.strip("{}' ")
    expression = SUFFIXED.sub(lambda m: repr(spice_number(m.group(0))), expression)
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise ValueError(f"unreadable expression {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Name):
            if node.id.lower() == "pi":
                return math.pi
            if node.id.lower() not in params:
                raise ValueError(f"unknown parameter {node.id!r} in {text!r}")
            return params[node.id.lower()]
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in FUNCTIONS and len(node.args) == 1):
            return FUNCTIONS[node.func.id.lower()](walk(node.args[0]))
        raise ValueError(f"unsupported term in {text!r}")

    value = walk(tree)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not finite")
    return value


def spice_lines(text):
    """Lower-case logical lines with comments and continuations folded, and their line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0]
        line = re.split(r"\s\$\s", line)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")


def assignments(text):
    return [(name.lower(), value) for name, value in ASSIGNMENT.findall(text)]


# Coils

@dataclass
class Element:
    name: str
    nodes: tuple
    value: float

    @property
    def kind(self):
        return self.name[0]


@dataclass
class Winding:
    """One coil with the series resistance on its path, and its orientation."""

    inductor: str
    inductance: float
    resistance: float
    polarity: int

    def quality(self, frequency=FREQUENCY):
        if self.resistance <= 0:
            return math.inf
        return 2 * math.pi * frequency * self.inductance / self.resistance


@dataclass
class Half:
    gate: Winding
    drain: Winding
    source: Winding
    coupler: str
    coupling: float

    @property
    def turns_ratio(self):
        return math.sqrt(self.drain.inductance / self.source.inductance)

    @property
    def signed_coupling(self):
        """Coupling as the designed winding sense sees it, negative for a reversed winding."""
        return self.coupling * self.drain.polarity * self.source.polarity

    @property
    def coupler_sign(self):
        return self.drain.polarity * self.source.polarity


@dataclass
class Coils:
    path: str
    pins: tuple
    params: dict
    elements: list

    def element(self, name):
        for element in self.elements:
            if element.name == name:
                return element
        raise ModelError(f"{self.path}: no element {name}")

    def two_terminal(self):
        return [element for element in self.elements if element.kind in "lrc"]

    def couplers(self):
        return [element for element in self.elements if element.kind == "k"]

    def chain(self, start, end):
        """Elements in series from pin start to pin end, with the node before each one."""
        path = []
        node = start
        used = set()
        while True:
            incident = [element for element in self.two_terminal()
                        if node in element.nodes and element.name not in used]
            if len(incident) != 1:
                raise ModelError(f"{self.path}: no single series path from {start} to {end} "
                                 f"(node {node} has {len(incident)} further elements)")
            element = incident[0]
            used.add(element.name)
            path.append((node, element))
            node = element.nodes[1] if element.nodes[0] == node else element.nodes[0]
            if node == end:
                return path
            if node in self.pins:
                raise ModelError(f"{self.path}: the path from {start} reaches {node}, not {end}")

    def winding(self, start, end, dot_end):
        """The one inductor between two pins, its series R, and +1 when its first node faces dot_end."""
        path = self.chain(start, end)
        inductors = [(node, element) for node, element in path if element.kind == "l"]
        if len(inductors) != 1:
            raise ModelError(f"{self.path}: {len(inductors)} inductors between {start} and {end}")
        if any(element.kind != "l" and element.kind != "r" for _, element in path):
            raise ModelError(f"{self.path}: only L and R may lie between {start} and {end}")
        entry, inductor = inductors[0]
        # entry is the inductor's node on the start side of the path
        facing = entry if dot_end == start else (
            inductor.nodes[1] if inductor.nodes[0] == entry else inductor.nodes[0])
        resistance = sum(element.value for _, element in path if element.kind == "r")
        return Winding(inductor.name, inductor.value, resistance,
                       1 if inductor.nodes[0] == facing else -1)

    def halves(self):
        """Gate coil, drain and source windings and their coupler for each side."""
        halves = {}
        for side in SIDES:
            gate = self.winding(f"gin_{side}", f"rf_in{side}", f"rf_in{side}")
            drain = self.winding(f"rf_out{side}", "vdd", "vdd")
            source = self.winding(f"src_{side}", "vss", f"src_{side}")
            found = [element for element in self.couplers()
                     if set(element.nodes) == {drain.inductor, source.inductor}]
            if len(found) != 1:
                raise ModelError(f"{self.path}: side {side} has {len(found)} couplers "
                                 f"between {drain.inductor} and {source.inductor}")
            halves[side] = Half(gate, drain, source, found[0].name, found[0].value)
        return halves


def read_coils(path, subckt="lna_coils", params=None):
    """Lumped coils of a SPICE subcircuit; params override its defaults, as an instance line would."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: coil file is missing")
    lines = spice_lines(path.read_text())
    start = [index for index, (_, line) in enumerate(lines)
             if line.split()[0] == ".subckt" and len(line.split()) > 1 and line.split()[1] == subckt]
    if len(start) != 1:
        raise ModelError(f"{path}: {len(start)} definitions of subcircuit {subckt}")
    number, head = lines[start[0]]
    defaults = head.split(None, 2)[2] if len(head.split()) > 2 else ""
    defaults = defaults.replace("params:", " ")
    pins = tuple(ASSIGNMENT.sub(" ", defaults).split())
    scope = {}

    def assign(number, text):
        for name, value in assignments(text):
            try:
                scope[name] = evaluate(value, scope)
            except ValueError as error:
                raise ModelError(f"{path}:{number}: {error}") from None

    assign(number, defaults)
    for name, value in (params or {}).items():
        scope[name.lower()] = float(value)

    elements = []
    for number, line in lines[start[0] + 1:]:
        tokens = re.findall(r"\{[^}]*\}|\S+", line)
        if tokens[0] == ".ends":
            break
        if tokens[0] == ".param":
            assign(number, line[len(".param"):])
            continue
        if tokens[0].startswith("."):
            raise ModelError(f"{path}:{number}: unexpected {tokens[0]} in {subckt}")
        if tokens[0][0] not in "lrck":
            raise ModelError(f"{path}:{number}: element {tokens[0]} is not an L, R, C or K")
        if len(tokens) < 4:
            raise ModelError(f"{path}:{number}: {tokens[0]} needs two nodes and a value")
        try:
            value = evaluate(tokens[3], scope)
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {error}") from None
        if tokens[0][0] == "k" and not 0 <= abs(value) < 1:
            raise ModelError(f"{path}:{number}: coupling {value} is outside -1 to 1")
        if tokens[0][0] in "lrc" and value <= 0:
            raise ModelError(f"{path}:{number}: {tokens[0]} is not positive")
        elements.append(Element(tokens[0], (tokens[1], tokens[2]), value))
    else:
        raise ModelError(f"{path}: subcircuit {subckt} has no .ends")
    names = [element.name for element in elements]
    if len(set(names)) != len(names):
        raise ModelError(f"{path}: an element name is used twice in {subckt}")
    inductors = {element.name for element in elements if element.kind == "l"}
    for element in elements:
        if element.kind == "k" and not set(element.nodes) <= inductors:
            raise ModelError(f"{path}: {element.name} couples {element.nodes}, not two inductors")
    return Coils(str(path), pins, scope, elements)


# Nodal network

class Network:
    """Nodal admittance and noise current correlation at one frequency, AC ground left out."""

    def __init__(self, frequency, nodes=()):
        self.frequency = frequency
        self.omega = 2 * math.pi * frequency
        self.index = {}
        self.entries = []
        self.noise_entries = []
        self.source_entries = []
        for node in nodes:
            self.node(node)

    def node(self, name):
        if name in AC_GROUND:
            return None
        if name not in self.index:
            self.index[name] = len(self.index)
        return self.index[name]

    def _stamp(self, entries, rows, columns, matrix):
        rows = [self.node(node) for node in rows]
        columns = [self.node(node) for node in columns]
        for i, row in enumerate(rows):
            for j, column in enumerate(columns):
                if row is not None and column is not None:
                    entries.append((row, column, matrix[i][j]))

    def admittance(self, a, b, y):
        self._stamp(self.entries, (a, b), (a, b), [[y, -y], [-y, y]])

    def resistor(self, a, b, resistance, temperature=None, source=False):
        self.admittance(a, b, 1 / resistance)
        if temperature is not None:
            psd = 4 * BOLTZMANN * temperature / resistance
            entries = self.source_entries if source else self.noise_entries
            self._stamp(entries, (a, b), (a, b), [[psd, -psd], [-psd, psd]])

    def capacitor(self, a, b, capacitance):
        self.admittance(a, b, 1j * self.omega * capacitance)

    def windings(self, terminals, inductance):
        """Coupled windings, terminals[i] = (dot node, other node), inductance the L matrix.

        The current of each winding flows from its dot node to its other node.
        """
        y = np.linalg.inv(1j * self.omega * np.asarray(inductance, dtype=complex))
        for i, (a, b) in enumerate(terminals):
            for j, (c, d) in enumerate(terminals):
                value = y[i, j]
                self._stamp(self.entries, (a, b), (c, d), [[value, -value], [-value, value]])

    def transconductance(self, out_from, out_to, control_plus, control_minus, gm):
        """Current gm (v+ - v-) leaving node out_from and entering node out_to."""
        matrix = [[gm, -gm], [-gm, gm]]
        self._stamp(self.entries, (out_from, out_to), (control_plus, control_minus), matrix)

    def block(self, nodes, y, cy=None):
        """An n-port referred to ground, with its short-circuit noise current correlation."""
        self._stamp(self.entries, nodes, nodes, np.asarray(y))
        if cy is not None:
            self._stamp(self.noise_entries, nodes, nodes, np.asarray(cy))

    def _matrix(self, entries):
        size = len(self.index)
        matrix = np.zeros((size, size), dtype=complex)
        for row, column, value in entries:
            matrix[row, column] += value
        return matrix

    @property
    def y(self):
        return self._matrix(self.entries)

    def impedance(self):
        y = self.y
        if np.linalg.cond(y) > 1e14:
            raise ModelError(f"the network is singular at {self.frequency / 1e9:g} GHz")
        return np.linalg.inv(y)

    def reduce(self, ports):
        """Admittance seen at the port nodes with every other node left free."""
        keep = [self.index[port] for port in ports]
        rest = [i for i in range(len(self.index)) if i not in keep]
        y = self.y
        if not rest:
            return y[np.ix_(keep, keep)]
        inner = y[np.ix_(rest, rest)]
        if np.linalg.cond(inner) > 1e14:
            raise ModelError(f"an inner node floats at {self.frequency / 1e9:g} GHz")
        return y[np.ix_(keep, keep)] - y[np.ix_(keep, rest)] @ np.linalg.solve(inner, y[np.ix_(rest, keep)])

    def read(self, vector, plus, minus="0"):
        """Voltage between two probes out of a vector of node voltages.

        A probe is a node name or a dict of node weights, for a voltage that
        is a linear sum of node voltages.
        """
        return self._probe(vector, plus) - self._probe(vector, minus)

    def _probe(self, vector, probe):
        weights = {probe: 1} if isinstance(probe, str) else probe
        return sum(weight * vector[self.index[node]] for node, weight in weights.items()
                   if node not in AC_GROUND)

    def injection(self, into, out_of="0"):
        """Node current vector of a unit current entering one node and leaving another."""
        vector = np.zeros(len(self.index), dtype=complex)
        if into not in AC_GROUND:
            vector[self.index[into]] += 1
        if out_of not in AC_GROUND:
            vector[self.index[out_of]] -= 1
        return vector

    def output_noise(self, z, plus, minus="0"):
        """Noise voltage PSD between two nodes: from every source, and from the source resistors alone."""
        transfer = self.read(z, plus, minus)
        noise = self._matrix(self.noise_entries)
        source = self._matrix(self.source_entries)
        total = float(np.real(transfer @ (noise + source) @ transfer.conj()))
        return total, float(np.real(transfer @ source @ transfer.conj()))


def s_from_y(y, z0=Z0):
    unit = np.eye(len(y))
    return (unit - z0 * y) @ np.linalg.inv(unit + z0 * y)


def differential(s, z0=Z0):
    """Sdd of a four-port numbered in+, in-, out+, out- as the sparams bench numbers it."""
    network = skrf.Network(frequency=skrf.Frequency.from_f([FREQUENCY], unit="Hz"),
                           s=np.asarray(s, dtype=complex)[np.newaxis], z0=z0)
    network.se2gmm(p=2)
    return network.s[0, :2, :2]


def rollett(sdd):
    delta = sdd[0, 0] * sdd[1, 1] - sdd[0, 1] * sdd[1, 0]
    return ((1 - abs(sdd[0, 0]) ** 2 - abs(sdd[1, 1]) ** 2 + abs(delta) ** 2)
            / (2 * abs(sdd[0, 1] * sdd[1, 0])))


def db(value):
    return 20 * math.log10(max(abs(value), 1e-30))


def available_dbm(emf_peak, resistance):
    return 10 * math.log10(emf_peak ** 2 / (8 * resistance) / 1e-3)


# Weakly nonlinear terms

@dataclass
class Device:
    """A drain current with square and cubic terms in vgs, placed in a network.

    gate is a probe at the carrier, gates may hold other probes for the
    "difference" and "double" frequencies of the second-order products.
    """

    gate: object
    source: str
    drain: str
    gm2: float
    gm3: float
    gates: dict = field(default_factory=dict)


def cubic_response(solutions, drive, plus, minus, devices):
    """Fundamental gain and relative third-order term of a network driven from its source.

    solutions maps "fundamental", and where a device has a square term also
    "difference" and "double", to a network and its impedance matrix, all
    with the source in place. drive is the node current vector per volt of
    source EMF at the carrier. For an EMF of amplitude V the output is
    gain V (1 + c V^2), and the two-tone IM3 product over the fundamental is
    |c| V^2, so the intercept EMF is 1/sqrt(|c|).

    Each device's nonlinear drain current leaves its drain and enters its
    source. Its second-order current gm2 vgs^2 sets up vgs at the difference
    and double frequencies, and the third-order current is
    gm3 |v|^2 v + 2/3 gm2 (2 v v_difference + v* v_double), with v the
    carrier vgs.
    """
    network, z = solutions["fundamental"]
    voltages = z @ drive
    gain = network.read(voltages, plus, minus)
    if abs(gain) == 0:
        raise ModelError("the network has no gain to the output")
    carrier = [network.read(voltages, device.gate, device.source) for device in devices]

    second = {}
    for key in ("difference", "double"):
        if all(device.gm2 == 0 for device in devices):
            second[key] = [0j] * len(devices)
            continue
        if key not in solutions:
            raise ModelError(f"a square term needs the network at the {key} frequency")
        mixing, mixing_z = solutions[key]
        currents = np.zeros(len(mixing.index), dtype=complex)
        for device, vgs in zip(devices, carrier):
            product = vgs * vgs.conjugate() if key == "difference" else vgs * vgs
            currents += device.gm2 * product * mixing.injection(device.source, device.drain)
        mixed = mixing_z @ currents
        second[key] = [mixing.read(mixed, device.gates.get(key, device.gate), device.source)
                       for device in devices]

    third = 0j
    for number, (device, vgs) in enumerate(zip(devices, carrier)):
        current = (device.gm3 * abs(vgs) ** 2 * vgs
                   + 2 / 3 * device.gm2 * (2 * vgs * second["difference"][number]
                                           + vgs.conjugate() * second["double"][number]))
        third += network.read(z @ network.injection(device.source, device.drain), plus, minus) * current
    return gain, 0.75 * third / gain


def intercept_emf(c):
    if abs(c) == 0:
        raise ModelError("no cubic term, so no intercept")
    return 1 / math.sqrt(abs(c))


def compression_emf(c, compression_db=COMPRESSION_DB):
    """Smallest EMF amplitude at which |1 + c V^2| has fallen by compression_db."""
    target = 10 ** (-compression_db / 20)
    a, b, rest = abs(c) ** 2, 2 * c.real, 1 - target ** 2
    discriminant = b * b - 4 * a * rest
    roots = [] if a == 0 or discriminant < 0 else [
        (-b - math.sqrt(discriminant)) / (2 * a), (-b + math.sqrt(discriminant)) / (2 * a)]
    roots = [root for root in roots if root > 0]
    if not roots:
        raise ModelError("the cubic term expands the gain, so it gives no compression point")
    return math.sqrt(min(roots))


def pair_terms(vgs, current, span=0.08, degree=5):
    """gm, gm2 and gm3 as Taylor terms of the drain current about vgs[0], the operating point."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    offset = vgs - vgs[0]
    near = np.abs(offset) <= span
    if near.sum() < degree + 3:
        raise ModelError(f"{near.sum()} sweep points within {span * 1e3:g} mV of the operating point")
    if offset[near].min() > -span / 2 or offset[near].max() < span / 2:
        raise ModelError("the sweep does not straddle the operating point")
    coefficients = np.polynomial.polynomial.polyfit(offset[near], current[near], degree)
    return coefficients[1], coefficients[2], coefficients[3]


# Block results

@dataclass
class BlockResults:
    """What the block runs of one corner give the model."""

    frequencies: np.ndarray
    core_y: np.ndarray
    core_cy: np.ndarray
    gate_transfer: np.ndarray
    detector_y: np.ndarray
    mixing_frequencies: np.ndarray
    mixing_y: np.ndarray
    mixing_gate_transfer: np.ndarray
    sweep: dict
    temperature_c: float

    def __post_init__(self):
        count = len(self.frequencies)
        shapes = {"core_y": (count, 6, 6), "core_cy": (count, 6, 6), "gate_transfer": (count, 2, 6),
                  "detector_y": (count, 2, 2), "mixing_y": (2, 6, 6), "mixing_gate_transfer": (2, 2, 6)}
        for name, shape in shapes.items():
            if np.shape(getattr(self, name)) != shape:
                raise ModelError(f"{name} has shape {np.shape(getattr(self, name))}, not {shape}")
            if not np.all(np.isfinite(getattr(self, name))):
                raise ModelError(f"{name} holds a non-finite value")
        for side in SIDES:
            if side not in self.sweep:
                raise ModelError(f"no gate sweep for side {side}")


def read_columns(path, names):
    """Vectors of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector has two columns under its name, real then imaginary.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: block result is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise ModelError(f"{path}: no data under the header")
    header = [name.lower() for name in rows[0]]
    data = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(header):
            raise ModelError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            data.append([float(value) for value in fields])
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable number") from None
    data = np.array(data)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: non-finite value")
    columns = {"scale": data[:, 0]}
    for name in names:
        where = [i for i, column in enumerate(header) if column == name.lower()]
        if not where:
            raise ModelError(f"{path}: no column {name}")
        if len(where) == 1:
            columns[name] = data[:, where[0]]
        elif len(where) == 2 and where[1] == where[0] + 1:
            columns[name] = data[:, where[0]] + 1j * data[:, where[1]]
        else:
            raise ModelError(f"{path}: column {name} appears {len(where)} times")
    return columns


def port_names(prefix, ports):
    return [f"{prefix}_{i}_{j}" for i in ports for j in ports]


def read_matrix(path, prefix, ports):
    columns = read_columns(path, port_names(prefix, ports))
    count = len(columns["scale"])
    matrix = np.zeros((count, len(ports), len(ports)), dtype=complex)
    for a, i in enumerate(ports):
        for b, j in enumerate(ports):
            matrix[:, a, b] = columns[f"{prefix}_{i}_{j}"]
    return columns["scale"], matrix


def read_sweep(path):
    names = [f"{quantity}_{side}" for side in SIDES for quantity in ("vgs", "id")]
    columns = read_columns(path, names)
    force = columns["scale"]
    operating = int(np.argmin(np.abs(force)))
    if abs(force[operating]) > 1e-12 * max(1.0, np.max(np.abs(force))):
        raise ModelError(f"{path}: the sweep has no point at zero forcing")
    sweep = {}
    for side in SIDES:
        order = [operating] + [i for i in range(len(force)) if i != operating]
        sweep[side] = (columns[f"vgs_{side}"][order], columns[f"id_{side}"][order])
    return sweep


CORE_PORTS = tuple(range(1, 9))
DETECTOR_PORTS = (1, 2)


def gate_transfer(frequencies, y):
    """Gate voltages per volt at each core node, from the rows of the two sense ports.

    A shorted sense port carries -v_gate over its resistor and DC block.
    """
    impedance = SENSE_OHM + 1 / (2j * math.pi * np.asarray(frequencies) * PORT_CAPACITANCE)
    return -impedance[:, np.newaxis, np.newaxis] * y[:, 6:8, :6]


def read_block_results(folder, temperature_c):
    """Block results of one corner from the files that the model decks write."""
    folder = Path(folder)
    frequencies, core_y = read_matrix(folder / "core_y.txt", "y", CORE_PORTS)
    cy_frequencies, core_cy = read_matrix(folder / "core_cy.txt", "cy", CORE_PORTS)
    detector_frequencies, detector_y = read_matrix(folder / "detector_y.txt", "y", DETECTOR_PORTS)
    for other in (cy_frequencies, detector_frequencies):
        if len(other) != len(frequencies) or np.any(np.abs(other - frequencies) > 1.0):
            raise ModelError(f"{folder}: the block results do not share one frequency grid")
    frequencies = np.real(frequencies)
    mixing_frequencies, mixing_y = read_matrix(folder / "core_mixing.txt", "y", CORE_PORTS)
    mixing_frequencies = np.real(mixing_frequencies)
    rows = []
    for expected in (TONE_SPACING, 2 * FREQUENCY):
        distance = np.abs(mixing_frequencies - expected)
        if distance.min() > 1e3:
            raise ModelError(f"{folder}: the mixing run has no point at {expected / 1e6:g} MHz")
        rows.append(int(np.argmin(distance)))
    mixing_frequencies, mixing_y = mixing_frequencies[rows], mixing_y[rows]
    return BlockResults(frequencies, core_y[:, :6, :6], core_cy[:, :6, :6],
                        gate_transfer(frequencies, core_y), detector_y,
                        mixing_frequencies, mixing_y[:, :6, :6], gate_transfer(mixing_frequencies, mixing_y),
                        read_sweep(folder / "pair_sweep.txt"), float(temperature_c))


# The LNA

COIL_NETS = ("rf_inp", "rf_inn", "gin_p", "gin_n", "src_p", "src_n", "rf_outp", "rf_outn", "vdd", "vss")
PORTS = ("rf_inp", "rf_inn", "out_p", "out_n")
DRIVE = {"rf_inp": 1 / (2 * Z0), "rf_inn": -1 / (2 * Z0)}


class LnaModel:
    """The LNA at one corner: coils from their file, core and pair from block results.

    The core (pair, bias, detector and wiring) enters as its admittance and
    noise correlation at the six nets that the coils reach, the coils as the
    lumped windings of their file, and the bench as its ports and loads. Gain,
    match, reverse isolation and noise are one nodal solution, so the coupled
    source voltage acts as series feedback with no textbook shortcut.

    Compression and IIP3 refer the pair's drain current, a cubic in vgs,
    through the same network to the available input power. The products of
    its square term are solved at twice the carrier and at the 10 MHz tone
    spacing, which compression also takes for its DC product. Left out are
    the drain-voltage and capacitance nonlinearities, the detector's own
    nonlinearity, any shift of the bias with drive, terms past the third
    order and the offset of the IM3 tone from the carrier.

    The detector's shares of the tank come from its schematic in a deck of
    its own, because the extracted core holds it only flat.
    """

    def __init__(self, coils, block, frequency=FREQUENCY):
        if tuple(coils.pins) != COIL_NETS:
            raise ModelError(f"{coils.path}: pins {' '.join(coils.pins)} are not lna_top's {' '.join(COIL_NETS)}")
        self.coils = coils
        self.halves = coils.halves()
        self.block = block
        self.frequency = frequency
        distance = np.abs(block.frequencies - frequency)
        self.center = int(np.argmin(distance))
        if distance[self.center] > 1e3:
            raise ModelError(f"the block results hold no point at {frequency / 1e9:g} GHz")
        self.temperature = block.temperature_c + 273.15
        self.terms = {side: pair_terms(*block.sweep[side]) for side in SIDES}

    # network

    def _coil_node(self, node):
        return node if node in COIL_NETS else f"coils.{node}"

    def network(self, index=None, k_values=None, bench="ports", mixing=None):
        """Nodal network at one frequency of the block grid, or of the mixing run.

        mixing is 0 for the tone spacing and 1 for twice the carrier. k_values
        maps a side to the value of its coupler in place of the file's, with
        the windings as the file draws them. bench is "ports" (nothing at the
        ports), "drive" (50 ohm at every port, as the sparams bench) or
        "noise" (the floating 100 ohm source at 290 K and the noiseless loads
        of the noise bench).
        """
        if mixing is None:
            index = self.center if index is None else index
            frequency = self.block.frequencies[index]
            core_y, core_cy = self.block.core_y[index], self.block.core_cy[index]
        else:
            frequency = self.block.mixing_frequencies[mixing]
            core_y, core_cy = self.block.mixing_y[mixing], None
        network = Network(frequency, PORTS)
        values = {element.name: element.value for element in self.coils.couplers()}
        for side, value in (k_values or {}).items():
            values[self.halves[side].coupler] = value

        # coils
        for element in self.coils.two_terminal():
            a, b = (self._coil_node(node) for node in element.nodes)
            if element.kind == "r":
                network.resistor(a, b, element.value, self.temperature)
            elif element.kind == "c":
                network.capacitor(a, b, element.value)
        for group in self._winding_groups():
            inductance = np.zeros((len(group), len(group)))
            for i, first in enumerate(group):
                for j, second in enumerate(group):
                    l1, l2 = self.coils.element(first).value, self.coils.element(second).value
                    inductance[i, j] = l1 if i == j else self._coupling(values, first, second) * math.sqrt(l1 * l2)
            terminals = [tuple(self._coil_node(node) for node in self.coils.element(name).nodes) for name in group]
            network.windings(terminals, inductance)

        # core
        network.block(CORE_NODES, core_y, core_cy)

        # bench
        for side in SIDES:
            network.capacitor(f"rf_out{side}", "0", LOAD_CAPACITANCE)
            network.capacitor(f"rf_out{side}", f"out_{side}", BLOCK_CAPACITANCE)
        if bench == "drive":
            for port in PORTS:
                network.resistor(port, "0", Z0)
        elif bench == "noise":
            network.resistor("source", "rf_inp", Z0, T0, source=True)
            network.resistor("rf_inn", "source", Z0, T0, source=True)
            network.resistor("source", "0", SOURCE_REFERENCE_OHM)
            for side in SIDES:
                network.resistor(f"out_{side}", "0", Z0)
        elif bench != "ports":
            raise ValueError(f"unknown bench {bench!r}")
        return network

    def _winding_groups(self):
        inductors = [element.name for element in self.coils.elements if element.kind == "l"]
        groups = {name: {name} for name in inductors}
        for element in self.coils.couplers():
            merged = groups[element.nodes[0]] | groups[element.nodes[1]]
            for name in merged:
                groups[name] = merged
        unique = []
        for name in inductors:
            if groups[name] not in unique:
                unique.append(groups[name])
        return [sorted(group, key=inductors.index) for group in unique]

    def _coupling(self, values, first, second):
        for element in self.coils.couplers():
            if set(element.nodes) == {first, second}:
                return values[element.name]
        return 0.0

    def sdd(self, index=None, k_values=None):
        network = self.network(index, k_values)
        return differential(s_from_y(network.reduce(PORTS)))

    def signed(self, coupling):
        """Coupler values that give every side this coupling in the designed winding sense."""
        return {side: coupling * half.coupler_sign for side, half in self.halves.items()}

    # small-signal figures

    @cached_property
    def design_sdd(self):
        return self.sdd()

    @property
    def s21_db(self):
        return db(self.design_sdd[1, 0])

    @property
    def s12_db(self):
        return db(self.design_sdd[0, 1])

    @cached_property
    def s11_db(self):
        """Worst S11 over the frequencies of the block results."""
        return max(db(self.sdd(index)[0, 0]) for index in range(len(self.block.frequencies)))

    @property
    def rollett_k(self):
        return rollett(self.design_sdd)

    # neutralization

    def s12_against_k(self, k_grid):
        """S12 in dB and each side's neutralization error in % over a grid of k.

        Every coupler takes each k with the windings as the file draws them,
        as the coil_k sweep of the sparams bench does.
        """
        k_grid = np.asarray(k_grid, dtype=float)
        s12 = np.array([db(self.sdd(k_values={side: k for side in SIDES})[0, 1]) for k in k_grid])
        errors = {side: 100 * (k_grid * half.coupler_sign - self.k_null) / self.k_null
                  for side, half in self.halves.items()}
        return s12, errors

    @cached_property
    def null(self):
        """Coupling of least S12, both sides in the designed winding sense, and that S12."""
        def magnitude(coupling):
            return abs(self.sdd(k_values=self.signed(coupling))[0, 1])

        values = [magnitude(coupling) for coupling in NULL_GRID]
        best = int(np.argmin(values))
        if best in (0, len(NULL_GRID) - 1):
            raise ModelError(f"S12 has no null for a coupling between {NULL_GRID[0]} and {NULL_GRID[-1]}")
        found = minimize_scalar(magnitude, bounds=(NULL_GRID[best - 1], NULL_GRID[best + 1]),
                                method="bounded", options={"xatol": 1e-5})
        return float(found.x), db(found.fun)

    @property
    def k_null(self):
        return self.null[0]

    @property
    def s12_null_db(self):
        return self.null[1]

    @property
    def neutralization_by_side(self):
        """Each side's signed coupling against the null, in %."""
        return {side: 100 * (self.halves[side].signed_coupling - self.k_null) / self.k_null for side in SIDES}

    @property
    def neutralization_error_pct(self):
        return worst(self.neutralization_by_side.values())

    # noise

    @cached_property
    def nf_db(self):
        network = self.network(bench="noise")
        total, source = network.output_noise(network.impedance(), "out_p", "out_n")
        if source <= 0:
            raise ModelError("the source noise does not reach the output")
        return 10 * math.log10(total / source)

    # compression and intercept

    @cached_property
    def cubic(self):
        solutions = {}
        for key, mixing in (("fundamental", None), ("difference", 0), ("double", 1)):
            network = self.network(bench="drive", mixing=mixing)
            solutions[key] = (network, network.impedance())
        network = solutions["fundamental"][0]
        drive = sum(value * network.injection(node) for node, value in DRIVE.items())
        devices = []
        for side in SIDES:
            gm, gm2, gm3 = self.terms[side]
            gates = {"difference": self.gate(side, mixing=0), "double": self.gate(side, mixing=1)}
            devices.append(Device(self.gate(side), f"src_{side}", f"rf_out{side}", gm2, gm3, gates))
        return cubic_response(solutions, drive, "out_p", "out_n", devices)

    def gate(self, side, mixing=None):
        """The gate voltage of one side as weights of the core node voltages."""
        if mixing is None:
            row = self.block.gate_transfer[self.center][SIDES.index(side)]
        else:
            row = self.block.mixing_gate_transfer[mixing][SIDES.index(side)]
        return dict(zip(CORE_NODES, row))

    @property
    def iip3_dbm(self):
        return available_dbm(intercept_emf(self.cubic[1]), 2 * Z0)

    @property
    def p1db_dbm(self):
        return available_dbm(compression_emf(self.cubic[1]), 2 * Z0)

    # detector

    def _differential_admittance(self, y, plus, minus):
        return (y[plus, plus] - y[plus, minus] - y[minus, plus] + y[minus, minus]) / 2

    @cached_property
    def tank(self):
        """Detector and whole tank conductance and capacitance per side, differential mode."""
        index = self.center
        omega = 2 * math.pi * self.block.frequencies[index]
        plus, minus = CORE_NODES.index("rf_outp"), CORE_NODES.index("rf_outn")
        core = self._differential_admittance(self.block.core_y[index], plus, minus)
        detector = self._differential_admittance(self.block.detector_y[index], 0, 1)
        load = 1j * omega * LOAD_CAPACITANCE + 1 / (Z0 + 1 / (1j * omega * BLOCK_CAPACITANCE))
        coil = sum(1 / (half.drain.resistance + 1j * omega * half.drain.inductance)
                   for half in self.halves.values()) / 2
        tank = core + load + coil
        return {"detector_g": detector.real, "detector_c": detector.imag / omega,
                "tank_g": tank.real, "tank_c": (core + load).imag / omega}

    @property
    def detector_g_share_pct(self):
        return 100 * self.tank["detector_g"] / self.tank["tank_g"]

    @property
    def detector_c_share_pct(self):
        return 100 * self.tank["detector_c"] / self.tank["tank_c"]

    # report

    def figures(self):
        figures = {
            "s21_db": self.s21_db,
            "s11_db": self.s11_db,
            "s12_db": self.s12_db,
            "rollett_k": self.rollett_k,
            "nf_db": self.nf_db,
            "p1db_dbm": self.p1db_dbm,
            "iip3_dbm": self.iip3_dbm,
            "k_null": self.k_null,
            "s12_null_db": self.s12_null_db,
            "neutralization_error_pct": self.neutralization_error_pct,
        }
        for side, error in self.neutralization_by_side.items():
            figures[f"neutralization_error_{side}_pct"] = error
        figures["detector_g_share_pct"] = self.detector_g_share_pct
        figures["detector_c_share_pct"] = self.detector_c_share_pct
        figures["gm_ms"] = 1e3 * np.mean([self.terms[side][0] for side in SIDES])
        figures["gm2_ms_v"] = 1e3 * np.mean([self.terms[side][1] for side in SIDES])
        figures["gm3_ms_v2"] = 1e3 * np.mean([self.terms[side][2] for side in SIDES])
        return figures


def worst(values):
    """The value farthest from zero; the first one of equal magnitude."""
    values = list(values)
    if not values:
        raise ModelError("nothing to pick a worst from")
    return max(values, key=abs)
