"""Two of the kit's layout rules measured on a drawn cell: LU.b and the space beside wide lines."""

import argparse
import math
import pathlib
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

LATCHUP_REACH_UM = 20.0

# (layer, wider than, run above, least space), all in um
WIDE_LINE_RULES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_LINE_RULES += [(name, 0.39, 1.0, 0.24), (name, 10.0, 10.0, 0.6)]
WIDE_LINE_RULES += [("TopMetal2", 5.0, 50.0, 5.0)]


class LayoutError(Exception):
    pass


def load(path, top=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {error}") from error
    cells = [layout.cell(top)] if top else list(layout.top_cells())
    if not cells or cells[0] is None:
        raise LayoutError(f"{path} has no cell {top}" if top else f"{path} has no top cell")
    if len(cells) > 1:
        raise LayoutError(f"{path} has {len(cells)} top cells; name one")
    return layout, cells[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius, points=128):
    """A polygon inscribed in the circle, so that a distance is never taken as shorter than it is."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)), round(radius * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def latchup_faults(layout, cell):
    """Parts of N+ active outside every well that lie farther than 20 um from a substrate tie (LU.b)."""
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)
    bbox = cell.bbox().enlarged(1, 1)
    pwell = (db.Region(bbox) - region(layout, cell, PWELL_BLOCK)) - nwell
    n_active = (activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell
    ties = activ & psd & pwell
    reach = round(LATCHUP_REACH_UM / layout.dbu)
    covered = ties.minkowski_sum(circle(reach)) if not ties.is_empty() else db.Region()
    return n_active - covered


def wide_line_faults(layout, cell, name, wider, run, space):
    """Edge pairs closer than space between a line and a part of a line wider than wider, over a run above run."""
    metal = region(layout, cell, METALS[name])
    half = round(wider / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return db.EdgePairs()
    # every close pair on the layer, kept where one of its edges lies on a wide part; a separation check against
    # the wide parts alone missed two wide lines side by side, because each also stands in the other layer
    close = metal.space_check(round(space / layout.dbu), False, db.Metrics.Euclidian, None,
                              round(run / layout.dbu) + 1, None)
    wide_edges = wide.edges()
    found = db.EdgePairs()
    for pair in close.each():
        if not (db.Edges([pair.first]) & wide_edges).is_empty() or not (db.Edges([pair.second]) & wide_edges).is_empty():
            found.insert(pair)
    return found


def check(path, top=None):
    """Every fault as (rule, where) text; an empty list is a clean layout."""
    layout, cell = load(path, top)
    faults = []
    for polygon in latchup_faults(layout, cell).each():
        faults.append(("LU.b", str(polygon.bbox().to_dtype(layout.dbu))))
    for name, wider, run, space in WIDE_LINE_RULES:
        for pair in wide_line_faults(layout, cell, name, wider, run, space).each():
            faults.append((f"{name} space {space} beside wider than {wider}", str(pair.bbox().to_dtype(layout.dbu))))
    return faults


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top")
    arguments = parser.parse_args()
    try:
        faults = check(arguments.gds, arguments.top)
    except LayoutError as error:
        print(f"rule check failed: {error}")
        return 2
    for rule, where in faults:
        print(f"{rule}: {where}")
    print(f"rule_faults = {len(faults)}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
