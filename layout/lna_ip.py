#!/usr/bin/env python3
"""lna_ip layout: lna_core and the decoder's routed block, strapped together."""
import argparse
import os
import shutil
import sys
import tempfile

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(kit, "python"), os.path.join(kit, "python/pycell4klayout-api/source/python")]
import klayout.db as db

# Each build imports the kit's cell library in a temporary folder of its
# own, because the library writes its modules to one fixed name there.
tempfile.tempdir = tempfile.mkdtemp(prefix="lna_ip_")
try:
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = None

METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126, "TopMetal2": 134}
METAL_NAMES = {number: name for name, number in METALS.items()}
DRAWING, PIN, TEXT = 0, 2, 25

CORE_GDS = "build/gds/lna_core.gds"
DECODER_GDS = "build/gds/lna_decoder.gds"
GDS = "build/gds/lna_ip.gds"
PORT_TABLE = "build/lna_ip_ports.rst"

IP_PORTS = ["rf_inp", "rf_inn", "pad_p", "pad_n", "gin_p", "gin_n", "src_p", "src_n",
            "rf_outp", "rf_outn", "iref", "test_sel1", "test_sel0", "gain_low", "test_out",
            "vdd", "vss"]
ENABLES = ["en_high", "en_low", "en_det", "en_rep", "en_bias"]
SUPPLIES = ["vdd", "vss"]

# channel between the core's top edge and the decoder, from the bottom up
# The via stacks sit 3 um over the core so that their TopMetal1 pads keep
# TM1.b's 1.64 um from any TopMetal1 at the core's edge.
VIA_ZONE = 6.0
TRACK_PITCH = 2.0
TRACK_WIDTH = 0.6
TRACK_LAYER = "Metal3"
STRAP_LAYER = "Metal2"
STRAP_WIDTH = 0.6
BAR_LAYER = "TopMetal2"
BAR_WIDTH = 4.0
BAR_GAP = 3.0
RISER_LAYER = "TopMetal1"
RISER_WIDTH = 2.2
DECODER_GAP = 3.0
CLEARANCE = 3.0


class LayoutError(Exception):
    pass


_cache = {}


def via_stack(cell, bottom, top, x, y, columns=2, rows=2):
    """Kit via stack between two metals, centred on (x, y)."""
    if METALS[bottom] == METALS[top]:
        return
    if list(METALS).index(bottom) > list(METALS).index(top):
        bottom, top = top, bottom
    layout = cell.layout()
    key = (bottom, top, columns, rows)
    if key not in _cache:
        stack = layout.create_cell("via_stack", "SG13_dev",
                                   {"b_layer": bottom, "t_layer": top,
                                    "vn_columns": columns, "vn_rows": rows})
        if stack is None:
            raise LayoutError(f"no kit via stack from {bottom} to {top}")
        _cache[key] = stack
    stack = _cache[key]
    centre = stack.dbbox().center()
    cell.insert(db.DCellInstArray(stack.cell_index(), db.DTrans(db.DVector(x - centre.x, y - centre.y))))


def metal(cell, layer, x1, y1, x2, y2, purpose=DRAWING):
    index = cell.layout().layer(METALS[layer], purpose)
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layer, name, area):
    metal(cell, layer, area.left, area.bottom, area.right, area.top)
    metal(cell, layer, area.left, area.bottom, area.right, area.top, PIN)
    text = db.DText(name, db.DTrans(db.DVector(area.center().x, area.center().y)))
    cell.shapes(cell.layout().layer(METALS[layer], TEXT)).insert(text)


# Blocks and their pins
def load(layout, path):
    source = db.Layout()
    source.read(path)
    tops = list(source.each_top_cell())
    if len(tops) != 1:
        raise LayoutError(f"{path} holds {len(tops)} top cells")
    cell = layout.create_cell(source.cell(tops[0]).name)
    cell.copy_tree(source.cell(tops[0]))
    return cell


