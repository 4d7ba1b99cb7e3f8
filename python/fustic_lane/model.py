"""Compact model of one LNA half: the input loop, the device's hybrid-pi, the coupled windings and the tank."""

from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

FREQUENCY = 5.8e9
BAND = (5.725e9, 5.85e9)
Z0 = 50.0
T0 = 290.0
BOLTZMANN = 1.380649e-23

# the sparams bench's load, per side
C_MIXER = 150e-15
C_BLOCK = 10e-12

# a pad that is left out is a through of this resistance
THROUGH_OHM = 1e-6

NODES = ("rf", "pad", "gin", "gate", "gint", "src", "drain", "out")
RF, PAD, GIN, GATE, GINT, SRC, DRAIN, OUT = range(len(NODES))


class ModelError(Exception):
    """A parameter set or solution that the model cannot use."""


# Parameters

@dataclass(frozen=True)
class Windings:
    """Gate coil and the coupled drain and source windings of one side, in H and ohm.

    m is signed: positive when the source swings against the drain, as the
    coils are drawn, so a winding entered backwards gives a negative m.
    """
    lg: float
    r_lg: float
    ld: float
    r_ld: float
    ls: float
    r_ls: float
    m: float

    @property
    def k(self):
        return self.m / np.sqrt(self.ld * self.ls)

    @property
    def n(self):
        return np.sqrt(self.ld / self.ls)

    def with_k(self, k):
        return replace(self, m=k * np.sqrt(self.ld * self.ls))

    def impedance(self, omega):
        """Z of the drain and source windings, each from its core net to AC ground."""
        zd = self.r_ld + 1j * omega * self.ld
        zs = self.r_ls + 1j * omega * self.ls
        # a current into the drain net enters the drain winding's undotted end
        zm = 1j * omega * self.m
        return np.array([[zd, -zm], [-zm, zs]])


@dataclass(frozen=True)
class Device:
    """Hybrid-pi of one pair side with its gate network, in S, F and ohm.

    gm is complex (its phase is the channel's delay) and acts on the voltage
    across cgs behind rg, gmb on the bulk to source voltage. cgs holds
    everything gate to source, Cex included. cdd and gdd are the core's drain
    to ground less the detector.
    """
    gm: complex
    gmb: complex
    cgs: float
    rg: float
    cgd: float
    gds: float
    cds: float
    cdd: float
    gdd: float
    csb: float
    cgb: float
    rb: float
    cb: float
    r_cb: float
    c_gin: float


@dataclass(frozen=True)
class Pad:
    """The gain step's pad as a two-port per side, rf_in to pad, in S."""
    y: np.ndarray

    @classmethod
    def from_s(cls, s, z0=Z0):
        s = np.asarray(s, dtype=complex)
        identity = np.eye(2)
        return cls(np.linalg.solve((identity + s).T, (identity - s).T).T / z0)


@dataclass(frozen=True)
class Half:
    """One side in one mode (differential or common), as the network solves it."""
    device: Device
    coils: Windings
    detector_g: float
    detector_c: float
    gamma: float
    pad: Pad = None
    temperature: float = 300.15
    c_block: float = C_BLOCK


def complex_fields(record):
    """A parameter record with complex values as [real, imaginary] pairs, as TOML holds them."""
    return {key: [value.real, value.imag] if isinstance(value, complex) else value for key, value in record.items()}


