"""Stock OpenROAD flow on lna_decoder, then its slack and violation counts."""

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
TOOLS = ["make", "yosys", "openroad", "sta", "klayout"]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
KIT_FILLER = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/scripts/filler.py"
KIT_CDL = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
SYNTHESIZED = ROOT / "build" / "lna_decoder_gates.v"
BLOCK_GDS = ROOT / "build" / "gds" / "lna_decoder.gds"
BLOCK_CDL = ROOT / "build" / "lna_decoder.cdl"
CORNERS = {
    "slow": KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"(-?\d+(?:\.\d+)?)"
PHYSICAL_CELLS = re.compile(r"fill|decap|tap|tie|antenna")
DENSITY_RULES = re.compile(r"^(AFil|GFil|M\dFil|TM\dFil)\.|^M\d\.j/k$|^TM\d\.c/d$")
EDGE_SEAL = (39, 0)
TOP_METAL_FILL = [(126, 22), (134, 22)]


class FlowError(Exception):
    pass


def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    text = log.read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")
    return text


def last_match(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"no {what} found")
    return found[-1]


def need(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def read(path):
    return need(path).read_text()


def stock_flow(flow_home, env):
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}"]
    run(make, WORK / "flow.log", env)
    return tuple(WORK / part / "ihp-sg13g2" / "lna_decoder" / "base" for part in ("results", "reports", "logs"))


# Detailed router and antenna checker
def route_violations(reports, logs):
    log = read(logs / "5_2_route.log")
    reported = len(re.findall(r"violation type:", read(reports / "5_route_drc.rpt")))
    logged = int(last_match(r"DRT-0199\]\s+Number of violations = (\d+)", log, "detailed routing count"))
    antenna = int(last_match(r"ANT-0002\] Found (\d+) net violations", log, "antenna count"))
    return max(reported, logged), antenna


# Routed cells against the synthesized ones
def logic_cells(path):
    text = re.sub(r"//.*|/\*.*?\*/", "", read(path), flags=re.S)
    cells = re.findall(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\(", text, re.M)
    return Counter(cell for cell, _ in cells if not PHYSICAL_CELLS.search(cell))


def netlist_changes(results):
    synthesized = logic_cells(SYNTHESIZED)
    routed = logic_cells(results / "6_final.v")
    added = routed - synthesized
    dropped = synthesized - routed
    print(f"# routed netlist: {sum(routed.values())} logic cells, "
          f"{sum(added.values())} added and {sum(dropped.values())} dropped against {SYNTHESIZED.name}")
    if added or dropped:
        changes = [f"+{cell}" for cell in sorted(added.elements())] + \
                  [f"-{cell}" for cell in sorted(dropped.elements())]
        raise FlowError("the routed decoder is not the simulated one: " + " ".join(changes))


# Die from the flow's configuration, in database units
def die_box(dbu):
    text = read(FLOW / "config.mk")
    corners = last_match(rf"^export DIE_AREA = {NUMBER} {NUMBER} {NUMBER} {NUMBER}$", text, "DIE_AREA")
    left, bottom, right, top = (round(float(value) / dbu) for value in corners)
    return db.Box(left, bottom, right, top)


# Kit's Activ, GatPoly, metal and TopMetal fill over the flow's own
# The kit's filler fills only inside the holes of an EdgeSeal ring, so we
# frame the die with one for the fill and take it out again afterwards. The
# frame lies just outside the die, since a frame inside it leaves a band
# along the edge unfilled. The flow's TopMetal fill goes first: the kit's
# does not keep its distance from it, and the kit's deck finds the two
# closer than TM2Fil.b allows.
def seal_frame(source, target, add):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    seal = layout.layer(*EDGE_SEAL)
    if add:
        for fill in TOP_METAL_FILL:
            layout.clear_layer(layout.layer(*fill))
        die = die_box(layout.dbu)
        top.shapes(seal).insert(db.Region(die.enlarged(1000, 1000)) - db.Region(die))
    else:
        layout.clear_layer(seal)
    layout.write(str(target))


def kit_fill(results, env):
    sealed = WORK / "kit_fill_sealed.gds"
    filled = WORK / "kit_fill_filled.gds"
    seal_frame(need(results / "6_final.gds"), sealed, add=True)
    command = ["klayout", "-n", "sg13g2", "-zz", "-r", str(need(KIT_FILLER)),
               "-rd", f"output_file={filled}", str(sealed)]
    run(command, WORK / "kit_fill.log", dict(env, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2"))
    final = WORK / "lna_decoder_filled.gds"
    seal_frame(need(filled), final, add=False)
    return final


# Platform's DRC deck on the filled GDS, with its density rules as make drc
# runs it. The density errors that remain are a property of a small block on
# an otherwise empty die and are counted like any other.
def layout_violations(flow_home, gds, env):
    deck = flow_home / "platforms" / "ihp-sg13g2" / "drc" / "sg13g2_minimal.lydrc"
    command = ["klayout", "-b", "-r", str(deck),
               "-rd", f"in_gds={gds}",
               "-rd", f"report_file={WORK / 'drc.lyrdb'}"]
    log = run(command, WORK / "drc.log", env)
    total = int(last_match(r"^Number of DRC errors: (\d+)", log, "DRC count"))
    root = ElementTree.parse(need(WORK / "drc.lyrdb")).getroot()
    rules = Counter(item.findtext("category").strip("'") for item in root.iter("item"))
    if sum(rules.values()) != total:
        raise FlowError(f"DRC log counts {total} errors, its report {sum(rules.values())}")
    density = sorted(rule for rule in rules.elements() if DENSITY_RULES.search(rule))
    return total - len(density), density


# LVS netlist with the fill and decap cells
def physical_netlist(results, env):
    env = dict(env, FLOW_ODB=str(need(results / "6_final.odb")), FLOW_CDL=str(BLOCK_CDL),
               KIT_CDL=str(need(KIT_CDL)))
    run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "cdl.tcl")], WORK / "cdl.log", env)
    text = read(BLOCK_CDL)
    if re.search(r"_unconnected_", text):
        raise FlowError(f"{BLOCK_CDL.name} leaves cell pins unconnected")
    decaps = len(re.findall(r"^X\S*\s.*\bsg13g2_decap_\d+\s*$", text, re.M | re.I))
    print(f"# {BLOCK_CDL.name}: {decaps} decap cells")


# Routed netlist at one Liberty corner
def corner_slack(corner, results, env):
    env = dict(env, STA_LIBERTY=str(CORNERS[corner]), STA_NETLIST=str(results / "6_final.v"),
               STA_SPEF=str(results / "6_final.spef"), STA_SDC=str(FLOW / "lna_decoder.sdc"))
    for name in ("STA_LIBERTY", "STA_NETLIST", "STA_SPEF"):
        need(Path(env[name]))
    log = run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")], WORK / f"sta_{corner}.log", env)
    warnings = [line for line in log.splitlines() if line.startswith(("Warning", "Error"))]
    if warnings:
        raise FlowError(f"{corner} timing: {warnings[0]}")
    setup = float(last_match(rf"^worst slack max {NUMBER}$", log, f"{corner} setup slack"))
    hold = float(last_match(rf"^worst slack min {NUMBER}$", log, f"{corner} hold slack"))
    return setup, hold


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError("not on PATH: " + " ".join(missing))
    flow_home = Path(os.environ.get("FLOW_HOME", "/nonexistent"))
    if not (flow_home / "platforms" / "ihp-sg13g2" / "config.mk").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts with ihp-sg13g2")
    if not SYNTHESIZED.is_file():
        raise FlowError(f"{SYNTHESIZED} is missing, run make decoder first")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp")

    results, reports, logs = stock_flow(flow_home, env)
    netlist_changes(results)
    routing, antenna = route_violations(reports, logs)
    filled = kit_fill(results, env)
    layout, density = layout_violations(flow_home, filled, env)
    BLOCK_GDS.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(filled, BLOCK_GDS)
    physical_netlist(results, env)
    slack = {corner: corner_slack(corner, results, env) for corner in CORNERS}

    for corner, (setup, hold) in slack.items():
        print(f"# {corner}: setup {setup:.3f} ns, hold {hold:.3f} ns")
    print(f"# detailed routing {routing}, antenna {antenna}, layout DRC {layout}, density {len(density)}")
    if density:
        print(f"# density rules unmet: {' '.join(density)}")
    for corner, (setup, hold) in slack.items():
        print(f"{corner}_slack_ns = {min(setup, hold):.4f}")
    print(f"violations = {routing + antenna + layout + len(density)}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
