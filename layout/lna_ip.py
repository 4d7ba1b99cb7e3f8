#!/usr/bin/env python3
"""lna_ip layout: lna_core and the decoder's routed block, strapped together."""
import argparse
import math
import os
import sys
from dataclasses import dataclass

# lna_core's script loads the kit's cell library (SG13_dev) on import
from lna_core import db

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
CONTROLS = ["iref", "test_sel1", "test_sel0", "gain_low", "test_out"]
PAIRS = [("rf_inp", "rf_inn"), ("pad_p", "pad_n"), ("gin_p", "gin_n"), ("src_p", "src_n"), ("rf_outp", "rf_outn")]
SUPPLIES = ["vdd", "vss"]

# channel between the core's top edge and the decoder, from the bottom up
# The via stacks sit 4 um over the core so that their TopMetal1 pads keep
# TM1.b's 1.64 um from any TopMetal1 at the core's edge.
VIA_ZONE = 8.0
TRACK_PITCH = 2.0
TRACK_WIDTH = 0.6
TRACK_LAYER = "Metal3"
STRAP_LAYER = "Metal2"
RISE_LAYER = "Metal4"
STRAP_WIDTH = 0.6
BAR_LAYER = "TopMetal2"
BAR_WIDTH = 6.0
BAR_GAP = 3.0
RISER_LAYER = "TopMetal1"
RISER_WIDTH = 5.0
DECODER_GAP = 3.0
DROP = 1.5
CLEARANCE = 3.0

# Supply path from the decoder's straps to the core, sized for 30 mA, about
# twice what the IP draws at typical. The kit's via stack puts one cut on
# TopVia1 and TopVia2 whatever its counts, so those arrays are drawn here.
SUPPLY_MA = 30.0
CUT_MA = {"Via": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
# layer, cut size, cut space, enclosure below and above
CUTS = {"TopVia1": (125, 0.42, 0.42, 0.1, 0.42), "TopVia2": (133, 0.90, 1.06, 0.5, 0.5)}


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
def place_core(top, core):
    """lna_core with its lower left corner at the origin, and its pins there."""
    box = core.dbbox()
    shift = db.DVector(-box.left, -box.bottom)
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(shift)))
    return box.moved(shift), moved(pins(core), shift)


def place_decoder(top, decoder, axis, bottom):
    """The decoder centred on the differential axis, its bottom edge at the given height."""
    box = decoder.dbbox()
    shift = db.DVector(axis - box.center().x, bottom - box.bottom)
    top.insert(db.DCellInstArray(decoder.cell_index(), db.DTrans(shift)))
    return box.moved(shift), moved(pins(decoder), shift)


# Channel routes
# Each net that crosses the channel leaves the core's top edge on a Metal2
# strap (low), runs along its own Metal3 track, and goes on up on a Metal4
# strap (high) to the decoder's pin or to lna_ip's top edge beside the
# decoder. With the two straps on different metals no strap can meet
# another net's, whatever the order of the pins. A port that leaves the
# core clear of the decoder goes straight up on Metal2.
@dataclass
class Route:
    net: str
    layer: str
    pin: db.DBox
    low: float
    high: float
    high_top: float
    high_width: float
    port: bool
    track: int = -1


def channel_routes(core_box, core_pins, decoder_box, decoder_pins, misses):
    routes = []
    for net in ENABLES:
        if net not in core_pins:
            print(f"lna_ip: lna_core has no {net}, so the decoder's {net} is left open")
            continue
        targets = [(layer, area) for layer, area in core_pins[net] if edge(area, core_box) == "top"]
        sources = [area for _, area in decoder_pins.get(net, []) if edge(area, decoder_box) == "bottom"]
        if not targets or not sources:
            misses.append(f"{net} is not on lna_core's top edge and the decoder's bottom edge")
            continue
        layer, area = targets[0]
        routes.append(Route(net, layer, area, area.center().x, sources[0].center().x,
                            sources[0].bottom, sources[0].width(), False))
    for net in IP_PORTS:
        if net in SUPPLIES:
            continue
        for layer, area in core_pins.get(net, []):
            if edge(area, core_box) == "top":
                x = area.center().x
                routes.append(Route(net, layer, area, x, x, decoder_box.top, STRAP_WIDTH, True))
    return routes


