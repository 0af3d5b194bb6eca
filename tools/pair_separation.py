import math
import os
import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "nwell": (64, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
LABEL_LAYER = (69, 5)
NODES = ("n0", "n1", "n2", "n3")
KINDS = {"P": "p+ drain (diff in nwell under psdm)", "N": "n+ drain (diff under nsdm outside nwell)"}

# A strike across either diffusion of one of these pairs upsets the latch:
# the same-value pairs, then a p+ drain with the n+ drain of the next node.
PAIRS = (
    ("P0", "P2"), ("N0", "N2"), ("P1", "P3"), ("N1", "N3"),
    ("P0", "N1"), ("P1", "N2"), ("P2", "N3"), ("P3", "N0"),
)


def fail(cell, message):
    sys.exit(f"pair_separation: {cell}: {message}")


def point_gap(point, edge):
    x, y = point.x, point.y
    x1, y1, x2, y2 = edge.x1, edge.y1, edge.x2, edge.y2
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length))
    return math.hypot(x - x1 - t * dx, y - y1 - t * dy)


# Least edge-to-edge distance in database units, zero when the shapes touch.
def gap(first, second):
    if not first.interacting(second).is_empty():
        return 0.0
    least = math.inf
    for a in first.each():
        for b in second.each():
            for edge_a in a.each_edge():
                for edge_b in b.each_edge():
                    least = min(least,
                                point_gap(edge_a.p1, edge_b), point_gap(edge_a.p2, edge_b),
                                point_gap(edge_b.p1, edge_a), point_gap(edge_b.p2, edge_a))
    return least


def load(path, name):
    if not os.path.isfile(path):
        fail(name, f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(name, f"cannot read {path} as GDS: {str(error).splitlines()[0]}")
    cell = layout.cell(name)
    if cell is None:
        fail(name, f"no cell {name} in {path}")
    return layout, cell


def region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if shapes.is_empty():
        fail(cell.name, f"no {name} ({layer}/{datatype}) shapes")
    return shapes


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: pair_separation.py GDS CELL")
    path, name = sys.argv[1:]
    layout, cell = load(path, name)
    shapes = {layer: region(layout, cell, layer) for layer in LAYERS}

    # DRAINS
    drain = shapes["diff"] - shapes["poly"]
    shapes["P"] = drain & shapes["nwell"] & shapes["psdm"]
    shapes["N"] = (drain & shapes["nsdm"]) - shapes["nwell"]

    # CONNECTIVITY
    l2n = db.LayoutToNetlist(name, layout.dbu)
    stack = ["licon1", "li1", "mcon", "met1", "via", "met2"]
    for layer in ["P", "N"] + stack:
        l2n.register(shapes[layer], layer)
        l2n.connect(shapes[layer])
    l2n.connect(shapes["P"], shapes["licon1"])
    l2n.connect(shapes["N"], shapes["licon1"])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(shapes[lower], shapes[upper])
    l2n.extract_netlist()

    # NODE NETS
    index = layout.find_layer(*LABEL_LAYER)
    texts = [] if index is None else list(db.Texts(cell.begin_shapes_rec(index)).each())
    nets = {}
    for node in NODES:
        labels = [text for text in texts if text.string == node]
        if not labels:
            fail(name, f"no {node} label on {LABEL_LAYER[0]}/{LABEL_LAYER[1]}")
        for text in labels:
            place = f"({text.x * layout.dbu:.3f}, {text.y * layout.dbu:.3f})"
            net = l2n.probe_net(shapes["met2"], text.position())
            if net is None:
                fail(name, f"{node} label at {place} is on no met2 (69/20) shape")
            if nets.setdefault(node, net).cluster_id != net.cluster_id:
                fail(name, f"{node} labels lie on separate nets, one at {place}")
        for other in nets:
            if other != node and nets[other].cluster_id == nets[node].cluster_id:
                fail(name, f"{other} and {node} labels are on one net")

    # DIFFUSIONS
    diffusions = {}
    for node in NODES:
        for kind, description in KINDS.items():
            found = l2n.shapes_of_net(nets[node], shapes[kind], True)
            if found.is_empty():
                fail(name, f"{node} has no {description}")
            diffusions[kind + node[1:]] = found

    # DISTANCES
    distances = {}
    for first, second in PAIRS:
        pair = f"{first}-{second}"
        distances[pair] = gap(diffusions[first], diffusions[second]) * layout.dbu
        print(f"pair {pair} = {distances[pair]:.3f}")
    closest = min(distances, key=distances.get)
    print(f"pair_separation_um = {distances[closest]:.3f}")
    print(f"* closest pair {closest}")


if __name__ == "__main__":
    main()
