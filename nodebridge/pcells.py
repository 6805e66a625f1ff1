"""The kit's SG13_dev PCell library, loaded into plain Python (klayout.db)."""
import os
import sys
import tempfile

import klayout.db as db

from .spec import kit_dir

_loaded = False


def load_library():
    """Import the kit's PCell library once; it registers the library SG13_dev."""
    global _loaded
    if _loaded:
        return
    base = kit_dir() / "libs.tech" / "klayout" / "python"
    for p in (base / "pycell4klayout-api" / "source" / "python", base):
        if not p.is_dir():
            raise RuntimeError(f"kit PCell folder missing: {p}")
        if str(p) not in sys.path:
            sys.path.insert(0, str(p))
    # The library writes a scratch file into the temporary folder on import:
    # give each worker its own.
    private = tempfile.mkdtemp(prefix="nb-pcell-")
    os.environ["TMPDIR"] = private
    tempfile.tempdir = private
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("kit PCell library SG13_dev did not register")
    _loaded = True


def pcell(layout, name, params):
    """A PCell variant of the kit's library, whole and unmodified."""
    load_library()
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"kit PCell {name} not found in SG13_dev")
    return cell
