import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from fustic_lane import model, model_bench
from fustic_lane.model import ModelError, Network

ROOT = Path(__file__).resolve().parents[1]
COILS = ROOT / "spice" / "lna_coils.spice"
OMEGA = 2 * math.pi * model.FREQUENCY


def two_port_s(network):
    return model.s_from_y(network.reduce(("1", "2")))


# Known networks

def test_matched_lossless_pi_section():
    network = Network(model.FREQUENCY, ("1", "2"))
    network.capacitor("1", "0", 1 / (OMEGA * model.Z0))
    network.windings([("1", "2")], [[model.Z0 / OMEGA]])
    network.capacitor("2", "0", 1 / (OMEGA * model.Z0))
    s = two_port_s(network)
    assert abs(s[0, 0]) < 1e-9
    assert s[1, 0] == pytest.approx(-1j, abs=1e-9)
    assert np.allclose(s.conj().T @ s, np.eye(2), atol=1e-9)


@pytest.mark.parametrize("resistance", [25.0, 50.0, 200.0])
def test_series_resistor_s_parameters_and_noise(resistance):
    network = Network(model.FREQUENCY, ("1", "2"))
    network.resistor("1", "2", resistance, model.T0)
    s = two_port_s(network)
    assert s[0, 0] == pytest.approx(resistance / (resistance + 2 * model.Z0))
    assert s[1, 0] == pytest.approx(2 * model.Z0 / (resistance + 2 * model.Z0))

    network.resistor("1", "0", model.Z0, model.T0, source=True)
    network.resistor("2", "0", model.Z0)
    total, source = network.output_noise(network.impedance(), "2")
    assert 10 * math.log10(total / source) == pytest.approx(10 * math.log10(1 + resistance / model.Z0))


def test_differential_matches_the_sparams_bench_formulas():
    rng = np.random.default_rng(7)
    s = 0.3 * (rng.normal(size=(4, 4)) + 1j * rng.normal(size=(4, 4)))
    sdd = model.differential(s)
    assert sdd[1, 0] == pytest.approx((s[2, 0] - s[2, 1] - s[3, 0] + s[3, 1]) / 2)
    assert sdd[0, 0] == pytest.approx((s[0, 0] - s[0, 1] - s[1, 0] + s[1, 1]) / 2)
    assert sdd[0, 1] == pytest.approx((s[0, 2] - s[0, 3] - s[1, 2] + s[1, 3]) / 2)


def test_crossed_outputs_flip_the_differential_gain():
    def pair(crossed):
        network = Network(model.FREQUENCY, model.PORTS)
        outputs = ("out_n", "out_p") if crossed else ("out_p", "out_n")
        network.resistor("rf_inp", outputs[0], 30.0)
        network.resistor("rf_inn", outputs[1], 30.0)
        return model.differential(model.s_from_y(network.reduce(model.PORTS)))

    straight, crossed = pair(False), pair(True)
    assert straight[1, 0] == pytest.approx(2 * model.Z0 / (30.0 + 2 * model.Z0))
    assert crossed[1, 0] == pytest.approx(-straight[1, 0])


@pytest.mark.parametrize("reversed_secondary, sign", [(False, 1), (True, -1)])
def test_coupled_winding_polarity(reversed_secondary, sign):
    primary, secondary, coupling = 2e-9, 0.5e-9, 0.6
    mutual = coupling * math.sqrt(primary * secondary)
    network = Network(model.FREQUENCY, ("a", "c"))
    terminal = ("0", "c") if reversed_secondary else ("c", "0")
    network.windings([("a", "0"), terminal], [[primary, mutual], [mutual, secondary]])
    voltages = network.impedance() @ network.injection("a")
    assert network.read(voltages, "c") == pytest.approx(sign * 1j * OMEGA * mutual)


# Weakly nonlinear terms

def amplifier(gm, load):
    """A transconductor with its gate terminated in Z0, driven from a Z0 source."""
    network = Network(model.FREQUENCY, ("g", "d"))
    network.resistor("g", "0", model.Z0)
    network.resistor("g", "0", model.Z0)
    network.transconductance("d", "0", "g", "0", gm)
    network.resistor("d", "0", load)
    return network


def solved(network):
    return {"fundamental": (network, network.impedance())}


