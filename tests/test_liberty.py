"""Liberty files of cml2cmos_x1: conventions, OpenSTA, regeneration compare,
independent re-simulation, and planted faults on copies (tmp_path).

The netlist is the build's extracted one (build/cml2cmos_x1/04_pex/
cml2cmos_x1_pex.spice) unless NB_C2C_NETLIST names another (development
against a prototype before the layout exists); a missing netlist fails.
The session characterises it at every ci corner once (the "committed"
files of the fault tests), a second time for the regeneration compare, and
runs the independent measurement once; the three start together, so that
their ngspice runs fill the cores side by side rather than one after the
other (make test runs this file in one pytest-xdist worker).  The fault
tests edit copies of the text and judge them."""
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from nodebridge import charz, libparse, liberty, xcheck_lib

REPO = Path(__file__).resolve().parents[1]
CELL = "cml2cmos_x1"
BUILD_NETLIST = REPO / "build" / CELL / "04_pex" / f"{CELL}_pex.spice"


@pytest.fixture(scope="session")
def spec():
    from nodebridge.spec import load_spec
    return load_spec()


@pytest.fixture(scope="session")
def netlist():
    p = Path(os.environ.get("NB_C2C_NETLIST", BUILD_NETLIST))
    if not p.is_file():
        pytest.fail(f"no {CELL} netlist {p}: run `make cells` first")
    if not charz.DRIVER_NETLIST.is_file():
        pytest.fail(f"no driver netlist {charz.DRIVER_NETLIST}: run `make cells` first")
    return p


@pytest.fixture(scope="session")
def started(netlist, spec, tmp_path_factory, request):
    """The long runs of the session, each started once, in a thread of its
    own, when a selected test uses its fixture: "libs" (the characterisation
    at every ci corner), "again" (a second one, into other folders) and
    ("meas", corner) (the independent measurement).  Their ngspice runs share
    nodebridge.graph's slots (one per core in this process), as the build's
    do.  {name: future}; a run that raises fails the tests that use it."""
    here = Path(__file__).resolve()
    used = {n for item in request.session.items if item.path.resolve() == here for n in item.fixturenames}
    # the folders are made here, not in the threads
    dirs = {n: tmp_path_factory.mktemp(n) for n in ("c2c_lib", "c2c_lib_again", "c2c_xcheck")}
    work = {}
    for name, d in (("libs", dirs["c2c_lib"]), ("again", dirs["c2c_lib_again"])):
        if name in used:
            (d / "runs").mkdir()
            work[name] = (charz.liberty_files, netlist, spec, d / "lib", d / "runs")
    if "meas" in used:
        for c in charz.ci_corners(spec):
            work["meas", c] = (xcheck_lib.measure, netlist, c, spec, dirs["c2c_xcheck"], charz.DRIVER_NETLIST)
    ex = ThreadPoolExecutor(max_workers=max(1, len(work)))
    try:
        yield {k: ex.submit(*w) for k, w in work.items()}
    finally:
        ex.shutdown(wait=True, cancel_futures=True)


@pytest.fixture(scope="session")
def libs(started):
    return started["libs"].result()


@pytest.fixture(scope="session")
def again(started):
    """The characterisation run a second time (test_regenerated_equals_committed)."""
    return started["again"].result()


@pytest.fixture(scope="session")
def meas(started, libs):
    return {c: started["meas", c].result() for c in libs}


# ------------------------------------------------------------ text editing
def _lines(path):
    return Path(path).read_text().splitlines()


def _save(lines, path):
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def _table_row(lines, group, rel, table, row):
    """Index of values row `row` of `table` in the timing (rel) or
    internal_power group of pin Y."""
    start = None
    for i, l in enumerate(lines):
        if l.strip() == f"{group} () {{" and lines[i + 1].strip() == f'related_pin : "{rel}";':
            start = i
            break
    assert start is not None, f"{group} {rel} not in the file"
    for j in range(start, len(lines)):
        if lines[j].strip().startswith(f"{table} ("):
            assert lines[j + 3].strip() == "values ( \\"
            return j + 4 + row
    raise AssertionError(f"{table} not found")


