"""nodebridge.libparse on the kit's Liberty files and on garbled copies."""
import time

import pytest

from nodebridge import libparse
from nodebridge.kitcells import KIT_LIBERTY, liberty_path


@pytest.fixture(scope="module")
def kit_libs():
    out = {}
    for corner in ("typical", "slow"):
        t0 = time.monotonic()
        out[corner] = libparse.parse(liberty_path(corner))
        out[corner]["_seconds"] = time.monotonic() - t0
    return out


def test_reads_both_kit_files_fully(kit_libs):
    for corner, lib in kit_libs.items():
        path = liberty_path(corner)
        assert lib["name"] == path.stem == KIT_LIBERTY[corner][:-4]
        # every cell group of the file is in the result
        n_cells = sum(1 for line in path.read_text().splitlines()
                      if line.strip().startswith("cell (") and line.rstrip().endswith("{"))
        assert n_cells > 50 and len(lib["cells"]) == n_cells
        assert lib["_seconds"] < 10
        assert lib["units"]["time_unit"] == "1ns"
        si = libparse.to_si(lib)
        assert si["time_s"] == 1e-9 and si["cap_F"] == 1e-12 and si["leakage_W"] == 1e-12
        assert si["energy_J"] == pytest.approx(1e-12)          # 1 V^2 x 1 pF
        for cell in ("sg13g2_inv_1", "sg13g2_buf_1"):
            c = lib["cells"][cell]
            assert c["area"] > 0 and len(c["leakage"]) == 2
            out = [p for p, d in c["pins"].items() if d["direction"] == "output"]
            assert len(out) == 1
            arc = c["pins"][out[0]]["timing"][0]
            assert set(arc["tables"]) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
            for t in arc["tables"].values():
                assert len(t["values"]) == len(t["index_1"]) and \
                    all(len(r) == len(t["index_2"]) for r in t["values"])
    assert kit_libs["typical"]["operating_conditions"][kit_libs["typical"]["name"]]["temperature"] == 25
    assert kit_libs["slow"]["operating_conditions"][kit_libs["slow"]["name"]]["temperature"] == 125


def test_inv_1_against_kit_notes(kit_libs):
    """The shared kit notes ("Timing views"): sg13g2_inv_1 at 50 ps input
    transition and 5 fF, typical: 41.5 / 39.0 ps rise / fall delay."""
    lib = kit_libs["typical"]
    arc = lib["cells"]["sg13g2_inv_1"]["pins"]["Y"]["timing"][0]
    assert arc["related_pin"] == "A" and arc["timing_sense"] == "negative_unate"
    x1, x2 = 50e-12 / 1e-9, 5e-15 / 1e-12                    # kit index in ns and pF
    rise = libparse.interp(arc["tables"]["cell_rise"], x1, x2) * 1e-9
    fall = libparse.interp(arc["tables"]["cell_fall"], x1, x2) * 1e-9
    assert abs(rise - 41.5e-12) < 0.5e-12, rise
    assert abs(fall - 39.0e-12) < 0.5e-12, fall


def test_template_indices_fill_in(tmp_path):
    text = """library (t) {
  time_unit : "1ns";
  lu_table_template (T2) { variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2"); index_2 ("10, 20"); }
  cell (c) { area : 1.5;
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (T2) { values ("1, 2", "3, 4"); } } }
    pin (A) { direction : input; capacitance : 0.002; } }
}
"""
    p = tmp_path / "t.lib"
    p.write_text(text)
    lib = libparse.parse(p)
    t = lib["cells"]["c"]["pins"]["Y"]["timing"][0]["tables"]["cell_rise"]
    assert t["index_1"] == [1, 2] and t["index_2"] == [10, 20]
    assert lib["templates"]["T2"]["variable_1"] == "input_net_transition"
    assert lib["cells"]["c"]["pins"]["A"]["capacitance"] == 0.002


def _garbled(tmp_path, text, name):
    p = tmp_path / name
    p.write_text(text)
    with pytest.raises(libparse.LibertyError):
        libparse.parse(p)


def test_garbled_files_raise(tmp_path):
    text = liberty_path("typical").read_text()
    i = text.index("cell (sg13g2_inv_1)")
    j = text.index("cell_fall", i)
    _garbled(tmp_path, text[:j], "truncated.lib")                        # mid-group
    k = text.index("}", j)
    _garbled(tmp_path, text[:k] + text[k + 1:], "missing_brace.lib")     # one } less
    _garbled(tmp_path, text[:k] + "}" + text[k:], "extra_brace.lib")     # one } more
    line_end = text.index("\n", text.index("area", i))
    _garbled(tmp_path, text[:line_end] + "\n    area 5.0;" + text[line_end:], "bad_line.lib")
    v = text.index("values (", j)
    _garbled(tmp_path, text[:v] + 'values ( "0.1, 0.2" );' + text[text.index(";", v) + 1:],
             "short_table.lib")
    _garbled(tmp_path, text.replace("area : 5.4432;", "area : 5.4x32;", 1), "bad_number.lib")


def test_interp_2x2_orders():
    # unequal corners: (1,10)=1, (3,10)=5, (1,20)=2, (3,20)=9
    t = {"index_1": [1.0, 3.0], "index_2": [10.0, 20.0], "values": [[1.0, 2.0], [5.0, 9.0]]}
    assert libparse.interp(t, 1, 10) == pytest.approx(1)
    assert libparse.interp(t, 3, 10) == pytest.approx(5)      # along index_1 (rows)
    assert libparse.interp(t, 1, 20) == pytest.approx(2)      # along index_2 (columns)
    assert libparse.interp(t, 3, 20) == pytest.approx(9)
    assert libparse.interp(t, 2, 15) == pytest.approx(4.25)
    assert libparse.interp(t, 2, 10) == pytest.approx(3)
    assert libparse.interp(t, 1, 15) == pytest.approx(1.5)
    # linear extrapolation outside the grid, both axes
    assert libparse.interp(t, 5, 10) == pytest.approx(9)
    assert libparse.interp(t, 0, 10) == pytest.approx(-1)
    assert libparse.interp(t, 1, 30) == pytest.approx(3)
    assert libparse.interp(t, 3, 0) == pytest.approx(1)
    # bilinear (cross term) outside: f = 1 + 2(x1-1) + 0.1(x2-10) + 0.15(x1-1)(x2-10)
    assert libparse.interp(t, 5, 30) == pytest.approx(1 + 8 + 2 + 0.15 * 4 * 20)
