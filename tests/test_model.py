import importlib.util
import math
import os
import subprocess
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from fustic_lane import distortion, model, model_bench
from fustic_lane.model import Device, Half, ModelError, Pad, Windings

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OMEGA = 2 * math.pi * model.FREQUENCY
KT4 = 4 * model.BOLTZMANN * model.T0


def typical():
    return tomllib.loads((CASES / "model_typical.toml").read_text())


def typical_halves(gain="high", module=model):
    record = typical()
    return [module.half_from_record(record[side], gain) for side in "pn"]


def bare_device(**values):
    """A device with every parasitic negligible, so a closed form holds."""
    base = dict(gm=0.04 + 0j, gmb=0j, cgs=1e-18, rg=1e-3, cgd=1e-18, gds=0.0, cds=0.0, cdd=0.0, gdd=0.0,
                csb=0.0, cgb=0.0, rb=1e12, cb=1e-9, r_cb=0.0, c_gin=0.0)
    return Device(**{**base, **values})


def bare_coils(**values):
    base = dict(lg=1e-12, r_lg=0.0, ld=1.15e-9, r_ld=0.0, ls=0.25e-9, r_ls=0.0, m=0.0)
    return Windings(**{**base, **values})


# Pad and mixed modes

def matched_attenuator(gain):
    return np.array([[0, gain], [gain, 0]], dtype=complex)


@pytest.mark.parametrize("gain", [0.2, 0.5])
def test_matched_pad_admittance(gain):
    y = Pad.from_s(matched_attenuator(gain)).y * model.Z0
    assert y[0, 0] == pytest.approx((1 + gain ** 2) / (1 - gain ** 2))
    assert y[1, 0] == pytest.approx(-2 * gain / (1 - gain ** 2))
    assert y[0, 1] == pytest.approx(y[1, 0])


@pytest.mark.parametrize("gain", [0.2, 0.5])
def test_matched_pad_at_290_k_has_its_loss_as_noise_figure(gain):
    pad = Pad.from_s(matched_attenuator(gain))
    half = Half(bare_device(), bare_coils(), 0.0, 0.0, 1.0, pad, model.T0)
    terminated = pad.y + np.eye(2) / model.Z0
    transfer = np.linalg.solve(terminated.T, [0, 1])
    sources = list(model.noise_sources(half, OMEGA))
    powers = [abs(transfer @ vector[[model.RF, model.PAD]]) ** 2 * density for vector, density in sources
              if not vector[model.GIN:].any()]
    assert sum(powers) / powers[0] == pytest.approx(1 / gain ** 2, rel=1e-9)


def test_lossless_section_is_noiseless():
    s = np.array([[0, -1j], [-1j, 0]])
    pad = Pad.from_s(s)
    assert np.allclose(pad.y.real, 0, atol=1e-12)
    half = Half(bare_device(), bare_coils(), 0.0, 0.0, 1.0, pad, 300.0)
    pad_terms = [density for vector, density in model.noise_sources(half, OMEGA)
                 if vector[model.PAD] != 0 and vector[model.GIN] == 0]
    assert max(pad_terms) < 1e-12 * KT4 / model.Z0


def test_mixed_mode_follows_the_sparams_bench():
    rng = np.random.default_rng(7)
    s = 0.3 * (rng.normal(size=(4, 4)) + 1j * rng.normal(size=(4, 4)))
    sdd = model.mixed_mode(s, "differential")
    scc = model.mixed_mode(s, "common")
    assert sdd[1, 0] == pytest.approx((s[2, 0] - s[2, 1] - s[3, 0] + s[3, 1]) / 2)
    assert sdd[0, 1] == pytest.approx((s[0, 2] - s[0, 3] - s[1, 2] + s[1, 3]) / 2)
    assert scc[1, 0] == pytest.approx((s[2, 0] + s[2, 1] + s[3, 0] + s[3, 1]) / 2)


# Windings

