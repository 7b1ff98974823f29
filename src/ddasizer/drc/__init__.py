from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


def read(path, top, error):
    """The layout of a GDS file and its top cell, the only one or the one named top; error is raised when either can't be had."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such layout")
    with open(path, "rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise error(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path}: unreadable layout ({failure})") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise error(f"{path}: no cell named {top}")
        return layout, cell
    cells = layout.top_cells()
    if len(cells) != 1:
        names = ", ".join(sorted(cell.name for cell in cells))
        raise error(f"{path}: {len(cells)} top cells ({names}), where one was expected; pick one with --top")
    return layout, cells[0]
