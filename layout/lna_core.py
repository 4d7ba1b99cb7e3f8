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
VBIAS_Y = (1.0, 2.2)
VDD_RAIL = 2.0
STEP_SIZE = (66.0, 22.5)
STEP_GAP = 4.0
GDS = "build/gds/lna_core.gds"


def draw_core():
    layout, top = new_layout("lna_core")

    # floorplan: pair at the bottom, detector centred over it, bias beside
    pair = draw_pair(top, 0.0, 0.0)
    centre = (pair["bbox"][0] + pair["bbox"][2]) / 2
    row_y = pair["bbox"][3] + CHANNEL
    detector = draw_detector(top, centre - DETECTOR_WIDTH / 2, row_y)
    bias = draw_bias(top, detector["bbox"][2], row_y)
    step = draw_step(top, centre - STEP_SIZE[0] / 2, -STEP_SIZE[1] - STEP_GAP)

    # drains up to the detector inputs, jogged alike on both sides
    for side in ("rf_outp", "rf_outn"):
        _, x1, _, x2, y_pair = pair[side]
        _, d1, y_det, d2, _ = detector[side]
        jog = (pair["bbox"][3] + JOG_Y[0], pair["bbox"][3] + JOG_Y[1])
        box(top, "Metal5", x1, y_pair, x2, jog[1])
        box(top, "Metal5", min(x1, d1 - 0.6), jog[0], max(x2, d2 + 0.6), jog[1])
        via_stack(top, "Metal3", "Metal5", (d1 + d2) / 2, (jog[0] + jog[1]) / 2, 2, 2)
        box(top, "Metal3", d1, jog[0], d2, y_det + 1.0)

    # vbias along the channel from the bias block to the gate feeds
    _, b1, _, b2, _ = bias["vbias"]
    _, p1, _, p2, p_top = pair["vbias"]
    rail = (pair["bbox"][3] + VBIAS_Y[0], pair["bbox"][3] + VBIAS_Y[1])
    box(top, "Metal2", p1, p_top - 1.0, p2, rail[1])
    box(top, "Metal2", p1, rail[0], b2, rail[1])
    box(top, "Metal3", b1, rail[0], b2, row_y + 1.0)
    via_stack(top, "Metal2", "Metal3", (b1 + b2) / 2, (rail[0] + rail[1]) / 2, 2, 2)

    # vss straps of the pair up to the detector's bottom strap
    for x in (pair["vss"][1], 2 * centre - pair["vss"][3]):
        box(top, "Metal1", x, pair["bbox"][3] - 2.4, x + 1.0, row_y + 1.0)

    # the step's ring up to the pair's vss straps
    for x in (pair["vss"][1], 2 * centre - pair["vss"][3]):
        box(top, "Metal1", x, -STEP_GAP - 1.0, x + 1.0, 1.0)

    # vdd rail over the detector and the bias
    rail_y = max(detector["bbox"][3], bias["bbox"][3]) + 1.0
    for block in (detector, bias):
        _, x1, y1, x2, y2 = block["vdd"]
        box(top, "Metal3", x1, y1, x2, rail_y + VDD_RAIL)
        via_stack(top, "Metal3", "Metal4", (x1 + x2) / 2, rail_y + VDD_RAIL / 2, 2, 2)
    vdd = ("Metal4", detector["vdd"][1] - 1.0, rail_y, bias["vdd"][3] + 1.0, rail_y + VDD_RAIL)

    # ports
    ports = {name: pair[name] for name in ("gin_p", "gin_n", "src_p", "src_n", "rf_outp", "rf_outn")}
    ports.update({name: step[name] for name in ("rf_inp", "rf_inn", "pad_p", "pad_n", "en_high", "en_low")})
    ports.update(iref=bias["iref"], det=detector["det"], rep=detector["rep"], vdd=vdd,
                 vbias=("Metal2", p1, rail[0], p2, rail[1]), vss=pair["vss"])
    for name, (layer, *area) in ports.items():
        pin(top, layer, name, *area)
    return layout


