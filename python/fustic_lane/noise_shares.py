"""Shares of the output noise at 5.8 GHz, grouped by what makes them."""

import math
import sys

from fustic_lane.tester import TesterError, existing_file, run_folder_and_temp, run_parser

SUMMARY_FILE = "noise_summary.txt"
LISTING_FILE = "listing.txt"
TOTAL = "onoise_total"
GROUPS = ("source", "gain_step", "gate_coils", "pair", "bias_resistors", "rest")

# The device entries add up to 1 to 6% more than the summary's total on the
# extracted core, since the pair's drain and induced gate noise are
# correlated, so the difference is printed as its own share. A device missed
# by the listing makes the sum fall short, and under this it fails.
SUM_TOLERANCE = 0.05


def read_summary(path):
    """Integrated output noise of every device, in V rms, from 'print all' of the summary plot."""
    path = existing_file(path, "noise summary")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith(TOTAL):
            continue
        name, equals, text = line.partition("=")
        try:
            value = float(text)
        except ValueError:
            raise TesterError(f"{path}:{number}: unreadable line {line!r}") from None
        if not equals or not math.isfinite(value) or value < 0:
            raise TesterError(f"{path}:{number}: unreadable line {line!r}")
        values[name.strip()] = value
    if TOTAL not in values:
        raise TesterError(f"{path}: no {TOTAL} line")
    if values[TOTAL] <= 0:
        raise TesterError(f"{path}: the total output noise is not positive")
    return values


def read_listing(path):
    """Nodes of every device in ngspice's expanded listing, by device name."""
    path = existing_file(path, "expanded listing")
    devices = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        number_field, colon, card = line.partition(" : ")
        if not colon or not number_field.strip().isdigit():
            continue
        fields = card.split()
        if not fields or fields[0].startswith(".") or fields[0] == "*":
            continue
        name = fields[0].lower()
        if name[0] in "rlcvied":
            nodes = fields[1:3]
        elif name.startswith("n."):
            # an OSDI device lists its nodes up to its model, which carries
            # the instance path and a colon
            ends = [index for index, field in enumerate(fields) if ":" in field or "=" in field]
            if not ends:
                raise TesterError(f"{path}:{number}: no model on device line {name}")
            nodes = fields[1:ends[0]]
        else:
            continue
        devices[name] = [node.lower() for node in nodes]
    if not devices:
        raise TesterError(f"{path}: no device lines")
    return devices


def group_of(name, nodes):
    """Which share a noisy device belongs to, from its place and its nets."""
    net_set = set(nodes)
    if "." not in name and net_set & {"gen_p", "gen_n"}:
        return "source"
    if name.startswith(("n.xdut.xcore.", "r.xdut.xcore.")) \
            and net_set & {"rf_inp", "rf_inn", "xdut.pad_p", "xdut.pad_n"}:
        return "gain_step"
    # the gate coil's own end, or the IP's gin pin when the coil has no lead
    if name.startswith("r.xdut.xcoils.") and net_set & {"xdut.xcoils.coil_gin_p", "xdut.xcoils.coil_gin_n",
                                                        "xdut.gin_p", "xdut.gin_n"}:
        return "gate_coils"
    if name.endswith("sg13_lv_nmos") and net_set & {"rf_outp", "rf_outn"} \
            and net_set & {"xdut.src_p", "xdut.src_n"}:
        return "pair"
    if name.startswith("n.xdut.xcore.") and "xdut.vbias" in net_set and name.endswith(".nr1"):
        return "bias_resistors"
    return "rest"


def shares(summary, devices):
    """Each group's share of the output noise power, as fractions."""
    total = summary[TOTAL] ** 2
    power = dict.fromkeys(GROUPS, 0.0)
    for name, nodes in devices.items():
        key = f"{TOTAL}_{name}"
        if key in summary:
            power[group_of(name, nodes)] += summary[key] ** 2
    counted = sum(power.values())
    if counted / total < 1 - SUM_TOLERANCE:
        raise TesterError(f"device noise adds up to {100 * counted / total:.1f}% of the total, "
                          f"so the listing and the summary disagree")
    for group in ("source", "pair", "gate_coils"):
        if power[group] == 0:
            raise TesterError(f"no {group} noise found in the summary")
    result = {group: value / total for group, value in power.items()}
    result["unassigned"] = 1 - counted / total
    return result


def main(argv=None):
    args = run_parser("Share of the output noise by source, gain step, gate coils, pair, bias resistors and the rest.").parse_args(argv)
    try:
        folder, _ = run_folder_and_temp(args)
        result = shares(read_summary(folder / SUMMARY_FILE), read_listing(folder / LISTING_FILE))
    except TesterError as error:
        print(f"noise_shares: error: {error}", file=sys.stderr)
        return 2
    for group in (*GROUPS, "unassigned"):
        print(f"share_{group}_pct = {100 * result[group]:.4g}")

    # removing the bias resistors' noise lowers F by their share of it
    print(f"bias_resistors_nf_db = {-10 * math.log10(1 - result['bias_resistors']):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
