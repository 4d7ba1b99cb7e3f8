import importlib.util
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_neutralization_sweep_is_read():
    sweep = plots.read_s12_against_k(CASES / "neutralization" / "good.txt")
    assert list(sweep["k"]) == [0.6, 0.7, 0.8]
    assert sweep["s12_db"][1] == pytest.approx(-34.0)
    assert sweep["error_n_pct"][2] == pytest.approx(4.0)


@pytest.mark.parametrize("case", ["absent.txt", "empty.txt", "one_row.txt", "no_error_n_column.txt",
                                  "not_a_number.txt", "short_row.txt", "k_backwards.txt", "k_not_first.txt"])
def test_bad_neutralization_file_fails(case):
    with pytest.raises(plots.DatasheetError):
        plots.read_s12_against_k(CASES / "neutralization" / case)


def test_plot_fails_plainly_without_the_model_file(monkeypatch):
    monkeypatch.setattr(plots, "MODEL", types.SimpleNamespace(folder=CASES / "neutralization" / "no_model_run"))
    with pytest.raises(plots.DatasheetError, match="s12_against_k.txt is missing"):
        plots.plot_neutralization({"limits": plots.limits()})


def test_last_printed_figure_counts():
    run = types.SimpleNamespace(folder=CASES / "run_logs" / "good")
    assert plots.figures(run, ("s21_db", "s11_db")) == {"s21_db": 11.865, "s11_db": -15.321}


@pytest.mark.parametrize("case", ["unreadable", "missing_figure", "absent"])
def test_bad_run_log_fails(case):
    run = types.SimpleNamespace(folder=CASES / "run_logs" / case)
    with pytest.raises(plots.DatasheetError):
        plots.figures(run, ("s21_db", "s11_db"))


def test_limits_come_from_the_specification():
    rows = plots.limits()
    assert plots.limit(rows, "s12", "max") == -25
    assert plots.limit(rows, "nf", "max") == 4.5
    with pytest.raises(plots.DatasheetError):
        plots.limit(rows, "s12", "min")


def test_design_coupling_of_lna_top():
    assert plots.design_coupling(ROOT / "spice" / "lna_top.spice") == pytest.approx(0.7)
