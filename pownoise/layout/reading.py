# ----------------------------------------------------------------------------
# reading.py   GDS input for the project's own layout checks
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    """The layout cannot be judged."""


def load_cell(path, cell_name=None):
    """Read a GDSII file and return (layout, cell)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file at {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path} is not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"cell {cell_name} is not in {path}")
        return layout, cell

    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise CheckError(f"{path} has {len(tops)} top cells ({names}), name one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    """Shapes of one (layer, datatype) under a cell, flattened."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))
