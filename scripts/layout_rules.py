#!/usr/bin/env python3
"""npc around the poly licons of a drawn cell (licon.15), which the kit's KLayout deck checks
only inside areaid:core (licon.6, 0.045 um), where pe_core has none."""

import sys

import klayout.db as db

LAYERS = {"poly": (66, 20), "licon": (66, 44), "npc": (95, 20)}
NPC_ENCLOSURE_UM = 0.1


class LayoutError(Exception):
    pass


def regions(path, cell):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"{path}: no cell {cell}")
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        found[name] = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    return layout, found


def licon_15(path, cell):
    """(distance_um, x_um, y_um) of every place where npc encloses a poly licon by less
    than 0.1 um, and (None, x, y) for each poly licon partly or wholly outside npc."""
    # the regions read the layout's shapes while they are used, so it is kept
    layout, layers = regions(path, cell)
    dbu = layout.dbu
    poly_licons = layers["licon"] & layers["poly"]
    if poly_licons.is_empty():
        raise LayoutError(f"{path}: {cell} has no licon on poly")

    def centre(box):
        return (box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu

    misses = []
    limit = round(NPC_ENCLOSURE_UM / dbu)
    for pair in layers["npc"].enclosing_check(poly_licons, limit).each():
        misses.append((pair.distance() * dbu, *centre(pair.bbox())))
    for piece in (poly_licons - layers["npc"]).each():
        misses.append((None, *centre(piece.bbox())))
    return sorted(misses, key=lambda miss: (miss[2], miss[1]))


def main(argv):
    if len(argv) != 3:
        print("usage: layout_rules.py GDS CELL", file=sys.stderr)
        return 2
    path, cell = argv[1], argv[2]
    try:
        misses = licon_15(path, cell)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    for distance, x, y in misses:
        measured = "outside npc" if distance is None else f"enclosed by {distance:.3f} um"
        print(f"{cell}: licon.15: poly licon {measured}, npc must enclose it by {NPC_ENCLOSURE_UM} um, at ({x:.3f}, {y:.3f})")
    print(f"{cell}: licon.15: {len(misses)} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
