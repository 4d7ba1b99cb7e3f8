import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "check_rules.py"
sys.path.insert(0, str(SCRIPT.parent))

import check_rules  # noqa: E402

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL1, METAL2, TOP_METAL2 = (8, 0), (10, 0), (134, 0)


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def counts(path, capsys):
    assert check_rules.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = [line for line in lines if not line.startswith("#")]
    assert [line.split(" = ")[0] for line in figures] == ["lu_b_violations", "wide_space_violations"]
    return tuple(int(line.split(" = ")[1]) for line in figures)


def tie(x1, y1, x2, y2):
    xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2)),
            (CONT, (xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08))]


def side_by_side(layer, first, second, gap, length, run=None, swap=False):
    run = length if run is None else run
    left = (layer, (0, 0, first, length))
    right = (layer, (first + gap, length - run, first + gap + second, 2 * length - run))
    return [right, left] if swap else [left, right]


# LU.b

STRIP = (ACTIV, (0, 0, 45, 1))


def test_strip_tied_at_one_end(tmp_path, capsys):
    path = write_gds(tmp_path / "one_end.gds", [STRIP] + tie(-2, 0, -1, 1))
    assert counts(path, capsys)[0] == 1


def test_strip_tied_at_both_ends(tmp_path, capsys):
    # Ties run 5 um beside each end, 1 um off the strip. The farthest strip
    # point is (22.5, 0), hypot(17.5, 2) = 17.6 um from the nearer tie.
    shapes = [STRIP] + tie(0, 2, 5, 3) + tie(40, 2, 45, 3)
    assert counts(write_gds(tmp_path / "both.gds", shapes), capsys)[0] == 0


@pytest.mark.parametrize("length, expected", [(19.9, 0), (20.1, 1)])
def test_reach_along_strip(tmp_path, capsys, length, expected):
    # Butted tie, so the strip end lies exactly its length from the tie
    path = write_gds(tmp_path / "butted.gds", [(ACTIV, (0, 0, length, 1))] + tie(-1, 0, 0, 1))
    assert counts(path, capsys)[0] == expected


@pytest.mark.parametrize("corner, expected", [(14.0, 0), (14.2, 1)])
def test_reach_is_euclidean(tmp_path, capsys, corner, expected):
    # Far corner at hypot(14, 14) = 19.80 um or hypot(14.2, 14.2) = 20.08 um
    # from the tie corner at the origin. A square halo would pass both.
    shapes = [(ACTIV, (13, 13, corner, corner))] + tie(-1, -1, 0, 0)
    assert counts(write_gds(tmp_path / "diagonal.gds", shapes), capsys)[0] == expected


@pytest.mark.parametrize("well, expected", [
    (None, 1),
    ((-3, -3, 3, 4), 1),
    ((18, -3, 35, 4), 0),
])
def test_tie_and_well(tmp_path, capsys, well, expected):
    # Only the part of the 30 um strip outside the well needs a tie
    shapes = [(ACTIV, (0, 0, 30, 1))] + tie(-2, 0, -1, 1)
    if well:
        shapes.append((NWELL, well))
    assert counts(write_gds(tmp_path / "well.gds", shapes), capsys)[0] == expected


def test_tie_needs_contact(tmp_path, capsys):
    shapes = [(ACTIV, (0, 0, 15, 1)), (ACTIV, (-2, 0, -1, 1)), (PSD, (-2, 0, -1, 1))]
    assert counts(write_gds(tmp_path / "no_cont.gds", shapes), capsys)[0] == 1


# Wide-metal spacing

@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.22, 0)])
def test_metal1_wide_pair(tmp_path, capsys, gap, expected, swap):
    shapes = side_by_side(METAL1, 0.5, 0.5, gap, 5, swap=swap)
    assert counts(write_gds(tmp_path / "pair.gds", shapes), capsys) == (0, expected)


@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.22, 0)])
def test_metal1_wide_beside_narrow(tmp_path, capsys, gap, expected, wide_left):
    widths = (0.5, 0.2) if wide_left else (0.2, 0.5)
    shapes = side_by_side(METAL1, *widths, gap, 5)
    assert counts(write_gds(tmp_path / "mixed.gds", shapes), capsys) == (0, expected)


@pytest.mark.parametrize("width, run, expected", [
    (0.3, 5, 0), (0.301, 5, 1), (0.5, 1.0, 0), (0.5, 1.001, 1),
])
def test_metal1_thresholds(tmp_path, capsys, width, run, expected):
    shapes = side_by_side(METAL1, width, 0.2, 0.219, 5, run=run)
    assert counts(write_gds(tmp_path / "edge.gds", shapes), capsys) == (0, expected)


