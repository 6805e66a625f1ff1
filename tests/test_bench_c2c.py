"""The cml2cmos bench (nodebridge.bench_c2c) and its second bench
(nodebridge.xcheck_c2c) on the hand-written prototype netlist of cml2cmos_x1
(PROTO, schematic level, the devices of cells/cml2cmos_x1/cell.toml), driven
by ideal ECL-level sources and by ecl_buf_x1's netlists of the last build
(build/ecl_buf_x1/01_netlist, 04_pex), at the typical and slow corners.

Planted netlist changes (tests/patches/c2c_nl_*.patch, applied to a copy of
PROTO): a weaker output pull-up must slow tpd_rise_s and not tpd_fall_s (and
the reverse), so the bench's rise and fall are not swapped; the pair's true
and complement inputs swapped must fail the function check."""
import subprocess
from pathlib import Path

import pytest

from conftest import REPO
from nodebridge import bench_c2c, verdict, xcheck_c2c
from nodebridge.spec import load_cell, load_spec

SPEC = load_spec()
CELL = "cml2cmos_x1"
DESC = load_cell(CELL, SPEC)
PATCHES = REPO / "tests" / "patches"
DRIVERS = {"sch": REPO / "build" / "ecl_buf_x1" / "01_netlist" / "ecl_buf_x1.spice",
           "pex": REPO / "build" / "ecl_buf_x1" / "04_pex" / "ecl_buf_x1_pex.spice"}
PROTO = """\
* cml2cmos_x1 prototype netlist (schematic level), written by hand from
* cells/cml2cmos_x1/cell.toml for the bench tests.  Port order = cell.toml ports.
.subckt cml2cmos_x1 A AN Y VBN VCC VSS VDD SLEEP
XMN1 OUT A TAIL VSS sg13_hv_nmos w=10u l=0.6u ng=5
XMN2 DIO AN TAIL VSS sg13_hv_nmos w=10u l=0.6u ng=5
XMT TAIL VBN VSS VSS sg13_hv_nmos w=36u l=0.6u ng=9
XMP1 DIO DIO VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP2 OUT DIO VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMPS OUT SLEEP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMIP Y OUT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMIN Y OUT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends cml2cmos_x1
"""


