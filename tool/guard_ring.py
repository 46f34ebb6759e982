# Guard ring check

import argparse
import fnmatch
import gzip
import os
import sys

import klayout.db as db

NAME = "guard ring"
GDS_HEADER = b"\x00\x06\x00\x02"
NET = "VSS"

DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
PSDM = (94, 20)
POLY = (66, 20)
LICON = (66, 44)
CAPM = (89, 44)
CAP2M = (97, 44)

# Name the metals from li up and the cut above each
METALS = [("li", 67), ("met1", 68), ("met2", 69), ("met3", 70), ("met4", 71), ("met5", 72)]
CUTS = {"li": ("mcon", 44), "met1": ("via", 44), "met2": ("via2", 44),
        "met3": ("via3", 44), "met4": ("via4", 44)}
LABEL_PURPOSES = (5, 16, 20)

# Try these closing sizes in um, in turn, to bridge a gap in the ring
CLOSING_STEPS = (0.15, 0.3, 0.6, 1.2, 2.4, 4.8, 9.6, 19.2, 38.4)


class CheckError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CheckError(message)


def progress(message):
    print(f"{NAME}: {message}", flush=True)


def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def coordinates(point):
    return f"({um(point.x)}, {um(point.y)})"


def point_text(point):
    return f"{coordinates(point)} um"