def set_entry(lines, group, rel, table, r, c, fn):
    k = _table_row(lines, group, rel, table, r)
    m = re.fullmatch(r'(\s*")([^"]*)(".*)', lines[k])
    vals = [float(x) for x in m.group(2).split(",")]
    vals[c] = fn(vals[c])
    lines[k] = m.group(1) + ", ".join(f"{v:.9g}" for v in vals) + m.group(3)


def scale_table(lines, group, rel, table, fn, n_rows):
    for r in range(n_rows):
        k = _table_row(lines, group, rel, table, r)
        m = re.fullmatch(r'(\s*")([^"]*)(".*)', lines[k])
        vals = [fn(float(x)) for x in m.group(2).split(",")]
        lines[k] = m.group(1) + ", ".join(f"{v:.9g}" for v in vals) + m.group(3)


def set_pin_attr(lines, pin, name, value):
    inside = False
    for i, l in enumerate(lines):
        if l.strip() == f"pin ({pin}) {{":
            inside = True
        elif inside and l.strip().startswith(f"{name} :"):
            lines[i] = re.sub(r":.*;", f": {value:.9g};", l)
            return
    raise AssertionError(f"{pin}.{name} not found")


def set_leak(lines, when, value):
    for i, l in enumerate(lines):
        if l.strip() == f'when : "{when}";':
            lines[i - 1] = re.sub(r":.*;", f": {value:.9g};", lines[i - 1])
            return
    raise AssertionError(f"when {when} not found")


def copy_lib(libs, corner, tmp_path):
    dst = tmp_path / Path(libs[corner]).name
    shutil.copy(libs[corner], dst)
    return dst


def judge(path, m):
    return xcheck_lib.judge(path, m)


# ------------------------------------------------------------ conventions
def test_conventions(libs, spec):
    s = spec["timing"]["liberty"]
    assert set(libs) == set(charz.ci_corners(spec)) == {"typical", "slow"}
    for corner, path in libs.items():
        lib = libparse.groups(path)
        cs = spec["supply"]["corners"][corner]
        name = {"typical": "typ", "slow": "slow"}[corner]
        want = f"nodebridge_cml2cmos_{name}_{cs['cmos_supply']:.2f}V_{cs['temp']:g}C".replace(".", "p")
        assert lib["args"] == [f"{CELL}_{corner}"] and Path(path).name == f"{CELL}_{corner}.lib"
        at = dict(lib["attrs"])
        assert at["time_unit"] == "1ns" and at["leakage_power_unit"] == "1pW"
        assert at["current_unit"] == "1uA" and at["voltage_unit"] == "1V"
        assert ("capacitive_load_unit", ["1", "pf"]) in lib["complex"]
        for k in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                  "output_threshold_pct_rise", "output_threshold_pct_fall"):
            assert float(at[k]) == 50
        for k in ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"):
            assert float(at[k]) == 20
        for k in ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
            assert float(at[k]) == 80
        oc = libparse.one(lib, "operating_conditions", want)
        assert float(libparse.attr(oc, "temperature")) == cs["temp"]
        assert float(libparse.attr(oc, "voltage")) == cs["cmos_supply"]
        c = libparse.one(lib, "cell", CELL)
        assert {libparse.attr(g, "when") for g in libparse.sub(c, "leakage_power")} == \
            {"A&!AN&SLEEP", "!A&AN&SLEEP", "!SLEEP"}
        assert {g["args"][0] for g in libparse.sub(c, "pg_pin")} == {"VDD", "VSS", "VCC"}
        assert {g["args"][0] for g in libparse.sub(c, "pin")} == {"A", "AN", "Y", "VBN", "SLEEP"}
        for p in ("A", "AN", "VBN", "SLEEP"):
            assert float(libparse.attr(libparse.one(c, "pin", p), "capacitance")) > 0
        for rel, sense in (("A", "positive_unate"), ("AN", "negative_unate")):
            t = liberty.timing_of(lib, CELL, rel)
            assert libparse.attr(t, "timing_sense") == sense
            for k in liberty.TIME_TABLES:
                i1, i2, rows = libparse.table(libparse.one(t, k))
                assert len(i1) >= 5 and len(i2) >= 5
                assert [round(x * liberty.NS, 15) for x in i1] == [round(x, 15) for x in s["input_transition"]]
                assert [round(x * liberty.PF, 18) for x in i2] == [round(x, 18) for x in s["output_load"]]
                assert all(v > 0 for r in rows for v in r)
        # the AN arc carries the A arc's measurements
        ta, tn = (liberty.timing_of(lib, CELL, r) for r in ("A", "AN"))
        for k in liberty.TIME_TABLES:
            assert libparse.table(libparse.one(ta, k)) == libparse.table(libparse.one(tn, k))