def under(x, decoder_box):
    return decoder_box.left - CLEARANCE < x < decoder_box.right + CLEARANCE


def outlets(routes, decoder_box, axis):
    """Move each port that leaves the core under the decoder out to beside it."""
    taken = []
    for route in routes:
        if not route.port or not under(route.low, decoder_box):
            continue
        step = -TRACK_PITCH if route.low < axis else TRACK_PITCH
        x = decoder_box.left - CLEARANCE - STRAP_WIDTH if step < 0 else decoder_box.right + CLEARANCE + STRAP_WIDTH
        while any(abs(x - other) < TRACK_PITCH for other in taken):
            x += step
        route.high = x
        taken.append(x)


def assign_tracks(routes):
    jogged = [route for route in routes if route.low != route.high]
    for track, route in enumerate(jogged):
        route.track = track
    return len(jogged)


def draw_route(top, route, core_box):
    start = core_box.top + VIA_ZONE / 2
    metal(top, route.layer, route.low - route.pin.width() / 2, route.pin.top,
          route.low + route.pin.width() / 2, start)
    via_stack(top, route.layer, STRAP_LAYER, route.low, start)
    if route.track < 0:
        metal(top, STRAP_LAYER, route.low - STRAP_WIDTH / 2, start, route.low + STRAP_WIDTH / 2, route.high_top)
        return
    y = core_box.top + VIA_ZONE + (route.track + 0.5) * TRACK_PITCH
    metal(top, STRAP_LAYER, route.low - STRAP_WIDTH / 2, start, route.low + STRAP_WIDTH / 2, y)
    via_stack(top, STRAP_LAYER, TRACK_LAYER, route.low, y, 2, 1)
    via_stack(top, TRACK_LAYER, RISE_LAYER, route.high, y, 2, 1)
    if route.port:
        metal(top, RISE_LAYER, route.high - STRAP_WIDTH / 2, y, route.high + STRAP_WIDTH / 2, route.high_top)
    else:
        # The decoder's Metal2 pins are under 1 um apart, so each one drops
        # to Metal4 on a one-column stack just under the decoder, whose
        # Metal3 landing alone would miss M3.d's minimum area.
        drop = route.high_top - DROP
        metal(top, RISE_LAYER, route.high - STRAP_WIDTH / 2, y, route.high + STRAP_WIDTH / 2, drop)
        via_stack(top, STRAP_LAYER, RISE_LAYER, route.high, drop, 1, 2)
        metal(top, TRACK_LAYER, route.high - 0.2, drop - 0.4, route.high + 0.2, drop + 0.4)
        metal(top, STRAP_LAYER, route.high - route.high_width / 2, drop, route.high + route.high_width / 2, route.high_top)
    metal(top, TRACK_LAYER, min(route.low, route.high) - 0.5, y - TRACK_WIDTH / 2,
          max(route.low, route.high) + 0.5, y + TRACK_WIDTH / 2)


