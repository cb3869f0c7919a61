import argparse
import math
import sys
import traceback

import klayout.db as db

METAL_PURPOSES = {
    0: "drawing", 1: "label", 2: "pin", 3: "net", 4: "boundary", 20: "mask", 22: "filler",
    23: "nofill", 24: "slit", 25: "text", 26: "OPC", 28: "noqrc", 29: "res", 33: "iprobe",
    34: "diffprb",
}

# layer table, as in the kit's KLayout layer properties
LAYERS = {
    "Activ": (1, {0: "drawing", 1: "label", 2: "pin", 3: "net", 4: "boundary", 19: "lvs",
                  20: "mask", 22: "filler", 23: "nofill", 26: "OPC", 27: "iOPC", 28: "noqrc"}),
    "Cont": (6, {0: "drawing", 3: "net", 4: "boundary", 26: "OPC"}),
    "nSD": (7, {0: "drawing", 21: "block"}),
    "pSD": (14, {0: "drawing"}),
    "NWell": (31, {0: "drawing", 1: "label", 2: "pin", 3: "net", 4: "boundary", 25: "text"}),
    "PWell": (46, {0: "drawing", 1: "label", 2: "pin", 3: "net", 4: "boundary", 21: "block"}),
    "Metal1": (8, METAL_PURPOSES),
    "Metal2": (10, METAL_PURPOSES),
    "Metal3": (30, METAL_PURPOSES),
    "Metal4": (50, METAL_PURPOSES),
    "Metal5": (67, METAL_PURPOSES),
    "TopMetal2": (134, {d: p for d, p in METAL_PURPOSES.items() if p != "OPC"}),
}

# pins or labels with nothing drawn mean the drawing went to some other datatype
MARKING_PURPOSES = {"label", "pin", "text"}

LATCHUP_REACH = 20.0

