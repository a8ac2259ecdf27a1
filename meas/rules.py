import math
import os
import sys

import klayout.db as db

LAYERS = {  # name: (GDS layer, datatype), from the kit's layer table
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD_block": (7, 21), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Metal3": (30, 0), "NWell": (31, 0), "PWell_block": (46, 21),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}
LUB_MAX_UM = 20.0
# (layer, wider than um, parallel run above um, space um)
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22)] \
    + [(m, 0.39, 1.0, 0.24) for m in ("Metal2", "Metal3", "Metal4", "Metal5")] \
    + [(m, 10.0, 10.0, 0.6) for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")] \
    + [("TopMetal2", 5.0, 50.0, 5.0)]
# The tie region grows by a 32-gon inside each distance's circle, so lub_max_um is an upper bound, at most
# 0.5 % above the true distance and exact beside edges at multiples of 45 degrees.
DISK_VERTICES = 32


class LayoutError(Exception):
    pass


def read_boxes(path):
    """Box list, one Region a layer, dbu 1 nm."""
    dbu = 0.001
    regions = {name: db.Region() for name in LAYERS}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            text = line.split("#", 1)[0].split()
            if not text:
                continue
            if len(text) != 5 or text[0] not in LAYERS:
                raise LayoutError(f"{path}:{n}: expected 'LAYER x0 y0 x1 y1', read {line.strip()!r}")
            try:
                x0, y0, x1, y1 = (round(float(v) / dbu) for v in text[1:])
            except ValueError:
                raise LayoutError(f"{path}:{n}: not a number in {line.strip()!r}")
            if x0 >= x1 or y0 >= y1:
                raise LayoutError(f"{path}:{n}: empty box {line.strip()!r}")
            regions[text[0]].insert(db.Box(x0, y0, x1, y1))
    return regions, dbu


def read_gds(path, names=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise LayoutError(f"{path}: {e}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells")
    top = tops[0]
    if names is not None and top.name not in names:
        raise LayoutError(f"{path}: its top cell {top.name} is no .subckt of the netlist")
    regions = {}
    for name, (l, d) in LAYERS.items():
        index = layout.find_layer(l, d)
        # merged() copies the shapes: a Region on a shape iterator reads the layout later, when it is gone
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return regions, layout.dbu


def subckt_names(path):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such netlist")
    with open(path) as f:
        names = {line.split()[1] for line in f if line.lower().startswith(".subckt") and len(line.split()) > 1}
    if not names:
        raise LayoutError(f"{path}: no .subckt in the netlist")
    return names


def read_layout(path, names=None):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    regions, dbu = read_boxes(path) if path.endswith(".txt") else read_gds(path, names)
    for r in regions.values():
        r.merge()
    if all(r.is_empty() for r in regions.values()):
        raise LayoutError(f"{path}: no shapes on any layer the rules read")
    return regions, dbu


def lub(regions, dbu):
    """Largest distance from N+ outside a well to a tie (None without a tie) and the pieces beyond LUB_MAX_UM."""
    everything = db.Region()
    for r in regions.values():
        everything += r
    # layers as the rule deck
    sub = db.Region(everything.bbox().enlarged(1)) - regions["NWell"] - regions["PWell_block"]
    nplus = (regions["Activ"] - regions["pSD"] - regions["nSD_block"]) & sub
    ties = ((regions["Activ"] & regions["pSD"]) & sub).interacting(regions["Cont"])
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return None, nplus.count()

    def grown(d_um):
        r = d_um / dbu
        disk = db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / DISK_VERTICES)),
                                    round(r * math.sin(2 * math.pi * k / DISK_VERTICES)))
                           for k in range(DISK_VERTICES)])
        return ties.minkowski_sum(disk)

    beyond = nplus - grown(LUB_MAX_UM)
    beyond.merge()
    # bisection to 1 nm
    lo, hi = 0.0, LUB_MAX_UM
    while not (nplus - grown(hi)).is_empty():
        lo, hi = hi, 2 * hi
    while hi - lo > dbu:
        mid = 0.5 * (lo + hi)
        if (nplus - grown(mid)).is_empty():
            hi = mid
        else:
            lo = mid
    return hi, beyond.count()


def wide_space(regions, dbu):
    """Merged places a rule where a wide line's neighbour is too near."""
    out = []
    for layer, width, run, space in WIDE_RULES:
        metal = regions[layer]
        half = int(round(width / 2 / dbu))
        wide = metal.sized(-half).sized(half)  # the parts wider than the rule's width
        pairs = metal.separation_check(wide, int(round(space / dbu)), False, db.Metrics.Euclidian, None,
                                       int(round(run / dbu)) + 1, None)
        places = pairs.polygons(1)
        places.merge()
        out.append((layer, width, run, space, places.count()))
    return out


def check(path, names=None):
    regions, dbu = read_layout(path, names)
    return lub(regions, dbu) + (wide_space(regions, dbu),)


def main(argv):
    netlist = None
    if argv[:1] == ["--netlist"] and len(argv) > 1:
        netlist, argv = argv[1], argv[2:]
    if not argv or any(a.startswith("-") for a in argv):
        print("usage: rules.py [--netlist NETLIST] LAYOUT [LAYOUT ...]", file=sys.stderr)
        return 2
    try:
        names = None if netlist is None else subckt_names(netlist)
    except LayoutError as e:
        print(f"rules: {e}", file=sys.stderr)
        return 1
    worst_lub, total_lub, total_wide = 0.0, 0, 0
    for path in argv:
        name = os.path.splitext(os.path.basename(path))[0]
        try:
            lub_um, lub_n, wide = check(path, names)
        except LayoutError as e:
            print(f"rules: {e}", file=sys.stderr)
            return 1
        n_wide = sum(w[-1] for w in wide)
        for layer, width, run, space, n in wide:
            if n:
                print(f"# {name}: {n} place(s) on {layer} nearer than {space} um beside a line wider than "
                      f"{width} um over a run above {run} um")
        if lub_um is None:
            print(f"# {name}: N+ outside a well and no substrate tie at all")
            worst_lub = None
        else:
            print(f"{name}_lub_max_um = {lub_um:.3f}")
            if worst_lub is not None:
                worst_lub = max(worst_lub, lub_um)
        print(f"{name}_lub_violations = {lub_n}")
        print(f"{name}_wide_space_violations = {n_wide}")
        total_lub += lub_n
        total_wide += n_wide
    if worst_lub is not None:
        print(f"lub_max_um = {worst_lub:.3f}")
    print(f"lub_violations = {total_lub}")
    print(f"wide_space_violations = {total_wide}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
