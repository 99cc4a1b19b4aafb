import argparse
import importlib
import os
import sys
import traceback

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import devices  # noqa: E402

CELLS = {
    "bucor_fbota": "fbota",
    "bucor_pair": "pair",
    "bucor_lshift": "lshift",
}
PNG_WIDTH = 600
PNG_LIMIT = 200_000


def draw_cell(name, out_dir):
    module_name = CELLS[name]
    if not os.path.exists(os.path.join(HERE, module_name + ".py")):
        raise RuntimeError(f"layout/{module_name}.py is not written, so {name} cannot be drawn")
    module = importlib.import_module(module_name)
    layout = devices.new_layout()
    top = module.draw(layout)
    if top.name != name:
        raise RuntimeError(f"layout/{module_name}.py drew a top cell named {top.name}, not {name}")
    path = os.path.join(out_dir, name + ".gds")
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(path, options)
    return path, top.dbbox()


def render(gds, png):
    import klayout.lay as lay

    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(props):
        view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    height = max(100, round(PNG_WIDTH * bbox.height() / max(bbox.width(), 1e-3)))
    view.save_image(png, PNG_WIDTH, min(height, 2 * PNG_WIDTH))
    size = os.path.getsize(png)
    if size > PNG_LIMIT:
        raise RuntimeError(f"{png} is {size} bytes, over {PNG_LIMIT}")


def main():
    parser = argparse.ArgumentParser(description="Draw the BUCOR core cells to GDS.")
    parser.add_argument("cells", nargs="*", default=list(CELLS), metavar="CELL")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--png", metavar="DIR")
    args = parser.parse_args()

    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error("unknown cell " + ", ".join(unknown) + "; known: " + ", ".join(CELLS))
    os.makedirs(args.out, exist_ok=True)
    if args.png:
        os.makedirs(args.png, exist_ok=True)

    failed = []
    for name in args.cells:
        try:
            gds, box = draw_cell(name, args.out)
            print(f"{name}: {gds}, {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height():.0f} um2")
            if args.png:
                png = os.path.join(args.png, name + ".png")
                render(gds, png)
                print(f"{name}: {png}")
        except RuntimeError as error:
            print(f"{name}: FAILED: {error}", file=sys.stderr)
            failed.append(name)
        except Exception as error:  # every cell is tried, and any failure fails the run
            traceback.print_exc()
            print(f"{name}: FAILED: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print("not drawn: " + " ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
