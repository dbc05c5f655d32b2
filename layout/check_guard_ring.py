import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"
PNP_CELL = re.compile(r"^sky130_fd_pr__(rf_)?pnp_05v5")
MIN_TAP_WIDTH = 0.15  # um, difftap.1

# SKY130 GDS LAYERS
TAP = (65, 44)
PSDM = (94, 20)
NWELL = (64, 20)
STACK = [
    ("licon", (66, 44)),
    ("li", (67, 20)),
    ("mcon", (67, 44)),
    ("met1", (68, 20)),
    ("via", (68, 44)),
    ("met2", (69, 20)),
    ("via2", (69, 44)),
    ("met3", (70, 20)),
    ("via3", (70, 44)),
    ("met4", (71, 20)),
    ("via4", (71, 44)),
    ("met5", (72, 20)),
]
LABEL_LAYERS = {"li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
LABEL_DATATYPES = (5, 16)  # label and pin


class Fail(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"GUARD RING FAIL: {message}")
        sys.exit(1)


def load(path):
    if not path.is_file():
        raise Fail(f"no file {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise Fail(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Fail(f"{path} could not be read ({error})")
    return layout


def um(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def pnp_units(cell):
    units = []

    def walk(parent, trans):
        for inst in parent.each_inst():
            child = inst.cell
            for inst_trans in inst.cell_inst.each_cplx_trans():
                placed = trans * inst_trans
                if PNP_CELL.match(child.name):
                    units.append((child, child.bbox().transformed(placed)))
                else:
                    walk(child, placed)

    walk(cell, db.ICplxTrans())
    return units


def layer_region(layout, cell, spec, skip=()):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    shapes = db.RecursiveShapeIterator(layout, cell, index)
    if skip:
        shapes.unselect_cells(list(skip))
    return db.Region(shapes)


def top_texts(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    shapes = db.RecursiveShapeIterator(layout, cell, index)
    shapes.max_depth = 0
    return list(db.Texts(shapes).each())


def inside_point(polygon):
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.Point(round(x), round(y))


def enclosed_units(polygon, units):
    holes = db.Region()
    for hole in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return [box for cell, box in units if (db.Region(box) - holes).is_empty()]


def closed_rings(tap, units, dbu, report=True):
    rings = []
    for polygon in tap.merged(True, 0).each():
        count = len(enclosed_units(polygon, units))
        if count and report:
            print(f"p+ tap ring {um(polygon.bbox(), dbu)} encloses {count} of {len(units)} PNP units")
        if count == len(units):
            rings.append(polygon)
    return rings


def check(arguments):
    layout = load(Path(arguments.gds))
    dbu = layout.dbu
    cell = layout.cell(arguments.cell)
    if cell is None:
        raise Fail(f"no cell {arguments.cell} in {arguments.gds}")

    # PNP units
    units = pnp_units(cell)
    if not units:
        raise Fail(f"no PNP instance in {arguments.cell}")
    for unit_cell, box in units:
        if box.empty():
            raise Fail(f"PNP cell {unit_cell.name} holds no shapes")
        print(f"PNP unit {unit_cell.name} at {um(box, dbu)}")

    # p+ tap outside the units
    pnp_cells = {unit_cell.cell_index() for unit_cell, box in units}
    psdm = layer_region(layout, cell, PSDM)
    nwell = layer_region(layout, cell, NWELL)
    ring_tap = layer_region(layout, cell, TAP, pnp_cells) & psdm - nwell
    if ring_tap.is_empty():
        raise Fail(f"no p+ tap outside the PNP units in {arguments.cell}")

    rings = closed_rings(ring_tap, units, dbu, False)
    if not rings:
        closed_rings(ring_tap, units, dbu)
        raise Fail("no closed p+ tap ring encloses every PNP unit")

    # Parts narrower than the tap width rule are cut out first, so a sliver
    # that only just bridges a gap does not close the ring.
    width = round(MIN_TAP_WIDTH / dbu)
    narrow = ring_tap.merged(True, 0).width_check(width, False, db.Region.Projection).polygons()
    for marker in narrow.each():
        print(f"p+ tap narrower than {MIN_TAP_WIDTH} um at {um(marker.bbox(), dbu)}")
    rings = closed_rings(ring_tap - narrow, units, dbu)
    if not rings:
        raise Fail(f"the p+ tap ring around the PNP units is narrower than {MIN_TAP_WIDTH} um")

    # connectivity
    conductors = {"ptap": layer_region(layout, cell, TAP) & psdm - nwell}
    for name, spec in STACK:
        conductors[name] = layer_region(layout, cell, spec)
    netlist = db.LayoutToNetlist(cell.name, dbu)
    for name, region in conductors.items():
        netlist.register(region, name)
        netlist.connect(region)
    names = list(conductors)
    for lower, upper in zip(names, names[1:]):
        netlist.connect(conductors[lower], conductors[upper])
    netlist.extract_netlist()

    def net_key(net):
        return None if net is None else (net.circuit().name, net.cluster_id)

    # top-level labels
    label_nets = {}
    for name, layer in LABEL_LAYERS.items():
        for label_datatype in LABEL_DATATYPES:
            for text in top_texts(layout, cell, (layer, label_datatype)):
                point = db.Point(text.x, text.y)
                key = net_key(netlist.probe_net(conductors[name], point))
                where = f"{name} ({point.x * dbu:.3f}, {point.y * dbu:.3f})"
                if key is None:
                    print(f"label {text.string} on {where} lies on no {name} shape")
                    continue
                label_nets.setdefault(key, set()).add(text.string)
                if text.string == arguments.net:
                    print(f"label {text.string} on {where}")
    if not any(arguments.net in labels for labels in label_nets.values()):
        print(f"no {arguments.net} label on any metal in {arguments.cell}")

    problems = []
    for ring in rings:
        key = net_key(netlist.probe_net(conductors["ptap"], inside_point(ring)))
        labels = sorted(label_nets.get(key, ()))
        where = um(ring.bbox(), dbu)
        if key is None:
            problems.append(f"ring {where} is on no net")
        elif not labels:
            problems.append(f"ring {where} is on an unlabelled net")
        elif labels != [arguments.net]:
            problems.append(f"ring {where} is on net {','.join(labels)}, not {arguments.net}")
        else:
            print(f"ring {where} is on net {arguments.net}")
            return
    for problem in problems[:-1]:
        print(problem)
    raise Fail(problems[-1])


def main():
    parser = Parser(description="Guard ring check of the PNP array.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="bgr_core")
    parser.add_argument("--net", default="VSS")
    arguments = parser.parse_args()
    try:
        check(arguments)
    except Fail as error:
        print(f"GUARD RING FAIL: {error}")
        return 1
    except Exception as error:
        print(f"GUARD RING FAIL: {type(error).__name__}: {error}")
        return 1
    print("GUARD RING PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