def pins(cell):
    """Pin boxes of the cell's top level by net: {net: [(layer, box)]}."""
    layout = cell.layout()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT or info.layer not in METAL_NAMES:
            continue
        boxes = [shape.dbbox() for shape in cell.shapes(layout.layer(info.layer, PIN)).each()]
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            where = db.DPoint(shape.dtext.x, shape.dtext.y)
            hits = [area for area in boxes if area.contains(where)]
            if not hits:
                raise LayoutError(f"{cell.name}: label {shape.dtext.string} has no pin box")
            found.setdefault(shape.dtext.string, []).append((METAL_NAMES[info.layer], hits[0]))
    return found


def edge(area, outline):
    """The outline edge that a pin box sits on, or None for a pin inside."""
    for name, inside, outer in (("left", area.left, outline.left), ("right", area.right, outline.right),
                                ("bottom", area.bottom, outline.bottom), ("top", area.top, outline.top)):
        if abs(inside - outer) < 0.002:
            return name
    return None


def moved(found, shift):
    return {net: [(layer, area.moved(shift)) for layer, area in boxes] for net, boxes in found.items()}


# Placement
def place(top, core, decoder, tracks):
    core_box = core.dbbox()
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(db.DVector(-core_box.left, -core_box.bottom))))
    core_box = core_box.moved(db.DVector(-core_box.left, -core_box.bottom))
    core_pins = moved(pins(core), db.DVector(-core.dbbox().left, -core.dbbox().bottom))

    # The differential axis runs between the two inputs.
    inputs = [core_pins[net][0][1].center().x for net in ("rf_inp", "rf_inn")]
    axis = sum(inputs) / 2

    decoder_box = decoder.dbbox()
    channel = VIA_ZONE + tracks * TRACK_PITCH + 2 * (BAR_WIDTH + BAR_GAP) + DECODER_GAP
    shift = db.DVector(axis - decoder_box.center().x, core_box.top + channel - decoder_box.bottom)
    top.insert(db.DCellInstArray(decoder.cell_index(), db.DTrans(shift)))
    decoder_box = decoder_box.moved(shift)
    decoder_pins = moved(pins(decoder), shift)
    return core_box, core_pins, decoder_box, decoder_pins, axis


# Enables from the decoder's bottom edge to the core's top edge
def strap_enables(top, core_box, core_pins, decoder_box, decoder_pins, misses):
    nets = [net for net in ENABLES if net in core_pins]
    for net in ENABLES:
        if net not in core_pins:
            print(f"lna_ip: lna_core has no {net}, so the decoder's {net} is left open")
    level = core_box.top + VIA_ZONE
    for track, net in enumerate(nets):
        targets = [(layer, area) for layer, area in core_pins[net] if edge(area, core_box) == "top"]
        if not targets:
            misses.append(f"{net} of lna_core is not on its top edge")
            continue
        layer, target = targets[0]
        source = [area for _, area in decoder_pins[net] if edge(area, decoder_box) == "bottom"][0]
        y = level + (track + 0.5) * TRACK_PITCH
        x_core = target.center().x
        x_decoder = source.center().x
        metal(top, layer, target.left, target.top, target.right, core_box.top + VIA_ZONE / 2)
        via_stack(top, layer, STRAP_LAYER, x_core, core_box.top + VIA_ZONE / 2)
        metal(top, STRAP_LAYER, x_core - STRAP_WIDTH / 2, core_box.top + VIA_ZONE / 2,
              x_core + STRAP_WIDTH / 2, y)
        metal(top, STRAP_LAYER, source.left, source.bottom, source.right, y)
        for x in (x_core, x_decoder):
            via_stack(top, STRAP_LAYER, TRACK_LAYER, x, y, 2, 1)
        metal(top, TRACK_LAYER, min(x_core, x_decoder) - 0.5, y - TRACK_WIDTH / 2,
              max(x_core, x_decoder) + 0.5, y + TRACK_WIDTH / 2)


