"""Weak and strong nonlinearity of the pair's channel current, through the compact model's network."""

from dataclasses import dataclass, replace
from itertools import product
from math import factorial

import numpy as np
from scipy.interpolate import RectBivariateSpline

from fustic_lane.model import DRAIN, FREQUENCY, GINT, OUT, RF, SRC, Z0, ModelError, injection, solve

TONES = (5.75e9, 5.85e9)
C_BLOCK_LARGE = 20e-12
ANGLES = 64


@dataclass(frozen=True)
class Grid:
    """Drain current on a grid of its controlling voltages, current[i, j, ...] at axes[0][i], axes[1][j], ..."""
    axes: tuple
    current: np.ndarray


# centred difference weights of each order, by offset in steps
STENCILS = {0: {0: 1.0}, 1: {-1: -0.5, 1: 0.5}, 2: {-1: 1.0, 0: -2.0, 1: 1.0},
            3: {-2: -0.5, -1: 1.0, 1: -1.0, 2: 0.5}}


def grid(rows, columns):
    """A nested DC sweep as a grid; rows hold the named voltage columns and the current last."""
    axes = tuple(np.unique(np.round(rows[:, column], 7)) for column in columns)
    shape = tuple(len(axis) for axis in axes)
    if np.prod(shape) != len(rows) or min(shape) < 5:
        raise ModelError(f"DC sweep of {len(rows)} points is no {' x '.join(map(str, shape))} grid")
    index = tuple(np.searchsorted(axis, np.round(rows[:, column], 7)) for axis, column in zip(axes, columns))
    current = np.full(shape, np.nan)
    current[index] = rows[:, -1]
    if np.isnan(current).any():
        raise ModelError("DC sweep leaves holes in its grid")
    return Grid(axes, current)


def taylor(sweep, center, stride):
    """Taylor coefficients {(a, b, ...): k} up to third order by centred differences of stride grid steps."""
    index = [int(np.argmin(np.abs(axis - value))) for axis, value in zip(sweep.axes, center)]
    steps = []
    for axis, i in zip(sweep.axes, index):
        if i < 2 * stride or i + 2 * stride >= len(axis):
            raise ModelError("the operating point sits too close to the sweep's edge")
        steps.append(axis[i + stride] - axis[i])
    coefficients = {}
    for orders in np.ndindex(*(4,) * len(index)):
        if sum(orders) > 3:
            continue
        total = 0.0
        for offsets in product(*(STENCILS[order].items() for order in orders)):
            weight = np.prod([w for _, w in offsets])
            total += weight * sweep.current[tuple(i + stride * o for i, (o, _) in zip(index, offsets))]
        scale = np.prod([step ** order * factorial(order) for step, order in zip(steps, orders)])
        coefficients[orders] = total / scale
    return coefficients


def homogeneous(coefficients, degree, x):
    """The degree's part of the Taylor series at the complex control vector x."""
    return sum(k * np.prod([value ** power for value, power in zip(x, orders)])
               for orders, k in coefficients.items() if sum(orders) == degree)


def bilinear(coefficients, x, y):
    """Symmetric bilinear form of the square terms, by polarization."""
    x, y = np.asarray(x), np.asarray(y)
    return (homogeneous(coefficients, 2, x + y) - homogeneous(coefficients, 2, x - y)) / 4


def trilinear(coefficients, x, y, z):
    """Symmetric trilinear form of the cubic terms, by polarization."""
    x, y, z = np.asarray(x), np.asarray(y), np.asarray(z)
    def cube(vector):
        return homogeneous(coefficients, 3, vector)
    return (cube(x + y + z) - cube(x + y) - cube(x + z) - cube(y + z) + cube(x) + cube(y) + cube(z)) / 6


# Volterra kernels by nonlinear currents

def controls(voltages):
    """The channel's controlling voltages: across cgs, drain to source and bulk to source."""
    return np.array([voltages[GINT] - voltages[SRC], voltages[DRAIN] - voltages[SRC], -voltages[SRC]])


def channel_current(half, frequency, current):
    """Node voltages for a current from drain to source through the channel."""
    return solve(half, frequency, injection((DRAIN, -current), (SRC, current)))


def first_order(half, frequency):
    """Node voltages per volt of source EMF on the side."""
    return solve(half, frequency, injection((RF, 1 / Z0)))