@pytest.mark.parametrize("sign", [1, -1])
def test_winding_sense_from_the_coils_run(tmp_path, sign):
    omega = 2 * math.pi * 5.8e9
    mutual = 0.7 * math.sqrt(1.15e-9 * 0.25e-9)
    lines = ["frequency " + " ".join(f"{name} {name}" for name in
             ("z_1_1", "z_2_2", "z_3_3", "z_4_4", "z_5_5", "z_6_6", "z_3_5", "z_4_6"))]
    for frequency in (5.775e9, 5.8e9, 5.825e9):
        w = 2 * math.pi * frequency
        z = [20 + 1j * w * 4.5e-9] * 2 + [1.1 + 1j * w * 0.25e-9] * 2 + [5.2 + 1j * w * 1.15e-9] * 2
        z += [-sign * 1j * w * mutual] * 2
        lines.append(f"{frequency} " + " ".join(f"{value.real} {value.imag}" for value in z))
    (tmp_path / "coils_z.txt").write_text("\n".join(lines) + "\n")
    coils = model_bench.windings(tmp_path)
    assert coils["p"].k == pytest.approx(sign * 0.7)
    assert coils["n"].n == pytest.approx(math.sqrt(1.15 / 0.25))
    assert coils["p"].r_ld == pytest.approx(5.2)
    assert coils["p"].impedance(omega)[1, 0] == pytest.approx(-sign * 1j * omega * mutual)


def test_source_swings_against_the_drain():
    coils = bare_coils(m=0.7 * math.sqrt(1.15e-9 * 0.25e-9))
    z = coils.impedance(OMEGA)
    # current into the drain net, source winding open
    drain, source = z @ np.array([1.0, 0.0])
    assert (source / drain).real == pytest.approx(-coils.k / coils.n)


# Degenerated transconductor

def test_degenerated_transconductor_s21():
    device, coils = bare_device(), bare_coils()
    half = Half(device, coils, 0.0, 0.0, 1.0, None, 300.0, c_block=1e-6)
    zs = 1j * OMEGA * coils.ls
    load = 1 / (1 / (1j * OMEGA * coils.ld) + 1j * OMEGA * model.C_MIXER + 1 / model.Z0)
    expected = -2 * device.gm * load / (1 + device.gm * zs)
    assert model.sparameters(half, model.FREQUENCY)[1, 0] == pytest.approx(expected, rel=1e-4)


def test_null_sits_at_cgd_over_cgs_times_n():
    device = bare_device(cgs=100e-15, cgd=30e-15)
    coils = bare_coils(ls=1e-12, ld=4.6e-12)
    assert model.k_null(device, coils) == pytest.approx(coils.n * 30 / 100, rel=2e-3)


def test_network_s12_is_least_at_the_null():
    halves = typical_halves()
    null = model.k_null(halves[0].device, halves[0].coils)
    def s12(k):
        return model.db(model.differential_s([replace(half, coils=half.coils.with_k(k)) for half in halves],
                                             model.FREQUENCY)[0, 1])
    assert s12(null) < s12(null - 0.1) - 15
    assert s12(null) < s12(null + 0.1) - 15


def test_backwards_winding_lands_far_outside_the_row():
    half = typical_halves()[0]
    null = model.k_null(half.device, half.coils)
    backwards = half.coils.with_k(-half.coils.k)
    assert model.neutralization_error_pct(backwards, null) == pytest.approx(-100 * (1 + half.coils.k / null))
    assert model.neutralization_error_pct(backwards, null) < -150


# Derivatives, intercepts and describing function

KNOWN = {(1, 0, 0): 0.04, (0, 1, 0): 0.0015, (0, 0, 1): 0.005, (2, 0, 0): 0.065, (1, 1, 0): 0.005,
         (0, 2, 0): -0.0004, (1, 0, 1): 0.018, (3, 0, 0): -0.031, (2, 1, 0): 0.0027, (1, 2, 0): -0.0018,
         (0, 0, 3): 0.0015, (1, 1, 1): 0.0007}


