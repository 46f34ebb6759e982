# Guard ring test layouts

import os
import sys

import klayout.db as db

TAP = (65, 44)
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
PSDM = (94, 20)
NSDM = (93, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
NWELL = (64, 20)
MET2 = (69, 20)
CAPM = (89, 44)
CAP2M = (97, 44)

# Name each metal above met1 with the cut below it and its label layer
STACK = [("met2", (68, 44), MET2, (69, 5)),
         ("met3", (69, 44), (70, 20), (70, 5)),
         ("met4", (70, 44), (71, 20), (71, 5)),
         ("met5", (71, 44), (72, 20), (72, 5))]

# Inset the ring as in the pixel, on a 10 um cell
RING_IN = 0.315
RING_OUT = 0.815
SIDE = 10.0
GAP = 0.27


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def square(x, y, side):
    half = side / 2.0
    return box(x - half, y - half, x + half, y + half)


def frame(left, bottom, right, top, width=RING_OUT - RING_IN):
    return [box(left, bottom, right, bottom + width),
            box(left, top - width, right, top),
            box(left, bottom, left + width, top),
            box(right - width, bottom, right, top)]


def ring_sides(size=SIDE):
    return frame(RING_IN, RING_IN, size - RING_IN, size - RING_IN)


# Split the bottom side at the middle, leaving the gap to the right
def split_bottom(sides, gap):
    bottom, *others = sides
    middle = SIDE / 2.0
    return [box(bottom.left, bottom.bottom, middle, bottom.top),
            box(middle + gap, bottom.bottom, bottom.right, bottom.top)] + others


# Draw the ring as two L shapes that meet only at their corners
def corner_sides():
    far_in = SIDE - RING_OUT
    far_out = SIDE - RING_IN
    return [box(RING_IN, RING_IN, far_in, RING_OUT),
            box(RING_IN, RING_IN, RING_OUT, far_in),
            box(RING_OUT, far_in, far_out, far_out),
            box(far_in, RING_OUT, far_out, far_out)]


class Writer:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.device = None

    def paint(self, cell, layer, shape):
        cell.shapes(self.layout.layer(*layer)).insert(shape)

    def label(self, cell, layer, name, x, y):
        cell.shapes(self.layout.layer(*layer)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    # Draw one n-device as a cell of its own
    def nfet(self):
        if self.device is None:
            self.device = self.layout.create_cell("nfet")
            self.paint(self.device, DIFF, box(-0.5, -0.5, 0.5, 0.5))
            self.paint(self.device, NSDM, box(-0.625, -0.625, 0.625, 0.625))
            self.paint(self.device, POLY, box(-0.1, -0.65, 0.1, 0.65))
        return self.device

    def place(self, parent, child, x, y, name="", rotation=0):
        trans = db.DCplxTrans(1.0, rotation, False, db.DVector(x, y))
        instance = parent.insert(db.DCellInstArray(child.cell_index(), trans))
        if name:
            instance.set_property(61, name)
        return instance

    # Draw a pixel: ring, devices and the VSS contact
    def pixel(self, name, gaps=0, cut_li=False, tied=True, labelled=True, implant=True,
              tap=None, devices=(("M1", 3.5, 3.5), ("M2", 6.5, 6.5))):
        cell = self.layout.create_cell(name)
        sides = ring_sides()
        if implant:
            for shape in sides if tap is None else tap:
                self.paint(cell, PSDM, shape.enlarged(db.DVector(0.125, 0.125)))

        # Split the bottom side, and the top one for a second gap
        middle = SIDE / 2.0
        for number, side in enumerate(sides):
            layers = (TAP, LI) if tap is None else (LI,)
            if number < gaps:
                self.paint(cell, TAP, box(side.left, side.bottom, middle - GAP / 2.0, side.top))
                self.paint(cell, TAP, box(middle + GAP / 2.0, side.bottom, side.right, side.top))
                layers = (LI,)
                if cut_li:
                    self.paint(cell, LI, box(side.left, side.bottom, middle - GAP / 2.0, side.top))
                    self.paint(cell, LI, box(middle + GAP / 2.0, side.bottom, side.right, side.top))
                    layers = ()
            for layer in layers:
                self.paint(cell, layer, side)
        for shape in tap or ():
            self.paint(cell, TAP, shape)

        middle = (RING_IN + RING_OUT) / 2.0
        far = SIDE - middle
        for x, y in ((2.5, middle), (7.5, far), (middle, 7.5), (far, 2.5)):
            self.paint(cell, LICON, square(x, y, 0.17))

        if tied:
            self.paint(cell, MCON, square(middle, 5.0, 0.17))
            self.paint(cell, MET1, box(RING_IN, 4.5, RING_OUT, 5.5))
            if labelled:
                self.label(cell, MET1_LABEL, "VSS", middle, 5.0)
        else:
            self.paint(cell, MET1, box(4.5, 4.8, 5.5, 5.2))
            self.label(cell, MET1_LABEL, "VSS", 5.0, 5.0)

        for device, x, y in devices:
            self.place(cell, self.nfet(), x, y, device)
        return cell

    # Climb from the met1 pad on the ring to the VSS label on a top metal
    def stack(self, cell, top, plate=None):
        x = (RING_IN + RING_OUT) / 2.0
        lower = MET1
        for name, cut, metal, label in STACK:
            # Land the last cut on a MIM top plate over the metal below
            if name == top and plate is not None:
                self.paint(cell, lower, box(RING_IN, 4.0, 3.5, 6.0))
                self.paint(cell, plate, square(2.5, 5.0, 1.4))
                x = 2.5
            self.paint(cell, cut, square(x, 5.0, 0.2))
            self.paint(cell, metal, square(x, 5.0, 1.0))
            if name == top:
                self.label(cell, label, "VSS", x, 5.0)
                return cell
            lower = metal
        raise ValueError(top)

    def write(self, folder, name):
        path = os.path.join(folder, name)
        self.layout.write(path)
        print(f"guard ring cases: wrote {path}", flush=True)
        return path


def single(folder, name, **options):
    writer = Writer()
    writer.pixel("bgmi_pixel", **options)
    return writer.write(folder, name)


# Place two faulty pixels and a cell the pattern leaves out
def two_pixels(folder, name, first):
    writer = Writer()
    makers = {"pixA": {"gaps": 1}, "pixB": {"tied": False}}
    order = [first] + [other for other in makers if other != first]
    cells = {pixel: writer.pixel(pixel, **makers[pixel]) for pixel in order}
    rowhalf = writer.layout.create_cell("rowhalf")
    writer.place(rowhalf, writer.nfet(), 2.0, 2.0, "MX")
    tile = writer.layout.create_cell("tile")
    for number, pixel in enumerate(order):
        writer.place(tile, cells[pixel], 20.0 * number, 0.0)
    writer.place(tile, rowhalf, 40.0, 0.0)
    return writer.write(folder, name)


# Join a second ring to one side, around a larger hole without gates
def two_holes(folder, name, side):
    far = SIDE - RING_IN
    width = 14.5
    if side == "right":
        tap = ring_sides() + frame(SIDE - RING_OUT, RING_IN, SIDE - RING_OUT + width, far)
    else:
        tap = frame(RING_OUT - width, RING_IN, RING_OUT, far) + ring_sides()
    writer = Writer()
    writer.pixel("bgmi_pixel", tap=tap)
    return writer.write(folder, name)


# Draw a floating inner ring and the tied outer ring in either order
def nested(folder, name, first):
    inner = frame(1.5, 1.5, SIDE - 1.5, SIDE - 1.5)
    tap = ring_sides() + inner if first == "outer" else inner + ring_sides()
    writer = Writer()
    writer.pixel("bgmi_pixel", tap=tap)
    return writer.write(folder, name)


# Cover the gate outside the ring by a larger named instance too
def covered_gate(folder, name, first):
    writer = Writer()
    shield = writer.layout.create_cell("shield")
    writer.paint(shield, MET2, box(-2.0, -2.0, 2.0, 2.0))
    cell = writer.pixel("bgmi_pixel")
    placements = {"M3": writer.nfet(), "S1": shield}
    for instance in (first, "S1" if first == "M3" else "M3"):
        writer.place(cell, placements[instance], 12.0, 5.0, instance)
    return writer.write(folder, name)


def main(arguments):
    if len(arguments) != 1:
        print("guard ring cases: usage: guard_ring_cases.py FOLDER")
        return 2
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)

    # Write the single pixels
    closed = single(folder, "ring_closed.gds")
    single(folder, "ring_gap.gds", gaps=1)
    single(folder, "ring_two_faults.gds", gaps=2, cut_li=True)
    single(folder, "ring_floating.gds", tied=False)

    writer = Writer()
    writer.pixel("bgmi_pixel", devices=(("M1", 3.5, 3.5), ("M2", 6.5, 6.5), ("M3", 12.0, 5.0)))
    writer.write(folder, "gate_outside.gds")

    # Write the rings that the check must find open
    single(folder, "ring_1nm.gds", tap=split_bottom(ring_sides(), 0.001))
    single(folder, "ring_corner.gds", tap=corner_sides())
    single(folder, "ring_corner_gap.gds", tap=split_bottom(corner_sides(), GAP))
    writer = Writer()
    cell = writer.pixel("bgmi_pixel")
    writer.paint(cell, NWELL, box(4.5, 0.0, 5.5, 1.2))
    writer.write(folder, "ring_nwell_strip.gds")
    writer = Writer()
    cell = writer.pixel("bgmi_pixel")
    for side in ring_sides():
        writer.paint(cell, NWELL, side.enlarged(db.DVector(0.2, 0.2)))
    writer.write(folder, "ring_nwell.gds")
    single(folder, "ring_no_implant.gds", implant=False)

    # Write the cells that lack the label, the tap, a gate or a ring
    single(folder, "no_label.gds", labelled=False)
    single(folder, "no_tap.gds", tap=[])
    single(folder, "no_gate.gds", devices=())
    single(folder, "no_ring.gds", tap=ring_sides()[:1])

    # Write the ties to VSS through the upper metals
    for name, top, plate in (("stack.gds", "met5", None), ("capm.gds", "met4", CAPM),
                             ("cap2m.gds", "met5", CAP2M)):
        writer = Writer()
        cell = writer.pixel("bgmi_pixel", labelled=False)
        writer.stack(cell, top, plate)
        writer.write(folder, name)

    # Write each choice with its candidates in both orders
    two_holes(folder, "most_gates_right.gds", "right")
    two_holes(folder, "most_gates_left.gds", "left")
    nested(folder, "nested_outer_first.gds", "outer")
    nested(folder, "nested_inner_first.gds", "inner")
    covered_gate(folder, "device_m3_first.gds", "M3")
    covered_gate(folder, "device_s1_first.gds", "S1")

    # Write the tiles
    two_pixels(folder, "two_pixels_ab.gds", "pixA")
    two_pixels(folder, "two_pixels_ba.gds", "pixB")

    writer = Writer()
    cell = writer.pixel("bgmi_pixel")
    tile = writer.layout.create_cell("tile")
    tile.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(), db.DVector(SIDE, 0),
                                  db.DVector(0, SIDE), 2, 2))
    writer.write(folder, "tile_array.gds")

    writer = Writer()
    cell = writer.pixel("bgmi_pixel", gaps=1)
    row = writer.layout.create_cell("row")
    writer.place(row, cell, 30.0, 0.0, "P1", rotation=90)
    tile = writer.layout.create_cell("tile")
    writer.place(tile, row, 0.0, 20.0, "R1")
    writer.write(folder, "tile_rotated.gds")

    # Write files that are not whole GDS
    with open(os.path.join(folder, "garbled.gds"), "wb") as stream:
        stream.write(b"this is not a GDS file\n" + bytes(range(256)))
    with open(os.path.join(folder, "empty.gds"), "wb"):
        pass
    with open(closed, "rb") as stream:
        whole = stream.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(whole[:len(whole) // 2])
    print(f"guard ring cases: wrote garbled.gds, empty.gds and truncated.gds in {folder}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
