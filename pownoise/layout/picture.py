# ----------------------------------------------------------------------------
# picture.py   PNG of a cell in the kit's layer colours
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

KIT_ROOT   = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PROPERTIES = KIT_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def draw(gds, cell, out, width=1200):
    """Write `cell` of `gds` to `out` as a PNG `width` pixels wide."""
    for path in (gds, PROPERTIES):
        if not Path(path).is_file():
            raise FileNotFoundError(f"not found: {path}")

    view = lay.LayoutView()
    index = view.load_layout(str(gds), False)
    names = [each.name for each in view.cellview(index).layout().each_cell()]
    if cell not in names:
        raise ValueError(f"no cell {cell} in {gds}")
    top = view.cellview(index).layout().cell(cell)
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(str(PROPERTIES))

    # Hierarchy shown whole, on white
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # Height from the cell's aspect
    box = top.dbbox()
    height = round(width * box.height() / box.width())
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pownoise.layout.picture")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        draw(args.gds, args.cell, args.out)
    except (FileNotFoundError, ValueError, RuntimeError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
