"""The function check of a CMOS-output cell (nodebridge.funcheck): the
Verilog view simulated by Icarus Verilog in every input state and in
standby, against bench levels."""
import pytest

from nodebridge import funcheck, views
from nodebridge.spec import load_cell, load_spec

VDD = 1.2
GOOD_BENCH = {"A=1": 1.19, "A=0": 0.01, "standby": 0.0}


@pytest.fixture(scope="module")
def cell():
    return load_cell("cml2cmos_x1", load_spec())


def model_text(cell):
    head = [f"`timescale 1ps/1fs", f"module {cell['name']} ({', '.join(cell['ports'])});",
            "  input A, AN;", "  output Y;", "  inout VBN, VCC, VSS, VDD, SLEEP;"]
    delays = {"A": (50e-12, 60e-12), "AN": (50e-12, 60e-12), "at": (50e-12, 5e-15), "file": "test"}
    return views.verilog_c2c(cell, head, delays)


def states(cell, text, tmp_path):
    v = tmp_path / "cell.v"
    v.write_text(text)
    return funcheck.verilog_states(v, cell, tmp_path / "run")


def test_model_matches_good_levels(cell, tmp_path):
    got = states(cell, model_text(cell), tmp_path)
    assert got == {"A=1": "1", "A=0": "0", "standby": "0"}
    assert funcheck.compare(got, GOOD_BENCH, VDD) == []


@pytest.mark.parametrize("state", ["A=1", "A=0", "standby"])
def test_one_state_wrong_is_caught(cell, tmp_path, state):
    got = states(cell, model_text(cell), tmp_path)
    bench = dict(GOOD_BENCH)
    bench[state] = VDD - bench[state]           # the other logic level in one state only
    bad = funcheck.compare(got, bench, VDD)
    assert len(bad) == 1 and bad[0].startswith(state)


@pytest.mark.parametrize("v,lvl", [(0.9 * VDD + 1e-3, "1"), (0.9 * VDD - 1e-3, "x"),
                                   (0.1 * VDD - 1e-3, "0"), (0.1 * VDD + 1e-3, "x")])
def test_level_thresholds_just_past(v, lvl):
    assert funcheck.level(v, VDD) == lvl


def test_inverted_model_is_caught(cell, tmp_path):
    text = model_text(cell).replace("? A : 1'bx", "? AN : 1'bx")
    got = states(cell, text, tmp_path)
    assert len(funcheck.compare(got, GOOD_BENCH, VDD)) == 2


def test_garbled_model_raises(cell, tmp_path):
    with pytest.raises(RuntimeError):
        states(cell, model_text(cell).replace("endmodule", ""), tmp_path)


def test_missing_bench_state_is_a_mismatch(cell, tmp_path):
    got = states(cell, model_text(cell), tmp_path)
    bench = {k: v for k, v in GOOD_BENCH.items() if k != "standby"}
    assert funcheck.compare(got, bench, VDD) == ["standby: no bench level"]
