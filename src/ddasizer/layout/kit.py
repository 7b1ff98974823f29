import os
import sys
import tempfile

import klayout.db as db

from .errors import KitError, LayoutError

_library = None


def library():
    global _library
    if _library is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set, so the kit's PCells for cmim and rppd can't be loaded")
        python = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
        if not os.path.isdir(python):
            raise KitError(f"PDK_ROOT={root} holds no ihp-sg13g2 kit ({python}: no such folder), so the kit's PCells can't be loaded")
        for path in (os.path.join(python, "pycell4klayout-api", "source", "python"), python):
            if path not in sys.path:
                sys.path.insert(0, path)
        # the kit's library writes and deletes fixed names in the temporary folder while it loads,
        # so two builds that start together collide unless each has its own folder
        saved = tempfile.tempdir
        with tempfile.TemporaryDirectory(prefix="sg13g2_pycells_") as private:
            tempfile.tempdir = private
            try:
                import sg13g2_pycell_lib  # noqa: F401, the import registers SG13_dev
            finally:
                tempfile.tempdir = saved

        _library = db.Library.library_by_name("SG13_dev")
        if _library is None:
            raise KitError(f"the kit's PCell library SG13_dev did not load from PDK_ROOT={root}")
    return _library


def pcell(layout, name, params):
    library()
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise LayoutError(f"the kit has no PCell {name}")
    return cell


def extent(name, params):
    layout = db.Layout()
    layout.dbu = 0.001
    box = pcell(layout, name, params).bbox()
    return box.left, box.bottom, box.right, box.top