# Supplies: the decoder's TopMetal1 straps and the core's top-edge pins
# joined on one TopMetal2 bar each
def cut_array(top, name, x, y, width, height):
    """The most cuts of TopVia1 or TopVia2 that fit a box, with both metals' pads."""
    layer, size, space, lower, upper = CUTS[name]
    columns = max(1, int((width - 2 * upper + space) // (size + space)))
    rows = max(1, int((height - 2 * upper + space) // (size + space)))
    needed = math.ceil(SUPPLY_MA / CUT_MA[name])
    if columns * rows < needed:
        raise LayoutError(f"{columns * rows} {name} cuts at x = {x:.2f} carry under {SUPPLY_MA:.0f} mA")
    index = top.layout().layer(layer, 0)
    pitch = size + space
    for i in range(columns):
        for j in range(rows):
            cx = x + (i - (columns - 1) / 2) * pitch
            cy = y + (j - (rows - 1) / 2) * pitch
            top.shapes(index).insert(db.DBox(cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2))
    span_x = columns * pitch - space
    span_y = rows * pitch - space
    below, above = ("Metal5", "TopMetal1") if name == "TopVia1" else ("TopMetal1", "TopMetal2")
    metal(top, below, x - span_x / 2 - lower, y - span_y / 2 - lower, x + span_x / 2 + lower, y + span_y / 2 + lower)
    metal(top, above, x - span_x / 2 - upper, y - span_y / 2 - upper, x + span_x / 2 + upper, y + span_y / 2 + upper)


def supply_stack(top, layer, x, y):
    """From a core supply pin's metal up to TopMetal1."""
    side = math.ceil(math.sqrt(SUPPLY_MA / CUT_MA["Via"]))
    if layer != "Metal5":
        via_stack(top, layer, "Metal5", x, y, side, side)
    cut_array(top, "TopVia1", x, y, RISER_WIDTH, RISER_WIDTH)


def strap_supplies(top, core_box, core_pins, decoder_box, decoder_pins, floor, misses):
    risers = {}
    for net in SUPPLIES:
        straps = [area for layer, area in decoder_pins.get(net, [])
                  if layer == RISER_LAYER and edge(area, decoder_box) == "bottom"]
        if not straps:
            raise LayoutError(f"the decoder has no {net} strap on its bottom edge")
        risers[net] = straps
    start = core_box.top + VIA_ZONE / 2
    for order, net in enumerate(SUPPLIES):
        bar_y = floor + BAR_GAP + BAR_WIDTH / 2 + order * (BAR_WIDTH + BAR_GAP)
        targets = [(layer, area) for layer, area in core_pins.get(net, []) if edge(area, core_box) == "top"]
        if not targets:
            misses.append(f"lna_core has no {net} pin on its top edge")
            continue
        others = [area for other, straps in risers.items() if other != net for area in straps]
        ends = []
        for layer, area in targets:
            x = spot(area, others)
            if x is None:
                misses.append(f"the {net} pin of lna_core at x = {area.center().x:.2f} faces a strap of the other supply")
                continue
            metal(top, layer, x - RISER_WIDTH / 2, area.top, x + RISER_WIDTH / 2, start)
            supply_stack(top, layer, x, start)
            metal(top, RISER_LAYER, x - RISER_WIDTH / 2, start, x + RISER_WIDTH / 2, bar_y + BAR_WIDTH / 2)
            cut_array(top, "TopVia2", x, bar_y, RISER_WIDTH, BAR_WIDTH)
            ends += [x - RISER_WIDTH / 2, x + RISER_WIDTH / 2]
        for strap in risers[net]:
            metal(top, RISER_LAYER, strap.left, bar_y - BAR_WIDTH / 2, strap.right, decoder_box.bottom)
            cut_array(top, "TopVia2", strap.center().x, bar_y, strap.width(), BAR_WIDTH)
            ends += [strap.left, strap.right]
        metal(top, BAR_LAYER, min(ends) - 0.5, bar_y - BAR_WIDTH / 2, max(ends) + 0.5, bar_y + BAR_WIDTH / 2)


def spot(area, others):
    """A riser position over the pin box, clear of the other supply's straps."""
    half = RISER_WIDTH / 2
    for x in (area.center().x, area.left + half, area.right - half):
        if area.left + half <= x <= area.right - half or area.width() < RISER_WIDTH:
            if all(x + half + CLEARANCE <= other.left or x - half - CLEARANCE >= other.right for other in others):
                return x
    return None


# Ports on lna_ip's outline
def label_ports(top, outline, routes, core_pins, decoder_pins, misses):
    ports = []
    for net in IP_PORTS:
        for route in routes:
            if route.net == net and route.port:
                area = db.DBox(route.high - STRAP_WIDTH / 2, outline.top - 1.0, route.high + STRAP_WIDTH / 2, outline.top)
                ports.append((net, "top", STRAP_LAYER if route.track < 0 else RISE_LAYER, area))
        for layer, area in core_pins.get(net, []) + decoder_pins.get(net, []):
            side = edge(area, outline)
            if side:
                ports.append((net, side, layer, area))
        if net not in [port[0] for port in ports]:
            misses.append(f"port {net} is not on lna_ip's outline")
    for net, side, layer, area in ports:
        label(top, layer, net, area)
    return ports


def check_floorplan(ports, axis, misses):
    """Control pins on the top edge, and the p and n ports mirror images about the axis."""
    found = {}
    for net, side, layer, area in ports:
        found.setdefault(net, []).append((side, layer, area))
    for net in CONTROLS:
        if not any(side == "top" for side, _, _ in found.get(net, [])):
            misses.append(f"{net} is not on lna_ip's top edge")
    for p_net, n_net in PAIRS:
        mirrored = sorted((layer, round(2 * axis - area.right, 3), round(area.bottom, 3),
                           round(area.width(), 3), round(area.height(), 3)) for _, layer, area in found.get(p_net, []))
        actual = sorted((layer, round(area.left, 3), round(area.bottom, 3),
                         round(area.width(), 3), round(area.height(), 3)) for _, layer, area in found.get(n_net, []))
        if mirrored != actual:
            misses.append(f"{p_net} and {n_net} are not mirror images about the axis")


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

    # The differential axis runs between the two inputs, and the decoder sits
    # on it at the edge away from the RF leads.
    core_box, core_pins = place_core(top, core)
    for net in ("rf_inp", "rf_inn"):
        if not any(edge(area, core_box) == "bottom" for _, area in core_pins.get(net, [])):
            raise LayoutError(f"{net} is not on lna_core's bottom edge, across from the decoder")
    axis = sum(core_pins[net][0][1].center().x for net in ("rf_inp", "rf_inn")) / 2

    # The decoder's pins move with it, so the routes are laid out with it at
    # a trial height first and drawn once the channel's height is known.
    trial_box, trial_pins = pins_at(decoder, axis, core_box.top)
    routes = channel_routes(core_box, core_pins, trial_box, trial_pins, misses)
    outlets(routes, trial_box, axis)
    tracks = assign_tracks(routes)
    floor = core_box.top + VIA_ZONE + tracks * TRACK_PITCH
    bottom = floor + 2 * (BAR_WIDTH + BAR_GAP) + DECODER_GAP
    decoder_box, decoder_pins = place_decoder(top, decoder, axis, bottom)
    for route in routes:
        route.high_top += decoder_box.bottom - trial_box.bottom
        draw_route(top, route, core_box)
    strap_supplies(top, core_box, core_pins, decoder_box, decoder_pins, floor, misses)

    outline = core_box + decoder_box
    ports = label_ports(top, outline, routes, core_pins, decoder_pins, misses)
    check_floorplan(ports, axis, misses)
    if top.dbbox() != outline:
        misses.append(f"lna_ip's drawing {top.dbbox()} leaves its outline {outline}")
    print(f"lna_ip: {outline.width():.2f} x {outline.height():.2f} um, axis at x = {axis - outline.left:.2f} um")
    return layout, port_table(ports, outline), misses


def pins_at(decoder, axis, bottom):
    box = decoder.dbbox()
    shift = db.DVector(axis - box.center().x, bottom - box.bottom)
    return box.moved(shift), moved(pins(decoder), shift)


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
