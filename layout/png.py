import os
import sys

try:
    import pya as klayout_db
    import pya as klayout_lay
except ImportError:
    import klayout.db as klayout_db
    import klayout.lay as klayout_lay


def render(gds, png, width=800):
    if not os.path.isfile(gds):
        raise SystemExit(f"png.py: no such GDS: {gds}")
    layout = klayout_db.Layout()
    layout.read(gds)
    top = layout.top_cells()
    if len(top) != 1:
        raise SystemExit(f"png.py: {gds} has {len(top)} top cells, expected one")
    box = top[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise SystemExit(f"png.py: {gds} is empty")

    view = klayout_lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.active_cellview_index = index

    # kit colours where found
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk/ihp-sg13g2"),
                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()

    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise SystemExit(f"png.py: nothing written to {png}")


if "gds" in globals() and "png" in globals():
    # KLayout's -r ignores SystemExit, so a failure leaves through os._exit
    try:
        render(gds, png, int(globals().get("width", 800)))  # noqa: F821 (set by klayout -rd)
    except (SystemExit, Exception) as error:
        sys.stderr.write(f"{error}\n")
        os._exit(1)
elif __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: png.py GDS PNG [width]")
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 800)
