import importlib.util
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMIT = 1.0

spec = importlib.util.spec_from_file_location("x2_core_layout", os.path.join(ROOT, "layout", "x2_core.py"))
plan = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plan)


class LayoutError(Exception):
    pass


def units(gds):
    # each capm unit with the names of its top and bottom plates, traced through the wiring to the
    # labels on the bus trunks
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {gds}: {error}") from error
    cells = [cell for cell in layout.top_cells() if cell.name == plan.CELL]
    if not cells:
        raise LayoutError(f"{gds} has no cell {plan.CELL}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cells[0], []))
    layer = lambda name: l2n.make_layer(layout.layer(*plan.LAYERS[name]), name)
    m2, via2, m3, via3, m4, capm = (layer(n) for n in ("m2", "via2", "m3", "via3", "m4", "capm"))
    labels = l2n.make_text_layer(layout.layer(*plan.LABELS["m3"]), "m3_labels")

    # a via3 over capm reaches the top plate, elsewhere met3
    via3_top = via3 & capm
    via3_m3 = via3 - capm
    for shapes in (m2, m3, m4, capm):
        l2n.connect(shapes)
    l2n.connect(m2, via2)
    l2n.connect(via2, m3)
    l2n.connect(m3, via3_m3)
    l2n.connect(via3_m3, m4)
    l2n.connect(capm, via3_top)
    l2n.connect(via3_top, m4)
    l2n.connect(m3, labels)
    l2n.extract_netlist()

    found = []
    for polygon in db.Region(cells[0].begin_shapes_rec(layout.layer(*plan.LAYERS["capm"]))).merged().each():
        box = polygon.bbox()
        centre = db.DPoint(box.center().x * layout.dbu, box.center().y * layout.dbu)
        top = l2n.probe_net(capm, centre)
        bottom = l2n.probe_net(m3, centre)
        if top is None or bottom is None:
            raise LayoutError(f"unit at {centre} has a plate on no net")
        found.append(((top.expanded_name(), bottom.expanded_name()), (centre.x, centre.y)))
    return found


def centroids(gds, netlist):
    # every group's unit count against the netlist, and each side's centroid
    _, caps, _ = plan.read_netlist(netlist)
    group_of = {nets: key for key, (nets, _) in caps.items()}
    placed = {}
    for nets, centre in units(gds):
        if nets == ("vssa", "vssa"):
            continue
        if nets not in group_of:
            raise LayoutError(f"unit at {centre} between {nets[0]} and {nets[1]} belongs to no capacitor")
        placed.setdefault(group_of[nets], []).append(centre)
    result = {}
    for (name, side), (nets, count) in sorted(caps.items()):
        cells = placed.get((name, side), [])
        if len(cells) != count:
            raise LayoutError(f"{name}_{side}: {len(cells)} units drawn, {count} in the netlist")
        result[(name, side)] = tuple(sum(c[i] for c in cells) / count for i in (0, 1))
    return result


def offsets(gds, netlist):
    found = centroids(gds, netlist)
    names = sorted({name for name, _ in found})
    return {name: ((found[(name, "p")][0] - found[(name, "n")][0]) ** 2
                   + (found[(name, "p")][1] - found[(name, "n")][1]) ** 2) ** 0.5 for name in names}


def farthest(apart):
    name = max(apart, key=lambda key: apart[key])
    return name, apart[name]


def main(argv):
    gds, netlist = argv
    try:
        apart = offsets(gds, netlist)
    except LayoutError as error:
        print(f"centroids: {error}")
        return 1
    for name, distance in apart.items():
        print(f"{name}: p and n centroids {distance:.3f} um apart")
    name, distance = farthest(apart)
    print(f"centroid_apart_um = {distance:.3f}")
    if distance > LIMIT:
        print(f"centroids: {name} sides {distance:.3f} um apart, more than {LIMIT} um")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