# Read the file, refusing anything that does not start as GDS
def read_layout(path):
    if not os.path.exists(path):
        raise CheckError(f"{path}: no such file")
    if os.path.isdir(path):
        raise CheckError(f"{path}: is a folder, not a GDS file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
        if head[:2] == b"\x1f\x8b":
            with gzip.open(path, "rb") as stream:
                head = stream.read(4)
    except (OSError, EOFError) as problem:
        raise CheckError(f"{path}: {getattr(problem, 'strerror', None) or problem}")
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        message = str(problem).splitlines()[0].split(", in file:")[0]
        raise CheckError(f"{path}: {message}")
    if layout.cells() == 0:
        raise CheckError(f"{path}: holds no cell")
    return layout


def instance_name(instance):
    name = instance.property(61)
    return str(name) if name is not None else ""


# List every placement of a matching cell, with its path and transformation
def find_pixels(layout, pattern):
    matched = {cell.cell_index() for cell in layout.each_cell()
               if fnmatch.fnmatchcase(cell.name, pattern)}
    if not matched:
        raise CheckError(f"no cell matches {pattern}")

    holders = set()
    for index in matched:
        holders.update(layout.cell(index).caller_cells())

    pixels = []

    def walk(cell, trans, path, name):
        if cell.cell_index() in matched:
            pixels.append({"cell": cell, "trans": trans, "path": path, "name": name})
            return
        for instance in cell.each_inst():
            child = instance.cell
            if child.cell_index() not in matched and child.cell_index() not in holders:
                continue
            label = instance_name(instance)
            for step in instance.cell_inst.each_cplx_trans():
                walk(child, trans * step, path + [cell.name if not name else name], label)

    for top in layout.top_cells():
        walk(top, db.ICplxTrans(), [], "")
    return pixels


def region_of(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def holes_of(region):
    for polygon in region.each():
        for number in range(polygon.holes()):
            yield polygon, db.Polygon(list(polygon.each_point_hole(number)))


def held_by(hole, gates):
    inside = db.Region(hole)
    return frozenset(number for number, gate in enumerate(gates)
                     if (db.Region(gate) - inside).is_empty())


# Find the hole that holds the most gates
def best_hole(region, gates):
    best = None
    for polygon, hole in holes_of(region):
        held = held_by(hole, gates)
        key = (len(held), hole.area())
        if best is None or key > best[0]:
            best = (key, held, polygon)
    if best is None:
        return frozenset(), None
    return best[1], best[2]


def closing(region, size):
    closed = region.sized(size).sized(-size)

    # Bridge pieces that touch only at a corner, since the closing leaves them apart.
    # Keep the result coherent, so that such a joint without its bridge is open again.
    grown = db.Region()
    grown.merged_semantics = False
    for polygon in closed.each():
        grown.insert(polygon.sized(1))
    closed += grown.merged(True, 2)
    closed.min_coherence = True
    return closed.merged()


# Pick a point just inside the polygon, off its edges
def inner_point(polygon):
    edges = list(polygon.each_edge())
    for edge in edges:
        middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        for step_x, step_y in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            probe = db.Point(middle.x + step_x, middle.y + step_y)
            if polygon.inside(probe) and not any(other.contains(probe) for other in edges):
                return probe
    raise CheckError(f"no point found inside the p+ tap polygon at {polygon.bbox()}")


# Tell which ring pieces are connected to the VSS label
class Supply:
    def __init__(self, layout, cell):
        self.layout = db.Layout()
        self.layout.dbu = layout.dbu
        self.top = self.layout.create_cell(cell.name)
        self.top.copy_tree(cell)
        self.top.flatten(True)
        self.labelled = self.has_label()
        if not self.labelled:
            return

        # Declare the conductors and their cuts
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        layer = self.make_layer
        ptap = (layer(TAP, "tap") & layer(PSDM, "psdm")) - layer(NWELL, "nwell")
        self.l2n.register(ptap, "ptap")
        self.ptap = ptap
        licon = layer(LICON, "licon")
        capm = layer(CAPM, "capm")
        cap2m = layer(CAP2M, "cap2m")
        metals = [layer((number, 20), name) for name, number in METALS]
        for conductor in [ptap, licon, capm, cap2m] + metals:
            self.l2n.connect(conductor)
        self.l2n.connect(ptap, licon)
        self.l2n.connect(licon, metals[0])

        # Stack the metals, keeping MIM top plates off the metal below
        for lower, upper, (name, number) in zip(metals, metals[1:], METALS):
            cut_name, cut_type = CUTS[name]
            cut = layer((number, cut_type), cut_name)
            self.l2n.connect(cut)
            self.l2n.connect(cut, upper)
            plate = {"met3": capm, "met4": cap2m}.get(name)
            if plate is None:
                self.l2n.connect(lower, cut)
                continue
            landing = cut - plate
            self.l2n.register(landing, f"{cut_name}_off_plate")
            self.l2n.connect(landing)
            self.l2n.connect(plate, cut)
            self.l2n.connect(lower, landing)
            self.l2n.connect(landing, upper)

        # Attach the labels to their metals
        for metal, (name, number) in zip(metals, METALS):
            for purpose in LABEL_PURPOSES:
                index = self.layout.find_layer(number, purpose)
                if index is not None:
                    texts = self.l2n.make_text_layer(index, f"{name}_text_{purpose}")
                    self.l2n.connect(metal, texts)
        self.l2n.extract_netlist()

    def make_layer(self, layer, name):
        index = self.layout.find_layer(*layer)
        if index is None:
            index = self.layout.layer(*layer)
        return self.l2n.make_layer(index, name)

    def has_label(self):
        for _, number in METALS:
            for purpose in LABEL_PURPOSES:
                index = self.layout.find_layer(number, purpose)
                if index is None:
                    continue
                for shape in self.top.shapes(index).each(db.Shapes.STexts):
                    if shape.text_string.upper() == NET:
                        return True
        return False

    def on_net(self, point):
        if not self.labelled:
            return False
        net = self.l2n.probe_net(self.ptap, point)
        if net is None:
            return False
        names = {name.strip().upper() for name in (net.expanded_name() or "").split(",")}
        return NET in names


# Check one pixel cell in its own coordinates
def check_cell(layout, cell):
    gate_region = (region_of(layout, cell, DIFF) & region_of(layout, cell, POLY)).merged()
    gates = list(gate_region.each())
    ptap = (region_of(layout, cell, TAP) & region_of(layout, cell, PSDM)) - region_of(layout, cell, NWELL)
    # Keep tap shapes that touch only at a corner apart, so such a joint counts as a gap
    ptap.min_coherence = True
    ptap.merge()
    findings = []
    summary = {"gates": len(gates), "ring": "no ring"}
    if not gates:
        findings.append(("nogate", None, None))
        return findings, summary
    if ptap.is_empty():
        findings.append(("notap", None, None))
        return findings, summary

    # Find a hole that holds the gates, closing gaps if needed
    held, ring = best_hole(ptap, gates)
    gaps = []
    pieces = []
    if len(held) < len(gates):
        for size in CLOSING_STEPS:
            closed = closing(ptap, int(round(size / layout.dbu)))
            closed_held, closed_ring = best_hole(closed, gates)
            if len(closed_held) > len(held):
                gaps = needed_gaps(ptap, closed, closed_held, gates)
                pieces = [polygon for polygon in ptap.each()
                          if db.Region(polygon).interacting(db.Region(closed_ring)).count() > 0]
                held, ring = closed_held, closed_ring
                break
    if ring is None:
        findings.append(("noring", None, None))
        return findings, summary

    for gap in gaps:
        findings.append(("open", gap.center(), None))
    outside = [number for number in range(len(gates)) if number not in held]
    names = device_boxes(cell)
    for number in outside:
        box = gates[number].bbox()
        findings.append(("outside", box.center(), device_of(box, names)))

    # Check each ring piece for VSS
    supply = Supply(layout, cell)
    if not gaps:
        pieces = [ring]
    loose = [piece.bbox() for piece in pieces if not supply.on_net(inner_point(piece))]
    if not supply.labelled:
        findings.append(("nolabel", None, None))
    elif len(loose) == len(pieces):
        findings.append(("vss", None, None))
    else:
        findings.extend(("vsspart", bounds, None) for bounds in loose)
    summary["ring"] = f"{len(gaps)} gaps in the ring" if gaps else "ring closed"
    return findings, summary


# Keep the bridges without which the hole would not hold its gates
def needed_gaps(ptap, closed, held, gates):
    # Merge the two halves of a corner bridge, which touch only at the corner
    bridges = list((closed - ptap).merged(False, 0).each())
    needed = []
    for bridge in bridges:
        left_held, _ = best_hole(closed - db.Region(bridge), gates)
        if not held <= left_held:
            needed.append(bridge.bbox())
    if not needed:
        needed = [bridge.bbox() for bridge in bridges]
    return needed


def device_boxes(cell):
    boxes = []
    for instance in cell.each_inst():
        name = instance_name(instance)
        if name:
            boxes.append((instance.bbox(), name))
    return boxes


# Name the smallest named instance that holds the gate
def device_of(box, boxes):
    holders = [(holder.area(), name) for holder, name in boxes
               if holder.contains(box.p1) and holder.contains(box.p2)]
    return min(holders)[1] if holders else ""


def describe(kind, where, device):
    if kind == "nogate":
        return "holds no gate (diff 65/20 AND poly 66/20)"
    if kind == "notap":
        return "no ring, the cell holds no p+ tap"
    if kind == "noring":
        return "p+ tap does not close around the gates"
    if kind == "open":
        return f"ring open at {point_text(where)}"
    if kind == "outside":
        subject = f"gate of {device}" if device else "gate"
        return f"{subject} at {point_text(where)} lies outside the ring"
    if kind == "nolabel":
        return f"ring is not on {NET}, the cell holds no {NET} label"
    if kind == "vss":
        return f"ring is not on {NET}"
    if kind == "vsspart":
        return f"ring part from {coordinates(where.p1)} to {point_text(where.p2)} is not on {NET}"
    raise ValueError(kind)


def pixel_text(layout, pixel):
    where = (pixel["trans"] * db.Point(0, 0)).to_dtype(layout.dbu)
    text = pixel["cell"].name
    if pixel["name"]:
        text += f" {pixel['name']}"
    text += f" at {point_text(where)}"
    if pixel["path"]:
        text += " in " + "/".join(pixel["path"])
    return text


def main(arguments):
    parser = Parser(prog="guard_ring.py", add_help=False)
    parser.add_argument("gds")
    parser.add_argument("--cell", default="bgmi_pixel")
    options = parser.parse_args(arguments)

    progress(f"reading {options.gds}")
    layout = read_layout(options.gds)
    pixels = find_pixels(layout, options.cell)
    cells = sorted({pixel["cell"].cell_index() for pixel in pixels},
                   key=lambda index: layout.cell(index).name)
    progress(f"{len(cells)} cells match {options.cell}, {len(pixels)} pixels placed")

    # Check each matching cell once
    results = {}
    for index in cells:
        cell = layout.cell(index)
        findings, summary = check_cell(layout, cell)
        results[index] = findings
        state = "fails" if findings else "passes"
        progress(f"cell {cell.name}: {summary['gates']} gates, {summary['ring']}, {state}")

    # Report every placement of a failing cell in top coordinates
    def place(pixel):
        origin = pixel["trans"] * db.Point(0, 0)
        return (pixel["path"], origin.y, origin.x)

    failed = 0
    for pixel in sorted(pixels, key=place):
        findings = results[pixel["cell"].cell_index()]
        if not findings:
            continue
        failed += 1
        subject = pixel_text(layout, pixel)
        for kind, where, device in findings:
            if where is not None:
                where = (pixel["trans"] * where).to_dtype(layout.dbu)
            print(f"{subject}: {describe(kind, where, device)}", flush=True)

    if failed:
        progress(f"{failed} of {len(pixels)} pixels failed")
        return 1
    progress(f"{len(pixels)} pixels, all closed")
    return 0


if __name__ == "__main__":
    try:
        code = main(sys.argv[1:])
    except CheckError as problem:
        progress(f"error: {problem}")
        code = 2
    except BaseException as problem:
        progress(f"error: {type(problem).__name__}: {problem}")
        code = 2
    sys.exit(code)