def third_order(coefficients, differential, common, frequencies):
    """Output kernel H3 at the sum of three frequencies, the square terms' products in common mode."""
    first = [controls(first_order(differential, f)) for f in frequencies]
    current = trilinear(coefficients, *first)
    for index in range(3):
        a, b = (other for other in range(3) if other != index)
        square = bilinear(coefficients, first[a], first[b])
        second = controls(channel_current(common, frequencies[a] + frequencies[b], square))
        current += 2 * bilinear(coefficients, first[index], second) / 3
    return channel_current(differential, sum(frequencies), current)[OUT]


def emf_dbm(emf):
    """Available power of a per-side EMF (peak) into 100 ohm differential."""
    return 10 * np.log10(emf ** 2 / (4 * Z0) / 1e-3)


def intercept_dbm(fundamental, cubic):
    """Input intercept of a product 3/4 H3 E^3 against the fundamental H1 E."""
    return emf_dbm(np.sqrt(4 * abs(fundamental) / (3 * abs(cubic))))


def two_tone(coefficients, pairs, tones=TONES):
    """Lower (2 f1 - f2) and upper (2 f2 - f1) input intercepts in dBm, from (differential, common) halves."""
    f1, f2 = tones
    loaded = [(replace(d, c_block=C_BLOCK_LARGE), replace(c, c_block=C_BLOCK_LARGE)) for d, c in pairs]
    found = {}
    for name, (near, far) in (("lower", (f1, f2)), ("upper", (f2, f1))):
        fundamental = np.mean([first_order(d, near)[OUT] for d, _ in loaded])
        cubic = np.mean([third_order(coefficients, d, c, (near, near, -far)) for d, c in loaded])
        found[name] = intercept_dbm(fundamental, cubic)
    return found


# Describing function over the whole swing

def fundamental(surface, point, v, u, angles=ANGLES):
    """Fundamental phasor of i(point + Re((v, u) e^jx)), v and u phasors."""
    theta = 2 * np.pi * np.arange(angles) / angles
    rotation = np.exp(1j * theta)
    current = surface(point[0] + (v * rotation).real, point[1] + (u * rotation).real)
    return 2 * np.mean(current * rotation.conj())


class Surface:
    """Cubic spline of a wide (vgs, vds) sweep, held at its edges beyond them."""

    def __init__(self, sweep):
        self.sweep = sweep
        self.spline = RectBivariateSpline(*sweep.axes, sweep.current, kx=3, ky=3)

    def __call__(self, v, u):
        vgs, vds = self.sweep.axes
        return self.spline.ev(np.clip(v, vgs[0], vgs[-1]), np.clip(u, vds[0], vds[-1]))

    def slopes(self, point):
        return float(self.spline.ev(*point, dx=1)), float(self.spline.ev(*point, dy=1))


def large_signal_gain(half, surface, point, emf, frequency, iterations=200):
    """Output per EMF, the channel's fundamental beyond its small-signal part found by fixed-point iteration."""
    drive = first_order(half, frequency) * emf
    unit = channel_current(half, frequency, 1.0)
    gm, gds = surface.slopes(point)
    extra = 0j
    for _ in range(iterations):
        v, u, _ = controls(drive + extra * unit)
        target = fundamental(surface, point, v, u) - (gm * v + gds * u)
        if abs(target - extra) < 1e-12:
            break
        extra += 0.5 * (target - extra)
    else:
        raise ModelError(f"the describing function did not settle at {emf_dbm(emf):.1f} dBm")
    return abs((drive + extra * unit)[OUT]) / emf


def p1db(halves, surface, point, frequency=FREQUENCY, start_dbm=-30.0, stop_dbm=25.0, step_db=0.25):
    """Input power at which the gain of both sides falls 1 dB under its small-signal value."""
    halves = [replace(half, c_block=C_BLOCK_LARGE) for half in halves]
    powers = np.arange(start_dbm, stop_dbm + step_db / 2, step_db)
    emfs = np.sqrt(4 * Z0 * 1e-3 * 10 ** (powers / 10))
    gains = np.array([20 * np.log10(np.mean([large_signal_gain(half, surface, point, emf, frequency)
                                             for half in halves])) for emf in emfs])
    drop = gains[0] - gains
    past = np.nonzero(drop >= 1)[0]
    if len(past) == 0 or past[0] == 0:
        raise ModelError(f"no 1 dB compression between {start_dbm} and {stop_dbm} dBm")
    k = past[0]
    return powers[k - 1] + (1 - drop[k - 1]) / (drop[k] - drop[k - 1]) * step_db
