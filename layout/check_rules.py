#!/usr/bin/env python3
"""Project LU.b and wide-metal spacing counts for an SG13G2 GDS."""

import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
TIE_REACH = 20.0
HALO_POINTS = 512

# wider than, run above, space (um)
METAL1_TIERS = [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]
METAL_TIERS = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]

METALS = {"Metal1": ((8, 0), METAL1_TIERS), "Metal2": ((10, 0), METAL_TIERS),
          "Metal3": ((30, 0), METAL_TIERS), "Metal4": ((50, 0), METAL_TIERS),
          "Metal5": ((67, 0), METAL_TIERS), "TopMetal2": ((134, 0), [(5.0, 50.0, 5.0)])}


class LayoutError(Exception):
    pass


def load_top(path, top_name=None):
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise LayoutError(f"cannot open {path}: {error.strerror}")

    # KLayout reads OASIS, CIF and DXF as readily as GDS. Insist on the GDS
    # HEADER record so that another format is refused rather than measured.
    if header != b"\x00\x06\x00\x02":
        raise LayoutError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")

    tops = layout.top_cells()
    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {top_name}")
    elif len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise LayoutError(f"{path} needs exactly one top cell (found {names}), use --top")
    else:
        cell = tops[0]
    if cell.bbox().empty():
        raise LayoutError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um_box(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def lu_b_violations(layout, cell):
    dbu = layout.dbu
    activ, psd, nwell = (flat_region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = ((activ - psd) - nwell).merged()
    ties = ((activ & psd) - nwell).merged().overlapping(flat_region(layout, cell, CONT))

    # Vertices on the circle keep the halo inside the true 20 um disk, so a
    # part near the limit errs toward a flag (sag below one database unit).
    radius = TIE_REACH / dbu
    disk = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / HALO_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / HALO_POINTS)))
                       for k in range(HALO_POINTS)])
    halo = ties.minkowski_sum(disk)

    found = []
    for area in nplus.each():
        beyond = db.Region(area) - halo
        if not beyond.is_empty():
            found.append(f"# lu_b N+ area {um_box(area.bbox(), dbu)} is over "
                         f"{TIE_REACH:g} um from a tie within {um_box(beyond.bbox(), dbu)}")
    return found


def edge_owner(edges):
    def line_key(edge):
        step = math.gcd(edge.dx(), edge.dy()) or 1
        dx, dy = edge.dx() // step, edge.dy() // step
        return dx, dy, dx * edge.p1.y - dy * edge.p1.x

    lines = {}
    for edge in edges.each():
        lines.setdefault(line_key(edge), []).append(edge)

    def owner(part):
        whole = part
        for edge in lines.get(line_key(part), []):
            if edge.contains(part.p1) and edge.contains(part.p2):
                whole = edge
                break
        return whole.p1.x, whole.p1.y, whole.p2.x, whole.p2.y

    return owner


def wide_space_violations(layout, cell):
    dbu = layout.dbu
    found = []
    for name, (layer, tiers) in METALS.items():
        merged = flat_region(layout, cell, layer)
        if merged.is_empty():
            continue
        edges = merged.edges()
        owner = edge_owner(edges)
        pairs = {}

        for width, run, space in tiers:
            half = round(width / dbu / 2)
            wide = merged.sized(-half).sized(half)
            wide_edges = edges & wide.edges()

            # The projection must pass the run strictly, hence one unit more.
            checked = wide_edges.separation_check(edges, round(space / dbu), False,
                                                  db.Edges.Euclidian, None,
                                                  round(run / dbu) + 1, None)
            for pair in checked.each():
                key = frozenset((owner(pair.first), owner(pair.second)))
                pairs.setdefault(key, (pair, space))

        # Both lines of a pair can be wide, and a pair can break two tiers,
        # so a pair is keyed by the two merged edges it came from.
        for pair, space in pairs.values():
            found.append(f"# wide_space {name} {pair.distance() * dbu:.3f} um "
                         f"under {space:g} um at {um_box(pair.bbox(), dbu)}")
    return found


def check_netlist(path, cell):
    """The extracted netlist must hold the measured cell, so the GDS is that circuit's."""
    try:
        with open(path) as stream:
            names = [line.split()[1] for line in stream if line.lower().startswith(".subckt ")]
    except (OSError, IndexError, UnicodeDecodeError) as error:
        raise LayoutError(f"cannot read the netlist {path}: {error}")
    if cell.name not in names:
        raise LayoutError(f"the netlist {path} has no subcircuit {cell.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count LU.b and wide-metal spacing violations.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell name when the GDS has several")
    parser.add_argument("--netlist", help="extracted netlist that must hold the top cell")
    args = parser.parse_args(argv)

    try:
        layout, cell = load_top(args.gds, args.top)
        if args.netlist:
            check_netlist(args.netlist, cell)
    except LayoutError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2

    lu_b = lu_b_violations(layout, cell)
    wide_space = wide_space_violations(layout, cell)
    print(f"lu_b_violations = {len(lu_b)}")
    print(f"wide_space_violations = {len(wide_space)}")
    for line in lu_b + wide_space:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
