"""Layers that Magic leaves out of its GDS, added in place.

usage: gds_post.py GDS [--thick-oxide] [--extblock-cells] [--extblock-bars] [--nsd-rhigh]
"""
import sys

import klayout.db as db

FLAGS = ("--thick-oxide", "--extblock-cells", "--extblock-bars", "--nsd-rhigh")


def main(argv):
    paths = [a for a in argv if not a.startswith("--")]
    flags = [a for a in argv if a.startswith("--")]
    if len(paths) != 1 or not flags or any(f not in FLAGS for f in flags):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    path = paths[0]
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    # EXTBlock on rppd poly (Rppd.d)
    if "--extblock-cells" in flags:
        poly, extblock = layout.layer(5, 0), layout.layer(111, 0)
        for cell in layout.each_cell():
            if cell.name.startswith("rppd"):
                cell.shapes(extblock).insert(cell.bbox_per_layer(poly).enlarged(int(0.18 / layout.dbu)))
    # EXTBlock over the pSD of every resistor bar, closed so that bars side by side share one shape (EXTB.b)
    if "--extblock-bars" in flags:
        psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0)))
        body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
        grow = int(0.16 / layout.dbu)
        top.shapes(layout.layer(111, 0)).insert(psd.interacting(body).sized(grow).sized(-grow))
    # nSD over rhigh bars (Rhi.b)
    if "--nsd-rhigh" in flags:
        psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0))).merged()
        bodies = {"rhigh": db.Region(), "rppd": db.Region()}
        shapes = top.begin_shapes_rec(layout.layer(128, 0))
        while not shapes.at_end():
            kind = shapes.cell().name.split("_")[0]
            if kind in bodies:
                bodies[kind].insert(shapes.shape().polygon.transformed(shapes.trans()))
            shapes.next()
        nsd = psd.interacting(bodies["rhigh"])
        if nsd.interacting(bodies["rppd"]).count():
            print(f"gds_post.py: {path}: an rhigh bar shares its pSD with an rppd bar", file=sys.stderr)
            return 1
        top.shapes(layout.layer(7, 0)).insert(nsd)
    # Magic writes ThickGateOx only inside the device cells, and every drawn device is 3.3 V.
    if "--thick-oxide" in flags:
        top.shapes(layout.layer(44, 0)).insert(top.bbox().enlarged(int(0.5 / layout.dbu)))
    layout.write(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