def polynomial_grid(coefficients, step=1e-3, points=9):
    axis = step * (np.arange(points) - points // 2)
    v, u, w = np.meshgrid(axis, axis, axis, indexing="ij")
    current = sum(k * v ** a * u ** b * w ** c for (a, b, c), k in coefficients.items())
    return distortion.Grid((axis, axis, axis), current)


@pytest.mark.parametrize("stride", [1, 2])
def test_centred_differences_of_a_known_cubic(stride):
    found = distortion.taylor(polynomial_grid(KNOWN), (0, 0, 0), stride)
    # the cubic terms leave (stride h)^2 of their size on the first derivatives
    for orders, value in found.items():
        assert value == pytest.approx(KNOWN.get(orders, 0.0), rel=1e-5, abs=1e-7)


def test_grid_from_a_nested_sweep_and_its_holes():
    rows = np.array([[0, v, u, 10 * v + u] for u in range(5) for v in range(6)], dtype=float)
    sweep = distortion.grid(rows, (1, 2))
    assert sweep.current.shape == (6, 5)
    assert sweep.current[3, 2] == 32
    with pytest.raises(ModelError):
        distortion.grid(rows[:-1], (1, 2))


def test_cubic_intercept():
    # y = x - x^3 / 3 crosses its product at an EMF of 2 V, 20 mW into 100 ohm differential
    assert distortion.intercept_dbm(1.0, -1 / 3) == pytest.approx(10 * math.log10(20))


@pytest.mark.parametrize("amplitude", [0.05, 0.3])
def test_describing_function_of_a_known_cubic(amplitude):
    def surface(v, u):
        return 0.04 * v - 0.031 * v ** 3 + 0.002 * u
    found = distortion.fundamental(surface, (0.0, 0.0), amplitude, -2.6 * amplitude)
    expected = 0.04 * amplitude - 0.75 * 0.031 * amplitude ** 3 - 0.002 * 2.6 * amplitude
    assert found == pytest.approx(expected, rel=1e-9)


def test_spline_surface_keeps_a_cubic():
    axis_v, axis_u = np.linspace(-0.6, 0.6, 41), np.linspace(-1.0, 1.0, 21)
    v, u = np.meshgrid(axis_v, axis_u, indexing="ij")
    surface = distortion.Surface(distortion.Grid((axis_v, axis_u), 0.04 * v - 0.031 * v ** 3 + 0.002 * u * v))
    assert surface(0.123, 0.4) == pytest.approx(0.04 * 0.123 - 0.031 * 0.123 ** 3 + 0.002 * 0.4 * 0.123, rel=1e-9)
    assert surface.slopes((0.0, 0.0)) == pytest.approx((0.04, 0.0), abs=1e-12)


def test_volterra_products_agree_with_harmonic_balance():
    # tones on a 50 MHz grid, the nonlinear current balanced by fixed point in both modes
    differential = typical_halves()[0]
    common = replace(differential, pad=None)
    coefficients = {orders: k for orders, k in KNOWN.items() if sum(orders) > 1}
    found = distortion.two_tone(coefficients, [(differential, common)])

    large = replace(differential, c_block=distortion.C_BLOCK_LARGE)
    common = replace(common, c_block=distortion.C_BLOCK_LARGE)
    size, base, emf = 1024, 50e6, 0.01
    lines = np.arange(1, size // 2)
    drive = np.array([distortion.controls(distortion.first_order(large, k * base)) for k in lines])
    unit_d = np.array([distortion.controls(distortion.channel_current(large, k * base, 1.0)) for k in lines])
    unit_c = np.array([distortion.controls(distortion.channel_current(common, k * base, 1.0)) for k in lines])
    out_drive = np.array([distortion.first_order(large, k * base)[model.OUT] for k in lines])
    out_unit = np.array([distortion.channel_current(large, k * base, 1.0)[model.OUT] for k in lines])
    source = np.zeros(len(lines), complex)
    source[[114, 116]] = emf

    def waveform(spectrum):
        full = np.zeros(size, complex)
        full[1:size // 2] = spectrum / 2
        full[size // 2 + 1:] = np.conj(spectrum[::-1]) / 2
        return np.real(np.fft.ifft(full) * size)

    def spectrum(samples):
        return 2 * (np.fft.fft(samples) / size)[1:size // 2]

    def nonlinear(x):
        return sum(k * np.prod([x[i] ** power for i, power in enumerate(orders)], axis=0)
                   for orders, k in coefficients.items())

    odd = even = np.zeros(len(lines), complex)
    for _ in range(40):
        xd, xc = drive * source[:, None] + unit_d * odd[:, None], unit_c * even[:, None]
        p = nonlinear(np.array([waveform(xd[:, i] + xc[:, i]) for i in range(3)]))
        n = nonlinear(np.array([waveform(-xd[:, i] + xc[:, i]) for i in range(3)]))
        odd, even = spectrum((p - n) / 2), spectrum((p + n) / 2)
    out = out_drive * source + out_unit * odd
    pin = distortion.emf_dbm(emf)
    assert found["lower"] == pytest.approx(pin + 10 * math.log10(abs(out[114] / out[112])), abs=0.05)
    assert found["upper"] == pytest.approx(pin + 10 * math.log10(abs(out[116] / out[118])), abs=0.05)


# Against the typed transistor run, and a planted slip

def slipped_model(tmp_path):
    copy = tmp_path / "model.py"
    copy.write_text((ROOT / "python" / "fustic_lane" / "model.py").read_text())
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(CASES / "model_slip.patch")], check=True)
    spec = importlib.util.spec_from_file_location("slipped_model", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("gain, key", [("high", "s21_db"), ("low", "s21_low_db")])
def test_model_holds_the_transistor_s21(gain, key):
    s21 = model.small_signal(typical_halves(gain))["s21"]
    assert abs(s21 - typical()["transistor"][key]) < 1


def test_planted_slip_moves_s21_past_one_db(tmp_path):
    slipped = slipped_model(tmp_path)
    assert slipped.source_per_drain is not model.source_per_drain
    s21 = slipped.small_signal(typical_halves("high", slipped))["s21"]
    assert abs(s21 - typical()["transistor"]["s21_db"]) > 1


# Block files

HEADER = ["frequency", "y_1_1", "y_1_1"]


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "empty"),
    ("frequency y_1_1 y_1_1\n5.8e9 1 2\n", "rows"),
    ("frequency y_1_1 y_1_1\n5.775e9 1 2\n5.8e9 1 x\n5.825e9 1 2\n", "unreadable"),
    ("frequency y_1_1 y_1_1\n5.775e9 1 2\n5.8e9 1\n5.825e9 1 2\n", "wrong width"),
    ("frequency s_1_1 s_1_1\n5.775e9 1 2\n5.8e9 1 2\n5.825e9 1 2\n", "header"),
    ("frequency y_1_1 y_1_1\n5.775e9 1 2\n5.8e9 nan 2\n5.825e9 1 2\n", "not finite"),
])
def test_bad_block_file_fails(tmp_path, text, message):
    path = tmp_path / "pair_y.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.read_table(path, HEADER, 3)


def test_failed_block_run_fails(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt: lna_core'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(model_bench.BenchError, match="unknown subckt"):
        model_bench.run(ROOT, tmp_path, "coils", {"HEADER": "header.spice", "NETLIST": "cells.spice"})
    fake.write_text("#!/bin/sh\nexit 1\n")
    with pytest.raises(model_bench.BenchError, match="exited with 1"):
        model_bench.run(ROOT, tmp_path, "coils", {"HEADER": "header.spice", "NETLIST": "cells.spice"})


def test_singular_matrix_needs_a_true_operating_point(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    values = {"HEADER": "header.spice", "NETLIST": "cells.spice"}
    fake.write_text("#!/bin/sh\necho 'Warning: singular matrix:  check node x'\n"
                    "echo 'Note: Starting dynamic gmin stepping'\necho 'Note: Dynamic gmin stepping completed'\n")
    fake.chmod(0o755)
    model_bench.run(ROOT, tmp_path, "coils", values)
    fake.write_text("#!/bin/sh\necho 'Warning: singular matrix:  check node x'\n"
                    "echo 'Warning: Dynamic gmin stepping failed'\necho 'Note: Transient op started'\n"
                    "echo 'Note: Transient op finished successfully'\n")
    with pytest.raises(model_bench.BenchError, match="stepping failed"):
        model_bench.run(ROOT, tmp_path, "coils", values)


def test_bench_outside_signoff_says_so(monkeypatch, capsys):
    for name in model_bench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 2
    assert "not set" in capsys.readouterr().err


def test_unreadable_parameter_record():
    record = typical()["p"]
    del record["device"]["gm"]
    with pytest.raises(ModelError):
        model.half_from_record(record)