# blocks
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


def draw_pair(top, x0, y0):
    # array: two identical rows of 2-finger units (A is p, B is n), common centroid
    # in every group of eight and mirror image of itself with p and n exchanged
    PATTERN = "ABBABAABABBABAAB"
    PITCH = 1.8
    UNIT_W = 1.32
    ACTIVE_H = 2.5
    ARRAY_X = 63.2
    ROW_Y = (3.9, 14.0)
    CONTACT_Y = (3.4, 17.0)
    STRIP_W = 0.3

    # rails, lower row first
    GATE_RAILS = {"p": ((0.6, 1.4), (17.4, 18.2)), "n": ((2.2, 3.0), (19.0, 19.8))}
    DRAIN_RAILS = {"p": ((3.9, 4.75), (14.0, 14.85)), "n": ((5.55, 6.4), (15.65, 16.5))}
    SOURCE_RAILS = {"p": (10.5, 13.2), "n": (7.2, 9.9)}

    # columns left of the array (the n side is their mirror image)
    CB_SIZE = 44.7
    RB_X, RB_Y, RB_L = 47.6, 9.6, 35.2
    CEX_SIZE, CEX_X, CEX_Y = 2.55, 47.15, 3.7
    SOURCE_X = (50.3, 53.3)
    OUT_X = (54.3, 57.3)
    GATE_BAR_X = (58.0, 59.64)
    VSS_X = (60.2, 61.2)
    TAP_X = 61.7
    CT_SIZE, CT_X, CT_Y = 8.0, 63.0, 22.5

    HEIGHT = 46.0
    CENTRE = ARRAY_X + (17 * PITCH + UNIT_W) / 2
    WIDTH = 2 * CENTRE
    TM1_PAD = 0.82

    layout = top.layout()
    unit = pcell(layout, "nmos", model="sg13_lv_nmos", w="5u", l="0.13u", ng="2")
    tap = pcell(layout, "ptap1", w="1u", l="2.5u")
    cb = pcell(layout, "cmim", model="cap_cmim", w=f"{CB_SIZE}u", l=f"{CB_SIZE}u")
    cex = pcell(layout, "cmim", model="cap_cmim", w=f"{CEX_SIZE}u", l=f"{CEX_SIZE}u")
    ct = pcell(layout, "cmim", model="cap_cmim", w=f"{CT_SIZE}u", l=f"{CT_SIZE}u")
    rb = pcell(layout, "rppd", model="res_rppd", w="0.5u", l=f"{RB_L}u", b="0")
    rect, via, _, _ = frame(top, x0, y0)

    def both(layer, x1, y1, x2, y2):
        rect(layer, x1, y1, x2, y2)
        rect(layer, WIDTH - x2, y1, WIDTH - x1, y2)

    def both_via(bottom, upper, x, y, columns=1, rows=1):
        via(bottom, upper, x, y, columns, rows)
        via(bottom, upper, WIDTH - x, y, columns, rows)

    def both_place(device, x, y, width):
        place(top, device, x0 + x, y0 + y)
        place(top, device, x0 + WIDTH - x - width, y0 + y)

    def middle(rail):
        return (rail[0] + rail[1]) / 2

    unit_x = [ARRAY_X + k * PITCH for k in range(18)]
    kinds = "-" + PATTERN + "-"  # dummies at both ends
    array_end = unit_x[16] + UNIT_W
    strip_y = (ROW_Y[0], ROW_Y[1] + ACTIVE_H)

    # units and dummies, lower row mirrored so both gate rows face outwards
    for k, x in enumerate(unit_x):
        place(top, unit, x0 + x, y0 + ROW_Y[1])
        place(top, unit, x0 + x, y0 + ROW_Y[0] + ACTIVE_H, mirror=True)
        for row, sign in ((0, -1), (1, 1)):
            edge = ROW_Y[row] + (ACTIVE_H if row else 0)
            rect("GatPoly", x + 0.34, edge + sign * 0.18, x + 0.98, edge + sign * 0.8)
            via("GatPoly", "Metal1", x + 0.66, CONTACT_Y[row], 2, 1)

    # gate stubs, each unit to the rail of its side on its row
    for k in range(1, 17):
        x = unit_x[k] + 0.66
        side = "p" if kinds[k] == "A" else "n"
        for row in (0, 1):
            rail_y = middle(GATE_RAILS[side][row])
            rect("Metal1", x - STRIP_W / 2, CONTACT_Y[row], x + STRIP_W / 2, rail_y)
            via("Metal1", "Metal2", x, rail_y)

    # drain stacks up to the drain rails over the active
    for k in range(1, 17):
        side = "p" if kinds[k] == "A" else "n"
        for row in (0, 1):
            x, y = unit_x[k] + 0.66, middle(DRAIN_RAILS[side][row])
            via("Metal1", "Metal5", x, y, 1, 2)
            for layer in ("Metal2", "Metal3"):
                rect(layer, x - 0.15, y - 0.35, x + 0.15, y + 0.35)

    # source strips run through the band between the rows
    for k in range(1, 17):
        x = unit_x[k]
        side = "p" if kinds[k] == "A" else "n"
        rail_y = middle(SOURCE_RAILS[side])
        rect("Metal1", x - 0.07, strip_y[0], x + 0.23, strip_y[1])
        rect("Metal1", x + 1.09, strip_y[0], x + 1.39, strip_y[1])
        if kinds[k + 1] == kinds[k]:
            rect("Metal1", x + 1.09, strip_y[0], unit_x[k + 1] + 0.23, strip_y[1])
        via("Metal1", "Metal3", x + 0.08, rail_y, 1, 6)
        via("Metal1", "Metal3", x + 1.24, rail_y, 1, 6)

    # rails, each running from its own side's strap to the far end of the array
    for rails, layers, start in (
            (GATE_RAILS, ("Metal2",), GATE_BAR_X[0] + 0.47),
            (DRAIN_RAILS, ("Metal3", "Metal4", "Metal5"), OUT_X[0]),
            ({side: (rail,) for side, rail in SOURCE_RAILS.items()}, ("Metal2", "Metal3"), SOURCE_X[0])):
        for layer in layers:
            for low, high in rails["p"]:
                rect(layer, start, low, array_end, high)
            for low, high in rails["n"]:
                rect(layer, WIDTH - array_end, low, WIDTH - start, high)

    # dummies and substrate ties on vss
    for row in (0, 1):
        y = ROW_Y[row]
        both_place(tap, TAP_X, y, 1.0)
        both("Metal1", VSS_X[1], y + 0.1, TAP_X + 0.5, y + 2.4)
        both("Metal1", TAP_X + 0.5, y + 0.1, ARRAY_X + 1.25, y + 2.4)
        both("Metal1", VSS_X[1], CONTACT_Y[row] - 0.15, ARRAY_X + 0.96, CONTACT_Y[row] + 0.15)
    both("Metal1", VSS_X[0], 0, VSS_X[1], HEIGHT)
    rect("Metal1", VSS_X[0], 43.6, WIDTH - VSS_X[0], 44.4)

    # source straps to the bottom edge
    for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
        both(layer, SOURCE_X[0], 0, SOURCE_X[1], SOURCE_RAILS["p"][1])
    for y in (1.5, 5.0, 8.5, 12.0):
        both_via("Metal2", "Metal5", middle(SOURCE_X), y, 6, 6)

    # drain straps to the top edge
    for layer in ("Metal4", "Metal5"):
        both(layer, OUT_X[0], DRAIN_RAILS["p"][0][0], OUT_X[1], HEIGHT)
    for y in (4.4, 14.5, 20.0, 26.0, 32.0, 38.0, 44.0):
        both_via("Metal4", "Metal5", middle(OUT_X), y, 6, 2)

    # gate bar on TopMetal1, joined to both gate rails and across to Cb
    bar_x = middle(GATE_BAR_X)
    for rail in GATE_RAILS["p"]:
        via("Metal2", "TopMetal1", bar_x, middle(rail), 2, 2)
    for rail in GATE_RAILS["n"]:
        via("Metal2", "TopMetal1", WIDTH - bar_x, middle(rail), 2, 2)
    rail_ends = [middle(rail) for rails in GATE_RAILS.values() for rail in rails]
    bar_low, bar_high = min(rail_ends) - TM1_PAD, max(rail_ends) + TM1_PAD
    both("TopMetal1", GATE_BAR_X[0], bar_low, GATE_BAR_X[1], bar_high)
    both("TopMetal1", CB_SIZE + 0.3, 2.1, GATE_BAR_X[1], 2.1 + 2 * TM1_PAD)

    # DC blocks, bottom plate on gin
    both_place(cb, 0.6, 0.6, CB_SIZE)

    # neutralization trim, bottom plate merged into the source strap
    both_place(cex, CEX_X, CEX_Y, CEX_SIZE)
    both("Metal5", CEX_X - 0.6, CEX_Y - 0.6, SOURCE_X[0], CEX_Y + CEX_SIZE + 0.6)

    # gate feeds from vbias
    both_place(rb, RB_X, RB_Y, 0.5)
    rb_x = RB_X + 0.25
    gate_y = RB_Y - 0.85
    both("Metal1", RB_X + 0.02, gate_y, RB_X + 0.48, RB_Y - 0.13)
    both_via("Metal1", "TopMetal1", rb_x, gate_y, 2, 2)
    both("TopMetal1", CB_SIZE + 0.3, gate_y - TM1_PAD, rb_x + TM1_PAD, gate_y + TM1_PAD)
    vbias_y = 45.3
    both("Metal1", RB_X + 0.02, RB_Y + RB_L + 0.13, RB_X + 0.48, vbias_y + 0.1)
    both_via("Metal1", "Metal2", rb_x, vbias_y)
    rect("Metal2", rb_x - 0.3, vbias_y - 0.3, WIDTH - rb_x + 0.3, vbias_y + 0.3)

    # tank caps, top plate to the drain strap, bottom plate to the vss strap
    both_place(ct, CT_X, CT_Y, CT_SIZE)
    link_y = CT_Y + 1.0
    both_via("Metal5", "TopMetal1", middle(OUT_X), link_y)
    both("TopMetal1", middle(OUT_X) - TM1_PAD, link_y - TM1_PAD, CT_X + 1.0, link_y + TM1_PAD)
    both("Metal5", VSS_X[0] + 0.15, 26.0, CT_X - 0.6, 27.5)
    both_via("Metal1", "Metal5", middle(VSS_X), 26.75, 2, 2)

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

    # midpoint resistors, 4 stripes of 23.21 um (95 um in the model)
    RES_L = "23.21u"
    RES_BENDS = "3"
    RES_GAP = 2.0
    RES_TOP = 4.94

    # gate buses below the row and output buses over it
    BUS_W = 0.4
    CM_Y = 6.6
    RF_OUTN_Y = 5.6
    RF_OUTP_Y = 7.6
    VDD_BUS = (0.6, 2.6)
    DET_BUS = (3.8, 5.3)
    REP_BUS = (6.5, 8.0)
    PORT_OFFSET = 12.0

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
    tie = pcell(layout, "ptap1", w=f"{WIDTH - 2.6:.2f}u", l="1u")
    put(tie, 1.3, 0)
    put(tie, 1.3, TIE_Y)
    rect("Metal1", 0, TIE_Y + 0.1, WIDTH, TIE_Y + 0.9)

    # followers, drains outside and source in the middle of each unit
    unit = pcell(layout, "nmos", model="sg13_lv_nmos", w=FOLLOWER_W, l=FOLLOWER_L, ng="2")
    row_x = centre - (len(PATTERN) * UNIT_PITCH + 0.3) / 2
    gate_bus = {"P": RF_OUTP_Y, "N": RF_OUTN_Y, "R": CM_Y}
    source_bus = {"P": DET_BUS, "N": DET_BUS, "R": REP_BUS}
    for index, kind in enumerate(PATTERN):
        x = row_x + index * UNIT_PITCH
        put(unit, x, ROW_Y)
        middle = x + 0.73
        rect("GatPoly", x + 0.34, ROW_Y - 0.8, x + 1.12, ROW_Y - 0.18)
        via("GatPoly", "Metal1", middle, ROW_Y - 0.6)
        rect("Metal1", middle - 0.1, gate_bus[kind] - 0.1, middle + 0.1, ROW_Y - 0.6)
        via("Metal1", "Metal2", middle, gate_bus[kind])
        low, high = source_bus[kind]
        via("Metal1", "Metal2", middle, ROW_Y + (low + high) / 2, 1, 3)
    for strip in range(len(PATTERN) + 1):
        x = row_x + 0.15 + strip * UNIT_PITCH
        via("Metal1", "Metal2", x, ROW_Y + sum(VDD_BUS) / 2, 1, 4)

    row_end = row_x + len(PATTERN) * UNIT_PITCH + 0.3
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
        rect("Metal1", pad - 0.15, cm_pad, pad + 0.15, CM_Y)
        via("Metal1", "Metal2", pad, CM_Y)
        rect("Metal1", pad, rf_pad - 0.23, jog, rf_pad + 0.23)
        rect("Metal1", jog - 0.15, rf_pad - 0.23, jog + 0.15, rf_y)
        via("Metal1", "Metal2", jog, rf_y)
    for y in (RF_OUTN_Y, CM_Y, RF_OUTP_Y):
        rect("Metal2", bus_x, y - BUS_W / 2, WIDTH - bus_x, y + BUS_W / 2)

    # rf_outp and rf_outn down to the bottom edge
    for side, y in ((-1, RF_OUTP_Y), (1, RF_OUTN_Y)):
        x = centre + side * PORT_OFFSET
        rect("Metal3", x - 0.3, 0, x + 0.3, y + 0.2)
        via("Metal2", "Metal3", x, y)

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
    vbdet_x = centre - TAIL_GAP / 2 - tail_w + 3.04
    rect("Metal2", vbdet_x, TAIL_Y + tail_h + 0.2, WIDTH, TAIL_Y + tail_h + 0.6)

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
        "rf_outp": port("Metal3", centre - PORT_OFFSET - 0.3, 0, centre - PORT_OFFSET + 0.3, 1.0),
        "rf_outn": port("Metal3", centre + PORT_OFFSET - 0.3, 0, centre + PORT_OFFSET + 0.3, 1.0),
        "det": port("Metal3", centre - RISER_OFFSET - RISER_W / 2, HEIGHT - 1.0,
                    centre - RISER_OFFSET + RISER_W / 2, HEIGHT),
        "rep": port("Metal3", centre + RISER_OFFSET - RISER_W / 2, HEIGHT - 1.0,
                    centre + RISER_OFFSET + RISER_W / 2, HEIGHT),
        "vbdet": port("Metal2", WIDTH - 1.0, TAIL_Y + tail_h + 0.2, WIDTH, TAIL_Y + tail_h + 0.6),
        "vdd": port("Metal3", centre - VDD_RISER_W / 2, HEIGHT - 1.0, centre + VDD_RISER_W / 2, HEIGHT),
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
    REF_X = 60.0
    REF_FINGERS = 4
    REF_PITCH = 0.51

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
    VBDET_PORT_Y = 24.5
    STRAP_W = 1.0

    layout = top.layout()
    units = OUTPUT_UNITS + 1
    row_end = OUTPUT_X + units * OUTPUT_PITCH + 0.3
    width = row_end + 1.85
    cbias_x = CBDET_X + CBDET_SIZE + CAP_GAP
    height = CAP_Y + CBIAS_SIZE + 2.6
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

    # reference diode, shorted dummy finger at each end
    ref = pcell(layout, "nmos", model="sg13_lv_nmos", w=f"{2.5 * (REF_FINGERS + 2)}u", l="0.13u",
                ng=str(REF_FINGERS + 2))
    put(ref, REF_X, NROW_Y)
    ref_strips = [REF_X + 0.15 + k * REF_PITCH for k in range(REF_FINGERS + 3)]
    ref_drains = ref_strips[2:-2:2]
    for x in ref_strips:
        if x not in ref_drains:
            rect("Metal1", x - 0.08, 0.5, x + 0.08, NROW_Y + 0.1)
    for dummy in (ref_strips[0] + 0.255, ref_strips[-2] + 0.255):
        rect("GatPoly", dummy - 0.065, NROW_Y - 0.7, dummy + 0.065, NROW_Y - 0.18)
        via("GatPoly", "Metal1", dummy, NROW_Y - 0.55)
        rect("Metal1", dummy - 0.33, 0.5, dummy + 0.33, NROW_Y - 0.35)
    rect("GatPoly", ref_strips[1] + 0.19, NROW_Y + 2.68, ref_strips[-2] - 0.19, NROW_Y + 3.2)
    for x in ref_drains:
        rect("Metal1", x - 0.08, NROW_Y + 2.4, x + 0.08, NROW_Y + 2.94)
        gate_contact(x, NROW_Y + 2.94)
    vbias_x = (ref_drains[0] + ref_drains[-1]) / 2
    rect("Metal1", ref_drains[0] - 0.15, NROW_Y + 2.78, ref_drains[-1] + 0.15, NROW_Y + 3.1)
    via("Metal1", "Metal3", vbias_x, NROW_Y + 2.94, 2, 1)
    rect("Metal2", vbias_x - 0.5, NROW_Y + 2.79, vbias_x + 0.5, NROW_Y + 3.09)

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
    rect("Metal3", VDD_X - 0.6, NTAP_Y + 0.1, VDD_X + 0.6, height)

    # vbias from the bottom edge through the ref and output row to its cap
    rect("Metal3", vbias_x - 0.5, 0, vbias_x + 0.5, CAP_Y - 1.0)
    via("Metal2", "Metal3", vbias_x, PROW_Y + sum(VBIAS_BUS) / 2, 2, 3)

    # vbdet from the tail diode to the pMOS leg, its cap and the side edge
    via("Metal1", "Metal3", vbdet_x, NROW_Y + 3.44, 2, 1)
    rect("Metal2", vbdet_x - 0.5, NROW_Y + 3.29, vbdet_x + 0.5, NROW_Y + 3.59)
    rect("Metal3", vbdet_x - 0.4, NROW_Y + 3.1, vbdet_x + 0.4, VBDET_PORT_Y + 0.4)
    via("Metal2", "Metal3", vbdet_x, PROW_Y + 1.0, 2, 2)
    via("Metal2", "Metal3", vbdet_x, VBDET_PORT_Y + 0.2, 2, 1)
    rect("Metal2", 0, VBDET_PORT_Y, vbdet_x + 0.4, VBDET_PORT_Y + 0.4)

    # caps, top plate from the riser, bottom plate to the top strap
    for size, cap_x, riser in ((CBDET_SIZE, CBDET_X, vbdet_x), (CBIAS_SIZE, cbias_x, vbias_x)):
        strapped_mim(top, x0, y0, size, cap_x, CAP_Y, riser, height,
                     (4.0, size / 2 - 5.0, size / 2 + 5.0, size - 4.0))

    return {
        "iref": port("Metal2", width - 1.0, NROW_Y + 4.24, width, NROW_Y + 4.64),
        "vbias": port("Metal3", vbias_x - 0.5, 0, vbias_x + 0.5, 1.0),
        "vbdet": port("Metal2", 0, VBDET_PORT_Y, 1.0, VBDET_PORT_Y + 0.4),
        "vdd": port("Metal3", VDD_X - 0.6, height - 1.0, VDD_X + 0.6, height),
        "vss": port("Metal1", width - STRAP_W, 0, width, height),
        "bbox": (x0, y0, x0 + width, y0 + height),
    }