# Supplies: the decoder's TopMetal1 straps and the core's top-edge pins
# joined on one TopMetal2 bar each
def strap_supplies(top, core_box, core_pins, decoder_box, decoder_pins, floor, misses):
    risers = {}
    for net in SUPPLIES:
        straps = [area for layer, area in decoder_pins.get(net, [])
                  if layer == RISER_LAYER and edge(area, decoder_box) == "bottom"]
        if not straps:
            raise LayoutError(f"the decoder has no {net} strap on its bottom edge")
        risers[net] = [area.center().x for area in straps]
    for order, net in enumerate(SUPPLIES):
        bar_y = floor + BAR_GAP + BAR_WIDTH / 2 + order * (BAR_WIDTH + BAR_GAP)
        targets = [(layer, area) for layer, area in core_pins.get(net, []) if edge(area, core_box) == "top"]
        if not targets:
            misses.append(f"lna_core has no {net} pin on its top edge")
            continue
        others = [x for other, xs in risers.items() if other != net for x in xs]
        ends = []
        for layer, area in targets:
            x = spot(area, others)
            if x is None:
                misses.append(f"the {net} pin of lna_core at x = {area.center().x:.2f} faces a riser of the other supply")
                continue
            metal(top, layer, x - RISER_WIDTH / 2, area.top, x + RISER_WIDTH / 2, core_box.top + VIA_ZONE / 2)
            via_stack(top, layer, RISER_LAYER, x, core_box.top + VIA_ZONE / 2, 3, 3)
            metal(top, RISER_LAYER, x - RISER_WIDTH / 2, core_box.top + VIA_ZONE / 2,
                  x + RISER_WIDTH / 2, bar_y + BAR_WIDTH / 2)
            ends.append(x)
        for x in risers[net]:
            metal(top, RISER_LAYER, x - RISER_WIDTH / 2, bar_y - BAR_WIDTH / 2, x + RISER_WIDTH / 2, decoder_box.bottom)
            ends.append(x)
        for x in ends:
            via_stack(top, RISER_LAYER, BAR_LAYER, x, bar_y, 1, 2)
        metal(top, BAR_LAYER, min(ends) - RISER_WIDTH / 2, bar_y - BAR_WIDTH / 2,
              max(ends) + RISER_WIDTH / 2, bar_y + BAR_WIDTH / 2)


def spot(area, others):
    """A riser position over the pin box, clear of the other supply's risers."""
    half = RISER_WIDTH / 2
    candidates = [area.center().x, area.left + half, area.right - half]
    for x in candidates:
        if area.left + half <= x <= area.right - half or area.width() < RISER_WIDTH:
            if all(abs(x - other) >= RISER_WIDTH + CLEARANCE for other in others):
                return x
    return None


# Ports on lna_ip's outline
def label_ports(top, outline, core_box, core_pins, decoder_box, decoder_pins, axis, misses):
    ports = []
    track = len([net for net in ENABLES if net in core_pins])
    beside = {"left": 0, "right": 0}
    for net in IP_PORTS:
        for layer, area in core_pins.get(net, []):
            if net in SUPPLIES or edge(area, outline) or edge(area, core_box) != "top":
                continue
            side = "left" if area.center().x < axis else "right"
            area = pass_through(top, layer, area, outline, core_box, decoder_box, track, side, beside[side])
            track, beside[side] = track + 1, beside[side] + 1
            label(top, STRAP_LAYER, net, area)
            ports.append((net, "top", STRAP_LAYER, area))
        for layer, area in core_pins.get(net, []) + decoder_pins.get(net, []):
            side = edge(area, outline)
            if side:
                label(top, layer, net, area)
                ports.append((net, side, layer, area))
    for net in IP_PORTS:
        if net not in [port[0] for port in ports]:
            misses.append(f"port {net} is not on lna_ip's outline")
    return ports


