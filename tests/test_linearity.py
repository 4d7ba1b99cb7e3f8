import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "linearity"

spec = importlib.util.spec_from_file_location("linearity", ROOT / "doc" / "linearity.py")
linearity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linearity)

PRODUCTS = ("iip3_low_dbm", "iip3_high_dbm", "iip3_dbm")


def read_case(name, names=PRODUCTS):
    return linearity.read_figures((CASES / name).read_text(), names, name)


# P1dB interpolation

def test_p1db_between_the_two_levels_around_it():
    levels = (-30, -4, -3, -2, -1)
    gains = (12.0, 11.8, 11.4, 10.6, 9.5)
    point, bracket = linearity.p1db(levels, gains, "sweep")
    assert bracket == (-3, -2)
    assert point == pytest.approx(-3 + 0.4 / 0.8)


def test_p1db_after_gain_expansion():
    point, bracket = linearity.p1db((-17, 10, 12, 14), (-1.0, -0.7, -1.5, -2.5), "sweep")
    assert bracket == (12, 14)
    assert point == pytest.approx(13.0)


def test_sweep_that_never_compresses_fails():
    with pytest.raises(linearity.LinearityError, match="never compresses"):
        linearity.p1db((-30, -5, 0), (12.0, 11.8, 11.1), "sweep")


# worse product

def test_worse_product_lower():
    assert linearity.worse_product(5.2, 9.95) == (5.2, "lower")


def test_worse_product_upper():
    assert linearity.worse_product(21.3, 19.3) == (19.3, "upper")


# strong-signal crossing

def test_drain_source_crossing():
    level, bracket = linearity.rising_crossing((-12, -10, -8), (1.25, 1.35, 1.55), 1.45, "sweep")
    assert bracket == (-10, -8)
    assert level == pytest.approx(-9.0)


def test_crossing_never_reached_fails():
    with pytest.raises(linearity.LinearityError, match="never reaches"):
        linearity.rising_crossing((-12, -10), (1.2, 1.3), 1.45, "sweep")


# reading printed figures

def test_printed_figures_are_read():
    figures = read_case("two_tone_run.log", PRODUCTS + ("bypass_dc_ua",))
    assert figures == {"iip3_low_dbm": 5.2, "iip3_high_dbm": 9.95, "iip3_dbm": 5.2, "bypass_dc_ua": 0.00532}


@pytest.mark.parametrize("name, message", [
    ("garbled_run.log", "unreadable figure"),
    ("nan_run.log", "printed as nan"),
    ("missing_run.log", "no iip3_low_dbm, iip3_dbm printed"),
])
def test_bad_figure_fails(name, message):
    with pytest.raises(linearity.LinearityError, match=message):
        read_case(name)


def test_figure_printed_twice_with_two_values_fails():
    text = (CASES / "two_tone_run.log").read_text() + "iip3_dbm = 9.95\n"
    with pytest.raises(linearity.LinearityError, match="printed twice"):
        linearity.read_figures(text, PRODUCTS, "run")


def test_missing_run_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(linearity, "RUNS", tmp_path / "build" / "linearity")
    monkeypatch.setattr(linearity, "ROOT", tmp_path)
    run = linearity.Run("two_tone", "typical", 0, -35)
    with pytest.raises(linearity.LinearityError, match="no such run folder"):
        run.figures(PRODUCTS)