def draw_step(top, x0, y0):
    # p half on the left, n half its mirror image about the shunt switch
    WIDTH, HEIGHT = STEP_SIZE
    CENTRE = WIDTH / 2

    # bypass with the two series arms over it, and the shunt leg over those
    ARM_X = 4.0
    BYPASS_Y = 4.0
    BYPASS_W = 20.7
    SOURCE_PLATE = (4.2, 6.6)
    DRAIN_PLATE = (7.4, 10.05)
    ARM_Y = 12.75
    ARM_W = 10.0
    ARM_GAP = 0.9
    ARM_L = 1.01
    LEG_X = 4.35
    LEG_Y = 14.86
    LEG_L = 0.555
    INPUT_METAL3 = (4.0, 13.8)
    PAD_METAL3 = (14.9, 24.9)

    # shunt switch turned on its side at the centre, legs in from both sides
    SHUNT_Y = 17.0
    LEG_BAND = (17.0, 20.36)

    # gate feeds and DC ties
    GATE_X, GATE_Y = 25.9, 4.5
    TIE_X, TIE_Y = 2.9, 14.0
    GATE_LOW_Y = 16.0
    EN_HIGH_BUS = (1.6, 2.2)

    layout = top.layout()
    bypass = pcell(layout, "nmos", model="sg13_lv_nmos", w="250u", l="0.13u", ng="40")
    shunt = pcell(layout, "nmos", model="sg13_lv_nmos", w="30u", l="0.13u", ng="6")
    arm = pcell(layout, "rppd", model="res_rppd", w=f"{ARM_W}u", l=f"{ARM_L}u", b="0")
    leg = pcell(layout, "rppd", model="res_rppd", w="20u", l=f"{LEG_L}u", b="0")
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
    for y in (0.0, HEIGHT - 1.0):
        put(pcell(layout, "ptap1", w=f"{WIDTH - 2.6:.2f}u", l="1u"), 1.3, y)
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
        both_via("Metal1", "Metal2", x, sum(plate) / 2, 1, 4)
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
    both("Metal3", INPUT_METAL3[0], 0, INPUT_METAL3[1], foot[1])
    both("Metal3", PAD_METAL3[0], 0, PAD_METAL3[1], foot[1])
    for k in range(7):
        x = INPUT_METAL3[0] + 0.9 + 1.3 * k
        both_via("Metal2", "Metal3", x, sum(DRAIN_PLATE) / 2, 2, 4)
        x = PAD_METAL3[0] + 0.9 + 1.3 * k
        both_via("Metal2", "Metal3", x, sum(SOURCE_PLATE) / 2, 2, 3)

    # midpoint of each side: the arms' upper pads and the leg's lower pad
    both_place(leg, LEG_X, LEG_Y)
    both("Metal1", TIE_X - 0.48, ARM_Y + ARM_L + 0.13, ARM_X + 2 * ARM_W + ARM_GAP, LEG_Y - 0.13)

    # DC tie from the midpoint to the ring
    both_place(tie, TIE_X, TIE_Y, turned=True)
    both("Metal1", 1.0, TIE_Y + 0.13, TIE_X - 0.7, TIE_Y + 0.43)

    # legs over to the shunt switch
    leg_top = LEG_Y + LEG_L + 0.13
    both("Metal1", LEG_X + 0.02, leg_top, LEG_X + 19.98, LEG_BAND[0] + 0.8)
    for k in range(10):
        both_via("Metal1", "Metal2", LEG_X + 1.0 + 2.0 * k, LEG_BAND[0] + 0.4, 2, 1)
    both("Metal2", LEG_X, LEG_BAND[0], CENTRE - 0.2, LEG_BAND[1])

    # shunt switch, strips across: odd ones to the p leg, even ones to the n leg
    put(shunt, CENTRE + 2.5, SHUNT_Y, 1)
    for k in range(7):
        y = SHUNT_Y + 0.15 + 0.51 * k
        x = CENTRE - 1.3 if k % 2 else CENTRE + 1.3
        via("Metal1", "Metal2", x, y, 3, 1)
    rect("GatPoly", CENTRE + 2.68, SHUNT_Y + 0.34, CENTRE + 3.6, SHUNT_Y + 3.02)
    via("GatPoly", "Metal1", CENTRE + 3.15, SHUNT_Y + 1.68)

    # bypass gate feeds from the en_high bus
    both_place(gate_feed, GATE_X, GATE_Y)
    both("Metal1", GATE_X + 0.02, BYPASS_Y - 0.6, GATE_X + 0.48, GATE_Y - 0.13)
    both("Metal1", GATE_X + 2.06, EN_HIGH_BUS[0], GATE_X + 2.52, GATE_Y - 0.15)
    both_via("Metal1", "Metal2", GATE_X + 2.29, sum(EN_HIGH_BUS) / 2)
    rect("Metal2", GATE_X + 2.0, EN_HIGH_BUS[0], WIDTH - GATE_X - 2.0, EN_HIGH_BUS[1])
    en_high_x = CENTRE + 4.0
    rect("Metal2", en_high_x - 0.3, 0, en_high_x + 0.3, EN_HIGH_BUS[1])

    # shunt gate feed, pads up, from en_low on Metal3
    gate_low_x = CENTRE + 3.4
    put(gate_feed, gate_low_x, GATE_LOW_Y, 2)
    rect("Metal1", gate_low_x - 0.48, GATE_LOW_Y + 0.13, gate_low_x - 0.02, SHUNT_Y + 1.88)
    en_low_x = gate_low_x - 2.29
    via("Metal1", "Metal3", en_low_x, GATE_LOW_Y + 0.3)
    rect("Metal2", en_low_x - 0.3, GATE_LOW_Y, en_low_x + 0.3, GATE_LOW_Y + 0.6)
    rect("Metal3", en_low_x - 0.3, 0, en_low_x + 0.3, GATE_LOW_Y + 0.6)

    return {
        "rf_inp": port("Metal3", INPUT_METAL3[0], 0, INPUT_METAL3[1], 1.0),
        "pad_p": port("Metal3", PAD_METAL3[0], 0, PAD_METAL3[1], 1.0),
        "rf_inn": port("Metal3", WIDTH - INPUT_METAL3[1], 0, WIDTH - INPUT_METAL3[0], 1.0),
        "pad_n": port("Metal3", WIDTH - PAD_METAL3[1], 0, WIDTH - PAD_METAL3[0], 1.0),
        "en_high": port("Metal2", en_high_x - 0.3, 0, en_high_x + 0.3, 1.0),
        "en_low": port("Metal3", en_low_x - 0.3, 0, en_low_x + 0.3, 1.0),
        "vss": port("Metal1", 0, 0, 1.0, HEIGHT),
        "bbox": (x0, y0, x0 + WIDTH, y0 + HEIGHT),
    }


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(kit, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 620)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw lna_core into build/gds/lna_core.gds.")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()
    write(draw_core(), GDS)
    if args.png:
        picture(GDS, args.png)
