# BGMI tile fill placement

import os
import sys

import klayout.db as db

DRAWN = {
    "diff": [(65, 20), (65, 44)], "poly": [(66, 20)], "li": [(67, 20), (67, 16)],
    "m1": [(68, 20), (68, 16)], "m2": [(69, 20), (69, 16)], "m3": [(70, 20), (70, 16)],
    "m4": [(71, 20), (71, 16)], "m5": [(72, 20), (72, 16)],
}
FILL = {"diff": (23, 28), "poly": (28, 28), "li": (56, 28), "m1": (36, 28), "m2": (41, 28),
        "m3": (34, 28), "m4": (51, 28), "m5": (59, 28)}

# Layers that take no fill. Metal2 to metal4 are over the kit's 60 % ceiling
# before any fill, and poly has no density rule in the kit.
UNFILLED = {"poly", "m2", "m3", "m4"}

# Clearances in um. Metal5 fill keeps the waffle rule's own 3 um from the
# MIM plates as well as from metal5, so none lies over a plate or a pad. Li
# and metal1 fill stay clear of the plates wherever the metal2 shield does
# not lie between them.
MIM_TO_TOP_FILL = 3.0
MIM_TO_LOW_FILL = 1.0
SHIELD_INSET = 0.5

CEILING = {"li": 60, "m1": 60, "m2": 60, "m3": 60, "m4": 60, "m5": 76}
BAND = {"diff": (33, 57), "li": (35, 60), "m1": (35, 60), "m2": (35, 60), "m3": (35, 60),
        "m4": (35, 60), "m5": (45, 76)}


def region(layout, cell, pairs):
    found = db.Region()
    for layer, datatype in pairs:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            found += db.Region(cell.begin_shapes_rec(index))
    return found.merged()


def main(tile_path, pattern_path):
    layout = db.Layout()
    layout.read(tile_path)
    tile = layout.cell("bgmi_tile")
    if tile is None:
        sys.exit(f"fill: {tile_path} holds no bgmi_tile")
    um = int(round(1.0 / layout.dbu))

    pattern = db.Layout()
    pattern.read(pattern_path)
    source = pattern.cell("bgmi_tile_fill")
    if source is None:
        sys.exit(f"fill: {pattern_path} holds no bgmi_tile_fill")
    if abs(pattern.dbu - layout.dbu) > 1e-9:
        sys.exit(f"fill: {pattern_path} is on a {pattern.dbu} um grid, the tile on {layout.dbu} um")

    # Find the keep-out areas in the drawn tile
    drawn = {name: region(layout, tile, pairs) for name, pairs in DRAWN.items()}
    plates = region(layout, tile, [(89, 44), (97, 44)])
    top_keepout = (plates + drawn["m5"]).sized(int(MIM_TO_TOP_FILL * um))
    open_plates = plates - drawn["m2"].sized(-int(SHIELD_INSET * um))
    open_pads = drawn["m5"] - drawn["m4"]
    low_keepout = (open_plates + open_pads).sized(int(MIM_TO_LOW_FILL * um))

    # Copy the kept squares into a fill cell of the tile
    fill = layout.create_cell("bgmi_tile_fill")
    for name, (layer, datatype) in FILL.items():
        if name in UNFILLED:
            continue
        index = pattern.find_layer(layer, datatype)
        if index is None:
            continue
        squares = db.Region(source.begin_shapes_rec(index))
        if name == "m5":
            squares = squares.not_interacting(top_keepout)
        elif name in ("li", "m1"):
            squares = squares.not_interacting(low_keepout)
        fill.shapes(layout.layer(layer, datatype)).insert(squares)
        print(f"fill: {name} {squares.count()} shapes")
    tile.insert(db.CellInstArray(fill.cell_index(), db.Trans()))

    # Report each layer's density over the tile
    area = tile.bbox().area()
    print(f"fill: density over the tile, {tile.bbox().width() / um:g} x {tile.bbox().height() / um:g} um")
    for name, pairs in DRAWN.items():
        before = drawn[name].area() / area * 100
        after = region(layout, tile, pairs + [FILL[name]]).area() / area * 100
        limits = []
        if name in CEILING:
            limits.append(f"ceiling {CEILING[name]} %")
        if name in BAND:
            limits.append(f"window band {BAND[name][0]} to {BAND[name][1]} %")
        print(f"fill: {name:4s} {before:5.1f} % drawn, {after:5.1f} % filled ({', '.join(limits) or 'no rule'})")

    written = os.path.splitext(tile_path)[0] + "_unfinished.gds"
    layout.write(written)
    return written


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: bgmi_fill.py TILE.gds PATTERN.gds")
    os.replace(main(sys.argv[1], sys.argv[2]), sys.argv[1])
    print(f"fill: wrote {sys.argv[1]}")
