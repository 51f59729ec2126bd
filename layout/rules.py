import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_TABLE = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

LAYERS = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "digisub": "DigiSub.drawing",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
}
MEASURED = ("activ", "metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2")

LATCHUP_REACH_UM = 20.0

# rule, layer, line wider than, run above, least space (um)
SPACING_RULES = (
    ("m1_e", "metal1", 0.3, 1.0, 0.22),
    ("m1_f", "metal1", 10.0, 10.0, 0.6),
    ("m2_e", "metal2", 0.39, 1.0, 0.24),
    ("m2_f", "metal2", 10.0, 10.0, 0.6),
    ("m3_e", "metal3", 0.39, 1.0, 0.24),
    ("m3_f", "metal3", 10.0, 10.0, 0.6),
    ("m4_e", "metal4", 0.39, 1.0, 0.24),
    ("m4_f", "metal4", 10.0, 10.0, 0.6),
    ("m5_e", "metal5", 0.39, 1.0, 0.24),
    ("m5_f", "metal5", 10.0, 10.0, 0.6),
    ("tm2_br", "topmetal2", 5.0, 50.0, 5.0),
)

# a gap wider than this many times the rule's space is not looked for, and a wide line
# with no neighbour closer than that reports its space as inf
SEARCH_FACTOR = 10


class RuleError(Exception):
    pass


def kit_layers(pdk_root):
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set")
    path = Path(pdk_root) / LAYER_TABLE
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer table {path}: {error}")

    table = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = (entry.findtext("source") or "").split("@")[0]
        layer, _, datatype = source.partition("/")
        if name and layer.strip().isdigit() and datatype.strip().isdigit():
            table[name.strip()] = (int(layer), int(datatype))

    missing = [name for name in LAYERS.values() if name not in table]
    if missing:
        raise RuleError(f"{path} does not define {', '.join(missing)}")
    return {key: table[name] for key, name in LAYERS.items()}


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    if not layout.top_cells():
        raise RuleError(f"{path} holds no cell")
    return layout


def cell_regions(layout, cell, layers):
    regions = {}
    for key, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        regions[key] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[key].merge()
    if all(regions[key].is_empty() for key in MEASURED):
        names = ", ".join(f"{LAYERS[key]} {layers[key][0]}/{layers[key][1]}" for key in MEASURED)
        raise RuleError(f"cell {cell.name} has none of the measured layers ({names})")
    return regions


def to_dbu(value_um, dbu):
    return round(value_um / dbu)


def circle(radius):
    # enough points that the chord sags less than half a database unit
    count = 4 * math.ceil(math.pi / math.acos(1 - 0.5 / radius) / 4)
    points = []
    for k in range(count):
        angle = 2 * math.pi * k / count
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def grown(region, radius):
    # build the grown region from a strip along every edge and a disk at every vertex:
    # minkowski_sum with a circle this fine takes seconds a step
    disk = circle(radius)
    pieces = db.Region()
    for polygon in region.each():
        for edge in polygon.each_edge():
            shift = db.Vector(round(-edge.dy() * radius / edge.length()), round(edge.dx() * radius / edge.length()))
            pieces.insert(db.Polygon([edge.p1 + shift, edge.p2 + shift, edge.p2 - shift, edge.p1 - shift]))
            pieces.insert(disk.moved(edge.p1.x, edge.p1.y))
    return (region + pieces).merged()


def beyond(nplus, ties, radius):
    return nplus - grown(ties, radius)


def latchup(regions, dbu):
    # p-well, N+ and tie as the kit's KLayout deck derives them (common derivations); the
    # deck also cuts a 1 nm rim of DigiSub out of the p-well
    digisub = regions["digisub"]
    rim = digisub - digisub.sized(-max(1, to_dbu(0.001, dbu)))
    no_pwell = regions["nwell"] + regions["pwell_block"] + rim
    nplus = ((regions["activ"] - (regions["psd"] + regions["nsd_block"])) - no_pwell).merged()
    ties = ((regions["activ"] & regions["psd"]) - no_pwell).merged()

    figures = [("nplus_area_um2", nplus.area() * dbu * dbu)]
    if nplus.is_empty():
        return figures + [("lu_b_violations", 0)]
    if ties.is_empty():
        return figures + [("lu_b_distance_um", math.inf), ("lu_b_violations", nplus.count())]

    # every part of the N+ must lie inside the grown ties, so an N+ area that reaches into
    # the grown region still fails where it lies beyond
    reach = to_dbu(LATCHUP_REACH_UM, dbu)
    far = beyond(nplus, ties, reach)
    violations = nplus.interacting(far).count()

    # bisect on the growth for the largest distance, to one database unit
    if far.is_empty():
        low, high = 0, reach
    else:
        box = (nplus + ties).bbox()
        low, high = reach, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return figures + [("lu_b_distance_um", high * dbu), ("lu_b_violations", violations)]


def spacing(metal, wider, run, space, dbu):
    half = to_dbu(wider / 2, dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return math.inf, 0

    # keep shielding off: with it, an edge that lies on both inputs shields itself, so the
    # space between two wide lines is never seen (the kit's own deck misses it that way)
    pairs = metal.separation_check(
        wide,
        to_dbu(space * SEARCH_FACTOR, dbu),
        min_projection=to_dbu(run, dbu) + 1,
        shielded=False,
    )
    if pairs.is_empty():
        return math.inf, 0
    smallest = min(pair.distance() for pair in pairs.each()) * dbu
    markers = pairs.with_distance(0, to_dbu(space, dbu), False).polygons().merged()
    return smallest, markers.count()


def measure(layout, cell, layers):
    dbu = layout.dbu
    regions = cell_regions(layout, cell, layers)
    figures = latchup(regions, dbu)
    for rule, layer, wider, run, space in SPACING_RULES:
        smallest, violations = spacing(regions[layer], wider, run, space, dbu)
        figures += [(f"{rule}_space_um", smallest), (f"{rule}_violations", violations)]
    return figures


def number(value):
    if isinstance(value, int):
        return str(value)
    return "inf" if math.isinf(value) else f"{value:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 layout/rules.py",
        description="LU.b and the wide-line spacing rules, measured on the top cells of GDS files",
    )
    parser.add_argument("gds", nargs="+", help="GDS files")
    parser.add_argument("--cell", action="append", help="measure this cell instead of the top cells (repeatable)")
    arguments = parser.parse_args(argv)

    try:
        # kit layers and inputs
        layers = kit_layers(os.environ.get("PDK_ROOT"))
        layouts = [read_layout(path) for path in arguments.gds]

        selected = []
        for layout in layouts:
            if arguments.cell is None:
                selected += [(layout, cell) for cell in layout.top_cells()]
            else:
                selected += [(layout, layout.cell(name)) for name in arguments.cell if layout.has_cell(name)]
        found = {cell.name for _, cell in selected}
        unknown = [name for name in arguments.cell or [] if name not in found]
        if unknown:
            raise RuleError(f"no cell named {', '.join(unknown)} in {', '.join(arguments.gds)}")

        results = [(cell.name, measure(layout, cell, layers)) for layout, cell in selected]
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(2)

    # report
    failures = []
    for name, figures in results:
        for figure, value in figures:
            print(f"{name}.{figure} = {number(value)}")
            if figure.endswith("_violations") and value:
                failures.append(f"{name} {figure.removesuffix('_violations')} {value}")
    if failures:
        print(f"rules: violations in {', '.join(failures)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
