#!/usr/bin/env python3
"""The kit's antenna deck on drawn cells, with a count of markers per rule."""
import argparse
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

RUNNER = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
DECK = "antenna.drc"

# Rules that the deck defines in every report, even a clean one. A report that
# lacks one of them did not come from a whole antenna run.
EXPECTED_RULES = ("Ant.a", "Ant.b_Metal1", "Ant.b_TopMetal1", "Ant.b_TopMetal2", "Ant.e_Metal1")


class ReportError(Exception):
    pass


def read_report(path, cell):
    """Marker counts by rule, from a KLayout report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{path}: not a readable report ({error})")
    if root.tag != "report-database":
        raise ReportError(f"{path}: root element is {root.tag}, not report-database")
    generator = root.findtext("generator") or ""
    if DECK not in generator:
        raise ReportError(f"{path}: written by '{generator}', not the kit's {DECK}")
    if root.findtext("top-cell") != cell:
        raise ReportError(f"{path}: top cell is {root.findtext('top-cell')}, not {cell}")

    categories = root.find("categories")
    if categories is None:
        raise ReportError(f"{path}: no rule categories")
    counts = {}
    for category in categories.findall("category"):
        name = category.findtext("name")
        if not name:
            raise ReportError(f"{path}: a rule category without a name")
        counts[name] = 0
    missing = [rule for rule in EXPECTED_RULES if rule not in counts]
    if missing:
        raise ReportError(f"{path}: rules {', '.join(missing)} are not in the report")

    items = root.find("items")
    if items is None:
        raise ReportError(f"{path}: no item list")
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in counts:
            raise ReportError(f"{path}: a marker under unknown rule '{name}'")
        counts[name] += 1
    return counts


def run_cell(gds, run_dir, pdk_root):
    cell = gds.stem
    folder = run_dir / cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = [sys.executable, str(pdk_root / RUNNER), f"--path={gds}", f"--topcell={cell}",
               "--antenna_only", "--mp=1", f"--run_dir={folder}"]
    print("antenna:", " ".join(command), flush=True)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)

    reports = sorted(folder.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise ReportError(f"{cell}: {len(reports)} antenna reports in {folder}, see {folder / 'run.log'}")
    counts = read_report(reports[0], cell)

    # The runner exits 1 on violations and 0 on a clean run. Any other code,
    # or a code that disagrees with the report, is a failed run.
    errors = sum(counts.values())
    if result.returncode not in (0, 1) or (result.returncode == 1) != (errors > 0):
        raise ReportError(f"{cell}: runner exit code {result.returncode} with {errors} markers, "
                          f"see {folder / 'run.log'}")
    return reports[0], counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path, help="a GDS whose file name is its top cell")
    parser.add_argument("--run-dir", type=Path, default=Path("build/antenna"))
    args = parser.parse_args()
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

    failed = False
    for gds in args.gds:
        if not gds.is_file():
            print(f"antenna: {gds} is missing")
            failed = True
            continue
        try:
            report, counts = run_cell(gds, args.run_dir, pdk_root)
        except ReportError as error:
            print(f"antenna: {error}")
            failed = True
            continue
        errors = sum(counts.values())
        print(f"antenna: {gds.stem}, {errors} errors ({report})")
        for rule, count in counts.items():
            print(f"  {rule:20} {count}")
        failed |= errors > 0

    print("antenna: FAIL" if failed else "antenna: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