def test_opensta_reads_without_warning(libs, tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) not found"
    (tmp_path / "top.v").write_text(
        "module top (a, an, vbn, sleep, y);\n  input a, an, vbn, sleep;\n  output y;\n"
        f"  {CELL} u1 (.A(a), .AN(an), .Y(y), .VBN(vbn), .SLEEP(sleep));\nendmodule\n")
    for corner, path in libs.items():
        tcl = tmp_path / f"{corner}.tcl"
        tcl.write_text(f"read_liberty {path}\nread_verilog top.v\nlink_design top\n"
                       "create_clock -name v -period 1\n"
                       "set_input_delay 0 -clock v [get_ports {a an}]\n"
                       "set_input_transition 0.05 [get_ports {a an}]\n"
                       "set_output_delay 0 -clock v [get_ports y]\nset_load 0.005 [get_ports y]\n"
                       "report_checks -format full -digits 5\n")
        p = subprocess.run([sta, "-no_init", "-no_splash", "-exit", tcl.name], cwd=tmp_path,
                           capture_output=True, text=True, timeout=120)
        out = p.stdout + p.stderr
        assert p.returncode == 0, out
        assert not re.search(r"warning|error", out, re.I), out
        m = re.search(r"([\d.]+)\s+data arrival time", out)
        assert m, out
        d = liberty.specify_delays(path, CELL, 50e-12, 5e-15)
        assert float(m.group(1)) == pytest.approx(max(max(d["A"]), max(d["AN"])) / 1e-9, abs=2e-5)


def test_regenerated_equals_committed(libs, again):
    for corner in libs:
        assert liberty.compare_committed(libs[corner], again[corner]) == []


def test_independent_resimulation_passes(libs, meas):
    for corner in libs:
        assert judge(libs[corner], meas[corner]) == []


def test_specify_delays(libs):
    for path in libs.values():
        lib = libparse.groups(path)
        t = liberty.timing_of(lib, CELL, "A")
        i1, i2, rows = libparse.table(libparse.one(t, "cell_rise"))
        d = liberty.specify_delays(path, CELL, i1[2] * liberty.NS, i2[3] * liberty.PF)
        assert d["A"][0] == pytest.approx(rows[2][3] * liberty.NS, rel=1e-12)
        assert d["AN"] == d["A"]
        # half way between grid points: the mean of the neighbours
        mid = liberty.specify_delays(path, CELL, (i1[2] + i1[3]) / 2 * liberty.NS,
                                     i2[3] * liberty.PF)["A"][0]
        assert mid == pytest.approx((rows[2][3] + rows[3][3]) / 2 * liberty.NS, rel=1e-12)
        with pytest.raises(liberty.LibertyError):
            liberty.specify_delays(path, CELL, i1[-1] * 2 * liberty.NS, i2[0] * liberty.PF)


# ------------------------------------------------------------ planted faults
def test_fault_delay_halved(libs, meas, tmp_path):
    bad = copy_lib(libs, "typical", tmp_path)
    lines = _lines(bad)
    scale_table(lines, "timing", "A", "cell_rise", lambda v: v / 2, 6)
    _save(lines, bad)
    fails = liberty.compare_committed(libs["typical"], bad)
    assert fails and all("cell_rise" in f and "timing(" in f for f in fails)
    xf = judge(bad, meas["typical"])
    assert xf and all("arc A cell_rise" in f for f in xf)


def test_fault_unateness_swapped(libs, meas, tmp_path):
    bad = copy_lib(libs, "slow", tmp_path)
    t = bad.read_text().replace("positive_unate", "TMP").replace("negative_unate", "positive_unate") \
        .replace("TMP", "negative_unate")
    bad.write_text(t)
    fails = liberty.compare_committed(libs["slow"], bad)
    assert len(fails) == 2 and all("timing_sense" in f for f in fails)
    xf = judge(bad, meas["slow"])
    assert len(xf) == 2 and all("timing_sense" in f for f in xf)


