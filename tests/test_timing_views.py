"""The converter's timing views as the build left them (build/cml2cmos_x1,
nodebridge.timing_views): the committed Liberty files against the
regenerated ones, the Verilog specify delays against the Liberty, and the
gates of the stage."""
import json
import re

import pytest

from conftest import REPO
from nodebridge import liberty

CELL = "cml2cmos_x1"
CORNERS = ("typical", "slow")
BUILD = REPO / "build" / CELL


@pytest.fixture(scope="module")
def results():
    path = BUILD / "07_views" / "results.json"
    assert path.is_file(), f"{path} missing: run the build first"
    return json.loads(path.read_text())


@pytest.mark.parametrize("gate", [f"liberty:{c}:committed" for c in CORNERS] +
                         [f"liberty:{c}:xcheck" for c in CORNERS] + [f"sta:{c}" for c in CORNERS] +
                         [f"kit:{c}" for c in CORNERS] + [f"function:{c}" for c in CORNERS] +
                         ["kitxor", f"view:{CELL}.v", f"view:{CELL}.lef", "lef:pins", "sim", "sim:schematic"])
def test_build_gate_ran_and_passed(results, gate):
    assert gate in results["gates"], f"gate {gate} did not run"
    assert results["gates"][gate]["pass"], results["gates"][gate]["detail"]


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_equals_regenerated(corner):
    name = f"{CELL}_{corner}.lib"
    assert liberty.compare_committed(REPO / "cells" / CELL / name, BUILD / "07_views" / "liberty" / name) == []


def _halve_first_delay(text):
    """Halve the first number of the first cell_rise table's values."""
    m = re.search(r'cell_rise \([^)]*\) \{.*?values \(\s*\\?\s*"([0-9.eE+-]+)', text, re.S)
    assert m, "no cell_rise values found"
    v = float(m.group(1))
    return text[:m.start(1)] + f"{v / 2:.6g}" + text[m.end(1):]


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_delay_halved_is_caught(tmp_path, corner):
    name = f"{CELL}_{corner}.lib"
    bad = tmp_path / name
    bad.write_text(_halve_first_delay((REPO / "cells" / CELL / name).read_text()))
    fails = liberty.compare_committed(bad, BUILD / "07_views" / "liberty" / name)
    assert len(fails) == 1 and "cell_rise" in fails[0], fails


def _specify(text):
    out = {}
    for m in re.finditer(r"\((\w+) [+-]=> Y\) = \(([0-9.]+), ([0-9.]+)\);", text):
        out[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    return out


def test_verilog_delays_come_from_the_liberty(spec):
    cmp_ = spec["timing"]["compare"]
    d = liberty.specify_delays(REPO / "cells" / CELL / f"{CELL}_typical.lib", CELL,
                               cmp_["input_transition"], cmp_["output_load"])
    got = _specify((REPO / "cells" / CELL / f"{CELL}.v").read_text())
    assert set(got) == {"A", "AN"}
    for pin in ("A", "AN"):
        for v, want in zip(got[pin], d[pin]):
            assert v == pytest.approx(want * 1e12, abs=0.006), (pin, got[pin], d[pin])


def test_verilog_rise_fall_not_swapped(spec):
    """Rise and fall of the typical arc differ by more than the printed
    precision, so a swapped pair in the Verilog would fail the test above."""
    cmp_ = spec["timing"]["compare"]
    d = liberty.specify_delays(REPO / "cells" / CELL / f"{CELL}_typical.lib", CELL,
                               cmp_["input_transition"], cmp_["output_load"])
    assert abs(d["A"][0] - d["A"][1]) * 1e12 > 0.02, d


@pytest.mark.parametrize("level", ["post-layout", "schematic"])
@pytest.mark.parametrize("corner", CORNERS)
def test_second_bench_agrees(results, level, corner):
    """The build's main bench against the independent second bench
    (nodebridge.xcheck_c2c.compare: delays 5 %, transitions 10 %, levels and
    currents 2 %, standby 5 %)."""
    from nodebridge import xcheck_c2c
    res = results if level == "post-layout" else results["schematic"]
    assert xcheck_c2c.compare(res["figures"][corner], res["xcheck"][corner]) == []


@pytest.mark.parametrize("column", ["typical", "slow", "typical (schematic)", "slow (schematic)"])
def test_committed_datasheet_is_the_run(results, column):
    """Every figure of the committed datasheet is the build's (4 significant
    digits as printed)."""
    from nodebridge import views
    sheet = views.read_datasheet((REPO / "cells" / CELL / "datasheet.md").read_text(), "cml2cmos")[column]
    corner = column.split()[0]
    fig = results["figures"][corner] if "(" not in column else results["schematic"]["figures"][corner]
    run = views.headline(fig, "cml2cmos")
    for key, v in sheet.items():
        assert v == pytest.approx(run[key], rel=1e-3, abs=1e-15), (key, v, run[key])
