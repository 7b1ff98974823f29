import klayout.db as db

from .. import files
from . import kit
from .errors import KitError, LayoutError
from .primitives import LAYERS

__all__ = ["KitError", "LayoutError", "render", "write"]


def render(record):
    from . import dda

    if record["cell"] != "dda":
        raise LayoutError(f"no layout generator for cell {record['cell']}")
    kit.library()
    drawing = dda.build(record)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(record["cell"])
    for name in sorted(drawing.canvas.boxes):
        layer = layout.layer(*LAYERS[name])
        region = db.Region()
        for box in drawing.canvas.boxes[name]:
            region.insert(db.Box(*box))
        top.shapes(layer).insert(region.merged())
    for name, x, y, text in sorted(drawing.canvas.labels):
        top.shapes(layout.layer(*LAYERS[name])).insert(db.Text(text, db.Trans(x, y)))
    for instance in drawing.instances:
        top.insert(db.CellInstArray(kit.pcell(layout, instance.name, instance.params).cell_index(), db.Trans(instance.x, instance.y)))
    top.flatten(True)
    return layout, drawing


def write(record, path):
    layout, _ = render(record)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    return files.write(path, lambda temporary: layout.write(temporary, options))
