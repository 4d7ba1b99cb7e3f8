"""Logic bench and power-up test of lna_decoder in Icarus, on the RTL and the gates."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# Designs under test
# The gates are the netlist that build/lna_decoder.spice is written from, with
# the kit's cell models read as libraries so only the used cells elaborate.
DESIGNS = {
    "rtl": [ROOT / "rtl" / "lna_decoder.sv"],
    "gates": [ROOT / "build" / "lna_decoder_gates.v",
              "-l", KIT_VERILOG / "sg13g2_stdcell.v", "-l", KIT_VERILOG / "sg13g2_udp.v"],
}
SUMMARIES = {
    "lna_decoder_tb": r"^lna_decoder_tb: (\d+) checks, (\d+) failures$",
    "lna_decoder_reset_tb": r"^lna_decoder_reset_tb: (\d+) outputs read, (\d+) unknown$",
}


class BenchError(Exception):
    pass


def run(command, log):
    with open(log, "w") as out:
        result = subprocess.run([str(part) for part in command], stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return log.read_text()


def simulate(bench, design, work):
    sources = DESIGNS[design]
    for source in sources:
        if isinstance(source, Path) and not source.is_file():
            raise BenchError(f"{source} is missing")
    image = work / f"{bench}_{design}.vvp"
    run(["iverilog", "-g2012", "-o", image, "-s", bench, ROOT / "tb" / f"{bench}.sv", *sources],
        work / f"{bench}_{design}_compile.log")
    log = run(["vvp", "-n", image], work / f"{bench}_{design}.log")
    found = re.findall(SUMMARIES[bench], log, re.M)
    if len(found) != 1:
        raise BenchError(f"{bench} on the {design} printed {len(found)} summary lines")
    count, bad = (int(value) for value in found[0])
    if count == 0:
        raise BenchError(f"{bench} on the {design} read no output")
    return bad


def main():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise BenchError("not on PATH: " + " ".join(missing))
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    failures = sum(simulate("lna_decoder_tb", design, work) for design in DESIGNS)
    unknown = sum(simulate("lna_decoder_reset_tb", design, work) for design in DESIGNS)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