def test_cubic_intercept_of_a_matched_transconductor():
    gm, gm3 = 0.04, -0.08
    network = amplifier(gm, 200.0)
    drive = network.injection("g") / model.Z0
    gain, cubic = model.cubic_response(solved(network), drive, "d", "0",
                                       [model.Device("g", "0", "d", 0.0, gm3)])
    assert gain == pytest.approx(-gm * 200.0 / 2)
    # the matched source halves the EMF at the gate
    amplitude = math.sqrt(4 / 3 * abs(gm / gm3))
    assert model.intercept_emf(cubic) == pytest.approx(2 * amplitude)
    assert model.available_dbm(model.intercept_emf(cubic), model.Z0) == pytest.approx(
        10 * math.log10(amplitude ** 2 / model.Z0 / 2 / 1e-3))
    ratio = 20 * math.log10(model.compression_emf(cubic) / model.intercept_emf(cubic))
    assert ratio == pytest.approx(-9.64, abs=0.01)


def test_expanding_cubic_has_no_compression_point():
    network = amplifier(0.04, 200.0)
    drive = network.injection("g") / model.Z0
    _, cubic = model.cubic_response(solved(network), drive, "d", "0",
                                    [model.Device("g", "0", "d", 0.0, +0.08)])
    with pytest.raises(ModelError):
        model.compression_emf(cubic)


@pytest.mark.parametrize("gm2", [0.0, 0.065, -0.065])
def test_square_term_through_source_degeneration(gm2):
    # i = g1 v + g2 v^2 + g3 v^3 with v = E - R i reverts to
    # i = a1 E + a3 E^3 + ..., a1 = g1 b, a3 = b^4 (g3 - 2 R g2^2 b), b = 1 / (1 + g1 R)
    gm, gm3, degeneration, load = 0.04, -0.08, 10.0, 200.0
    network = Network(model.FREQUENCY, ("g", "s", "d"))
    network.resistor("g", "0", 1e-6)
    network.transconductance("d", "s", "g", "s", gm)
    network.resistor("s", "0", degeneration)
    network.resistor("d", "0", load)
    z = network.impedance()
    solutions = {key: (network, z) for key in ("fundamental", "difference", "double")}
    drive = network.injection("g") / 1e-6
    _, cubic = model.cubic_response(solutions, drive, "d", "0", [model.Device("g", "s", "d", gm2, gm3)])
    b = 1 / (1 + gm * degeneration)
    a1, a3 = gm * b, b ** 4 * (gm3 - 2 * degeneration * gm2 ** 2 * b)
    assert model.intercept_emf(cubic) == pytest.approx(math.sqrt(4 / 3 * abs(a1 / a3)), rel=1e-6)


def test_square_term_needs_its_networks():
    network = amplifier(0.04, 200.0)
    with pytest.raises(ModelError):
        model.cubic_response(solved(network), network.injection("g"), "d", "0",
                             [model.Device("g", "0", "d", 0.065, -0.08)])


def test_pair_terms_of_a_known_polynomial():
    offset = np.concatenate(([0.0], np.linspace(-0.12, 0.12, 25)))
    vgs = 0.75 + offset
    current = 7e-3 + 0.04 * offset + 0.065 * offset ** 2 - 0.08 * offset ** 3
    assert model.pair_terms(vgs, current) == pytest.approx((0.04, 0.065, -0.08), rel=1e-6)


def test_pair_terms_need_points_on_both_sides():
    offset = np.linspace(0.0, 0.1, 20)
    with pytest.raises(ModelError):
        model.pair_terms(0.75 + offset, 7e-3 + 0.04 * offset)


# Coils

def test_parsed_coils():
    coils = model.read_coils(COILS, params={"k": 0.7})
    halves = coils.halves()
    for side in model.SIDES:
        half = halves[side]
        assert half.gate.inductance == pytest.approx(4.5e-9)
        assert half.drain.inductance == pytest.approx(1.15e-9)
        assert half.source.inductance == pytest.approx(0.25e-9)
        assert half.drain.quality() == pytest.approx(8.0, rel=1e-6)
        assert half.turns_ratio == pytest.approx(2.145, abs=1e-3)
        assert half.signed_coupling == pytest.approx(0.7)


def test_reversed_source_winding_flips_its_coupling(tmp_path):
    text = COILS.read_text()
    assert "Ls_p src_p ls_p {ls}" in text
    path = tmp_path / "lna_coils.spice"
    path.write_text(text.replace("Ls_p src_p ls_p {ls}", "Ls_p ls_p src_p {ls}"))
    halves = model.read_coils(path).halves()
    assert halves["p"].source.polarity == -1
    assert halves["p"].signed_coupling == pytest.approx(-0.7)
    assert halves["n"].signed_coupling == pytest.approx(0.7)


