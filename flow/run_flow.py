"""Stock OpenROAD flow on lna_decoder, then its slack and violation counts."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
TOOLS = ["make", "yosys", "openroad", "sta", "klayout"]
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"(-?\d+(?:\.\d+)?)"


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


# Platform's DRC deck on the final GDS, as make drc runs it
# Density rules are left out because they are judged on the whole chip after
# its fill. On this 140 um block Metal1 to Metal5, Activ and GatPoly stay
# under their minimum density even with the flow's own metal fill.
def layout_violations(flow_home, results, env):
    deck = flow_home / "platforms" / "ihp-sg13g2" / "drc" / "sg13g2_minimal.lydrc"
    command = ["klayout", "-b", "-r", str(deck),
               "-rd", f"in_gds={need(results / '6_final.gds')}",
               "-rd", f"report_file={WORK / 'drc.lyrdb'}",
               "-rd", "densityRules=false"]
    log = run(command, WORK / "drc.log", env)
    need(WORK / "drc.lyrdb")
    return int(last_match(r"^Number of DRC errors: (\d+)", log, "DRC count"))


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

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp")

    results, reports, logs = stock_flow(flow_home, env)
    routing, antenna = route_violations(reports, logs)
    layout = layout_violations(flow_home, results, env)
    slack = {corner: corner_slack(corner, results, env) for corner in CORNERS}

    for corner, (setup, hold) in slack.items():
        print(f"# {corner}: setup {setup:.3f} ns, hold {hold:.3f} ns")
    print(f"# detailed routing {routing}, antenna {antenna}, layout DRC {layout}")
    for corner, (setup, hold) in slack.items():
        print(f"{corner}_slack_ns = {min(setup, hold):.4f}")
    print(f"violations = {routing + antenna + layout}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
