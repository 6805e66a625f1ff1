"""Cell layout functions, one module a cell: draw_cell(layout, spec, cell) -> Drawing."""
from . import cml_buf_x1, tap_x1

DRAW = {
    "cml_buf_x1": cml_buf_x1.draw_cell,
    "tap_x1": tap_x1.draw_cell,
}