# rule, layer, space (um), width it applies beside (um, exclusive), parallel run (um, exclusive)
SPACINGS = [("M1.e", "Metal1", 0.22, 0.3, 1.0)]
SPACINGS += [("Mn.e", metal, 0.24, 0.39, 1.0) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")]
SPACINGS += [("M1.f", "Metal1", 0.6, 10.0, 10.0)]
SPACINGS += [("Mn.f", metal, 0.6, 10.0, 10.0) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")]
SPACINGS += [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]


class LayerError(Exception):
    pass


class Result:
    def __init__(self, rule, layer, status, detail):
        self.rule = rule
        self.layer = layer
        self.status = status
        self.detail = detail

    def line(self):
        return f"{self.rule:<7} {self.layer:<10} {self.status:<9} {self.detail}"


def table_entry(name):
    if name not in LAYERS:
        raise LayerError(f"unknown layer name {name} in the layer table")
    return LAYERS[name]


def datatype_of(name, purpose):
    number, purposes = table_entry(name)
    for datatype, known in purposes.items():
        if known == purpose:
            return number, datatype
    raise LayerError(f"unknown layer name {name}.{purpose} in the layer table")


def has_shapes(layout, cell, index):
    return not cell.begin_shapes_rec(index).at_end()


def read_layer(layout, cell, name, purpose="drawing"):
    number, datatype = datatype_of(name, purpose)
    purposes = LAYERS[name][1]

    present = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer != number or not has_shapes(layout, cell, index):
            continue
        if info.datatype not in purposes:
            raise LayerError(f"{name} has shapes on {number}/{info.datatype}, "
                             f"a datatype the layer table does not know")
        present.append(purposes[info.datatype])

    index = layout.find_layer(number, datatype)
    region = db.Region()
    if index is not None:
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if has_shapes(layout, cell, index) and region.is_empty():
            raise LayerError(f"{name}.{purpose} {number}/{datatype} holds only text "
                             f"or shapes without area")
    if purpose == "drawing" and region.is_empty():
        markings = sorted(MARKING_PURPOSES.intersection(present))
        if markings:
            raise LayerError(f"{name} has {', '.join(markings)} shapes but nothing "
                             f"drawn on {number}/{datatype}")
    return region


def to_dbu(value, dbu):
    return int(round(value / dbu))


def place(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def disk(radius):
    # inscribed polygon with a vertex on each axis, so reach along x and y is exact and
    # diagonal reach falls short by under 2 nm at 20 um
    points = 256
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def latchup(layout, cell):
    dbu = layout.dbu
    try:
        # after the kit's own derivation: p-well is everywhere outside NWell and PWell.block,
        # N+ is Activ under neither pSD nor nSD.block, and a substrate tie is Activ under
        # pSD in p-well with a contact on it
        activ = read_layer(layout, cell, "Activ")
        psd = read_layer(layout, cell, "pSD")
        nsd_block = read_layer(layout, cell, "nSD", "block")
        nwell = read_layer(layout, cell, "NWell")
        pwell_block = read_layer(layout, cell, "PWell", "block")
        contact = read_layer(layout, cell, "Cont")
    except LayerError as error:
        return Result("LU.b", "Activ", "not-run", str(error))

    if activ.is_empty():
        return Result("LU.b", "Activ", "empty", "no Activ drawn")

    outside_pwell = nwell + pwell_block
    nplus = activ - psd - nsd_block - outside_pwell
    ties = ((activ & psd) - outside_pwell).merged().overlapping(contact)
    if nplus.is_empty():
        return Result("LU.b", "Activ", "clean", "0 violations, no N+ area in p-well")

    reach = db.Region()
    if not ties.is_empty():
        reach = ties.minkowski_sum(disk(to_dbu(LATCHUP_REACH, dbu)))
    remainder = (nplus - reach).merged()
    if remainder.is_empty():
        return Result("LU.b", "Activ", "clean",
                      f"0 violations, N+ within {LATCHUP_REACH:g} um of {plural(ties.count(), 'tie')}")

    worst = max(remainder.each(), key=lambda polygon: polygon.area())
    where = "no substrate tie in the cell" if ties.is_empty() else f"beyond {LATCHUP_REACH:g} um of a tie"
    return Result("LU.b", "Activ", "violated",
                  f"{plural(remainder.count(), 'violation')}, worst {worst.area() * dbu * dbu:.4f} um2 "
                  f"of N+ {where} at {place(worst.bbox(), dbu)}")


def wide_spacing(layout, cell, rule, name, space, width, run):
    dbu = layout.dbu
    limits = f"{space:g} um beside lines wider than {width:g} um over runs above {run:g} um"
    try:
        metal = read_layer(layout, cell, name)
    except LayerError as error:
        return Result(rule, name, "not-run", str(error))
    if metal.is_empty():
        return Result(rule, name, "empty", f"no {name} drawn")

    half = to_dbu(width / 2, dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return Result(rule, name, "clean", f"0 violations, no line wider than {width:g} um")

    # only the real boundary of a wide part counts: its cut edges lie inside the metal.
    # an edge check rather than a region one, so that notches of a wide line are measured
    boundary = wide.edges() & metal.edges()
    pairs = boundary.separation_check(metal.edges(), to_dbu(space, dbu), False,
                                      db.Metrics.Projection, None, to_dbu(run, dbu) + 1, None)
    if pairs.is_empty():
        return Result(rule, name, "clean", f"0 violations, {limits}")

    # the same space found from both sides gives two pairs, so count merged markers
    markers = pairs.polygons().merged()
    worst = min(pairs.each(), key=lambda pair: pair.distance())
    return Result(rule, name, "violated",
                  f"{plural(markers.count(), 'violation')} of {limits}, worst {worst.distance() * dbu:.3f} um "
                  f"at {place(worst.bbox(), dbu)}")


def open_cell(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayerError(f"cannot read {path}: {error}")
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayerError(f"no cell {cell_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops[:5]) or "none"
        raise LayerError(f"{path} has {len(tops)} top cells ({names}), give --cell")
    return layout, tops[0]


def measure(layout, cell):
    results = [latchup(layout, cell)]
    for rule, name, space, width, run in SPACINGS:
        results.append(wide_spacing(layout, cell, rule, name, space, width, run))
    return results


def main(arguments):
    parser = argparse.ArgumentParser(
        description="Measures LU.b and the wide-metal spacing rules of SG13G2 on one cell.",
        epilog="Exit status: 0 if every rule was measured clean or had nothing to check (empty), "
               "1 on a violation, 2 if a rule could not be measured. A layer cannot be measured "
               "when its name is not in the layer table, when it has shapes on a datatype the "
               "table does not know, when its drawing holds only text or shapes without area, "
               "or when it has pins or labels but nothing drawn.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    options = parser.parse_args(arguments)

    try:
        layout, cell = open_cell(options.gds, options.cell)
    except LayerError as error:
        print(f"rules: {error}")
        print("rules: FAIL, not run")
        return 2

    results = measure(layout, cell)
    for result in results:
        print(result.line())

    counts = {status: sum(result.status == status for result in results)
              for status in ("clean", "empty", "violated", "not-run")}
    verdict = "PASS" if counts["violated"] == 0 and counts["not-run"] == 0 else "FAIL"
    print(f"rules: {verdict} on {cell.name}, {counts['clean']} clean, {counts['empty']} empty, "
          f"{counts['violated']} violated, {counts['not-run']} not run")
    if counts["not-run"]:
        return 2
    return 1 if counts["violated"] else 0


if __name__ == "__main__":
    try:
        status = main(sys.argv[1:])
    except Exception:
        # a crash is an unmeasured rule, never a violation count
        traceback.print_exc()
        print("rules: FAIL, not run")
        status = 2
    sys.exit(status)