# A core pin under the decoder jogs along a channel track to beside it.
def pass_through(top, layer, area, outline, core_box, decoder_box, track, side, count):
    x = area.center().x
    start = core_box.top + VIA_ZONE / 2
    metal(top, layer, area.left, area.top, area.right, start)
    via_stack(top, layer, STRAP_LAYER, x, start)
    if decoder_box.left - CLEARANCE < x < decoder_box.right + CLEARANCE:
        y = core_box.top + VIA_ZONE + (track + 0.5) * TRACK_PITCH
        offset = CLEARANCE + STRAP_WIDTH / 2 + count * TRACK_PITCH
        out = decoder_box.left - offset if side == "left" else decoder_box.right + offset
        metal(top, STRAP_LAYER, x - STRAP_WIDTH / 2, start, x + STRAP_WIDTH / 2, y)
        for end in (x, out):
            via_stack(top, STRAP_LAYER, TRACK_LAYER, end, y, 2, 1)
        metal(top, TRACK_LAYER, min(x, out) - 0.5, y - TRACK_WIDTH / 2, max(x, out) + 0.5, y + TRACK_WIDTH / 2)
        x, start = out, y
    metal(top, STRAP_LAYER, x - STRAP_WIDTH / 2, start, x + STRAP_WIDTH / 2, outline.top)
    return db.DBox(x - STRAP_WIDTH / 2, outline.top - 1.0, x + STRAP_WIDTH / 2, outline.top)


def port_table(ports, outline):
    """Port, edge, layer, position along the edge from its left or bottom end, and width in um."""
    rows = []
    for net, side, layer, area in ports:
        along = area.center().y - outline.bottom if side in ("left", "right") else area.center().x - outline.left
        width = area.height() if side in ("left", "right") else area.width()
        rows.append((net, side, layer, f"{along:.2f}", f"{width:.2f}"))
    heads = ("Port", "Edge", "Layer", "Position (um)", "Width (um)")
    sizes = [max(len(row[i]) for row in rows + [heads]) for i in range(len(heads))]
    rule = "  ".join("=" * size for size in sizes)
    lines = [rule, "  ".join(head.ljust(size) for head, size in zip(heads, sizes)), rule]
    lines += ["  ".join(cell.ljust(size) for cell, size in zip(row, sizes)) for row in rows]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def draw_ip(core_gds=CORE_GDS, decoder_gds=DECODER_GDS):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("lna_ip")
    core = load(layout, core_gds)
    decoder = load(layout, decoder_gds)
    misses = []

    # one channel track for each enable and each port that leaves the core's top edge
    core_outline = core.dbbox()
    passing = [net for net, boxes in pins(core).items() if net in IP_PORTS and net not in SUPPLIES
               and any(edge(area, core_outline) == "top" for _, area in boxes)]
    tracks = len([net for net in ENABLES if net in pins(core)]) + len(passing)
    core_box, core_pins, decoder_box, decoder_pins, axis = place(top, core, decoder, tracks)
    # The decoder sits at the edge away from the RF leads.
    for net in ("rf_inp", "rf_inn"):
        if not any(edge(area, core_box) == "bottom" for _, area in core_pins[net]):
            misses.append(f"{net} is not on lna_core's bottom edge, across from the decoder")
    strap_enables(top, core_box, core_pins, decoder_box, decoder_pins, misses)
    floor = core_box.top + VIA_ZONE + tracks * TRACK_PITCH
    strap_supplies(top, core_box, core_pins, decoder_box, decoder_pins, floor, misses)
    outline = top.dbbox()
    ports = label_ports(top, outline, core_box, core_pins, decoder_box, decoder_pins, axis, misses)
    print(f"lna_ip: {outline.width():.2f} x {outline.height():.2f} um, axis at x = {axis - outline.left:.2f} um")
    return layout, port_table(ports, outline), misses


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Assemble lna_ip into build/gds/lna_ip.gds.")
    parser.add_argument("--core", default=CORE_GDS, help="lna_core's GDS")
    parser.add_argument("--decoder", default=DECODER_GDS, help="the decoder's routed and filled GDS")
    args = parser.parse_args()
    try:
        layout, table, misses = draw_ip(args.core, args.decoder)
    except LayoutError as error:
        print(f"lna_ip: {error}", file=sys.stderr)
        sys.exit(1)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    with open(PORT_TABLE, "w") as out:
        out.write(table)
    print(table, end="")

    # The GDS is still written, so that a miss can be looked at.
    for miss in misses:
        print(f"lna_ip: {miss}", file=sys.stderr)
    sys.exit(1 if misses else 0)
