"""Every cell regenerated from its description equals the build's GDS
(XOR empty on every layer), so a drawing is a pure function of the spec."""
import klayout.db as db
import pytest

from faults import REPO, draw


@pytest.mark.parametrize("cell,gds", [("cml_buf_x1", "build/cml_buf_x1/cml_buf_x1.gds"),
                                      ("cml_bias_sleep", "build/cml_bias_sleep/cml_bias_sleep.gds"),
                                      ("ecl_buf_x1", "build/ecl_buf_x1/ecl_buf_x1.gds"),
                                      ("slice_tap", "build/slice_tap/slice_tap.gds")])
def test_regenerated_cell_equals_build(cell, gds, build_dir, tmp_path):
    again = draw(REPO, cell, tmp_path / f"{cell}.gds")
    a, b = db.Layout(), db.Layout()
    a.read(str(REPO / gds))
    b.read(str(again))
    ta, tb = a.cell(cell), b.cell(cell)
    layers = {(i.layer, i.datatype) for l in (a, b) for i in l.layer_infos()}
    assert layers, "no layers"
    for ld in sorted(layers):
        ra = db.Region(ta.begin_shapes_rec(a.layer(*ld)))
        rb = db.Region(tb.begin_shapes_rec(b.layer(*ld)))
        assert (ra ^ rb).is_empty(), f"layer {ld} differs"