def test_spaces_inside_an_expression(tmp_path):
    path = tmp_path / "lna_coils.spice"
    path.write_text(COILS.read_text().replace("Rld_p ld_p rf_outp {rq*ld}", "Rld_p ld_p rf_outp { rq * ld }"))
    assert model.read_coils(path).halves()["p"].drain.quality() == pytest.approx(8.0, rel=1e-6)


def test_instance_parameter_overrides_the_default():
    assert model.read_coils(COILS, params={"k": 0.6}).halves()["n"].coupling == pytest.approx(0.6)


def test_missing_coil_file_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.read_coils(tmp_path / "lna_coils.spice")


@pytest.mark.parametrize("old, new", [
    ("Lg_p rf_inp lg_p {lg}", "Lg_p rf_inp lg_p {lgg}"),
    ("Lg_p rf_inp lg_p {lg}", "Lg_p rf_inp lg_p"),
    ("K_p Ld_p Ls_p {k}", "K_p Ld_p Ls_p 1.5"),
    ("K_p Ld_p Ls_p {k}", "K_p Ld_p Lx_p {k}"),
    (".subckt lna_coils", ".subckt other_coils"),
    (".ends lna_coils", ""),
    ("Rls_p ls_p vss {rq*ls}", "Rls_p ls_p vss {rq*ls}\nQx ls_p vss 1"),
])
def test_garbled_coil_file_fails(tmp_path, old, new):
    text = COILS.read_text()
    assert old in text
    path = tmp_path / "lna_coils.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(ModelError):
        model.read_coils(path).halves()


def test_spice_values():
    assert model.evaluate("4.7n", {}) == pytest.approx(4.7e-9)
    assert model.evaluate("10Meg", {}) == pytest.approx(1e7)
    assert model.evaluate("{2*3*lg}", {"lg": 1e-9}) == pytest.approx(6e-9)
    assert model.evaluate("{1.5p*2}", {}) == pytest.approx(3e-12)
    with pytest.raises(ValueError):
        model.evaluate("{__import__('os')}", {})


# Block outputs

def write_columns(path, names, rows):
    header = " ".join(f"{name} {name}" for name in names)
    path.write_text(f" frequency {header}\n" + "\n".join(" ".join(map(str, row)) for row in rows) + "\n")


def test_read_complex_columns(tmp_path):
    path = tmp_path / "y.txt"
    write_columns(path, ["y_1_1"], [[5.8e9, 0.01, -0.02]])
    columns = model.read_columns(path, ["y_1_1"])
    assert columns["y_1_1"][0] == pytest.approx(0.01 - 0.02j)


@pytest.mark.parametrize("rows", [
    [],
    [[5.8e9, 0.01]],
    [[5.8e9, 0.01, "abc"]],
    [[5.8e9, 0.01, float("nan")]],
])
def test_garbled_block_output_fails(tmp_path, rows):
    path = tmp_path / "y.txt"
    write_columns(path, ["y_1_1"], rows)
    with pytest.raises(ModelError):
        model.read_columns(path, ["y_1_1"])


def test_missing_block_output_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.read_block_results(tmp_path, 27.0)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "y.txt"
    write_columns(path, ["y_1_1"], [[5.8e9, 0.01, 0.0]])
    with pytest.raises(ModelError, match="y_1_2"):
        model.read_columns(path, ["y_1_1", "y_1_2"])


# Picking the worst

@pytest.mark.parametrize("values, expected", [
    ([-9.3, -190.7], -190.7),
    ([-190.7, -9.3], -190.7),
    ([20.0, -25.0], -25.0),
    ([-25.0, 20.0], -25.0),
])
def test_worst_side(values, expected):
    assert model.worst(values) == expected


# Bench pieces

def test_top_without_coils():
    text, nodes, params, core = model_bench.top_without_coils((ROOT / "spice" / "lna_top.spice").read_text())
    assert "lna_coils" not in text
    assert core == "xcore"
    assert params == {"k": pytest.approx(0.7), "q": pytest.approx(8)}
    assert nodes[-1] == "0"
    assert " vss" not in text


FLAT = """
.subckt lna_core gin_p gin_n src_p src_n rf_outp rf_outn iref det rep vbias vdd vss
X1 rf_outp g1 src_p vss sg13_lv_nmos w=2.5u l=0.13u
X2 src_n g2 rf_outn vss sg13_lv_nmos w=2.5u l=0.13u
.ends lna_core
"""

