"""A cell of a GDS file, read with KLayout."""

from pathlib import Path

import klayout.db as db


class GdsError(Exception):
    pass


def load_top(path, cell_name=None):
    """(layout, cell): the named cell, or else the file's one top cell."""
    if not Path(path).is_file():
        raise GdsError("no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"not a readable layout ({str(error).splitlines()[0]})") from None

    if cell_name:
        if not layout.has_cell(cell_name):
            raise GdsError(f"no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if not tops:
        raise GdsError("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise GdsError(f"several top cells ({names})")
    return layout, tops[0]
