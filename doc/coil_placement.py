#!/usr/bin/env python3
"""Coil placement around lna_ip, its lead lengths, and the datasheet's drawing of it."""
import argparse
import sys
from pathlib import Path

import klayout.db as db
from plots import save  # before pyplot, since plots picks the Agg backend
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
IP_GDS = ROOT / "build/gds/lna_ip.gds"
CORE_GDS = ROOT / "build/gds/lna_core.gds"
PICTURE = "datasheet_placement.png"
TEXT_PURPOSE = 25
TOP_METAL2 = 134

# coil footprints and spacing, in um
# Each coil's two terminals sit side by side on the face that looks at the IP.
GATE_COIL = 200.0
TRANSFORMER = 150.0
GAP = 20.0
SPACE = 20.0
TERMINAL_PITCH = 20.0


def labels(path, cell_name):
    """Every text label of a cell as (name, x, y), and the cell's outline."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    if cell is None:
        sys.exit(f"coil_placement: {path} holds no cell {cell_name}")
    found = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != TEXT_PURPOSE:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, shape.dtext.x, shape.dtext.y))
    return found, cell.dbbox(), layout, cell


def pin(found, name, side, outline):
    """The label of a port on one edge: left, right or bottom."""
    for label, x, y in found:
        if label != name:
            continue
        if side == "left" and abs(x - outline.left) < 1.0 or side == "right" and abs(x - outline.right) < 1.0 \
                or side == "bottom" and abs(y - outline.bottom) < 1.0:
            return x, y
    sys.exit(f"coil_placement: no {name} label on lna_ip's {side} edge")


def on_chip_runs(core_found, outline):
    """Length of each TopMetal2 lead from the pair to the src_p and rf_outp pins."""
    layout = db.Layout()
    layout.read(str(CORE_GDS))
    cell = layout.cell("lna_core")
    shapes = [shape.dbbox() for shape in cell.shapes(layout.find_layer(TOP_METAL2, 0)).each()]
    runs = {}
    for name in ("src_p", "rf_outp"):
        _, _, y = next(item for item in core_found if item[0] == name)
        leads = [box for box in shapes if box.left <= outline.left + 0.01 and box.bottom <= y <= box.top
                 and box.width() > box.height()]
        if len(leads) != 1:
            sys.exit(f"coil_placement: found {len(leads)} TopMetal2 leads at the {name} pin")
        runs[name] = leads[0].width()
    return runs


def place():
    found, outline, _, _ = labels(IP_GDS, "lna_ip")
    core_found, core_outline, _, _ = labels(CORE_GDS, "lna_core")
    left = {name: pin(found, name, "left", outline) for name in ("src_p", "rf_outp", "gin_p", "vdd", "vss")}
    pad = pin(found, "pad_p", "bottom", outline)

    # transformer beside its four ports, drain pair above the source pair
    drain_y = (left["rf_outp"][1] + left["vdd"][1]) / 2
    source_y = (left["src_p"][1] + left["vss"][1]) / 2
    centre_y = (drain_y + source_y) / 2
    transformer = (outline.left - GAP - TRANSFORMER, centre_y - TRANSFORMER / 2, TRANSFORMER, TRANSFORMER)

    # gate coil under the p half, clear of the transformer and of the n half's
    # coil, terminals on its top face with the pad's under pad_p
    right = min(pad[0] + TERMINAL_PITCH / 2, (outline.left + outline.right) / 2 - SPACE / 2)
    top = min(outline.bottom - GAP, transformer[1] - SPACE)
    gate = (right - GATE_COIL, top - GATE_COIL, GATE_COIL, GATE_COIL)
    pad_terminal = (right - TERMINAL_PITCH / 2, top)
    gin_terminal = (pad_terminal[0] - TERMINAL_PITCH, top)

    # leads as Manhattan runs, the gate coil's gin lead around the IP's corner
    channel_x = outline.left - GAP / 2
    leads = {
        "pad": abs(pad[0] - pad_terminal[0]) + (pad[1] - top),
        "gin": abs(gin_terminal[0] - channel_x) + (left["gin_p"][1] - top) + (outline.left - channel_x),
        "out": GAP, "src": GAP, "vdd": GAP, "vss": GAP,
    }
    runs = on_chip_runs(core_found, core_outline)
    return outline, found, transformer, gate, leads, runs


def draw(outline, found, transformer, gate, path):
    axis = (outline.left + outline.right) / 2
    figure, axes = plt.subplots(figsize=(6.4, 6.4))
    axes.add_patch(plt.Rectangle((outline.left, outline.bottom), outline.width(), outline.height(),
                                 fill=False, lw=1.5, color="black"))
    axes.text(axis, outline.top - 20, "lna_ip", ha="center", va="top")
    for x, y, width, height in (transformer, gate):
        for mirrored in (False, True):
            start = 2 * axis - x - width if mirrored else x
            axes.add_patch(plt.Circle((start + width / 2, y + height / 2), width / 2, fill=False, lw=1.2,
                                      color="tab:blue"))
    for label, name in ((transformer, "Ld:Ls"), (gate, "Lg")):
        x, y, width, height = label
        axes.text(x + width / 2, y + height / 2, name + " (p)", ha="center", va="center")
        axes.text(2 * axis - x - width / 2, y + height / 2, name + " (n)", ha="center", va="center")
    for name, x, y in found:
        if name in ("pad_p", "pad_n", "gin_p", "gin_n", "src_p", "src_n", "rf_outp", "rf_outn"):
            axes.plot(x, y, "o", color="tab:red", ms=3)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.autoscale_view()
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="Place the coils around lna_ip and print their lead lengths.")
    parser.add_argument("--png", action="store_true", help=f"also draw doc/{PICTURE}")
    args = parser.parse_args()
    outline, found, transformer, gate, leads, runs = place()
    print("lead lengths (um), each side:")
    for name, length in leads.items():
        print(f"  lead_{name} = {length:.0f}")
    print("on-chip TopMetal2 runs (um):")
    print(f"  run_src = {runs['src_p']:.0f}")
    print(f"  run_out = {runs['rf_outp']:.0f}")
    if args.png:
        draw(outline, found, transformer, gate, PICTURE)


if __name__ == "__main__":
    main()
