"""No copy of a kit cell (issue 6, section 4): XOR of Activ, GatPoly and
Metal1 against every cell of the kit's standard-cell GDS.

Planted copies are drawn in tmp_path at test time from the kit GDS; no kit
shape is written into the repository."""
import random
import time
from pathlib import Path

import klayout.db as db
import pytest

from nodebridge import kitxor
from nodebridge.layers import LAYERS
from nodebridge.spec import SpecError

REPO = Path(__file__).resolve().parents[1]
PROJECT = {
    "cml_buf_x1": ("build/cml_buf_x1/cml_buf_x1.gds", "cml_buf_x1"),
    "cml_bias_sleep": ("build/cml_bias_sleep/cml_bias_sleep.gds", "cml_bias_sleep"),
    "ecl_buf_x1": ("build/ecl_buf_x1/ecl_buf_x1.gds", "ecl_buf_x1"),
    "slice_tap": ("build/slice_tap/slice_tap.gds", "slice_tap"),
}
KIT_CELL = "sg13g2_inv_1"


def plant(out, trans, drop_metal1=None, via_instance=False):
    """Write out/copy.gds: top cell `copy` holding the Activ, GatPoly and
    Metal1 shapes of KIT_CELL, transformed by `trans` (a db.Trans). With
    drop_metal1=i the i-th Metal1 shape is left out; with via_instance the
    shapes sit in a child cell placed with `trans`."""
    kit = db.Layout()
    kit.read(str(kitxor.kit_gds()))
    src = kit.cell(KIT_CELL)
    ly = db.Layout()
    ly.dbu = kit.dbu
    top = ly.create_cell("copy")
    holder = ly.create_cell("copy_body") if via_instance else top
    t = db.Trans() if via_instance else trans
    for name in kitxor.COMPARED:
        li_src = kit.find_layer(*LAYERS[name])
        li = ly.layer(*LAYERS[name])
        for i, s in enumerate(src.shapes(li_src).each()):
            if name == "Metal1" and i == drop_metal1:
                continue
            holder.shapes(li).insert(s.polygon.transformed(t))
    if via_instance:
        top.insert(db.CellInstArray(holder.cell_index(), trans))
    path = out / "copy.gds"
    ly.write(str(path))
    return path


def test_planted_copy_r90_found(tmp_path):
    gds = plant(tmp_path, db.Trans(1, False, 0, 0), via_instance=True)
    res = kitxor.run({"copy": (gds, "copy")}, tmp_path / "run")
    assert not res["pass"]
    # R270 maps the R90 copy back onto the kit cell.
    assert {"cell": "copy", "kit_cell": KIT_CELL, "orientation": "R270"} in res["matches"]
    assert res["kit_cells"] > 1 and res["compared"] == res["kit_cells"] * 8
    assert KIT_CELL in (tmp_path / "run" / "kitxor.txt").read_text()


def test_planted_copy_mx_found(tmp_path):
    gds = plant(tmp_path, db.Trans(0, True, 0, 0))
    res = kitxor.run({"copy": (gds, "copy")}, tmp_path / "run")
    assert not res["pass"]
    assert {"cell": "copy", "kit_cell": KIT_CELL, "orientation": "MX"} in res["matches"]


def test_planted_copy_r0_found_by_cli(tmp_path):
    gds = plant(tmp_path, db.Trans())
    assert kitxor.main(["--run-dir", str(tmp_path / "run"), f"{gds}:copy"]) == 1


def test_copy_shifted_one_grid_step_not_a_match(tmp_path):
    step = round(0.005 / 0.001)     # one 5 nm grid step in 1 nm database units
    gds = plant(tmp_path, db.Trans(0, False, step, 0))
    res = kitxor.run({"copy": (gds, "copy")}, tmp_path / "run")
    assert res["pass"] and res["matches"] == []


def test_copy_missing_one_metal1_shape_not_a_match(tmp_path):
    full = kitxor.project_layers(plant(tmp_path, db.Trans()), "copy", 0.001)["Metal1"]
    part_dir = tmp_path / "part"
    part_dir.mkdir()
    gds = plant(part_dir, db.Trans(), drop_metal1=0)
    part = kitxor.project_layers(gds, "copy", 0.001)["Metal1"]
    assert part.area() < full.area(), "the dropped Metal1 shape must change the layer"
    res = kitxor.run({"copy": (gds, "copy")}, tmp_path / "run")
    assert res["pass"] and res["matches"] == []


def test_xor_rejects_what_the_prefilter_passes():
    """Same per-layer area and bounding box, different Metal1: XORed, not equal."""
    def regs(*m1):
        return {"Activ": db.Region(db.Box(0, 0, 100, 100)),
                "GatPoly": db.Region(db.Box(40, -20, 60, 120)),
                "Metal1": db.Region([db.Box(*b) for b in m1]).merged()}
    k = regs((0, 0, 100, 100), (200, 0, 300, 100))
    p = regs((0, 0, 150, 100), (250, 0, 300, 100))
    kit = {"k": (k, kitxor._sig(k))}
    matches, compared, xors = kitxor.match_cell(p, kit)
    assert matches == [] and compared == 8 and xors >= 1
    assert kitxor.match_cell(k, kit)[0] == [("k", "R0")]


def test_empty_cells_are_not_a_copy():
    e = {n: db.Region() for n in kitxor.COMPARED}
    assert not kitxor.equal(e, e)


def test_project_cells_no_match(tmp_path):
    cells = {}
    for name, (rel, top) in PROJECT.items():
        p = REPO / rel
        if not p.is_file():
            pytest.fail(f"missing {rel}: run `make cells` first")
        cells[name] = (p, top)
        assert not kitxor.is_empty(kitxor.project_layers(p, top, 0.001)), name
    t0 = time.monotonic()
    res = kitxor.run(cells, tmp_path / "run")
    secs = time.monotonic() - t0
    print(f"kitxor.run over {len(cells)} project cells: {secs:.2f} s; {res['detail']}")
    assert res["matches"] == [], res["matches"]
    assert res["pass"]
    assert res["compared"] == len(cells) * res["kit_cells"] * 8
    assert secs < 60


def test_missing_kit_gds_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpecError):        # no kit folder at all
        kitxor.kit_gds()
    (tmp_path / "ihp-sg13g2").mkdir()     # kit folder without the GDS
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    with pytest.raises(SpecError):
        kitxor.run({"x": (gds, "x")}, tmp_path / "run")
    assert kitxor.main(["--run-dir", str(tmp_path / "run"), f"{gds}:x"]) == 3


def test_garbled_project_gds_raises(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(6).randbytes(4096))
    with pytest.raises(RuntimeError):
        kitxor.run({"garbled": (gds, "garbled")}, tmp_path / "run")
    assert kitxor.main(["--run-dir", str(tmp_path / "run"), f"{gds}:garbled"]) == 3


def test_missing_top_cell_raises(tmp_path):
    gds = plant(tmp_path, db.Trans())
    with pytest.raises(ValueError):
        kitxor.run({"nocell": (gds, "nocell")}, tmp_path / "run")
