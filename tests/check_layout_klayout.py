#!/usr/bin/env python3
# ============================================================================
# check_layout_klayout.py  Joined rails by KLayout's netlist extraction
# ============================================================================
"""Prints 'joined' when two labelled nets of a GDS file are one net, else 'apart'.

usage: check_layout_klayout.py GDS NAME NAME
"""

import sys

import klayout.db as db

# Label layer and the drawing layer that it names
LABELS = {
    (67, 5): (67, 20),
    (68, 5): (68, 20),
    (69, 5): (69, 20),
    (70, 5): (70, 20),
    (71, 5): (71, 20),
}

# Cut, lower layer, upper layer
CUTS = [
    ((66, 44), (65, 44), (67, 20)),
    ((67, 44), (67, 20), (68, 20)),
    ((68, 44), (68, 20), (69, 20)),
    ((69, 44), (69, 20), (70, 20)),
    ((70, 44), (70, 20), (71, 20)),
]

CONDUCTORS = [(65, 44), (64, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)]
NWELL = (64, 20)
TAP = (65, 44)
SUBCUT = (81, 53)


def fail(message):
    print(f"check_layout_klayout: {message}", file=sys.stderr)
    sys.exit(1)


def top_labels(layout, top):
    """Label points of the top cell only, by net name"""
    labels = {}
    for (number, texttype), drawing in LABELS.items():
        index = layout.find_layer(number, texttype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                labels.setdefault(shape.text_string, []).append((drawing, point))
    return labels


def main(argv):
    if len(argv) != 4:
        fail("usage: check_layout_klayout.py GDS NAME NAME")
    path, first, second = argv[1:]
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells")
    top = tops[0]
    labels = top_labels(layout, top)

    # Flat extraction, so that every probe lands on a net of the top circuit
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}

    def region(spec):
        if spec not in regions:
            regions[spec] = l2n.make_layer(layout.layer(*spec), f"{spec[0]}_{spec[1]}")
        return regions[spec]

    for spec in CONDUCTORS + [SUBCUT]:
        l2n.connect(region(spec))
    for cut, lower, upper in CUTS:
        l2n.connect(region(cut))
        l2n.connect(region(cut), region(lower))
        l2n.connect(region(cut), region(upper))

    # taps: n taps to their well, p taps to SUBCUT or to the open substrate
    tap, nwell, subcut = region(TAP), region(NWELL), region(SUBCUT)
    n_tap = tap & nwell
    p_tap = tap - nwell
    p_tap_cut = p_tap & subcut
    p_tap_open = p_tap - subcut
    l2n.register(n_tap, "n_tap")
    l2n.register(p_tap_cut, "p_tap_cut")
    l2n.register(p_tap_open, "p_tap_open")
    l2n.connect(n_tap, nwell)
    l2n.connect(n_tap, tap)
    l2n.connect(p_tap_cut, subcut)
    l2n.connect(p_tap_cut, tap)
    l2n.connect(p_tap_open, tap)
    l2n.connect_global(p_tap_open, "SUBSTRATE")
    l2n.extract_netlist()

    def nets(name):
        if name not in labels:
            fail(f"{name} is not labelled")
        found = set()
        for drawing, point in labels[name]:
            net = l2n.probe_net(region(drawing), point)
            if net is None:
                fail(f"label {name} sits on no {drawing[0]}/{drawing[1]} shape")
            found.add(net.cluster_id)
        return found

    print("joined" if nets(first) & nets(second) else "apart")


if __name__ == "__main__":
    main(sys.argv)