def half_from_record(record, gain=None):
    """A Half from one side's tables of a parameter file, with the pad of a gain or none."""
    def values(table):
        return {key: complex(*value) if isinstance(value, list) else value for key, value in table.items()}
    try:
        device = Device(**values(record["device"]))
        coils = Windings(**record["coils"])
        rest = values(record["half"])
        pad = None
        if gain is not None:
            table = record[f"pad_{gain}"]
            pad = Pad(np.array(table["y_real"]) + 1j * np.array(table["y_imag"]))
        return Half(device, coils, rest["detector_g"], rest["detector_c"], rest["gamma"], pad, rest["temperature"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"parameter record unreadable ({error})") from None


# Network

def elements(half, omega):
    """Two-terminal branches (node, node, admittance), node None for ground."""
    d = half.device
    yield GIN, None, 1j * omega * d.c_gin
    yield PAD, GIN, 1 / (half.coils.r_lg + 1j * omega * half.coils.lg)
    yield GIN, GATE, 1 / (d.r_cb + 1 / (1j * omega * d.cb))
    yield GATE, None, 1 / d.rb + 1j * omega * d.cgb
    yield GATE, GINT, 1 / d.rg
    yield GINT, SRC, 1j * omega * d.cgs
    yield GATE, DRAIN, 1j * omega * d.cgd
    yield DRAIN, SRC, d.gds + 1j * omega * d.cds
    yield SRC, None, 1j * omega * d.csb
    yield DRAIN, None, d.gdd + half.detector_g + 1j * omega * (d.cdd + half.detector_c + C_MIXER)
    yield DRAIN, OUT, 1j * omega * half.c_block
    yield RF, None, 1 / Z0
    yield OUT, None, 1 / Z0


def network(half, frequency):
    """Nodal admittance of the half circuit with both 50 ohm ports terminated."""
    omega = 2 * np.pi * frequency
    y = np.zeros((len(NODES), len(NODES)), dtype=complex)
    for a, b, value in elements(half, omega):
        y[a, a] += value
        if b is not None:
            y[b, b] += value
            y[a, b] -= value
            y[b, a] -= value

    # pad ahead of the gate coil
    pad = half.pad.y if half.pad is not None else np.array([[1, -1], [-1, 1]]) / THROUGH_OHM
    y[np.ix_([RF, PAD], [RF, PAD])] += pad

    # coupled windings, series feedback from drain to source
    y[np.ix_([DRAIN, SRC], [DRAIN, SRC])] += np.linalg.inv(half.coils.impedance(omega))

    # channel current gm v(gint, src) + gmb v(bulk, src) from drain to source
    gm, gmb = half.device.gm, half.device.gmb
    y[DRAIN, GINT] += gm
    y[DRAIN, SRC] -= gm + gmb
    y[SRC, GINT] -= gm
    y[SRC, SRC] += gm + gmb
    return y


def solve(half, frequency, currents):
    """Node voltages for injected node currents; a negative frequency is the conjugate."""
    y = network(half, abs(frequency))
    if frequency < 0:
        y = y.conj()
    return np.linalg.solve(y, np.asarray(currents, dtype=complex))


def injection(*pairs):
    vector = np.zeros(len(NODES), dtype=complex)
    for node, value in pairs:
        vector[node] += value
    return vector


def sparameters(half, frequency):
    """S of the half circuit between rf_in and the load, 50 ohm ports."""
    from_input = solve(half, frequency, injection((RF, 1 / Z0)))
    from_output = solve(half, frequency, injection((OUT, 1 / Z0)))
    return np.array([[2 * from_input[RF] - 1, 2 * from_output[RF]],
                     [2 * from_input[OUT], 2 * from_output[OUT] - 1]])


def differential_s(halves, frequency):
    """Sdd with 100 ohm differential ports, the mean of both sides' half circuits."""
    return sum(sparameters(half, frequency) for half in halves) / len(halves)


def mixed_mode(s, mode):
    """Two-port of a four-port's pairs (1, 2) and (3, 4) in one mode."""
    sign = -1 if mode == "differential" else 1
    pairs = ((0, 1), (2, 3))
    return np.array([[(s[a, c] + sign * s[a, d] + sign * s[b, c] + s[b, d]) / 2
                      for c, d in pairs] for a, b in pairs])


def db(value):
    return 20 * np.log10(abs(value))


# Noise

def noise_sources(half, omega):
    """Uncorrelated noise currents as (injection vector, one-sided density in A^2/Hz)."""
    d, kt4 = half.device, 4 * BOLTZMANN * half.temperature
    yield injection((RF, 1)), 4 * BOLTZMANN * T0 / Z0
    yield injection((PAD, 1), (GIN, -1)), kt4 * half.coils.r_lg / abs(half.coils.r_lg + 1j * omega * half.coils.lg) ** 2
    z_cb = d.r_cb + 1 / (1j * omega * d.cb)
    yield injection((GIN, 1), (GATE, -1)), kt4 * d.r_cb / abs(z_cb) ** 2
    yield injection((GATE, 1)), kt4 / d.rb
    yield injection((GATE, 1), (GINT, -1)), kt4 / d.rg
    yield injection((DRAIN, 1), (SRC, -1)), kt4 * half.gamma * d.gm.real
    yield injection((DRAIN, 1)), kt4 * max(0.0, d.gdd + half.detector_g)

    # winding losses as Norton currents through the coupled windings
    y_windings = np.linalg.inv(half.coils.impedance(omega))
    for column, resistance in ((0, half.coils.r_ld), (1, half.coils.r_ls)):
        yield injection((DRAIN, y_windings[0, column]), (SRC, y_windings[1, column])), kt4 * resistance

    # the pad as a passive two-port, its correlated currents split by eigenvectors
    if half.pad is not None:
        correlation = kt4 * (half.pad.y + half.pad.y.conj().T) / 2
        values, vectors = np.linalg.eigh(correlation)
        for value, vector in zip(values, vectors.T):
            yield injection((RF, vector[0]), (PAD, vector[1])), max(0.0, value)


def noise_figure_db(halves, frequency=FREQUENCY):
    """NF from a 290 K source, both sides' output noise against the source's share."""
    omega = 2 * np.pi * frequency
    total = source = 0.0
    for half in halves:
        transfer = np.linalg.solve(network(half, frequency).T, injection((OUT, 1)))
        powers = [abs(transfer @ vector) ** 2 * density for vector, density in noise_sources(half, omega)]
        total += sum(powers)
        source += powers[0]
    return 10 * np.log10(total / source)


# Neutralization

def source_per_drain(device, coils, omega):
    """Source voltage per drain volt with the gate held, as the drain winding loads the source winding."""
    z = coils.impedance(omega)
    coupling = -z[1, 0] / z[0, 0]
    zs_loaded = z[1, 1] - z[1, 0] * z[0, 1] / z[0, 0]
    degeneration = 1 + zs_loaded * (device.gm + device.gmb + device.gds + 1j * omega * (device.cgs + device.csb))
    return -(coupling - zs_loaded * device.gds) / degeneration


def s12_residual(device, coils, omega):
    """Gate capacitance left to the drain with the gate held, Cgd + Cgs' vs/vd."""
    return device.cgd + device.cgs * source_per_drain(device, coils, omega).real


def k_null(device, coils, frequency=FREQUENCY, bounds=(0.05, 1.5)):
    """Coupling that nulls the residual, both windings' sense as drawn."""
    omega = 2 * np.pi * frequency
    def residual(k):
        return s12_residual(device, coils.with_k(k), omega)
    low, high = residual(bounds[0]), residual(bounds[1])
    if low * high > 0:
        raise ModelError(f"no S12 null for k in {bounds[0]} to {bounds[1]}")
    return brentq(residual, *bounds, xtol=1e-9)


def neutralization_error_pct(coils, null):
    return 100 * (coils.k / null - 1)


def s12_against_k(halves, nulls, ks, frequency=FREQUENCY):
    """Rows (k, S12 in dB, error of each side in %) with both transformers at k."""
    rows = []
    for k in ks:
        swept = [replace(half, coils=half.coils.with_k(k)) for half in halves]
        s12 = db(differential_s(swept, frequency)[0, 1])
        rows.append((k, s12, *(100 * (k / null - 1) for null in nulls)))
    return rows


# Figures

def small_signal(halves):
    """S21, S12 at 5.8 GHz and the worst S11 over the band, in dB."""
    center = differential_s(halves, FREQUENCY)
    band = np.linspace(*BAND, 6)
    s11 = max(db(differential_s(halves, frequency)[0, 0]) for frequency in band)
    return {"s21": db(center[1, 0]), "s12": db(center[0, 1]), "s11": s11}
