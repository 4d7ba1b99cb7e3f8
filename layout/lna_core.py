#!/usr/bin/env python3
"""lna_core layout: gain step, pair, bias and detector from the kit's device cells."""
import argparse
import os
import shutil
import sys
import tempfile

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(kit, "python"), os.path.join(kit, "python/pycell4klayout-api/source/python")]
import klayout.db as db

# The kit's cell library writes each preprocessed module to one fixed name
# in the temporary folder and deletes it, so two layout builds at once race
# on it. Each build imports it in a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="lna_core_")
try:
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = None

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
       "Metal5": (67, 2), "TopMetal1": (126, 2), "TopMetal2": (134, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(name)


_cache = {}


def pcell(layout, name, **params):
    """A kit device cell: sizes as strings with units ("2.5u"), via counts as integers."""
    key = (id(layout), name, tuple(sorted(params.items())))
    if key not in _cache:
        cell = layout.create_cell(name, "SG13_dev", dict(params))
        if cell is None:
            raise ValueError(f"no kit cell {name} {params}")
        _cache[key] = cell
    return _cache[key]


def place(cell, device, x, y, rotation=0, mirror=False):
    cell.insert(db.DCellInstArray(device.cell_index(),
                                  db.DTrans(rotation, mirror, db.DVector(x, y))))


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via_stack(cell, bottom, top, x, y, columns=2, rows=2):
    """Kit via stack from bottom to top layer, centred on (x, y)."""
    stack = pcell(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                  vn_columns=columns, vn_rows=rows)
    centre = stack.dbbox().center()
    place(cell, stack, x - centre.x, y - centre.y)
    return stack


def pin(cell, layer, name, x1, y1, x2, y2):
    """Port label: metal, pin box and text in the top cell."""
    layout = cell.layout()
    box(cell, layer, x1, y1, x2, y2)
    cell.shapes(layout.layer(*PIN[layer])).insert(db.DBox(x1, y1, x2, y2))
    cell.shapes(layout.layer(*TEXT[layer])).insert(
        db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def write(layout, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


# floorplan
CHANNEL = 8.0
DETECTOR_WIDTH = 81.4
JOG_Y = (3.0, 6.0)
JOG_CUTS = (3, 5)
VBIAS_Y = (1.0, 2.2)
BIAS_VDD_W = 1.2
BIAS_VBIAS_W = 1.0
STEP_SIZE = (66.0, 25.5)
STEP_GAP = 8.0
MUX_VDD_X = 2.0
GDS = "build/gds/lna_core.gds"

# tracks between the detector and the bias, from the detector's top edge
TRACKS = {"vdd": (1.0, 3.0), "det": (4.0, 5.0), "rep": (6.0, 7.0), "vbias": (8.0, 9.0)}
TOP_CHANNEL = 10.5

# risers between the bias and the mux slot, nearest the bias first
LANE = ("iref", "vbias", "det", "rep")
LANE_GAP = 1.5
LANE_PITCH = 1.6
LANE_W = 0.8
MUX_JOG_PITCH = 1.5
EN_W = 2.0

# leads to the side edges, on each side its mirror image
VBIAS_SIDE = 5.0
LEAD_W = 5.0
TM2_LEAD_W = 2.5
LEAD_GAP = 1.0
CB_GAP = 2.0
LEAD_CUTS = {"vt1_columns": 8, "vt1_rows": 5, "vt2_columns": 3, "vt2_rows": 2}
STRAP_W = 3.0
VSS_STRAP_W = 2.5


def draw_core():
    layout, top = new_layout("lna_core")

    # outline: pair at the bottom, detector centred over it, bias and the
    # mux slot above, the step below; every port on the edge
    pair_width = 2 * (ARRAY_X + (len(ROWS[0]) - 1) * PITCH / 2 + UNIT_W / 2)
    bias_width, _ = draw_bias(None, 0.0, 0.0)
    lane_width = LANE_GAP + len(LANE) * LANE_PITCH
    mux_width, mux_height = block_size(draw_mux)
    width = max(pair_width, bias_width + lane_width + mux_width)
    pair_x = (width - pair_width) / 2
    pair = draw_pair(top, pair_x, 0.0)
    centre = width / 2
    row_y = pair["bbox"][3] + CHANNEL
    detector = draw_detector(top, centre - DETECTOR_WIDTH / 2, row_y)
    track_base = detector["bbox"][3]
    bias_y = track_base + TOP_CHANNEL
    bias = draw_bias(top, 0.0, bias_y)
    top_y = bias["bbox"][3]
    step_y = -STEP_SIZE[1] - STEP_GAP
    step = draw_step(top, centre - STEP_SIZE[0] / 2, step_y)

    def both(layer, x1, y1, x2, y2):
        box(top, layer, x1, y1, x2, y2)
        box(top, layer, width - x2, y1, width - x1, y2)

    def track(name):
        low, high = TRACKS[name]
        return track_base + low, track_base + high

    def lane(name):
        return bias["bbox"][2] + LANE_GAP + LANE.index(name) * LANE_PITCH + LANE_PITCH / 2

    # drains up to the detector inputs, jogged alike on both sides
    for side in ("rf_outp", "rf_outn"):
        _, x1, _, x2, y_pair = pair[side]
        _, d1, y_det, d2, _ = detector[side]
        jog = (pair["bbox"][3] + JOG_Y[0], pair["bbox"][3] + JOG_Y[1])
        box(top, "Metal5", x1, y_pair, x2, jog[1])
        box(top, "Metal5", min(x1, d1 - 0.6), jog[0], max(x2, d2 + 0.6), jog[1])
        via_stack(top, "Metal3", "Metal5", (d1 + d2) / 2, (jog[0] + jog[1]) / 2, *JOG_CUTS)
        box(top, "Metal3", d1, jog[0], d2, y_det + 1.0)

    # rf_out and src leads to the side edges on TopMetal2
    # On Metal5 the two leads had 1.3 to 1.5 ohm each and the RC extraction
    # lost 0.2 dB more of S21. The TopVia1 arrays are sized for the drain and
    # source current at the kit's limit.
    stack = pcell(layout, "via_stack", b_layer="Metal5", t_layer="TopMetal2", **LEAD_CUTS)
    stack_w = stack.dbbox().width()

    def lead(x_end, y):
        x = x_end - stack_w / 2 - 0.5
        both("Metal5", x_end - stack_w - 1.0, y[0], x_end, y[1])
        both("TopMetal2", 0.0, sum(y) / 2 - TM2_LEAD_W / 2, x, sum(y) / 2 + TM2_LEAD_W / 2)
        for column in (x, width - x):
            centre = stack.dbbox().center()
            place(top, stack, column - centre.x, sum(y) / 2 - centre.y)

    _, _, _, out_x2, _ = pair["rf_outp"]
    out_lead = (pair["gin_top"] + 2 * CB_GAP, pair["gin_top"] + 2 * CB_GAP + LEAD_W)
    lead(out_x2, out_lead)
    vdd_strap = (out_lead[1] + LEAD_GAP, track("vdd")[1])
    for layer in ("Metal4", "Metal5"):
        both(layer, 0.0, vdd_strap[0], STRAP_W, vdd_strap[1])
    for x in (STRAP_W / 2, width - STRAP_W / 2):
        via_stack(top, "Metal4", "Metal5", x, vdd_strap[0] + 1.5, 4, 4)

    # src leads under Cb to the side edges, vss straps from the step's ring below them
    _, src_x1, _, src_x2, _ = pair["src_p"]
    src_lead = (-STEP_GAP + LEAD_GAP, -CB_GAP)
    lead(src_x2, src_lead)
    for layer in ("Metal4", "Metal5"):
        both(layer, src_x1, src_lead[1], src_x2, 0.0)
    vss_strap = (-STEP_GAP - 1.0 - VSS_STRAP_W, -STEP_GAP - 1.0)
    for layer in ("Metal1", "Metal2", "Metal3"):
        both(layer, 0.0, vss_strap[0], step["bbox"][0] + 1.0, vss_strap[1])
    x = 1.0
    while x + 1.0 < step["bbox"][0]:
        for column in (x, width - x):
            via_stack(top, "Metal1", "Metal3", column, sum(vss_strap) / 2, 2, 4)
        x += 4.0

    # gin leads from Cb's bottom plate to the side edges
    _, _, gin_y1, gin_x2, gin_y2 = pair["gin_p"]
    both("Metal5", 0.0, gin_y1, gin_x2, gin_y2)

    # vss straps of the pair up to the detector's bottom strap, the step's
    # ring up to them, and the detector's top strap up to the bias
    for x in (pair["vss"][1], 2 * centre - pair["vss"][3]):
        box(top, "Metal1", x, pair["bbox"][3] - 2.4, x + 1.0, row_y + 1.0)
        box(top, "Metal1", x, -STEP_GAP - 1.0, x + 1.0, 1.0)
    for x in (detector["bbox"][0] + 1.5, min(detector["bbox"][2], bias["bbox"][2]) - 2.5):
        box(top, "Metal1", x, track_base - 1.0, x + 1.0, bias_y + 1.0)

    # vdd track from the detector and the bias out to both straps
    vdd_track = track("vdd")
    box(top, "Metal4", 0.0, vdd_track[0], width, vdd_track[1])
    for block in (detector, bias):
        _, x1, y1, x2, y2 = block["vdd_riser"]
        box(top, "Metal3", x1, min(y1, vdd_track[0]), x2, max(y2, vdd_track[1]))
        via_stack(top, "Metal3", "Metal4", (x1 + x2) / 2, sum(vdd_track) / 2, 2, 2)

    # vbias from the bias block down the detector's left side to the gate feeds
    _, b1, b_low, b2, _ = bias["vbias"]
    _, p1, _, p2, p_top = pair["vbias"]
    vbias_track = track("vbias")
    side_x = detector["bbox"][0] - VBIAS_SIDE
    rail = (pair["bbox"][3] + VBIAS_Y[0], pair["bbox"][3] + VBIAS_Y[1])
    box(top, "Metal2", p1, p_top - 1.0, p2, rail[1])
    box(top, "Metal2", side_x - 0.6, rail[0], p2, rail[1])
    box(top, "Metal3", side_x - BIAS_VBIAS_W / 2, rail[0], side_x + BIAS_VBIAS_W / 2, vbias_track[1])
    via_stack(top, "Metal2", "Metal3", side_x, sum(rail) / 2, 2, 2)
    box(top, "Metal3", b1, vbias_track[0], b2, b_low + 1.0)
    box(top, "Metal4", side_x - 0.6, vbias_track[0], lane("vbias") + 0.6, vbias_track[1])
    for x in (side_x, (b1 + b2) / 2, lane("vbias")):
        via_stack(top, "Metal3", "Metal4", x, sum(vbias_track) / 2, 2, 2)

    # vbdet from the detector's left edge up to the bias block's bottom
    _, _, v_low, v2, v_high = detector["vbdet"]
    _, c1, c_low, c2, _ = bias["vbdet"]
    box(top, "Metal2", c1, v_low, v2, v_high)
    box(top, "Metal3", c1, v_low - 0.2, c2, c_low + 1.0)
    via_stack(top, "Metal2", "Metal3", (c1 + c2) / 2, (v_low + v_high) / 2, 2, 1)

    # det and rep along their tracks into the lane
    for name in ("det", "rep"):
        _, x1, _, x2, y_top = detector[name]
        low, high = track(name)
        box(top, "Metal3", x1, y_top - 1.0, x2, high)
        box(top, "Metal4", x1, low, lane(name) + 0.6, high)
        via_stack(top, "Metal3", "Metal4", (x1 + x2) / 2, (low + high) / 2, 2, 2)
        via_stack(top, "Metal3", "Metal4", lane(name), (low + high) / 2, 2, 2)

    # iref out of the bias block's side into the lane
    _, i1, i_low, _, i_high = bias["iref"]
    box(top, "Metal2", i1, i_low, lane("iref") + 0.4, i_high)
    via_stack(top, "Metal2", "Metal3", lane("iref"), (i_low + i_high) / 2, 1, 1)

    # lane risers up to the top edge
    starts = {"iref": bias["iref"][2] - 0.2, "vbias": vbias_track[0], "det": track("det")[0],
              "rep": track("rep")[0]}
    for name in LANE:
        box(top, "Metal3", lane(name) - LANE_W / 2, starts[name], lane(name) + LANE_W / 2, top_y)

    # test mux in the slot at the top edge, its inputs off the lane risers
    # Each input leaves its riser on Metal2 at a height of its own below the
    # mux, so the jogs cross the other risers on another layer.
    mux_x = bias["bbox"][2] + lane_width
    mux = draw_mux(top, mux_x, top_y - mux_height)
    mux_y = mux["bbox"][1]
    for index, name in enumerate(("vbias", "det", "rep")):
        _, m1, _, m2, _ = mux[name]
        jog = mux_y - MUX_JOG_PITCH * (index + 1)
        box(top, "Metal2", lane(name) - 0.4, jog - 0.3, m2, jog + 0.3)
        via_stack(top, "Metal2", "Metal3", lane(name), jog, 1, 2)
        via_stack(top, "Metal2", "Metal3", (m1 + m2) / 2, jog, 1, 2)
        box(top, "Metal3", m1, jog - 0.3, m2, mux_y + 1.0)
    _, v1, _, v2, _ = mux["vdd"]
    box(top, "Metal3", v1, vdd_track[0], v2, mux_y + 1.0)
    via_stack(top, "Metal3", "Metal4", (v1 + v2) / 2, sum(vdd_track) / 2, 2, 2)
    _, s1, _, s2, _ = mux["vss"]
    box(top, "Metal1", s1, track_base - 1.0, s2, mux_y + 1.0)

    # ports
    # en_high and en_low from the step up the centre line to the top edge
    # TopMetal2 is free over the whole core, and on the centre line each lead
    # crosses the p and n gate rails alike.
    for name in ("en_high", "en_low"):
        x, y = step[name]
        box(top, "TopMetal2", x - EN_W / 2, y - EN_W / 2, x + EN_W / 2, top_y)

    ports = {name: step[name] for name in ("rf_inp", "rf_inn", "pad_p", "pad_n")}
    for name in ("en_high", "en_low"):
        x, _ = step[name]
        ports[name] = ("TopMetal2", x - EN_W / 2, top_y - 2.0, x + EN_W / 2, top_y)
    ports.update({name: ("Metal3", lane(name) - LANE_W / 2, top_y - 1.0, lane(name) + LANE_W / 2, top_y)
                  for name in LANE})
    for side, x1, x2 in (("p", 0.0, 1.0), ("n", width - 1.0, width)):
        ports[f"gin_{side}"] = ("Metal5", x1, gin_y1, x2, gin_y2)
        for name, y in ((f"src_{side}", src_lead), (f"rf_out{side}", out_lead)):
            ports[name] = ("TopMetal2", x1, sum(y) / 2 - TM2_LEAD_W / 2, x2, sum(y) / 2 + TM2_LEAD_W / 2)
    ports.update({name: mux[name] for name in ("en_det", "en_rep", "en_bias", "test_out")})
    pins = list(ports.items())
    for x1, x2 in ((0.0, 1.0), (width - 1.0, width)):
        pins.append(("vdd", ("Metal5", x1, vdd_strap[0], x2, vdd_strap[0] + LEAD_W)))
        pins.append(("vss", ("Metal3", x1, vss_strap[0], x2, vss_strap[1])))
    _, x1, _, x2, _ = bias["vdd"]
    pins.append(("vdd", ("Metal3", x1, top_y - 1.0, x2, top_y)))
    _, x1, _, x2, _ = bias["vss"]
    pins.append(("vss", ("Metal1", x1, top_y - 1.0, x2, top_y)))
    for name, (layer, *area) in pins:
        pin(top, layer, name, *area)
    return layout


# blocks
def block_size(draw):
    """Width and height of a block drawn into a scratch layout."""
    _, scratch = new_layout("scratch")
    x1, y1, x2, y2 = draw(scratch, 0.0, 0.0)["bbox"]
    return x2 - x1, y2 - y1


def frame(top, x0, y0):
    """Drawing calls in a block's own coordinates, with its corner at (x0, y0)."""

    def rect(layer, x1, y1, x2, y2):
        box(top, layer, x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    def via(bottom, upper, x, y, columns=1, rows=1):
        via_stack(top, bottom, upper, x0 + x, y0 + y, columns, rows)

    def put(device, x, y, rotation=0, mirror=False):
        place(top, device, x0 + x, y0 + y, rotation, mirror)

    def port(layer, x1, y1, x2, y2):
        return (layer, x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    return rect, via, put, port


def strapped_mim(top, x0, y0, size, cap_x, cap_y, riser, strap_top, offsets):
    """A MIM fed on its top plate from a Metal3 riser below it, its bottom
    plate strapped up to the Metal1 vss strap at strap_top."""
    rect, via, put, _ = frame(top, x0, y0)
    put(pcell(top.layout(), "cmim", model="cap_cmim", w=f"{size}u", l=f"{size}u"), cap_x, cap_y)
    via("Metal3", "TopMetal1", riser, cap_y - 1.45, 2, 2)
    rect("TopMetal1", riser - 0.82, cap_y - 2.27, riser + 0.82, cap_y + 0.5)
    for offset in offsets:
        x = cap_x + offset
        rect("Metal5", x - 0.6, cap_y + size, x + 0.6, strap_top)
        via("Metal1", "Metal5", x, strap_top - 0.5, 2, 2)


def antenna_tie(top, x, y, mirror=False):
    """An off nmos under (x, y), its drain on the net above it and its gate
    and source on a substrate tie below, which the kit's antenna deck takes
    as a diode. The drain is on the right, or on the left when mirrored.
    Returns the x span of the drain's riser."""
    layout = top.layout()
    side = -1 if mirror else 1
    device = pcell(layout, "nmos", model="sg13_lv_nmos", w="1u", l="0.13u", ng="1")
    if mirror:
        place(top, device, x + 0.405, y - 0.5, 2, True)
    else:
        place(top, device, x - 0.405, y - 0.5)
    source = sorted((x - side * 0.335, x - side * 0.175))
    box(top, "Metal1", source[0], y - 1.12, source[1], y + 0.5)
    box(top, "GatPoly", x - 0.065, y - 1.3, x + 0.065, y - 0.5)
    box(top, "GatPoly", x - 0.18, y - 1.48, x + 0.18, y - 1.12)
    via_stack(top, "GatPoly", "Metal1", x, y - 1.3, 1, 1)
    box(top, "Metal1", x - 0.335, y - 2.9, x + 0.335, y - 1.12)
    place(top, pcell(layout, "ptap1", w="1u", l="1u"), x - 0.5, y - 3.0)
    return tuple(sorted((x + side * 0.01, x + side * 0.335)))


# pair array: two rows of 2-finger units (A is p, B is n, R the reference),
# common centroid, dummies at every row end, the two reference units
# point-symmetric about the centre
PATTERN = "ABBABAABABBABAAB"
ROWS = ("-R" + PATTERN + "-", "-" + PATTERN + "R-")
PITCH = 1.8
UNIT_W = 1.32
ACTIVE_H = 2.5
ARRAY_X = 65.2
ROW_Y = (6.9, 18.8)

# zones measured from each row's outer and inner active edge, nearest first
OUTER_GATE = (1.3, 4.58)
INNER_SOURCE = (1.6, 3.2)
SOURCE_W = 1.2
FIELD_GAP, FIELD_CUTS = 0.5, (4, 6)
DRAIN_RAILS = ((-0.2, 1.05), (1.3, 2.55))
CONTACT_D = 0.5
RING_D = 5.6
TIE_D = 4.2
STRIP_W = 0.3
STUB_W = 0.6
DRAIN_VIAS = 6
SOURCE_VIAS = 2
VIA_PITCH = 0.41
LINK_W = 0.6

# columns left of the array (the n side is their mirror image)
CB_SIZE = 44.7
RB_X, RB_Y, RB_L = 47.6, 22.5, 35.2
CEX_SIZE, CEX_X, CEX_Y = 2.55, 47.15, 4.9
SOURCE_X = (49.9, 54.3)
OUT_X = (55.3, 59.3)
GATE_BAR_X = (60.0, 61.64)
VSS_X = (62.2, 63.2)
RISER_X = (63.35, 63.95)
TAP_X = 63.7
CT_SIZE, CT_X, CT_Y = 4.8, 65.0, 35.4
HEIGHT = 58.9
TM1_W = 1.64
TOP_VIA = 0.42
DIODE_DROP = 1.4


def pair_rows():
    """Each row's units as (kind, x), kind one of '-', 'p', 'n' and 'ref_p' or 'ref_n'."""
    rows = []
    for row, pattern in enumerate(ROWS):
        units = []
        for slot, letter in enumerate(pattern):
            kind = {"-": "-", "A": "p", "B": "n", "R": "ref_p" if row == 0 else "ref_n"}[letter]
            units.append((kind, ARRAY_X + slot * PITCH))
        rows.append(units)
    return rows


def row_sides(row):
    # Lower row has p nearest in every zone, upper row n, so the array is
    # point-symmetric with p and n exchanged.
    return ("p", "n") if row == 0 else ("n", "p")


def pair_y(row, inner, d):
    """y of a point d from a row's outer (inner=False) or inner active edge."""
    low, high = ROW_Y[row], ROW_Y[row] + ACTIVE_H
    if row == 0:
        return high + d if inner else low - d
    return low - d if inner else high + d


def draw_pair(top, x0, y0):
    CENTRE = ARRAY_X + (len(ROWS[0]) - 1) * PITCH / 2 + UNIT_W / 2
    WIDTH = 2 * CENTRE

    layout = top.layout()
    unit = pcell(layout, "nmos", model="sg13_lv_nmos", w="5u", l="0.13u", ng="2")
    cb = pcell(layout, "cmim", model="cap_cmim", w=f"{CB_SIZE}u", l=f"{CB_SIZE}u")
    cex = pcell(layout, "cmim", model="cap_cmim", w=f"{CEX_SIZE}u", l=f"{CEX_SIZE}u")
    ct = pcell(layout, "cmim", model="cap_cmim", w=f"{CT_SIZE}u", l=f"{CT_SIZE}u")
    rb = pcell(layout, "rppd", model="res_rppd", w="0.5u", l=f"{RB_L}u", b="0")
    rect, via, put, _ = frame(top, x0, y0)

    def both(layer, x1, y1, x2, y2):
        rect(layer, x1, y1, x2, y2)
        rect(layer, WIDTH - x2, y1, WIDTH - x1, y2)

    def both_via(bottom, upper, x, y, columns=1, rows=1):
        via(bottom, upper, x, y, columns, rows)
        via(bottom, upper, WIDTH - x, y, columns, rows)

    def both_place(device, x, y, width):
        put(device, x, y)
        put(device, WIDTH - x - width, y)

    def span(side, start, end):
        """x range of a rail that starts at start on its own side and ends at end."""
        return (start, end) if side == "p" else (WIDTH - end, WIDTH - start)

    def hrail(layers, side, start, end, y, width):
        x1, x2 = span(side, start, end)
        for layer in layers:
            rect(layer, x1, y - width / 2, x2, y + width / 2)

    rows = pair_rows()
    array_end = rows[0][-1][1] + UNIT_W
    gate_start = GATE_BAR_X[0]
    metals = ("Metal3", "Metal4", "Metal5")

    # units, lower row mirrored so both rows face the band with their sources
    for row, units in enumerate(rows):
        for kind, x in units:
            if row:
                put(unit, x, ROW_Y[1])
            else:
                put(unit, x, ROW_Y[0] + ACTIVE_H, mirror=True)

    # gate contacts, 2x2 on the outer poly end
    for row, units in enumerate(rows):
        for kind, x in units:
            rect("GatPoly", x + 0.34, pair_y(row, False, 0.18), x + 0.98, pair_y(row, False, 0.82))
            via("GatPoly", "Metal1", x + 0.66, pair_y(row, False, CONTACT_D), 2, 2)

    # drain strips, a Via1 column down each drain into Metal2
    for row, units in enumerate(rows):
        y_low, y_high = ROW_Y[row], ROW_Y[row] + ACTIVE_H
        for kind, x in units:
            if kind == "-":
                continue
            middle = x + 0.66
            rect("Metal1", middle - STRIP_W / 2, y_low, middle + STRIP_W / 2, y_high)
            via("Metal1", "Metal2", middle, y_low + ACTIVE_H / 2, 1, DRAIN_VIAS)
            d1, d2 = pair_y(row, False, -DRAIN_RAILS[0][0]), pair_y(row, False, -DRAIN_RAILS[1][1])
            rect("Metal2", middle - STRIP_W / 2, min(d1, d2), middle + STRIP_W / 2, max(d1, d2))

    # drain rails over each row, Metal3 to Metal5, fed into the strap
    for row in (0, 1):
        for side, (near, far) in zip(row_sides(row), DRAIN_RAILS):
            y1, y2 = pair_y(row, False, -near), pair_y(row, False, -far)
            y = (y1 + y2) / 2
            hrail(metals, side, OUT_X[0], array_end, y, abs(y2 - y1))
            strap_x = (OUT_X[0] + OUT_X[1]) / 2
            via("Metal3", "Metal5", strap_x if side == "p" else WIDTH - strap_x, y, 8, 2)
            for kind, x in rows[row]:
                if kind == side:
                    via("Metal2", "Metal5", x + 0.66, y, 1, 2)

    # source strips into the band, each to its own side's rail
    for row, units in enumerate(rows):
        edge = pair_y(row, True, 0.0)
        near, far = row_sides(row)
        for kind, x in units:
            if kind == "-":
                continue
            side = kind[-1]
            y = pair_y(row, True, INNER_SOURCE[0 if side == near else 1])
            for strip in (x + 0.08, x + 1.24):
                y_low, y_high = ROW_Y[row], ROW_Y[row] + ACTIVE_H
                rect("Metal1", strip - STRIP_W / 2, y_low, strip + STRIP_W / 2, y_high)
                rect("Metal1", strip - STRIP_W / 2, min(edge, y + 0.35), strip + STRIP_W / 2,
                     max(edge, y - 0.35))
                via("Metal1", "Metal5", strip, y, 1, SOURCE_VIAS)
                rect("Metal2", strip - 0.15, y - 0.35, strip + 0.15, y + 0.35)

    # source rails, Metal3 to Metal5, down to Metal2 and Metal3 under the drain strap
    for row in (0, 1):
        zone = sorted(pair_y(row, True, d) for d in (INNER_SOURCE[0] - SOURCE_W / 2,
                                                     INNER_SOURCE[1] + SOURCE_W / 2))
        for side, d in zip(row_sides(row), INNER_SOURCE):
            y = pair_y(row, True, d)
            hrail(metals, side, GATE_BAR_X[0] + 0.5, array_end, y, SOURCE_W)
            x1, x2 = span(side, SOURCE_X[0], GATE_BAR_X[1])
            # The Metal4 and Metal5 rails stop short of the drain strap, so
            # under it the source runs on Metal2 and Metal3 over the whole zone.
            for layer in ("Metal2", "Metal3"):
                rect(layer, x1, zone[0], x2, zone[1])
            # A via field over the zone's whole height between the drain
            # strap and the gate bar joins the rails to Metal2 and Metal3.
            field = (OUT_X[1] + FIELD_GAP, GATE_BAR_X[1])
            f1, f2 = span(side, *field)
            for layer in ("Metal4", "Metal5"):
                rect(layer, f1, zone[0], f2, zone[1])
            junction = sum(field) / 2
            via("Metal2", "Metal5", junction if side == "p" else WIDTH - junction, sum(zone) / 2,
                *FIELD_CUTS)
            strap = (SOURCE_X[0] + SOURCE_X[1]) / 2
            via("Metal2", "Metal5", strap if side == "p" else WIDTH - strap, (zone[0] + zone[1]) / 2, 8, 6)

    # gate stubs, Metal1 to TopMetal1 at each unit
    for row, units in enumerate(rows):
        near, far = row_sides(row)
        for kind, x in units:
            if kind not in ("p", "n"):
                continue
            middle = x + 0.66
            pad = pair_y(row, False, CONTACT_D)
            y = pair_y(row, False, OUTER_GATE[0 if kind == near else 1])
            rect("Metal1", middle - STUB_W / 2, min(pad, y), middle + STUB_W / 2, max(pad, y))
            via("Metal1", "Metal5", middle, y, 3, 2)
            rect("Metal5", middle - 0.73, y - 0.31, middle + 0.73, y + 0.31)
            for offset in (-0.42, 0.42):
                rect("TopVia1", middle + offset - TOP_VIA / 2, y - TOP_VIA / 2,
                     middle + offset + TOP_VIA / 2, y + TOP_VIA / 2)

    # gate rails on TopMetal1 alone
    # Stacked Metal3 to Metal5 rails and a second set of rails in the band cut
    # the resistance further but added 40 to 90 fF to each gate, which moved
    # the input match down to 4.2 to 4.9 GHz. TopMetal1 sits far above the
    # drain and source rails, so it carries the gate for little capacitance.
    for row in (0, 1):
        for side, d in zip(row_sides(row), OUTER_GATE):
            hrail(("TopMetal1",), side, gate_start, array_end, pair_y(row, False, d), TM1_W)

    # gate bar down the outer strips' ends, and the link from Cb on the
    # lower strip's level
    outer = [pair_y(row, False, d) for row in (0, 1) for d in OUTER_GATE]
    both("TopMetal1", GATE_BAR_X[0], min(outer) - TM1_W / 2, GATE_BAR_X[1], max(outer) + TM1_W / 2)
    link_y = pair_y(0, False, OUTER_GATE[0])
    both("TopMetal1", CB_SIZE + 0.3, link_y - TM1_W / 2, GATE_BAR_X[0], link_y + TM1_W / 2)

    # reference units, gate to drain on Metal1, out to the vbias riser on Metal2
    riser = (RISER_X[0] + RISER_X[1]) / 2
    for row, units in enumerate(rows):
        for kind, x in units:
            if not kind.startswith("ref"):
                continue
            middle = x + 0.66
            y1, y2 = sorted((pair_y(row, False, CONTACT_D), pair_y(row, True, 0.0)))
            rect("Metal1", middle - STRIP_W / 2, y1, middle + STRIP_W / 2, y2)
            y = ROW_Y[row] + ACTIVE_H / 2
            end = riser if kind == "ref_p" else WIDTH - riser
            rect("Metal2", min(end, middle) - LINK_W / 2, y - LINK_W / 2, max(end, middle) + 0.15, y + LINK_W / 2)
    vbias_y = 58.2
    for row, (x1, x2) in ((0, RISER_X), (1, (WIDTH - RISER_X[1], WIDTH - RISER_X[0]))):
        rect("Metal2", x1, ROW_Y[row] + ACTIVE_H / 2 - 0.3, x2, vbias_y)

    # guard ring and the tie strip through the band, dummies shorted to it
    ring_low, ring_high = pair_y(0, False, RING_D + 1.0), pair_y(1, False, RING_D + 1.0)
    inside = (TAP_X + 1.0, WIDTH - TAP_X - 1.0)
    tie_y = pair_y(0, True, TIE_D)
    side_tap = pcell(layout, "ptap1", w="1u", l=f"{ring_high - ring_low:.2f}u")
    cross_tap = pcell(layout, "ptap1", w=f"{inside[1] - inside[0]:.2f}u", l="1u")
    both_place(side_tap, TAP_X, ring_low, 1.0)
    for y in (ring_low, tie_y, ring_high - 1.0):
        put(cross_tap, inside[0], y)
        rect("Metal1", TAP_X, y + 0.08, WIDTH - TAP_X, y + 0.92)
    both("Metal1", TAP_X + 0.08, ring_low, TAP_X + 0.92, ring_high)
    both("Metal1", VSS_X[0], ring_low, TAP_X + 0.5, ring_high)
    for row, units in enumerate(rows):
        y1, y2 = sorted((pair_y(row, False, 0.8), pair_y(row, True, 0.0)))
        for kind, x in (units[0], units[-1]):
            if x < CENTRE:
                rect("Metal1", TAP_X + 0.5, y1, x + 1.25, y2)
            else:
                rect("Metal1", x + 0.07, y1, WIDTH - TAP_X - 0.5, y2)

    # vss straps, and across the top
    both("Metal1", VSS_X[0], 0, VSS_X[1], HEIGHT)
    rect("Metal1", VSS_X[0], HEIGHT - 2.4, WIDTH - VSS_X[0], HEIGHT - 1.6)

    # source straps to the bottom edge
    source_top = max(pair_y(row, True, INNER_SOURCE[1] + SOURCE_W / 2) for row in (0, 1))
    source_top = max(source_top, pair_y(1, True, INNER_SOURCE[0] - SOURCE_W / 2))
    for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
        both(layer, SOURCE_X[0], 0, SOURCE_X[1], source_top)
    for y in (1.5, 4.0, 6.5, 9.0):
        both_via("Metal2", "Metal5", (SOURCE_X[0] + SOURCE_X[1]) / 2, y, 8, 6)

    # drain straps to the top edge, Metal4 and Metal5
    drain_low = pair_y(0, False, -DRAIN_RAILS[0][0])
    for layer in ("Metal4", "Metal5"):
        both(layer, OUT_X[0], drain_low, OUT_X[1], HEIGHT)
    for y in (30.0, 36.0, 42.0, 48.0, 54.0, HEIGHT - 1.2):
        both_via("Metal4", "Metal5", (OUT_X[0] + OUT_X[1]) / 2, y, 8, 2)

    # DC blocks, bottom plate on gin
    both_place(cb, 0.6, 0.6, CB_SIZE)

    # neutralization trim, top plate on the Cb link, bottom plate merged into the source strap
    both_place(cex, CEX_X, CEX_Y, CEX_SIZE)
    both("Metal5", CEX_X - 0.6, CEX_Y - 0.6, SOURCE_X[0], CEX_Y + CEX_SIZE + 0.6)

    # gate feeds from vbias
    both_place(rb, RB_X, RB_Y, 0.5)
    rb_x = RB_X + 0.25
    gate_y = RB_Y - 0.85
    both("Metal1", RB_X + 0.02, gate_y, RB_X + 0.48, RB_Y - 0.13)
    both_via("Metal1", "TopMetal1", rb_x, gate_y, 2, 2)

    # antenna ties under the gate feeds, drains on the outer side
    for x, mirror in ((rb_x, True), (WIDTH - rb_x, False)):
        r1, r2 = antenna_tie(top, x0 + x, y0 + gate_y - DIODE_DROP, mirror)
        rect("Metal1", r1 - x0, gate_y - DIODE_DROP - 0.5, r2 - x0, gate_y)

    both("TopMetal1", CB_SIZE + 0.3, gate_y - TM1_W / 2, rb_x + TM1_W / 2, gate_y + TM1_W / 2)
    both("Metal1", RB_X + 0.02, RB_Y + RB_L + 0.13, RB_X + 0.48, vbias_y + 0.1)
    both_via("Metal1", "Metal2", rb_x, vbias_y)
    rect("Metal2", rb_x - 0.3, vbias_y - 0.3, WIDTH - rb_x + 0.3, vbias_y + 0.3)

    # tank caps, top plate to the drain strap, bottom plate to the vss strap
    both_place(ct, CT_X, CT_Y, CT_SIZE)
    link = CT_Y + ct.dbbox_per_layer(layout.layer(*LAYERS["TopMetal1"])).bottom + TM1_W / 2
    out_middle = (OUT_X[0] + OUT_X[1]) / 2
    both_via("Metal5", "TopMetal1", out_middle, link)
    both("TopMetal1", out_middle - TM1_W / 2, link - TM1_W / 2, CT_X + 1.0, link + TM1_W / 2)
    both("Metal5", VSS_X[0] + 0.15, CT_Y + 3.5, CT_X - 0.6, CT_Y + 5.0)
    both_via("Metal1", "Metal5", (VSS_X[0] + VSS_X[1]) / 2, CT_Y + 4.25, 2, 2)

    def mirrored(x1, y1, x2, y2):
        return (WIDTH - x2, y1, WIDTH - x1, y2)

    ports = {
        "gin_p": ("Metal5", 0.0, 21.0, 1.0, 25.0),
        "src_p": ("Metal5", SOURCE_X[0], 0.0, SOURCE_X[1], 1.0),
        "rf_outp": ("Metal5", OUT_X[0], HEIGHT - 1.0, OUT_X[1], HEIGHT),
        "vbias": ("Metal2", CENTRE - 0.6, vbias_y - 0.3, CENTRE + 0.6, HEIGHT),
        "vss": ("Metal1", VSS_X[0], 0.0, VSS_X[1], 1.0),
    }
    for p, n in (("gin_p", "gin_n"), ("src_p", "src_n"), ("rf_outp", "rf_outn")):
        ports[n] = (ports[p][0],) + mirrored(*ports[p][1:])
    ports = {name: (layer, x0 + x1, y0 + y1, x0 + x2, y0 + y2)
             for name, (layer, x1, y1, x2, y2) in ports.items()}
    ports["gin_top"] = y0 + cb.dbbox().top + 0.6
    ports["bbox"] = (x0, y0, x0 + WIDTH, y0 + HEIGHT)
    return ports


def draw_detector(top, x0, y0):
    # follower row
    FOLLOWER_W = "20u"
    FOLLOWER_L = "0.2u"
    FINGER_PITCH = 0.58
    UNIT_PITCH = 2 * FINGER_PITCH
    # P and N follow rf_outp and rf_outn, R is a replica, common centroid
    PATTERN = "PRNR" * 5 + "RNRP" * 5
    ROW_Y = 9.0
    # dummy unit at each end, gate on vss and both diffusions on vdd
    ROW = "D" + PATTERN + "D"

    # midpoint resistors, 4 stripes of 23.21 um (95 um in the model)
    RES_L = "23.21u"
    RES_BENDS = "3"
    RES_GAP = 2.0
    RES_TOP = 4.94

    # gate buses below the row and output buses over it
    # The P and N buses each have the CM bus on one side and a vss shield on
    # the other, and every gate stub, riser and jog spans the whole band, so
    # rf_outp and rf_outn see mirror images of each other about CM_Y.
    BUS_W = 0.6
    SHIELD_W = 0.4
    CM_Y = 6.6
    RF_OUTN_Y = 5.6
    RF_OUTP_Y = 7.6
    SHIELD_Y = (4.6, 8.6)
    BAND = (4.8, 8.4)
    VDD_BUS = (0.6, 2.6)
    DET_BUS = (3.8, 5.3)
    REP_BUS = (6.5, 8.0)
    # rf_outp and rf_outn rise into their buses at the row's centre
    FEED_OFFSET = 3.0
    FEED_W = 2.6
    FEED_CUTS = (6, 2)

    # tails
    TAIL_W = "6u"
    TAIL_L = "6u"
    TAIL_SIZE = (13.06, 3.0)
    TAIL_Y = 21.3
    TAIL_GAP = 4.0
    TIE_Y = 19.6

    # hold caps and outline
    CAP_SIZE = 36.5
    CAP_X = 2.6
    CAP_Y = 27.9
    RISER_OFFSET = 20.0
    RISER_W = 0.8
    VDD_RISER_W = 2.0
    WIDTH = 81.4
    HEIGHT = 67.0
    STRAP_W = 1.0

    layout = top.layout()
    centre = WIDTH / 2
    rect, via, put, port = frame(top, x0, y0)

    # vss straps and substrate ties
    rect("Metal1", 0, 0, WIDTH, STRAP_W)
    rect("Metal1", 0, HEIGHT - STRAP_W, WIDTH, HEIGHT)
    rect("Metal1", 0, 0, STRAP_W, HEIGHT)
    rect("Metal1", WIDTH - STRAP_W, 0, WIDTH, HEIGHT)
    tie = pcell(layout, "ptap1", w=f"{WIDTH - 2.0:.2f}u", l="1u")
    put(tie, 1.0, TIE_Y)
    rect("Metal1", 0, TIE_Y + 0.1, WIDTH, TIE_Y + 0.9)

    # guard ring under the straps
    across = pcell(layout, "ptap1", w=f"{WIDTH:.2f}u", l="1u")
    side = pcell(layout, "ptap1", w="1u", l=f"{HEIGHT - 2.0:.2f}u")
    put(across, 0, 0)
    put(across, 0, HEIGHT - 1.0)
    put(side, 0, 1.0)
    put(side, WIDTH - 1.0, 1.0)

    # followers, drains outside and source in the middle of each unit
    unit = pcell(layout, "nmos", model="sg13_lv_nmos", w=FOLLOWER_W, l=FOLLOWER_L, ng="2")
    row_x = centre - (len(ROW) * UNIT_PITCH + 0.3) / 2
    gate_bus = {"P": RF_OUTP_Y, "N": RF_OUTN_Y, "R": CM_Y}
    source_bus = {"P": DET_BUS, "N": DET_BUS, "R": REP_BUS, "D": VDD_BUS}
    for index, kind in enumerate(ROW):
        x = row_x + index * UNIT_PITCH
        put(unit, x, ROW_Y)
        middle = x + 0.73
        rect("GatPoly", x + 0.34, ROW_Y - 0.8, x + 1.12, ROW_Y - 0.18)
        via("GatPoly", "Metal1", middle, ROW_Y - 0.6)
        if kind == "D":
            rect("Metal1", middle - 0.15, ROW_Y - 0.8, middle + 0.15, ROW_Y - 0.4)
            via("Metal1", "Metal2", middle, ROW_Y - 0.6)
        else:
            rect("Metal1", middle - 0.1, BAND[0], middle + 0.1, BAND[1])
            via("Metal1", "Metal2", middle, gate_bus[kind])
        low, high = source_bus[kind]
        via("Metal1", "Metal2", middle, ROW_Y + (low + high) / 2, 1, 3)
    for strip in range(len(ROW) + 1):
        x = row_x + 0.15 + strip * UNIT_PITCH
        via("Metal1", "Metal2", x, ROW_Y + sum(VDD_BUS) / 2, 1, 4)

    row_end = row_x + len(ROW) * UNIT_PITCH + 0.3
    for low, high in (VDD_BUS, DET_BUS, REP_BUS):
        rect("Metal2", row_x, ROW_Y + low, row_end, ROW_Y + high)

    # midpoint resistors, ends outward and mirrored about the centre line
    # The rotated cell puts its two end pads 0.25 and 2.29 um below its origin.
    resistor = pcell(layout, "rppd", model="res_rppd", w="0.5u", l=RES_L, b=RES_BENDS)
    left_x = centre - RES_GAP / 2 - resistor.dbbox().top
    res_y = RES_TOP - 0.2
    put(resistor, left_x, res_y, rotation=3)
    put(resistor, WIDTH - left_x, res_y, rotation=3, mirror=True)
    bus_x = left_x - 2.0
    for side, rf_y in ((-1, RF_OUTP_Y), (1, RF_OUTN_Y)):
        pad = centre + side * (centre - left_x + 0.28)
        jog = centre + side * (centre - left_x + 1.65)
        cm_pad = res_y - 0.25
        rf_pad = res_y - 2.29
        rect("Metal1", pad - 0.15, cm_pad, pad + 0.15, BAND[1])
        via("Metal1", "Metal2", pad, CM_Y)
        rect("Metal1", pad, rf_pad - 0.23, jog, rf_pad + 0.23)
        rect("Metal1", jog - 0.15, rf_pad - 0.23, jog + 0.15, BAND[1])
        via("Metal1", "Metal2", jog, rf_y)
    for y in (RF_OUTN_Y, CM_Y, RF_OUTP_Y):
        rect("Metal2", bus_x, y - BUS_W / 2, WIDTH - bus_x, y + BUS_W / 2)

    # shields on vss, out to the side straps
    for y in SHIELD_Y:
        rect("Metal2", 0.2, y - SHIELD_W / 2, WIDTH - 0.2, y + SHIELD_W / 2)
        via("Metal1", "Metal2", 0.5, y)
        via("Metal1", "Metal2", WIDTH - 0.5, y)

    # rf_outp and rf_outn down to the bottom edge from the buses' centres
    for side, y in ((-1, RF_OUTP_Y), (1, RF_OUTN_Y)):
        x = centre + side * FEED_OFFSET
        rect("Metal3", x - FEED_W / 2, 0, x + FEED_W / 2, SHIELD_Y[1] + SHIELD_W / 2)
        via("Metal2", "Metal3", x, y, *FEED_CUTS)

    # tails, sources on the outer strips
    tail = pcell(layout, "nmos", model="sg13_lv_nmos", w=TAIL_W, l=TAIL_L, ng="2")
    tail_w, tail_h = TAIL_SIZE
    for side in (-1, 1):
        x = centre - TAIL_GAP / 2 - tail_w if side < 0 else centre + TAIL_GAP / 2
        put(tail, x, TAIL_Y)
        for strip in (0.07, tail_w - 0.23):
            rect("Metal1", x + strip, TIE_Y + 0.5, x + strip + 0.16, TAIL_Y + 0.1)
        rect("GatPoly", x + 0.34, TAIL_Y + tail_h + 0.18, x + tail_w - 0.34, TAIL_Y + tail_h + 0.6)
        for finger in (3.34, 9.72):
            via("GatPoly", "Metal1", x + finger, TAIL_Y + tail_h + 0.4)
            rect("Metal1", x + finger - 0.3, TAIL_Y + tail_h + 0.25, x + finger + 0.3, TAIL_Y + tail_h + 0.55)
            via("Metal1", "Metal2", x + finger, TAIL_Y + tail_h + 0.4)
        drain = x + tail_w / 2
        riser = centre + side * RISER_OFFSET
        via("Metal1", "Metal2", drain, TAIL_Y + tail_h / 2, 1, 3)
        rect("Metal2", min(drain, riser), TAIL_Y + 1.3, max(drain, riser), TAIL_Y + 1.7)
    rect("Metal2", 0, TAIL_Y + tail_h + 0.2, WIDTH, TAIL_Y + tail_h + 0.6)

    # det, rep and vdd risers to the top edge
    for side, (low, high) in ((-1, DET_BUS), (1, REP_BUS)):
        x = centre + side * RISER_OFFSET
        rect("Metal3", x - RISER_W / 2, ROW_Y + low, x + RISER_W / 2, HEIGHT)
        via("Metal2", "Metal3", x, ROW_Y + (low + high) / 2, 2, 3)
        via("Metal2", "Metal3", x, TAIL_Y + 1.5, 2, 1)
    rect("Metal3", centre - VDD_RISER_W / 2, ROW_Y + VDD_BUS[0], centre + VDD_RISER_W / 2, HEIGHT)
    via("Metal2", "Metal3", centre, ROW_Y + sum(VDD_BUS) / 2, 4, 4)

    # hold caps, top plate from the riser, bottom plate to the top strap
    for side in (-1, 1):
        cap_x = CAP_X if side < 0 else WIDTH - CAP_X - CAP_SIZE
        strapped_mim(top, x0, y0, CAP_SIZE, cap_x, CAP_Y, centre + side * RISER_OFFSET, HEIGHT,
                     (4.0, 10.0, CAP_SIZE - 10.0, CAP_SIZE - 4.0))

    return {
        "rf_outp": port("Metal3", centre - FEED_OFFSET - FEED_W / 2, 0, centre - FEED_OFFSET + FEED_W / 2, 1.0),
        "rf_outn": port("Metal3", centre + FEED_OFFSET - FEED_W / 2, 0, centre + FEED_OFFSET + FEED_W / 2, 1.0),
        "det": port("Metal3", centre - RISER_OFFSET - RISER_W / 2, HEIGHT - 1.0,
                    centre - RISER_OFFSET + RISER_W / 2, HEIGHT),
        "rep": port("Metal3", centre + RISER_OFFSET - RISER_W / 2, HEIGHT - 1.0,
                    centre + RISER_OFFSET + RISER_W / 2, HEIGHT),
        "vbdet": port("Metal2", 0, TAIL_Y + tail_h + 0.2, 1.0, TAIL_Y + tail_h + 0.6),
        "vdd_riser": port("Metal3", centre - VDD_RISER_W / 2, HEIGHT - 1.0, centre + VDD_RISER_W / 2, HEIGHT),
        "vss": port("Metal1", 0, 0, STRAP_W, HEIGHT),
        "bbox": (x0, y0, x0 + WIDTH, y0 + HEIGHT),
    }


def draw_bias(top, x0, y0):
    # nMOS row, sources down to the bottom strap and gate bars above
    NROW_Y = 2.0
    LONG_PITCH = 4.38
    TAIL_DIODE_X = 3.0
    MIRROR_X = 18.0
    MIRROR_FINGERS = 4
    VBIAS_X = 61.68

    # pMOS row in one NWell, gate bars below
    PROW_Y = 9.0
    LEG_X = 3.0
    LEG_PITCH = 1.38
    OUTPUT_X = 11.0
    OUTPUT_UNITS = 8
    OUTPUT_PITCH = 11.04
    NTAP_Y = 13.6
    VBIAS_BUS = (1.0, 2.5)

    # caps and outline
    CBDET_SIZE = 26.0
    CBIAS_SIZE = 58.0
    CAP_Y = 17.0
    CBDET_X = 2.6
    CAP_GAP = 3.2
    VDD_X = 30.2
    STRAP_W = 1.0

    units = OUTPUT_UNITS + 1
    row_end = OUTPUT_X + units * OUTPUT_PITCH + 0.3
    width = row_end + 1.85
    cbias_x = CBDET_X + CBDET_SIZE + CAP_GAP
    height = CAP_Y + CBIAS_SIZE + 2.6
    if top is None:
        return width, height
    layout = top.layout()
    rect, via, put, port = frame(top, x0, y0)

    def gate_contact(x, y):
        via("GatPoly", "Metal1", x, y)
        rect("Metal1", x - 0.3, y - 0.16, x + 0.3, y + 0.16)

    # vss straps and substrate ties
    rect("Metal1", 0, 0, width, STRAP_W)
    rect("Metal1", 0, height - STRAP_W, width, height)
    rect("Metal1", 0, 0, STRAP_W, height)
    rect("Metal1", width - STRAP_W, 0, width, height)
    put(pcell(layout, "ptap1", w=f"{width - 2.6:.2f}u", l="1u"), 1.3, 0)

    # tail diode, vbdet on the middle strip
    tail = pcell(layout, "nmos", model="sg13_lv_nmos", w="6u", l="6u", ng="2")
    put(tail, TAIL_DIODE_X, NROW_Y)
    for strip in (0.07, 12.83):
        rect("Metal1", TAIL_DIODE_X + strip, 0.5, TAIL_DIODE_X + strip + 0.16, NROW_Y + 0.1)
    rect("GatPoly", TAIL_DIODE_X + 0.34, NROW_Y + 3.18, TAIL_DIODE_X + 12.72, NROW_Y + 3.7)
    vbdet_x = TAIL_DIODE_X + 6.53
    rect("Metal1", vbdet_x - 0.08, NROW_Y + 2.9, vbdet_x + 0.08, NROW_Y + 3.44)
    gate_contact(vbdet_x, NROW_Y + 3.44)

    # Mleg, Min and Mcopy on one diffusion, all gates on iref
    leg = pcell(layout, "nmos", model="sg13_lv_nmos", w="4u", l="4u", ng="1")
    mirror = pcell(layout, "nmos", model="sg13_lv_nmos", w=f"{4 * MIRROR_FINGERS}u", l="4u",
                   ng=str(MIRROR_FINGERS))
    put(leg, MIRROR_X, NROW_Y)
    put(mirror, MIRROR_X + LONG_PITCH, NROW_Y)
    put(mirror, MIRROR_X + (1 + MIRROR_FINGERS) * LONG_PITCH, NROW_Y)
    strips = [MIRROR_X + 0.15 + k * LONG_PITCH for k in range(2 * MIRROR_FINGERS + 2)]
    for x in strips[1::2]:
        rect("Metal1", x - 0.08, 0.5, x + 0.08, NROW_Y + 0.1)
    rect("GatPoly", MIRROR_X + 0.34, NROW_Y + 4.18, strips[-1] - 0.19, NROW_Y + 4.7)
    input_drains = strips[2:MIRROR_FINGERS + 1:2]
    copy_drains = strips[MIRROR_FINGERS + 2::2]
    for x in input_drains:
        rect("Metal1", x - 0.08, NROW_Y + 3.9, x + 0.08, NROW_Y + 4.44)
        gate_contact(x, NROW_Y + 4.44)
    rect("Metal1", input_drains[0] - 0.15, NROW_Y + 4.28, input_drains[-1] + 0.15, NROW_Y + 4.6)
    via("Metal1", "Metal2", input_drains[-1], NROW_Y + 4.44)
    rect("Metal2", input_drains[-1] - 0.2, NROW_Y + 4.24, width, NROW_Y + 4.64)

    # pMOS tail leg, Mpd then Mpm on one diffusion
    small = pcell(layout, "pmos", model="sg13_lv_pmos", w="4u", l="1u", ng="2")
    put(small, LEG_X, PROW_Y)
    put(small, LEG_X + 2 * LEG_PITCH, PROW_Y)
    leg_strips = [LEG_X + 0.15 + k * LEG_PITCH for k in range(5)]
    for x in leg_strips[::2]:
        rect("Metal1", x - 0.08, PROW_Y + 1.9, x + 0.08, NTAP_Y + 0.1)
    rect("GatPoly", LEG_X + 0.34, PROW_Y - 0.7, leg_strips[-1] - 0.19, PROW_Y - 0.18)
    rect("Metal1", leg_strips[1] - 0.08, PROW_Y - 0.4, leg_strips[1] + 0.08, PROW_Y + 0.1)
    for x in leg_strips[1::2]:
        via("GatPoly", "Metal1", x, PROW_Y - 0.44)
    rect("Metal1", leg_strips[0], PROW_Y - 0.6, leg_strips[-1], PROW_Y - 0.28)
    via("Metal1", "Metal2", leg_strips[2], PROW_Y - 0.44)
    via("Metal1", "Metal2", leg_strips[3], PROW_Y + 1.0, 1, 3)
    rect("Metal2", leg_strips[3] - 0.2, PROW_Y + 0.6, vbdet_x + 0.5, PROW_Y + 1.4)

    # pleg from Mleg up to the pMOS leg gates
    pleg_x = strips[0]
    via("Metal1", "Metal3", pleg_x, NROW_Y + 2.0, 1, 3)
    rect("Metal3", pleg_x - 0.3, NROW_Y + 1.5, pleg_x + 0.3, PROW_Y - 0.24)
    via("Metal2", "Metal3", pleg_x, PROW_Y - 0.44)
    rect("Metal2", leg_strips[2] - 0.2, PROW_Y - 0.64, pleg_x + 0.2, PROW_Y - 0.24)

    # pMOS output row with the diode in the middle
    unit = pcell(layout, "pmos", model="sg13_lv_pmos", w="32u", l="1u", ng="8")
    diode_unit = OUTPUT_UNITS // 2
    for index in range(units):
        x = OUTPUT_X + index * OUTPUT_PITCH
        put(unit, x, PROW_Y)
        for finger in range(9):
            strip = x + 0.15 + finger * LEG_PITCH
            if finger % 2 == 0:
                rect("Metal1", strip - 0.08, PROW_Y + 3.9, strip + 0.08, NTAP_Y + 0.1)
            elif index == diode_unit:
                rect("Metal1", strip - 0.08, PROW_Y - 0.4, strip + 0.08, PROW_Y + 0.1)
                via("GatPoly", "Metal1", strip, PROW_Y - 0.44)
            else:
                via("GatPoly", "Metal1", strip, PROW_Y - 0.44)
                via("Metal1", "Metal2", strip, PROW_Y + sum(VBIAS_BUS) / 2, 1, 3)
    rect("GatPoly", OUTPUT_X + 0.34, PROW_Y - 0.7, row_end - 0.34, PROW_Y - 0.18)
    rect("Metal1", OUTPUT_X + 0.1, PROW_Y - 0.6, row_end - 0.1, PROW_Y - 0.28)
    rect("Metal2", OUTPUT_X, PROW_Y + VBIAS_BUS[0], row_end, PROW_Y + VBIAS_BUS[1])

    # pmir from Mcopy up to the output row gates
    pmir_x = (copy_drains[0] + copy_drains[-1]) / 2
    for x in copy_drains:
        via("Metal1", "Metal2", x, NROW_Y + 2.0, 1, 3)
    rect("Metal2", copy_drains[0] - 0.2, NROW_Y + 1.6, copy_drains[-1] + 0.2, NROW_Y + 2.4)
    via("Metal2", "Metal3", pmir_x, NROW_Y + 2.0, 2, 1)
    rect("Metal3", pmir_x - 0.4, NROW_Y + 1.6, pmir_x + 0.4, PROW_Y - 0.24)
    via("Metal1", "Metal3", pmir_x, PROW_Y - 0.44, 2, 1)
    rect("Metal2", pmir_x - 0.5, PROW_Y - 0.59, pmir_x + 0.5, PROW_Y - 0.29)

    # NWell, ties and vdd strap
    tie_length = row_end - LEG_X
    put(pcell(layout, "ntap1", w="1u", l=f"{tie_length:.2f}u"), LEG_X + tie_length, NTAP_Y, rotation=1)
    rect("NWell", LEG_X - 0.31, PROW_Y - 0.31, row_end + 0.31, NTAP_Y + 1.24)
    rect("Metal1", LEG_X, NTAP_Y + 0.08, row_end, NTAP_Y + 0.92)
    via("Metal1", "Metal3", VDD_X, NTAP_Y + 0.5, 2, 2)
    rect("Metal3", VDD_X - BIAS_VDD_W / 2, 0, VDD_X + BIAS_VDD_W / 2, height)

    # vbias from the bottom edge through the output row to its cap
    vbias_x = VBIAS_X
    rect("Metal3", vbias_x - BIAS_VBIAS_W / 2, 0, vbias_x + BIAS_VBIAS_W / 2, CAP_Y - 1.0)
    via("Metal2", "Metal3", vbias_x, PROW_Y + sum(VBIAS_BUS) / 2, 2, 3)

    # vbdet from the tail diode to the pMOS leg, its cap and the bottom edge
    via("Metal1", "Metal3", vbdet_x, NROW_Y + 3.44, 2, 1)
    rect("Metal2", vbdet_x - 0.5, NROW_Y + 3.29, vbdet_x + 0.5, NROW_Y + 3.59)
    rect("Metal3", vbdet_x - 0.4, 0, vbdet_x + 0.4, CAP_Y - 1.0)
    via("Metal2", "Metal3", vbdet_x, PROW_Y + 1.0, 2, 2)

    # caps, top plate from the riser, bottom plate to the top strap
    for size, cap_x, riser in ((CBDET_SIZE, CBDET_X, vbdet_x), (CBIAS_SIZE, cbias_x, vbias_x)):
        strapped_mim(top, x0, y0, size, cap_x, CAP_Y, riser, height,
                     (4.0, size / 2 - 5.0, size / 2 + 5.0, size - 4.0))

    return {
        "iref": port("Metal2", width - 1.0, NROW_Y + 4.24, width, NROW_Y + 4.64),
        "vbias": port("Metal3", vbias_x - BIAS_VBIAS_W / 2, 0, vbias_x + BIAS_VBIAS_W / 2, 1.0),
        "vbdet": port("Metal3", vbdet_x - 0.4, 0, vbdet_x + 0.4, 1.0),
        "vdd_riser": port("Metal3", VDD_X - BIAS_VDD_W / 2, 0, VDD_X + BIAS_VDD_W / 2, 1.0),
        "vdd": port("Metal3", VDD_X - BIAS_VDD_W / 2, height - 1.0, VDD_X + BIAS_VDD_W / 2, height),
        "vss": port("Metal1", width - STRAP_W, 0, width, height),
        "bbox": (x0, y0, x0 + width, y0 + height),
    }


# DC current density at the kit's limits (technology LEF, DCCURRENTDENSITY),
# per um of width for metal and per cut for vias: TopVia1 is 1.4 mA/um2 on a
# 0.42 um cut and TopVia2 10 mA/um2 on a 0.9 um cut
LIMITS = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal2": 16.0,
          "Via": 0.4, "TopVia1": 1.4 * 0.42 ** 2, "TopVia2": 10.0 * 0.9 ** 2}
CUTS = ("Via", "TopVia1", "TopVia2")


def lead_rows(name, current):
    """A side's lead from its strap to the edge: Metal5, the via arrays, TopMetal2."""
    return [
        (f"{name} lead, Metal5 under the via arrays", "Metal5", LEAD_W, current),
        (f"{name} lead, TopVia1 array", "TopVia1", LEAD_CUTS["vt1_columns"] * LEAD_CUTS["vt1_rows"], current),
        (f"{name} lead, TopVia2 array", "TopVia2", LEAD_CUTS["vt2_columns"] * LEAD_CUTS["vt2_rows"], current),
        (f"{name} lead to the edge", "TopMetal2", TM2_LEAD_W, current),
    ]


def current_table(pair_ma, ref_ma, supply_ma):
    """Rows of (segment, layer, width or cuts, current, density, limit) for the high-current paths."""
    # each row holds half a side's units, so a side has len(PATTERN) of them
    unit_ma = pair_ma / len(PATTERN)
    finger_ma = unit_ma / 2
    row_ma = pair_ma / 2
    drain_w = DRAIN_RAILS[0][1] - DRAIN_RAILS[0][0]
    source_zone = INNER_SOURCE[1] - INNER_SOURCE[0] + SOURCE_W
    strap_w = OUT_X[1] - OUT_X[0]
    source_strap_w = SOURCE_X[1] - SOURCE_X[0]
    metals = ("Metal3", "Metal4", "Metal5")
    source_ma = row_ma + ref_ma / 2
    field_cuts = FIELD_CUTS[0] * FIELD_CUTS[1]

    # drain, from a unit's strip to the rf_out pin at the top of the strap
    rows = [
        ("unit drain strip between Via1 cuts", "Metal1", STRIP_W, unit_ma * VIA_PITCH / ACTIVE_H),
        ("unit drain strip", "Metal2", STRIP_W, unit_ma),
        ("unit drain Via1 column", "Via", DRAIN_VIAS, unit_ma),
        ("unit drain Via2 to Via4 to its rail, each", "Via", 2, unit_ma),
    ]
    rows += [(f"drain rail of one row ({layer}, a third)", layer, drain_w, row_ma / 3) for layer in metals]
    rows += [
        ("drain rail into the strap, Via3 and Via4 each", "Via", 16, row_ma),
        ("drain strap Via4 array between its layers", "Via", 16, row_ma),
        ("drain strap up to the rf_out lead (Metal5 alone)", "Metal5", strap_w, pair_ma),
    ]
    rows += lead_rows("rf_out", pair_ma)

    # source, from a finger to the src pin at the bottom of the strap
    rows += [
        ("finger source strip into the band", "Metal1", STRIP_W, finger_ma),
        ("finger source Via1 to Via4, each", "Via", SOURCE_VIAS, finger_ma),
    ]
    rows += [(f"source rail of one row with a reference unit ({layer}, a third)", layer, SOURCE_W,
              source_ma / 3) for layer in metals]
    rows += [
        ("source via field at the rail's end, Via2 to Via4 each", "Via", field_cuts, source_ma),
        ("source field on Metal4 and Metal5 (each, whole current)", "Metal4", source_zone, source_ma),
    ]
    rows += [(f"source under the drain strap ({layer}, a half)", layer, source_zone,
              source_ma / 2) for layer in ("Metal2", "Metal3")]
    rows += [
        ("source junction into the strap, Via2 to Via4 each", "Via", 48, source_ma),
        ("source strap Via2 to Via4 arrays, each", "Via", 48, pair_ma + ref_ma / 2),
        ("source strap down to the src lead (Metal5 alone)", "Metal5", source_strap_w, pair_ma + ref_ma / 2),
    ]
    rows += lead_rows("src", pair_ma + ref_ma / 2)

    # reference and supplies
    rows += [
        ("reference unit drain strip", "Metal2", STRIP_W, ref_ma / 2),
        ("reference link and riser", "Metal2", LINK_W, ref_ma / 2),
        ("vbias across the channel", "Metal2", VBIAS_Y[1] - VBIAS_Y[0], ref_ma),
        ("vbias riser in the bias block", "Metal3", BIAS_VBIAS_W, ref_ma),
        ("vbias track between detector and bias", "Metal4", TRACKS["vbias"][1] - TRACKS["vbias"][0], ref_ma),
        ("vbias down the detector's side", "Metal3", BIAS_VBIAS_W, ref_ma),
        ("vdd riser into the bias block", "Metal3", BIAS_VDD_W, supply_ma),
        ("vdd track between detector and bias", "Metal4", TRACKS["vdd"][1] - TRACKS["vdd"][0], supply_ma),
        ("vdd strap on a side edge (Metal5 alone)", "Metal5", STRAP_W, supply_ma),
    ]
    table = []
    for name, layer, size, current in rows:
        limit = LIMITS[layer]
        density = current / size
        table.append((name, layer, size, current, density, limit))
    return table


def print_currents(pair_ma, ref_ma, supply_ma):
    print(f"{'segment':62} {'layer':9} {'width um':>9} {'mA':>7} {'mA/um':>7} {'limit':>6}")
    worst = 0.0
    for name, layer, size, current, density, limit in current_table(pair_ma, ref_ma, supply_ma):
        if layer in CUTS:
            print(f"{name:62} {layer:9} {size:6d} cut {current:7.3f} {density:7.3f} {limit:6.2f}  per cut")
        else:
            print(f"{name:62} {layer:9} {size:9.2f} {current:7.3f} {density:7.3f} {limit:6.2f}")
        worst = max(worst, density / limit)
    print(f"worst density against its limit: {worst:.2f}")


def draw_step(top, x0, y0):
    # p half on the left, n half its mirror image about the centre line
    WIDTH, HEIGHT = STEP_SIZE
    CENTRE = WIDTH / 2

    # bypass with the two series arms over it, the shunt switch over those
    # and its leg at the top
    ARM_X = 4.0
    BYPASS_Y = 4.0
    BYPASS_W = 20.7
    SOURCE_PLATE = (4.2, 6.6)
    DRAIN_PLATE = (7.4, 10.05)
    ARM_Y = 12.75
    ARM_W = 10.0
    ARM_GAP = 0.9
    ARM_L = 0.8
    MID_TOP = 14.73
    LEG_X = 4.35
    LEG_W = 24.0
    LEG_L = 0.555
    INPUT_METAL3 = (4.0, 13.8)
    PAD_METAL3 = (14.9, 24.9)

    # shunt switch, drain plate down to the midpoint, source strips up to the leg
    SHUNT_X = 11.0
    SHUNT_Y = 15.95
    SHUNT_H = 5.0
    SHUNT_FINGERS = 10
    DRAIN_PLATE_TOP = 18.4
    LANDING = 0.65
    LEG_GAP = 0.6

    # gate feeds and DC ties
    GATE_X, GATE_Y = 25.9, 4.5
    TIE_X, TIE_Y = 2.9, 14.0
    GATE_LOW_Y = 16.0
    EN_HIGH_BUS = (1.6, 2.2)
    EN_OFFSET = 2.5

    layout = top.layout()
    bypass = pcell(layout, "nmos", model="sg13_lv_nmos", w="250u", l="0.13u", ng="40")
    shunt = pcell(layout, "nmos", model="sg13_lv_nmos", w=f"{SHUNT_H * SHUNT_FINGERS:g}u", l="0.13u",
                  ng=str(SHUNT_FINGERS))
    arm = pcell(layout, "rppd", model="res_rppd", w=f"{ARM_W}u", l=f"{ARM_L}u", b="0")
    leg = pcell(layout, "rppd", model="res_rppd", w=f"{LEG_W}u", l=f"{LEG_L}u", b="0")
    gate_feed = pcell(layout, "rppd", model="res_rppd", w="0.5u", l="9.08u", b="3")
    tie = pcell(layout, "rppd", model="res_rppd", w="0.5u", l="9.24u", b="1")
    rect, via, put, port = frame(top, x0, y0)

    def both(layer, x1, y1, x2, y2):
        rect(layer, x1, y1, x2, y2)
        rect(layer, WIDTH - x2, y1, WIDTH - x1, y2)

    def both_via(bottom, upper, x, y, columns=1, rows=1):
        via(bottom, upper, x, y, columns, rows)
        via(bottom, upper, WIDTH - x, y, columns, rows)

    def both_place(device, x, y, turned=False):
        # n copy mirrored in x, so bent resistors keep their pads facing the same way
        put(device, x, y, 2 if turned else 0, False)
        put(device, WIDTH - x, y, 0 if turned else 2, True)

    # substrate ring
    # The tie's implant reaches below the ring, so the input pins start there
    # to sit on the core's bottom edge.
    ring_tap = pcell(layout, "ptap1", w=f"{WIDTH - 2.6:.2f}u", l="1u")
    edge = min(0.0, ring_tap.dbbox().bottom)
    for y in (0.0, HEIGHT - 1.0):
        put(ring_tap, 1.3, y)
    side_tap = pcell(layout, "ptap1", w="1u", l=f"{HEIGHT - 2.6:.2f}u")
    put(side_tap, 0.0, 1.3)
    put(side_tap, WIDTH - 1.0, 1.3)
    rect("Metal1", 0, 0, WIDTH, 1.0)
    rect("Metal1", 0, HEIGHT - 1.0, WIDTH, HEIGHT)
    rect("Metal1", 0, 0, 1.0, HEIGHT)
    rect("Metal1", WIDTH - 1.0, 0, WIDTH, HEIGHT)

    # bypass switches, odd strips on rf_in and even strips on pad
    both_place(bypass, ARM_X, BYPASS_Y)
    for k in range(41):
        x = ARM_X + 0.15 + 0.51 * k
        plate = DRAIN_PLATE if k % 2 else SOURCE_PLATE
        both_via("Metal1", "Metal2", x, sum(plate) / 2, 1, 5)
    both("Metal2", ARM_X, SOURCE_PLATE[0], ARM_X + BYPASS_W, SOURCE_PLATE[1])
    both("Metal2", ARM_X, DRAIN_PLATE[0], ARM_X + BYPASS_W, DRAIN_PLATE[1])

    # bypass gate bar along the bottom of the fingers
    both("GatPoly", ARM_X + 0.34, BYPASS_Y - 0.7, ARM_X + BYPASS_W - 0.34, BYPASS_Y - 0.18)
    for k in range(0, 40, 4):
        both_via("GatPoly", "Metal1", ARM_X + 0.66 + 0.51 * k, BYPASS_Y - 0.44)
    both("Metal1", ARM_X + 0.3, BYPASS_Y - 0.6, GATE_X + 0.48, BYPASS_Y - 0.28)

    # series arms, rf_in below the left arm and pad below the right one
    both_place(arm, ARM_X, ARM_Y)
    both_place(arm, ARM_X + ARM_W + ARM_GAP, ARM_Y)
    foot = (ARM_Y - 1.45, ARM_Y - 0.13)
    both("Metal1", ARM_X + 0.02, foot[0], ARM_X + ARM_W - 0.02, foot[1])
    both("Metal1", ARM_X + ARM_W + ARM_GAP + 0.02, foot[0], ARM_X + 2 * ARM_W + ARM_GAP - 0.02, foot[1])
    both("Metal2", ARM_X, DRAIN_PLATE[0], ARM_X + ARM_W, foot[1])
    for k in range(8):
        both_via("Metal1", "Metal2", ARM_X + 0.9 + 1.17 * k, sum(foot) / 2, 2, 2)
        both_via("Metal1", "Metal3", ARM_X + ARM_W + ARM_GAP + 1.2 + 1.17 * k, sum(foot) / 2, 2, 2)

    # rf_in and pad down to the bottom edge on Metal3
    both("Metal3", INPUT_METAL3[0], edge, INPUT_METAL3[1], foot[1])
    both("Metal3", PAD_METAL3[0], edge, PAD_METAL3[1], foot[1])
    for k in range(9):
        x = INPUT_METAL3[0] + 0.9 + 1.0 * k
        both_via("Metal2", "Metal3", x, sum(DRAIN_PLATE) / 2, 2, 5)
        x = PAD_METAL3[0] + 0.9 + 1.0 * k
        both_via("Metal2", "Metal3", x, sum(SOURCE_PLATE) / 2, 2, 5)

    # midpoint of each side: the arms' upper pads
    both("Metal1", TIE_X - 0.48, ARM_Y + ARM_L + 0.13, ARM_X + 2 * ARM_W + ARM_GAP, MID_TOP)

    # DC tie from the midpoint to the ring
    both_place(tie, TIE_X, TIE_Y, turned=True)
    both("Metal1", 1.0, TIE_Y + 0.13, TIE_X - 0.7, TIE_Y + 0.43)

    # shunt switch, odd strips on the midpoint through a Metal2 comb, even
    # strips up on Metal1 to the leg's lower pad
    # The comb covers only the odd strips: a whole plate over the switch
    # put 7 fF between the midpoint and the source, which cost 0.01 dB of NF.
    both_place(shunt, SHUNT_X, SHUNT_Y)
    shunt_w = shunt.dbbox().width()
    active_top = SHUNT_Y + SHUNT_H
    leg_y = active_top + 0.18 + LEG_GAP + 0.61
    landing = leg_y - 0.43 - LANDING
    for k in range(SHUNT_FINGERS + 1):
        x = SHUNT_X + 0.15 + 0.51 * k
        if k % 2:
            both_via("Metal1", "Metal2", x, SHUNT_Y + (DRAIN_PLATE_TOP - SHUNT_Y) / 2, 1, 4)
            both("Metal2", x - 0.15, ARM_Y + ARM_L + 0.13, x + 0.15, DRAIN_PLATE_TOP)
        else:
            both("Metal1", x - 0.08, active_top - 0.1, x + 0.08, landing + 0.1)
    both("Metal2", SHUNT_X, ARM_Y + ARM_L + 0.13, SHUNT_X + shunt_w, MID_TOP)
    for k in range(4):
        both_via("Metal1", "Metal2", SHUNT_X + 0.9 + 1.5 * k, (ARM_Y + ARM_L + 0.13 + MID_TOP) / 2, 2, 1)
    both("Metal1", SHUNT_X, landing, SHUNT_X + shunt_w, leg_y - 0.13)

    # legs, upper pad into the top ring
    both_place(leg, LEG_X, leg_y)
    both("Metal1", LEG_X + 0.02, leg_y + LEG_L + 0.13, LEG_X + LEG_W - 0.02, HEIGHT - 0.5)

    # shunt gate bar and its rail across to the gate feed
    both("GatPoly", SHUNT_X + 0.34, SHUNT_Y - 0.7, SHUNT_X + shunt_w - 0.34, SHUNT_Y - 0.18)
    for k in range(0, SHUNT_FINGERS, 2):
        both_via("GatPoly", "Metal1", SHUNT_X + 0.66 + 0.51 * k, SHUNT_Y - 0.44)
    rect("Metal1", SHUNT_X + 0.3, SHUNT_Y - 0.6, WIDTH - SHUNT_X - 0.3, SHUNT_Y - 0.28)

    # bypass gate feeds from the en_high bus
    both_place(gate_feed, GATE_X, GATE_Y)
    both("Metal1", GATE_X + 0.02, BYPASS_Y - 0.6, GATE_X + 0.48, GATE_Y - 0.13)
    both("Metal1", GATE_X + 2.06, EN_HIGH_BUS[0], GATE_X + 2.52, GATE_Y - 0.15)
    both_via("Metal1", "Metal2", GATE_X + 2.29, sum(EN_HIGH_BUS) / 2)
    rect("Metal2", GATE_X + 2.0, EN_HIGH_BUS[0], WIDTH - GATE_X - 2.0, EN_HIGH_BUS[1])

    # shunt gate feed, pads up, from en_low on Metal3
    gate_low_x = CENTRE + 3.4
    put(gate_feed, gate_low_x, GATE_LOW_Y, 2)
    rect("Metal1", gate_low_x - 0.48, SHUNT_Y - 0.6, gate_low_x - 0.02, GATE_LOW_Y + 0.45)
    en_low_x = gate_low_x - 2.29
    via("Metal1", "Metal3", en_low_x, GATE_LOW_Y + 0.3)
    rect("Metal2", en_low_x - 0.3, GATE_LOW_Y, en_low_x + 0.3, GATE_LOW_Y + 0.6)
    rect("Metal3", en_low_x - 0.3, EN_HIGH_BUS[0], en_low_x + 0.3, GATE_LOW_Y + 0.6)

    # en_low and en_high up to TopMetal2 either side of the centre line, for
    # their leads to the core's top edge
    en_x = {"en_low": CENTRE - EN_OFFSET, "en_high": CENTRE + EN_OFFSET}
    en_y = sum(EN_HIGH_BUS) / 2
    rect("Metal3", en_x["en_low"] - 0.3, EN_HIGH_BUS[0], en_low_x + 0.3, EN_HIGH_BUS[1])
    via("Metal3", "TopMetal2", en_x["en_low"], en_y, 2, 2)
    via("Metal2", "TopMetal2", en_x["en_high"], en_y, 2, 2)

    return {
        "rf_inp": port("Metal3", INPUT_METAL3[0], edge, INPUT_METAL3[1], 1.0),
        "pad_p": port("Metal3", PAD_METAL3[0], edge, PAD_METAL3[1], 1.0),
        "rf_inn": port("Metal3", WIDTH - INPUT_METAL3[1], edge, WIDTH - INPUT_METAL3[0], 1.0),
        "pad_n": port("Metal3", WIDTH - PAD_METAL3[1], edge, WIDTH - PAD_METAL3[0], 1.0),
        "en_high": (x0 + en_x["en_high"], y0 + en_y),
        "en_low": (x0 + en_x["en_low"], y0 + en_y),
        "vss": port("Metal1", 0, 0, 1.0, HEIGHT),
        "bbox": (x0, y0, x0 + WIDTH, y0 + HEIGHT),
    }


def draw_mux(top, x0, y0):
    # nMOS row over the substrate ties, pMOS row under the well ties, the
    # enables' inverters at the left of each gate and the gate tracks between
    # the rows, the vbias isolation resistor along the bottom
    RES_Y = 1.5
    TIE_Y = 2.4
    N_TOP = 10.0
    N_IN = (4.6, 5.6)
    N_OUT = (7.0, 8.0)
    GATE_N_Y = 11.3
    STAGE_Y = 12.0
    EN_Y = 12.7
    GATE_P_Y = 13.4
    TRACK_W = 0.3
    P_BOT = 14.6
    P_IN = (15.3, 16.3)
    P_OUT = (17.8, 18.8)
    NTAP_Y = 20.5
    HEIGHT = 22.0

    # columns: vbias, rep, det from the left
    FIRST_COLUMN = 3.0
    COLUMN_GAP = 1.0
    INVERTER_PITCH = 1.6
    SWITCH_X = 5.0
    DUMMY_GAP = 0.8
    RISER_W = 0.8
    EN_X = 0.8
    VDD_X = MUX_VDD_X
    RES_PAD = 0.75
    FINGER_PITCH = 0.51

    layout = top.layout()
    rect, via, put, port = frame(top, x0, y0)
    n_switch = pcell(layout, "nmos", model="sg13_lv_nmos", w="24u", l="0.13u", ng="4")
    p_switch = pcell(layout, "pmos", model="sg13_lv_pmos", w="40u", l="0.13u", ng="8")
    dummy = pcell(layout, "pmos", model="sg13_lv_pmos", w="8u", l="0.13u", ng="2")
    resistor = pcell(layout, "rppd", model="res_rppd", w="0.5u", l="39u", b="0")
    p_width = p_switch.dbbox().right - 0.31
    dummy_x = SWITCH_X + p_width + DUMMY_GAP
    dummy_width = dummy.dbbox().right - 0.31
    names = ("vbias", "rep", "det")
    column_pitch = dummy_x + dummy_width + COLUMN_GAP
    out_x = FIRST_COLUMN + len(names) * column_pitch
    res_x = FIRST_COLUMN + SWITCH_X + 1.17 + RES_PAD
    width = res_x + 39.0 + 2.0

    def strip(x, finger):
        return x + 0.15 + finger * FINGER_PITCH

    def contact(x, y):
        via("GatPoly", "Metal1", x, y)
        rect("Metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def track(y, x1, x2):
        rect("Metal2", min(x1, x2) - 0.2, y - TRACK_W / 2, max(x1, x2) + 0.2, y + TRACK_W / 2)

    # substrate ties and vss strap, well ties and vdd strap
    put(pcell(layout, "ptap1", w=f"{width - 1.0:.2f}u", l="1u"), 0.5, TIE_Y)
    rect("Metal1", 0, TIE_Y, width, TIE_Y + 1.0)
    rect("Metal1", 0, 0, 1.0, TIE_Y + 1.0)
    tie_length = width - 1.0
    put(pcell(layout, "ntap1", w="1u", l=f"{tie_length:.2f}u"), 0.5 + tie_length, NTAP_Y, rotation=1)
    rect("Metal1", 0, NTAP_Y, width, NTAP_Y + 1.0)
    rect("NWell", 0.2, P_BOT - 0.31, width - 0.2, NTAP_Y + 1.24)
    rect("Metal3", VDD_X - 0.5, 0, VDD_X + 0.5, NTAP_Y + 1.0)
    via("Metal1", "Metal3", VDD_X, NTAP_Y + 0.5, 2, 2)

    ports = {}
    for column, name in enumerate(names):
        cx = FIRST_COLUMN + column * column_pitch
        sx = cx + SWITCH_X
        dx = cx + dummy_x

        # inverters: stage from en, gate_p from en, gate_n from stage
        inverters = ((1.0, 2.0, EN_Y, STAGE_Y), (0.3, 0.6, EN_Y, GATE_P_Y), (0.3, 0.6, STAGE_Y, GATE_N_Y))
        for index, (n_w, p_w, gate_y, out_y) in enumerate(inverters):
            x = cx + index * INVERTER_PITCH
            put(pcell(layout, "nmos", model="sg13_lv_nmos", w=f"{n_w}u", l="0.13u", ng="1"), x, N_TOP - n_w)
            put(pcell(layout, "pmos", model="sg13_lv_pmos", w=f"{p_w}u", l="0.13u", ng="1"), x, P_BOT)
            rect("GatPoly", x + 0.34, N_TOP + 0.1, x + 0.47, P_BOT - 0.1)
            rect("GatPoly", x - 0.18, gate_y - 0.18, x + 0.47, gate_y + 0.18)
            contact(x, gate_y)
            via("Metal1", "Metal2", x, gate_y)
            rect("Metal1", x + 0.58, N_TOP - 0.2, x + 0.74, P_BOT + 0.2)
            via("Metal1", "Metal2", x + 0.66, out_y)
            rect("Metal1", x + 0.07, TIE_Y + 0.5, x + 0.23, N_TOP - n_w + 0.1)
            rect("Metal1", x + 0.07, P_BOT + p_w - 0.1, x + 0.23, NTAP_Y + 0.5)

        # gate tracks between the rows
        inverter = [cx + index * INVERTER_PITCH for index in range(3)]
        track(EN_Y, inverter[0], inverter[1])
        track(STAGE_Y, inverter[0] + 0.66, inverter[2])
        track(GATE_P_Y, inverter[1] + 0.66, sx + 2.0)
        track(GATE_N_Y, inverter[2] + 0.66, dx + 0.66)

        # enable up to the top edge
        via("Metal2", "Metal3", cx + EN_X, EN_Y, 1, 1)
        rect("Metal3", cx + EN_X - 0.3, EN_Y - 0.15, cx + EN_X + 0.3, HEIGHT)
        ports["en_" + ("bias" if name == "vbias" else name)] = port(
            "Metal3", cx + EN_X - 0.3, HEIGHT - 1.0, cx + EN_X + 0.3, HEIGHT)

        # nMOS switch, gate bar above, even strips on the input and odd on test_out
        put(n_switch, sx, N_TOP - 6.0)
        rect("GatPoly", sx + 0.34, N_TOP + 0.1, sx + 2.0, N_TOP + 0.7)
        for finger in (0, 2):
            via("GatPoly", "Metal1", sx + 0.66 + finger * FINGER_PITCH, N_TOP + 0.44)
        rect("Metal1", sx + 0.3, N_TOP + 0.28, sx + 2.04, N_TOP + 0.6)
        rect("Metal1", sx + 0.25, N_TOP + 0.4, sx + 0.55, GATE_N_Y + 0.1)
        via("Metal1", "Metal2", sx + 0.4, GATE_N_Y)
        for finger in range(5):
            bus = N_IN if finger % 2 == 0 else N_OUT
            via("Metal1", "Metal2", strip(sx, finger), sum(bus) / 2, 1, 2)
        rect("Metal2", sx, N_IN[0], sx + 2.34, N_IN[1])

        # pMOS switch, gate bar below
        put(p_switch, sx, P_BOT)
        rect("GatPoly", sx + 0.34, P_BOT - 0.7, sx + p_width - 0.34, P_BOT - 0.1)
        for finger in (0, 2, 4, 6):
            via("GatPoly", "Metal1", sx + 0.66 + finger * FINGER_PITCH, P_BOT - 0.44)
        rect("Metal1", sx + 0.3, P_BOT - 0.6, sx + p_width - 0.3, P_BOT - 0.28)
        rect("Metal1", sx + 1.85, GATE_P_Y - 0.1, sx + 2.15, P_BOT - 0.4)
        via("Metal1", "Metal2", sx + 2.0, GATE_P_Y)
        for finger in range(9):
            bus = P_IN if finger % 2 == 0 else P_OUT
            via("Metal1", "Metal2", strip(sx, finger), sum(bus) / 2, 1, 2)

        # pMOS dummy on the input, gate on gate_n
        put(dummy, dx, P_BOT)
        rect("GatPoly", dx + 0.34, P_BOT - 0.7, dx + 0.98, P_BOT - 0.1)
        via("GatPoly", "Metal1", dx + 0.66, P_BOT - 0.44)
        rect("Metal1", dx + 0.36, P_BOT - 0.6, dx + 0.96, P_BOT - 0.28)
        rect("Metal1", dx + 0.51, GATE_N_Y - 0.1, dx + 0.81, P_BOT - 0.4)
        via("Metal1", "Metal2", dx + 0.66, GATE_N_Y)
        for finger in range(3):
            via("Metal1", "Metal2", strip(dx, finger), sum(P_IN) / 2, 1, 2)
        rect("Metal2", sx, P_IN[0], dx + dummy_width, P_IN[1])

        # input riser through both rows, from the bottom edge or the resistor
        riser = sx + 1.17
        start = RES_Y - 0.55 if name == "vbias" else 0
        rect("Metal3", riser - RISER_W / 2, start, riser + RISER_W / 2, sum(P_IN) / 2 + 0.4)
        for bus in (N_IN, P_IN):
            via("Metal2", "Metal3", riser, sum(bus) / 2, 2, 2)
        if name != "vbias":
            ports[name] = port("Metal3", riser - RISER_W / 2, 0, riser + RISER_W / 2, 1.0)

    # test_out buses across every switch, up to the top edge
    first = FIRST_COLUMN + SWITCH_X
    for bus in (N_OUT, P_OUT):
        rect("Metal2", first, bus[0], out_x + 1.0, bus[1])
        via("Metal2", "Metal3", out_x + 0.5, sum(bus) / 2, 2, 2)
    rect("Metal3", out_x, N_OUT[0], out_x + 1.0, HEIGHT)

    # isolation resistor, sense end under the vbias gate's riser
    put(resistor, res_x, RES_Y, rotation=3)
    sense_x = res_x - RES_PAD
    rect("Metal1", sense_x - 0.4, RES_Y - 0.48, res_x - 0.13, RES_Y - 0.02)
    via("Metal1", "Metal3", sense_x, RES_Y - 0.25, 2, 2)
    vbias_x = res_x + 39.0 + RES_PAD
    rect("Metal1", res_x + 39.13, RES_Y - 0.48, vbias_x + 0.4, RES_Y - 0.02)
    via("Metal1", "Metal3", vbias_x, RES_Y - 0.25, 2, 2)
    rect("Metal3", vbias_x - RISER_W / 2, 0, vbias_x + RISER_W / 2, RES_Y)

    ports.update(
        vbias=port("Metal3", vbias_x - RISER_W / 2, 0, vbias_x + RISER_W / 2, 1.0),
        test_out=port("Metal3", out_x, HEIGHT - 1.0, out_x + 1.0, HEIGHT),
        vdd=port("Metal3", VDD_X - 0.5, 0, VDD_X + 0.5, 1.0),
        vss=port("Metal1", 0, 0, 1.0, 1.0),
        bbox=(x0, y0, x0 + width, y0 + HEIGHT),
    )
    return ports


def picture(gds, png, window=None, size=(1000, 620)):
    """The whole layout, or the window (x1, y1, x2, y2) in um of it."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(kit, "tech", "sg13g2.lyp"))
    view.max_hier()
    if window:
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    view.save_image(png, *size)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw lna_core into build/gds/lna_core.gds.")
    parser.add_argument("--png", help="also write a picture of the layout")
    parser.add_argument("--window", nargs=4, type=float, metavar=("X1", "Y1", "X2", "Y2"),
                        help="picture only this box of the layout, in um")
    parser.add_argument("--size", nargs=2, type=int, default=(1000, 620), metavar=("WIDTH", "HEIGHT"),
                        help="picture size in pixels")
    parser.add_argument("--currents", nargs=3, type=float, metavar=("PAIR_MA", "REF_MA", "SUPPLY_MA"),
                        help="print the current density of every high-current segment for one pair "
                             "side's current, the reference's and the bias block's supply current")
    parser.add_argument("--picture-of", metavar="GDS",
                        help="picture this GDS (lna_ip's, say) rather than drawing the core")
    args = parser.parse_args()
    if args.currents:
        print_currents(*args.currents)
        sys.exit(0)
    if args.picture_of:
        if not args.png:
            parser.error("--picture-of needs --png")
        picture(args.picture_of, args.png, args.window, args.size)
        sys.exit(0)
    write(draw_core(), GDS)
    if args.png:
        picture(GDS, args.png, args.window, args.size)