@pytest.mark.parametrize("how", ["garbled", "truncated", "missing"])
def test_fault_garbled_or_missing(libs, meas, tmp_path, how):
    bad = copy_lib(libs, "typical", tmp_path)
    text = bad.read_text()
    if how == "garbled":
        bad.write_text(text.replace("timing_sense : positive_unate;", "timing_sense positive_unate;", 1))
    elif how == "truncated":
        bad.write_text(text[: len(text) // 2])
    else:
        bad.unlink()
    assert liberty.compare_committed(libs["typical"], bad)
    assert liberty.compare_committed(bad, libs["typical"])
    xf = judge(bad, meas["typical"])
    assert len(xf) == 1 and "unreadable" in xf[0]
    with pytest.raises(liberty.LibertyError):
        liberty.specify_delays(bad, CELL, 50e-12, 5e-15)


def test_fault_rise_fall_swapped(libs, meas, tmp_path):
    for corner in libs:
        for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
            bad = copy_lib(libs, corner, tmp_path)
            text = bad.read_text()
            bad.write_text(text.replace(f"{a} (", "SWAP (").replace(f"{b} (", f"{a} (")
                           .replace("SWAP (", f"{b} ("))
            xf = judge(bad, meas[corner])
            assert any(a in f for f in xf) and any(b in f for f in xf), (corner, a)
        bad = copy_lib(libs, corner, tmp_path)
        text = bad.read_text()
        bad.write_text(text.replace("rise_power (", "SWAP (").replace("fall_power (", "rise_power (")
                       .replace("SWAP (", "fall_power ("))
        assert any("rise_power" in f for f in judge(bad, meas[corner])), corner
        # leakage of the two awake states swapped
        bad = copy_lib(libs, corner, tmp_path)
        text = bad.read_text()
        bad.write_text(text.replace('"A&!AN&SLEEP"', "SWAP").replace('"!A&AN&SLEEP"', '"A&!AN&SLEEP"')
                       .replace("SWAP", '"!A&AN&SLEEP"'))
        assert any("leakage_power when" in f for f in judge(bad, meas[corner])), corner
        # pin capacitances of A and AN swapped
        bad = copy_lib(libs, corner, tmp_path)
        text = bad.read_text()
        bad.write_text(text.replace("pin (A) {", "SWAP").replace("pin (AN) {", "pin (A) {")
                       .replace("SWAP", "pin (AN) {"))
        assert any("capacitance" in f for f in judge(bad, meas[corner])), corner


def test_fault_factor_two_each_entry_type(libs, meas, tmp_path):
    cases = {
        "delay": lambda L: scale_table(L, "timing", "AN", "cell_fall", lambda v: 2 * v, 6),
        "transition": lambda L: scale_table(L, "timing", "A", "rise_transition", lambda v: 2 * v, 6),
        "power": lambda L: scale_table(L, "internal_power", "A", "fall_power", lambda v: 2 * v, 6),
        "capacitance": lambda L: set_pin_attr(L, "A", "rise_capacitance", 2 * _attr(L, "A", "rise_capacitance")),
        "leakage": lambda L: set_leak(L, "!SLEEP", 2 * _leak(L, "!SLEEP")),
    }
    for corner in libs:
        for what, edit in cases.items():
            bad = copy_lib(libs, corner, tmp_path)
            lines = _lines(bad)
            edit(lines)
            _save(lines, bad)
            assert judge(bad, meas[corner]), (corner, what)
            assert liberty.compare_committed(libs[corner], bad), (corner, what)


def _attr(lines, pin, name):
    inside = False
    for l in lines:
        if l.strip() == f"pin ({pin}) {{":
            inside = True
        elif inside and l.strip().startswith(f"{name} :"):
            return float(l.split(":")[1].strip(" ;"))
    raise AssertionError(name)


def _leak(lines, when):
    for i, l in enumerate(lines):
        if l.strip() == f'when : "{when}";':
            return float(lines[i - 1].split(":")[1].strip(" ;"))
    raise AssertionError(when)


def test_fault_min_for_max_corner(libs, meas, tmp_path):
    """The slow (max) file carrying the typical (min) file's tables."""
    bad = copy_lib(libs, "slow", tmp_path)
    typ = libparse.groups(libs["typical"])
    lines = _lines(bad)
    for rel in ("A", "AN"):
        t = liberty.timing_of(typ, CELL, rel)
        for k in liberty.TIME_TABLES:
            rows = libparse.table(libparse.one(t, k))[2]
            for r, row in enumerate(rows):
                for c, v in enumerate(row):
                    set_entry(lines, "timing", rel, k, r, c, lambda _x, v=v: v)
    _save(lines, bad)
    xf = judge(bad, meas["slow"])
    assert xf and all(f.startswith("slow arc") for f in xf)
    assert not judge(libs["typical"], meas["typical"])


# ------------------------------------------------- each side of each limit
SIDES = [(1.01, False), (0.99, True)]


@pytest.mark.parametrize("factor,passes", SIDES)
def test_limit_compare_committed(libs, tmp_path, factor, passes):
    """One entry of one arc of one corner moved to just past / just inside
    the limit of compare_committed, every other entry untouched."""
    cases = [  # (corner, group, rel, table, row, col): 1 % binds / 0.5 ps binds
        ("typical", "timing", "AN", "cell_fall", 3, 2),
        ("slow", "timing", "A", "fall_transition", 0, 0),
        ("slow", "internal_power", "A", "rise_power", 4, 1),
    ]
    for corner, group, rel, table, r, c in cases:
        bad = copy_lib(libs, corner, tmp_path)
        lines = _lines(bad)
        time_entry = table in liberty.TIME_TABLES

        def move(v):
            lim = max(liberty.TIME_REL * v, liberty.TIME_ABS_NS) if time_entry else liberty.OTHER_REL * v
            return v + factor * lim
        set_entry(lines, group, rel, table, r, c, move)
        _save(lines, bad)
        fails = liberty.compare_committed(libs[corner], bad)
        if passes:
            assert fails == [], (corner, table)
        else:
            assert len(fails) == 1 and f"{table}" in fails[0] and f"values[{r}][{c}]" in fails[0], fails
        if time_entry and table == "fall_transition":
            assert liberty.TIME_REL * _table_value(libs[corner], rel, table, r, c) < liberty.TIME_ABS_NS
    for corner, pin, name in (("typical", "AN", "rise_capacitance"),):
        bad = copy_lib(libs, corner, tmp_path)
        lines = _lines(bad)
        v = _attr(lines, pin, name)
        set_pin_attr(lines, pin, name, v * (1 + factor * liberty.OTHER_REL))
        _save(lines, bad)
        fails = liberty.compare_committed(libs[corner], bad)
        assert (fails == []) if passes else (len(fails) == 1 and name in fails[0]), fails
    bad = copy_lib(libs, "slow", tmp_path)
    lines = _lines(bad)
    set_leak(lines, "!SLEEP", _leak(lines, "!SLEEP") * (1 - factor * liberty.OTHER_REL))
    _save(lines, bad)
    fails = liberty.compare_committed(libs["slow"], bad)
    assert (fails == []) if passes else (len(fails) == 1 and "value" in fails[0]), fails


def _table_value(path, rel, table, r, c):
    return libparse.table(libparse.one(liberty.timing_of(libparse.groups(path), CELL, rel), table))[2][r][c]


def _target(meas_v, rel, absl, factor):
    """A Liberty value above meas_v whose distance is factor x the limit
    max(rel x value, absl)."""
    hi_rel = meas_v / (1 - factor * rel)
    if rel * hi_rel >= absl:
        return hi_rel
    return meas_v + factor * absl


@pytest.mark.parametrize("factor,passes", SIDES)
def test_limit_xcheck(libs, meas, tmp_path, factor, passes):
    """For each check of xcheck_lib.judge, one arc / one corner moved to
    just past (fails alone) or just inside (passes) its limit."""
    NS, PF = liberty.NS, liberty.PF

    def run(corner, edit, expect):
        bad = copy_lib(libs, corner, tmp_path)
        lines = _lines(bad)
        edit(lines)
        _save(lines, bad)
        xf = judge(bad, meas[corner])
        if passes:
            assert xf == [], xf
        else:
            assert len(xf) == 1 and expect in xf[0], xf
        other = "slow" if corner == "typical" else "typical"
        assert judge(libs[other], meas[other]) == []

    # off-grid interpolation, typical, arc A cell_rise: the four corners of the cell scaled
    s, ld = xcheck_lib.offgrid_point()
    lib = libparse.groups(libs["typical"])
    i1, i2, rows = libparse.table(libparse.one(liberty.timing_of(lib, CELL, "A"), "cell_rise"))
    interp = libparse.interp({"index_1": i1, "index_2": i2, "values": rows}, s / NS, ld / PF,
                             inside=True) * NS
    m = meas["typical"]["tran"]["offgrid"]["cell_rise"]
    k = _target(m, xcheck_lib.OFF_REL, xcheck_lib.OFF_ABS, factor) / interp
    a = [n for n, x in enumerate(i1) if x * NS in xcheck_lib.OFFGRID_CELL[0] or
         math.isclose(x * NS, xcheck_lib.OFFGRID_CELL[0][0]) or math.isclose(x * NS, xcheck_lib.OFFGRID_CELL[0][1])]
    b = [n for n, x in enumerate(i2) if math.isclose(x * PF, xcheck_lib.OFFGRID_CELL[1][0])
         or math.isclose(x * PF, xcheck_lib.OFFGRID_CELL[1][1])]
    assert len(a) == 2 and len(b) == 2

    def off(lines):
        for r in a:
            for c in b:
                set_entry(lines, "timing", "A", "cell_rise", r, c, lambda v: v * k)
    run("typical", off, "typical arc A cell_rise at (31.62 ps")

    # grid point (10 ps, 2 fF), slow, arc AN fall_transition (the 1 ps floor binds)
    s, ld = xcheck_lib.GRID_POINTS[0]
    lib = libparse.groups(libs["slow"])
    i1, i2, _ = libparse.table(libparse.one(liberty.timing_of(lib, CELL, "AN"), "fall_transition"))
    r = min(range(len(i1)), key=lambda n: abs(i1[n] * NS - s))
    c = min(range(len(i2)), key=lambda n: abs(i2[n] * PF - ld))
    m = meas["slow"]["tran"]["grid0"]["fall_transition"]
    assert xcheck_lib.GRID_REL * m < xcheck_lib.GRID_ABS
    tgt = _target(m, xcheck_lib.GRID_REL, xcheck_lib.GRID_ABS, factor) / NS
    run("slow", lambda L: set_entry(L, "timing", "AN", "fall_transition", r, c, lambda _v: tgt),
        "slow arc AN fall_transition at (10 ps, 2 fF)")

    # internal energy, slow, fall_power at (50 ps, 5 fF)
    s, ld = xcheck_lib.GRID_POINTS[1]
    r = min(range(len(i1)), key=lambda n: abs(i1[n] * NS - s))
    c = min(range(len(i2)), key=lambda n: abs(i2[n] * PF - ld))
    m = meas["slow"]["tran"]["grid1"]["fall_power"]
    tgt = _target(m, xcheck_lib.POWER_REL, 0.0, factor) / liberty.PJ
    run("slow", lambda L: set_entry(L, "internal_power", "A", "fall_power", r, c, lambda _v: tgt),
        "slow internal fall_power")

    # pin capacitance, typical, AN rise_capacitance
    m = meas["typical"]["tran"]["grid1"]["cap"]["AN"]["rise"]
    tgt = _target(m, xcheck_lib.CAP_REL, 0.0, factor) / PF
    run("typical", lambda L: set_pin_attr(L, "AN", "rise_capacitance", tgt),
        "typical pin AN rise_capacitance")

    # leakage, typical, standby
    m = meas["typical"]["leakage"]["!SLEEP"]
    tgt = _target(m, xcheck_lib.LEAK_REL, 0.0, factor) / liberty.PW
    run("typical", lambda L: set_leak(L, "!SLEEP", tgt), "typical leakage_power when !SLEEP")
