#!/usr/bin/env python3
"""Least distance between the two nodes of each DICE pair in a GDS.

A node is the source and drain diffusion (diff not under poly) that the
connectivity from diffusion up to metal4 ties to a label n0, n1, n2 or n3.
Every cell that labels all four nodes is measured in its own coordinates,
and the least of (n0, n2) and (n1, n3) over those cells is printed in um.
"""
import math
import sys

import klayout.db as db

# sky130 GDS layers (drawing, label)
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PAIRS = (("n0", "n2"), ("n1", "n3"))


def polygon_distance(a, b):
    """Euclidean distance between two polygons, 0 if they touch."""
    if db.Region(a).interacting(db.Region(b)).count():
        return 0.0
    best = math.inf
    for p, q in ((a, b), (b, a)):
        for point in p.each_point_hull():
            for edge in q.each_edge():
                best = min(best, edge.euclidian_distance(point))
    return best


def node_regions(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layer = {}
    for name, (num, dt) in LAYERS.items():
        layer[name] = l2n.make_polygon_layer(layout.layer(num, dt), name)
    sd = layer["diff"] - layer["poly"]
    l2n.register(sd, "sd")
    for name, (num, dt) in LABELS.items():
        text = l2n.make_text_layer(layout.layer(num, dt), name + "_label")
        l2n.connect(layer[name])
        l2n.connect(layer[name], text)
    for lower, cut, upper in (("poly", "licon", "li"), ("li", "mcon", "m1"),
                              ("m1", "via", "m2"), ("m2", "via2", "m3"),
                              ("m3", "via3", "m4")):
        l2n.connect(layer[lower])
        l2n.connect(layer[cut])
        l2n.connect(layer[lower], layer[cut])
        l2n.connect(layer[cut], layer[upper])
    l2n.connect(sd)
    l2n.connect(sd, layer["licon"])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    regions = {}
    for net in circuit.each_net():
        if net.name in ("n0", "n1", "n2", "n3"):
            if net.name in regions:
                raise ValueError(f"{cell.name}: label {net.name} names two nets")
            regions[net.name] = l2n.shapes_of_net(net, sd, True)
    return regions


def pair_spacing(path):
    layout = db.Layout()
    layout.read(path)
    dbu = layout.dbu
    results = {}
    for cell in layout.each_cell():
        names = set()
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                names.add(shape.text_string)
        if not {"n0", "n1", "n2", "n3"} <= names:
            continue
        regions = node_regions(layout, cell)
        for first, second in PAIRS:
            if first not in regions or second not in regions \
                    or regions[first].is_empty() or regions[second].is_empty():
                raise ValueError(f"{cell.name}: node {first} or {second} has no diffusion")
            distance = min(polygon_distance(a, b)
                           for a in regions[first].each_merged()
                           for b in regions[second].each_merged())
            results[(cell.name, first, second)] = distance * dbu
    if not results:
        raise ValueError(f"{path}: no cell labels the nodes n0 to n3")
    return results


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: pair_spacing.py LAYOUT.gds")
    results = pair_spacing(sys.argv[1])
    for (cell, first, second), distance in sorted(results.items()):
        print(f"* {cell} {first}-{second}: {distance:.3f} um")
    print(f"pair_um = {min(results.values()):.4f}")


if __name__ == "__main__":
    main()
