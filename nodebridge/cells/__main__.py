"""Draw one cell alone into a GDS file: python -m nodebridge.cells CELL OUT.gds
(the spec and cell description checked first, as in the build)."""
import sys
from pathlib import Path

import klayout.db as db

from ..draw import write_gds
from ..spec import load_cell, load_spec
from . import DRAW


def main(argv=None):
    name, out = sys.argv[1:] if argv is None else argv
    spec = load_spec()
    cell = load_cell(name, spec)
    ly = db.Layout()
    ly.dbu = 0.001
    d = DRAW[cell["name"]](ly, spec, cell)
    write_gds(ly, d.cell, Path(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
