"""The antenna report reader of layout/antenna.py."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import antenna  # noqa: E402

CASES = Path(__file__).parent / "cases" / "antenna"


def test_clean_report_counts_every_rule_at_zero():
    counts = antenna.read_report(CASES / "clean.lyrdb", "lna_core")
    assert set(antenna.EXPECTED_RULES) <= set(counts)
    assert sum(counts.values()) == 0


def test_markers_are_counted_by_rule():
    counts = antenna.read_report(CASES / "flagged.lyrdb", "lna_core")
    assert counts["Ant.b_TopMetal1"] == 2
    assert counts["Ant.b_TopMetal2"] == 1
    assert sum(counts.values()) == 3


def test_missing_report_fails(tmp_path):
    with pytest.raises(antenna.ReportError):
        antenna.read_report(tmp_path / "absent.lyrdb", "lna_core")


def test_truncated_report_fails(tmp_path):
    text = (CASES / "flagged.lyrdb").read_text()
    path = tmp_path / "cut.lyrdb"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(antenna.ReportError):
        antenna.read_report(path, "lna_core")


def test_report_of_another_deck_fails(tmp_path):
    text = (CASES / "clean.lyrdb").read_text().replace("antenna.drc", "sg13g2_maximal.drc")
    path = tmp_path / "other.lyrdb"
    path.write_text(text)
    with pytest.raises(antenna.ReportError):
        antenna.read_report(path, "lna_core")


def test_report_of_another_cell_fails():
    with pytest.raises(antenna.ReportError):
        antenna.read_report(CASES / "clean.lyrdb", "lna_ip")


def test_report_without_a_rule_fails(tmp_path):
    text = (CASES / "clean.lyrdb").read_text().replace("<name>Ant.b_TopMetal1</name>", "<name>Other</name>")
    path = tmp_path / "short.lyrdb"
    path.write_text(text)
    with pytest.raises(antenna.ReportError):
        antenna.read_report(path, "lna_core")


def test_marker_under_an_unknown_rule_fails(tmp_path):
    text = (CASES / "flagged.lyrdb").read_text().replace("<category>'Ant.b_TopMetal2'</category>",
                                                         "<category>'Ant.z'</category>")
    path = tmp_path / "unknown.lyrdb"
    path.write_text(text)
    with pytest.raises(antenna.ReportError):
        antenna.read_report(path, "lna_core")
