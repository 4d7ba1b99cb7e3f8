#!/usr/bin/env python3
"""LEF abstract of lna_ip from its GDS."""
import argparse
import os
import sys

import klayout.db as db

METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126, "TopMetal2": 134}
DRAWING, PIN, TEXT, FILL = 0, 2, 25, 22
GDS = "build/gds/lna_ip.gds"
LEF = "build/lef/lna_ip.lef"

DIRECTIONS = {
    "rf_inp": ("INPUT", "ANALOG"), "rf_inn": ("INPUT", "ANALOG"),
    "pad_p": ("INOUT", "ANALOG"), "pad_n": ("INOUT", "ANALOG"),
    "gin_p": ("INOUT", "ANALOG"), "gin_n": ("INOUT", "ANALOG"),
    "src_p": ("INOUT", "ANALOG"), "src_n": ("INOUT", "ANALOG"),
    "rf_outp": ("OUTPUT", "ANALOG"), "rf_outn": ("OUTPUT", "ANALOG"),
    "iref": ("INPUT", "ANALOG"), "test_out": ("OUTPUT", "ANALOG"),
    "test_sel1": ("INPUT", "SIGNAL"), "test_sel0": ("INPUT", "SIGNAL"), "gain_low": ("INPUT", "SIGNAL"),
    "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"),
}


def ports(cell):
    """Top-level pin boxes by net: {net: [(layer, box)]} in database units."""
    layout = cell.layout()
    found = {}
    for name, number in METALS.items():
        boxes = [shape.bbox() for shape in cell.shapes(layout.layer(number, PIN)).each()]
        for shape in cell.shapes(layout.layer(number, TEXT)).each():
            if not shape.is_text():
                continue
            hits = [area for area in boxes if area.contains(shape.text.trans.disp.to_p())]
            if not hits:
                sys.exit(f"lna_ip_lef: label {shape.text.string} on {name} has no pin box")
            found.setdefault(shape.text.string, []).append((name, hits[0]))
    return found


def rectangles(region):
    pieces = region.merged().decompose_trapezoids_to_region()
    for polygon in pieces.each():
        if not polygon.is_box():
            sys.exit("lna_ip_lef: an obstruction is not a rectangle")
        yield polygon.bbox()


def abstract(gds):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    outline = cell.bbox()
    pins = ports(cell)
    missing = sorted(set(DIRECTIONS) - set(pins))
    if missing:
        sys.exit("lna_ip_lef: no pin for " + " ".join(missing))
    extra = sorted(set(pins) - set(DIRECTIONS))
    if extra:
        sys.exit("lna_ip_lef: labels that are no port of lna_ip: " + " ".join(extra))

    def um(value):
        return f"{value * layout.dbu:.3f}"

    def rect(area):
        shifted = area.moved(-outline.left, -outline.bottom)
        return f"RECT {um(shifted.left)} {um(shifted.bottom)} {um(shifted.right)} {um(shifted.top)} ;"

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell.name} {um(outline.left)} {um(outline.bottom)} ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {um(outline.width())} BY {um(outline.height())} ;",
             "  SYMMETRY X Y ;"]
    for net in DIRECTIONS:
        direction, use = DIRECTIONS[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, area in pins[net]:
            lines += [f"      LAYER {layer} ;", f"        {rect(area)}"]
        lines += ["    END", f"  END {net}"]

    # Obstructions: every metal layer that the cell uses, over its whole
    # outline but the pin boxes on that layer.
    lines.append("  OBS")
    for layer, number in METALS.items():
        used = [db.Region(cell.begin_shapes_rec(layout.layer(number, purpose))) for purpose in (DRAWING, FILL)]
        if all(region.is_empty() for region in used):
            continue
        free = db.Region([area for boxes in pins.values() for name, area in boxes if name == layer])
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {rect(area)}" for area in rectangles(db.Region(outline) - free)]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Write lna_ip's LEF abstract from its GDS.")
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--lef", default=LEF)
    args = parser.parse_args()
    text = abstract(args.gds)
    os.makedirs(os.path.dirname(args.lef), exist_ok=True)
    with open(args.lef, "w") as out:
        out.write(text)