def netlist(folder: Path, patch: str | None = None) -> Path:
    """PROTO written to folder/cml2cmos_x1.spice, the patch applied."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.spice"
    path.write_text(PROTO)
    if patch:
        p = PATCHES / f"{patch}.patch"
        head = p.read_text().splitlines()[:3]
        assert any("deliberate test bug" in l.lower() for l in head), f"{p}: not a deliberate test bug"
        subprocess.run(["git", "apply", "-p1", str(p)], cwd=folder, check=True)
        assert path.read_text() != PROTO, f"{patch} changed nothing"
    return path


def driver(level: str) -> Path:
    p = DRIVERS[level]
    if not p.is_file():
        pytest.fail(f"no ecl_buf_x1 netlist {p}: run `make cells` first")
    return p


def run(tmp: Path, corner: str, drv, patch=None, max_rate=False) -> dict:
    return bench_c2c.run_corner(netlist(tmp / "net", patch), CELL, corner, SPEC, tmp / "run",
                                driver=drv, max_rate=max_rate)


@pytest.fixture(scope="module")
def typical_sch(tmp_path_factory):
    """Main and second bench, typical, driven by the schematic-level ecl_buf_x1."""
    tmp = tmp_path_factory.mktemp("c2c_typ_sch")
    net = netlist(tmp / "net")
    main = bench_c2c.run_corner(net, CELL, "typical", SPEC, tmp / "run", driver=driver("sch"))
    second = xcheck_c2c.measure(net, CELL, "typical", SPEC, tmp / "x", driver=driver("sch"))
    return main, second


def test_function_and_verdict_with_driver(typical_sch):
    main, _ = typical_sch
    assert main["function_ok"] == {"A=1": True, "A=0": True}
    assert verdict.judge_c2c({"typical": main}, SPEC, DESC) == []
    assert main["driver"] == "ecl_buf_x1 netlist"
    # the DUT's inputs are the driver's ECL outputs, below the CML supply
    vcc = SPEC["supply"]["corners"]["typical"]["cml_supply"]
    assert main["states"]["A=1"]["A"] < vcc - 0.5 and main["states"]["A=1"]["AN"] < main["states"]["A=1"]["A"]
    # asleep, the driver's outputs float above their awake high level (simulated)
    assert min(main["standby_inputs_V"].values()) > main["states"]["A=1"]["A"]
    assert main["standby"]["Y"] < 0.1 * SPEC["supply"]["corners"]["typical"]["cmos_supply"]
    assert 1e9 < main["max_rate_bps"] < 256e9


def test_second_bench_agrees(typical_sch):
    main, second = typical_sch
    assert xcheck_c2c.compare(main, second) == []


def test_comparison_catches_planted_faults(typical_sch):
    """A factor of 2 on every compared figure (but the VCC pin's current, 0 A
    exactly in both benches: the pin is a pass-through, where twice is the
    same) and swapped rise/fall and VCC/VDD pairs."""
    main, second = typical_sch
    assert main["istandby_vcc_A"] == 0 and second["istandby_vcc_A"] == 0
    missed = []
    for k in xcheck_c2c.COMPARE_TOL:
        if k != "istandby_vcc_A" and not xcheck_c2c.compare({**main, k: 2 * main[k]}, second):
            missed.append(f"{k} x2")
    for a, b in (("tpd_rise_s", "tpd_fall_s"), ("trise_s", "tfall_s"),
                 ("istandby_vcc_A", "istandby_vdd_A")):
        if not xcheck_c2c.compare({**main, a: main[b], b: main[a]}, second):
            missed.append(f"{a}/{b} swapped")
    for st in main["states"]:
        for k in ("Y", "i_vdd"):
            bad = {**main, "states": {**main["states"], st: {**main["states"][st], k: 2 * main["states"][st][k] + 0.01}}}
            if not xcheck_c2c.compare(bad, second):
                missed.append(f"states[{st}][{k}] off")
    assert missed == []


@pytest.mark.parametrize("corner", ["typical", "slow"])
def test_ideal_ecl_inputs(tmp_path, corner):
    f = run(tmp_path, corner, None)
    assert f["driver"] == "ideal ECL sources"
    assert f["function_ok"] == {"A=1": True, "A=0": True}
    assert verdict.judge_c2c({corner: f}, SPEC, DESC) == []


@pytest.mark.parametrize("corner", ["typical", "slow"])
def test_post_layout_driver(tmp_path, corner):
    f = run(tmp_path, corner, driver("pex"))
    assert verdict.judge_c2c({corner: f}, SPEC, DESC) == []
    x = xcheck_c2c.measure(netlist(tmp_path / "net"), CELL, corner, SPEC, tmp_path / "x",
                           driver=driver("pex"))
    assert xcheck_c2c.compare(f, x) == []


@pytest.fixture(scope="module")
def ideal_base(tmp_path_factory):
    return run(tmp_path_factory.mktemp("c2c_base"), "typical", None)


@pytest.mark.parametrize("patch,moved,kept", [("c2c_nl_slow_rise", "rise", "fall"),
                                              ("c2c_nl_slow_fall", "fall", "rise")])
def test_rise_and_fall_not_swapped(tmp_path, ideal_base, patch, moved, kept):
    """The planted edge slows by more than 20 % and by more than twice the
    other edge's change, in both the delay and the transition."""
    f = run(tmp_path, "typical", None, patch)
    for pre in ("tpd_{}_s", "t{}_s"):
        m, k = pre.format(moved), pre.format(kept)
        dm = f[m] - ideal_base[m]
        dk = f[k] - ideal_base[k]
        assert dm > 0.2 * ideal_base[m], (m, ideal_base[m], f[m])
        assert dm > 2 * abs(dk), (m, dm, k, dk)


@pytest.mark.parametrize("level", ["sch", None])
def test_swapped_inputs_fail_function(tmp_path, level):
    f = run(tmp_path, "typical", driver(level) if level else None, "c2c_nl_inputs_swapped")
    assert f["function_ok"] == {"A=1": False, "A=0": False}
    fails = verdict.judge_c2c({"typical": f}, SPEC, DESC)
    assert sorted(x.split(":")[0] for x in fails) == ["function A=0", "function A=1"], fails