def test_metal1_merged_before_width(tmp_path, capsys):
    # Two abutting 0.25 um halves form one 0.5 um line
    shapes = [(METAL1, (0, 0, 0.25, 5)), (METAL1, (0.25, 0, 0.5, 5)), (METAL1, (0.71, 0, 0.91, 5))]
    assert counts(write_gds(tmp_path / "halves.gds", shapes), capsys) == (0, 1)


def test_narrow_pair_not_checked(tmp_path, capsys):
    shapes = side_by_side(METAL1, 0.2, 0.2, 0.18, 5)
    assert counts(write_gds(tmp_path / "narrow.gds", shapes), capsys) == (0, 0)


@pytest.mark.parametrize("layer", [(10, 0), (30, 0), (50, 0), (67, 0)])
@pytest.mark.parametrize("width, gap, expected", [(0.391, 0.239, 1), (0.391, 0.24, 0), (0.39, 0.239, 0)])
def test_upper_metals(tmp_path, capsys, layer, width, gap, expected):
    shapes = side_by_side(layer, width, width, gap, 5)
    assert counts(write_gds(tmp_path / "upper.gds", shapes), capsys) == (0, expected)


@pytest.mark.parametrize("layer", [METAL1, METAL2])
@pytest.mark.parametrize("width, run, gap, expected", [
    (10.5, 10.5, 0.59, 1), (10.5, 10.5, 0.6, 0),
    (10.001, 10.001, 0.599, 1), (10.001, 10.0, 0.599, 0), (10.0, 10.001, 0.599, 0),
])
def test_very_wide(tmp_path, capsys, layer, width, run, gap, expected):
    shapes = side_by_side(layer, width, width, gap, 12, run=run)
    assert counts(write_gds(tmp_path / "very_wide.gds", shapes), capsys) == (0, expected)


@pytest.mark.parametrize("width, run, gap, expected", [
    (5.5, 50.5, 4.99, 1), (5.5, 50.5, 5.0, 0),
    (5.001, 50.001, 4.999, 1), (5.001, 50.0, 4.999, 0), (5.0, 50.001, 4.999, 0),
])
def test_top_metal2(tmp_path, capsys, width, run, gap, expected):
    shapes = side_by_side(TOP_METAL2, width, width, gap, 60, run=run)
    assert counts(write_gds(tmp_path / "top.gds", shapes), capsys) == (0, expected)


# Bad input

def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def assert_refused(result):
    assert result.returncode != 0
    assert "violations" not in result.stdout
    assert result.stderr.strip()


def test_missing_gds(tmp_path):
    assert_refused(run_script(tmp_path / "absent.gds"))


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    assert_refused(run_script(path))


def test_truncated_gds(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", side_by_side(METAL1, 0.5, 0.5, 0.21, 5))
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[:60])
    assert_refused(run_script(path))


def test_oasis_refused(tmp_path):
    layout = db.Layout()
    layout.create_cell("TOP").shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "layout.gds"
    options = db.SaveLayoutOptions()
    options.format = "OASIS"
    layout.write(str(path), options)
    assert_refused(run_script(path))


def test_empty_top_cell(tmp_path):
    assert_refused(run_script(write_gds(tmp_path / "empty.gds", [])))


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("A", "B"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert_refused(run_script(path))
    chosen = run_script(path, "--top", "B")
    assert chosen.returncode == 0
    assert chosen.stdout.splitlines()[:2] == ["lu_b_violations = 0", "wide_space_violations = 0"]


# netlist of the measured cell

def test_netlist_must_hold_the_cell(tmp_path, capsys):
    path = write_gds(tmp_path / "strip.gds", [STRIP] + tie(-2, 0, -1, 1))
    good = tmp_path / "good.spice"
    good.write_text(".subckt TOP a b\n.ends TOP\n")
    other = tmp_path / "other.spice"
    other.write_text(".subckt lna_core a b\n.ends lna_core\n")
    assert check_rules.main([str(path), "--netlist", str(good)]) == 0
    assert check_rules.main([str(path), "--netlist", str(other)]) == 2
    assert check_rules.main([str(path), "--netlist", str(tmp_path / "missing.spice")]) == 2
    lines = capsys.readouterr().out.splitlines()
    assert sum(line.startswith("lu_b_violations") for line in lines) == 1