NESTED = """
.subckt half d g s b
XM1 d g s b sg13_lv_nmos w=2.5u l=0.13u
.ends half
.subckt pair outp outn srcp srcn vss
Xp outp gate_p srcp vss half
Xn outn gate_n srcn vss half
.ends pair
.subckt lna_core gin_p gin_n src_p src_n rf_outp rf_outn iref det rep vbias vdd vss
Xpair rf_outp rf_outn src_p src_n vss pair
.ends lna_core
"""


def test_gate_nets_flat_and_nested():
    assert model_bench.gate_nets(FLAT) == {"p": "g1", "n": "g2"}
    assert model_bench.gate_nets(NESTED) == {"p": "xpair.gate_p", "n": "xpair.gate_n"}


def test_missing_gate_net_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.gate_nets(FLAT.replace("src_n g2", "src_p g2"))


def test_template_left_unfilled_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.fill("a @ONE@ @TWO@", {"ONE": "1"})


def test_bench_without_signoff_fails(monkeypatch):
    for name in model_bench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 2


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_failed_simulation_is_reported(tmp_path):
    (tmp_path / "bad.sp").write_text("bad deck\nR1 a 0 1k\nQ1 a b\n.control\nop\n.endc\n.end\n")
    assert model_bench.run_ngspice(tmp_path, "bad.sp") is not None


# The LNA on a synthetic core

def synthetic_block(temperature_c=27.0):
    """Two halves of Cgs, Cgd, gm and a tank capacitor, with the gate on gin."""

    def core(frequency):
        omega = 2 * math.pi * frequency
        network = Network(frequency, model.CORE_NODES)
        for side in model.SIDES:
            gate, source, drain = f"gin_{side}", f"src_{side}", f"rf_out{side}"
            network.capacitor(gate, source, 110e-15)
            network.capacitor(gate, drain, 30e-15)
            network.transconductance(drain, source, gate, source, 0.04)
            network.resistor(drain, source, 2000.0)
            network.capacitor(drain, "0", 400e-15)
            network.resistor(gate, "0", 18e3)
        return network.y

    frequencies = np.array([5.725e9, 5.8e9, 5.85e9])
    mixing = np.array([model.TONE_SPACING, 2 * model.FREQUENCY])
    gates = np.zeros((2, 6))
    gates[0, 0] = gates[1, 1] = 1.0
    offset = np.concatenate(([0.0], np.linspace(-0.12, 0.12, 25)))
    current = 7e-3 + 0.04 * offset + 0.065 * offset ** 2 - 0.08 * offset ** 3
    return model.BlockResults(
        frequencies, np.array([core(f) for f in frequencies]), np.zeros((3, 6, 6)),
        np.array([gates] * 3), np.array([np.diag([1e-4 + 1e-3j, 1e-4 + 1e-3j])] * 3),
        mixing, np.array([core(f) for f in mixing]), np.array([gates] * 2),
        {side: (0.75 + offset, current) for side in model.SIDES}, temperature_c)


def test_reversed_winding_moves_the_model_neutralization(tmp_path):
    block = synthetic_block()
    clean = model.LnaModel(model.read_coils(COILS), block)
    path = tmp_path / "lna_coils.spice"
    path.write_text(COILS.read_text().replace("Ls_p src_p ls_p {ls}", "Ls_p ls_p src_p {ls}"))
    reversed_p = model.LnaModel(model.read_coils(path), block)

    assert 0.3 < clean.k_null < 0.99
    assert reversed_p.k_null == pytest.approx(clean.k_null, abs=1e-4)
    sides = clean.neutralization_by_side
    assert sides["p"] == pytest.approx(sides["n"])
    assert sides["p"] == pytest.approx(100 * (0.7 - clean.k_null) / clean.k_null)
    assert reversed_p.neutralization_error_pct == pytest.approx(100 * (-0.7 - clean.k_null) / clean.k_null)
    assert reversed_p.neutralization_by_side["n"] == pytest.approx(sides["n"])
    assert reversed_p.s12_db > clean.s12_db + 10

    grid = np.linspace(0.1, 0.95, 18)
    s12, errors = clean.s12_against_k(grid)
    assert abs(grid[np.argmin(s12)] - clean.k_null) <= 0.05
    assert errors["p"] == pytest.approx(100 * (grid - clean.k_null) / clean.k_null)


def test_model_figures_are_finite():
    figures = model.LnaModel(model.read_coils(COILS), synthetic_block()).figures()
    assert all(math.isfinite(value) for value in figures.values())
    assert figures["nf_db"] > 0
