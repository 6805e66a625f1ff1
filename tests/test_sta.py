"""OpenSTA check (nodebridge/sta.py) on the hand-written test Liberty of
cml2cmos_x1 (tests/cases/sta/, made-up numbers), at both CI corners: the
report parsed, the SDC and the library pairs compared with spec/timing.toml
[sta], damaged Liberty files and damaged reports caught."""
import re
import shutil
from pathlib import Path

import pytest

from nodebridge import sta
from nodebridge.spec import ROOT, SpecError, kit_file, load_supply, load_timing
import faults

CASES = ROOT / "tests" / "cases" / "sta"
CORNERS = ("typical", "slow")
# The kit libraries each CI corner must use (the brief of issue 6).
KIT_LIBS = {"typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
            "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}
# The linear formula of the test Liberty's tables (its header): d0 [ns], ks, R [kohm].
TEST_LIB = {"typical": (0.045, 0.2, 4.0), "slow": (0.075, 0.25, 6.0)}


def case_lib(corner):
    return CASES / f"cml2cmos_x1_{corner}.lib"


@pytest.fixture(scope="module")
def tspec():
    return load_timing(ROOT / "spec" / "timing.toml")


@pytest.fixture(scope="module")
def runs(tspec, tmp_path_factory):
    d = tmp_path_factory.mktemp("sta")
    return {c: sta.run(c, case_lib(c), d / c, tspec) for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_report_parsed(runs, tspec, corner):
    r = runs[corner]
    assert r["corner"] == corner
    assert r["met"] is True
    kit_stem = Path(KIT_LIBS[corner]).stem
    assert sorted(r["libraries"]) == sorted([kit_stem, f"cml2cmos_x1_{corner}"])
    names = [p for p, _, _ in r["path"]]
    assert "u_conv/Y (cml2cmos_x1)" in names and "u_buf/X (sg13g2_buf_1)" in names
    assert names[-1] == "u_ff/D (sg13g2_dfrbp_1)"
    assert r["startpoint"].split()[0] in ("A", "AN")
    # The path's increments add up to its arrival time (4 digits printed).
    assert abs(sum(i for _, i, _ in r["path"]) - r["arrival_s"]) < 1e-12
    assert abs(r["required_s"] - r["arrival_s"] - r["slack_s"]) < 2e-13
    # The delay through the cell lies within the test Liberty's own formula at
    # the SDC's input transition, over loads of 1-3 fF (one kit buffer input),
    # fall (0.92 x) to rise, times the derates.
    d0, ks, rk = TEST_LIB[corner]
    s = tspec["sta"]
    slew_ns = s["input_transition"] * 1e9
    lo = 0.92 * (d0 + ks * slew_ns + rk * 0.001) * 1e-9 * s["derate_early"]
    hi = (d0 + ks * slew_ns + rk * 0.003) * 1e-9 * s["derate_late"]
    for d in (r["delay_through_cell_s"], r["min"]["delay_through_cell_s"]):
        assert lo <= d <= hi, (d, lo, hi)
    # Late (max) path at or above the early (min) one: the derates act.
    assert r["delay_through_cell_s"] > r["min"]["delay_through_cell_s"]


def test_slow_slower_than_typical(runs):
    assert runs["slow"]["delay_through_cell_s"] > runs["typical"]["delay_through_cell_s"]
    assert runs["slow"]["slack_s"] < runs["typical"]["slack_s"]


def _sdc_lines(text):
    return [ln for ln in text.splitlines() if ln and not ln.startswith("#")]


def test_sdc_matches_spec(tspec, tmp_path):
    s = tspec["sta"]
    raw = tspec["raw"]["sta"]
    text = sta.write_sdc(tspec, tmp_path).read_text()
    ns, pf = 1e-9, 1e-12
    clk = raw["clock_name"]
    # (pattern, [(group, spec value, unit factor)]): every set_* line once, each number compared.
    want = [
        (rf"create_clock -name {clk} -period (\S+) \[get_ports CLK\]", [(1, s["clock_period"], ns)]),
        (rf"set_input_delay -clock {clk} (\S+) \[get_ports \{{A AN\}}\]", [(1, s["input_delay"], ns)]),
        (rf"set_output_delay -clock {clk} (\S+) \[get_ports Q\]", [(1, s["output_delay"], ns)]),
        (r"set_load (\S+) \[get_ports Q\]", [(1, s["output_load"], pf)]),
        (r"set_input_transition (\S+) \[all_inputs\]", [(1, s["input_transition"], ns)]),
        (r"set_timing_derate -early (\S+)", [(1, s["derate_early"], 1.0)]),
        (r"set_timing_derate -late (\S+)", [(1, s["derate_late"], 1.0)]),
        (r"set_max_transition (\S+) \[current_design\]", [(1, s["max_transition"], ns)]),
        (r"set_max_capacitance (\S+) \[all_outputs\]", [(1, s["max_capacitance"], pf)]),
    ]
    lines = _sdc_lines(text)
    assert len(lines) == len(want), lines
    for (pat, checks), line in zip(want, lines):
        m = re.fullmatch(pat, line)
        assert m, (pat, line)
        for g, value, unit in checks:
            assert float(m.group(g)) * unit == pytest.approx(value, rel=1e-9), line
    # The spec's own strings, read independently of the loader.
    assert s["clock_period"] == pytest.approx(float(raw["clock_period"].split()[0]) * 1e-12)
    assert raw["clock_period"].endswith(" ps") and raw["output_load"].endswith(" fF")
    assert s["derate_early"] < 1 < s["derate_late"]
    # Limits at the last points of the Liberty indices (the spec's reasoning).
    assert s["max_transition"] == pytest.approx(tspec["liberty"]["input_transition"][-1])
    assert s["max_capacitance"] == pytest.approx(tspec["liberty"]["output_load"][-1])


def test_library_pairs_match_spec(tspec):
    supply = load_supply(ROOT / "spec" / "supply.toml")
    ci = sorted(c for c, v in supply["corners"].items() if v["ci"])
    assert sorted(tspec["sta"]["corners"]) == ci == sorted(CORNERS)
    for c in CORNERS:
        pair = tspec["raw"]["sta"]["corners"][c]
        assert pair["kit_lib"] == KIT_LIBS[c]
        project, kit = sta.library_pair(tspec, c)
        assert project == f"cml2cmos_x1_{c}.lib" == case_lib(c).name
        assert kit == kit_file("libs.ref", "sg13g2_stdcell", "lib", KIT_LIBS[c])
        # The kit library's nominal voltage is the corner's CMOS supply; its
        # temperature the corner's (typical: 25 C against the spec's 27 C,
        # the 2 C that spec/timing.toml [sta] gives to the derates).
        head = kit.read_text()[:4000]
        volt = float(re.search(r"nom_voltage : ([\d.]+);", head).group(1))
        temp = float(re.search(r"nom_temperature : ([-\d.]+);", head).group(1))
        assert volt == pytest.approx(supply["corners"][c]["cmos_supply"])
        assert abs(temp - supply["corners"][c]["temp"]) <= 2.0


def test_spec_sta_errors(tmp_path):
    base = (ROOT / "spec" / "timing.toml").read_text()
    bad = {
        'clock_period = "800 ps"': 'clock_period = "800 fF"',
        'derate_late = "105 %"': 'derate_late = "95 %"',
        'max_transition = "200 ps"': 'max_transition = "300 ps"',
        'kit_lib = "sg13g2_stdcell_slow_1p08V_125C.lib"': 'kit_lib = "nokit_slow.lib"',
        'project_lib = "{cell}_slow.lib"': 'project_lib = "cml2cmos_x1_slow.lib"',
    }
    for old, new in bad.items():
        assert base.count(old) == 1, old
        p = tmp_path / "timing.toml"
        p.write_text(base.replace(old, new))
        with pytest.raises(SpecError):
            load_timing(p)


def test_missing_project_liberty(tspec, tmp_path):
    with pytest.raises(sta.StaError, match="missing"):
        sta.run("typical", tmp_path / "cml2cmos_x1_typical.lib", tmp_path / "run", tspec)


def test_liberty_name_not_the_corner(tspec, tmp_path):
    with pytest.raises(sta.StaError, match="not the"):
        sta.run("slow", case_lib("typical"), tmp_path / "run", tspec)


def test_missing_kit_library(tspec, tmp_path):
    t = dict(tspec, sta=dict(tspec["sta"], corners=dict(tspec["sta"]["corners"])))
    t["sta"]["corners"]["typical"] = dict(t["sta"]["corners"]["typical"],
                                          kit_lib="sg13g2_stdcell_typ_9p99V_25C.lib")
    with pytest.raises(SpecError, match="kit file missing"):
        sta.run("typical", case_lib("typical"), tmp_path / "run", t)


def test_missing_sta_binary(tspec, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="not found"):
        sta.run("typical", case_lib("typical"), tmp_path / "run", tspec)


@pytest.mark.parametrize("patch,match", [
    ("sta_lib_truncated.patch", "exit code"),
    ("sta_lib_broken_group.patch", "exit code"),
    ("sta_lib_wrong_name.patch", "libraries read"),
    ("sta_lib_no_sleep_pin.patch", "Warning"),
])
def test_damaged_liberty_fails(tspec, tmp_path, patch, match):
    copy = tmp_path / "copy"
    (copy / "tests" / "cases" / "sta").mkdir(parents=True)
    shutil.copy(case_lib("typical"), copy / "tests" / "cases" / "sta")
    faults.apply(patch, copy)
    lib = copy / "tests" / "cases" / "sta" / case_lib("typical").name
    assert lib.read_text() != case_lib("typical").read_text()
    with pytest.raises(sta.StaError, match=match):
        sta.run("typical", lib, tmp_path / "run", tspec)


# ------------------------------------------------ parser on a saved report

@pytest.fixture(scope="module")
def saved_report(tspec, tmp_path_factory):
    d = tmp_path_factory.mktemp("sta_saved")
    sta.run("typical", case_lib("typical"), d, tspec)
    text = (d / "sta.log").read_text()
    libs = [Path(KIT_LIBS["typical"]).stem, "cml2cmos_x1_typical"]
    assert sta.parse_output(text, libs)["met"] is True
    return text, libs


def _insert_after(text, marker, line):
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if marker in ln)
    return "\n".join(lines[:i + 1] + [line] + lines[i + 1:]) + "\n"


@pytest.mark.parametrize("marker,line", [
    ("LIB ", "some unknown line"),
    ("=== MAX", "   0.0100    0.3327 v u_extra/Z (nokit_cell) extra words"),
    ("data arrival time", "Fanout Cap Slew"),
    ("=== MIN_CONV", "No paths found."),
    ("=== LIMITS", "max fanout"),
    ("=== MAX_CONV", "Warning: something"),
    ("=== END", ""),
])
def test_unknown_line_raises(saved_report, marker, line):
    text, libs = saved_report
    with pytest.raises(sta.StaError):
        sta.parse_output(_insert_after(text, marker, line), libs)


@pytest.mark.parametrize("section", sta.SECTIONS + ("END",))
def test_missing_section_raises(saved_report, section):
    text, libs = saved_report
    out, skip = [], False
    for ln in text.splitlines():
        if ln.startswith("=== "):
            skip = ln == f"=== {section}"
        if not skip:
            out.append(ln)
    with pytest.raises(sta.StaError):
        sta.parse_output("\n".join(out) + "\n", libs)


def test_missing_library_in_report_raises(saved_report):
    text, libs = saved_report
    cut = "\n".join(ln for ln in text.splitlines() if ln != "LIB cml2cmos_x1_typical") + "\n"
    with pytest.raises(sta.StaError, match="libraries read"):
        sta.parse_output(cut, libs)


def test_violated_slack_in_report(saved_report):
    """A report whose through-cell max path violates is parsed and judged not met."""
    text, libs = saved_report
    m = re.search(r"=== MAX_CONV\n(.*?)=== MIN_CONV", text, re.S)
    block = m.group(1)
    req = re.search(r"^\s+(\S+)\s+data required time$", block, re.M).group(1)
    arr = re.search(r"^\s+-(\S+)\s+data arrival time$", block, re.M).group(1)
    slack = float(req) - float(arr)
    new_req = float(arr) - 0.01
    bad = block.replace(f"{req}   data required time", f"{new_req:.4f}   data required time")
    bad = bad.replace(f"{slack:.4f}   slack (MET)", f"{new_req - float(arr):.4f}   slack (VIOLATED)")
    assert bad.count("VIOLATED") == 1
    # The required time line of the clock path changes with it.
    bad = re.sub(rf"(-?\d+\.\d{{4}})\s+{re.escape(req)}   library setup time",
                 lambda mm: f"{mm.group(1)}    {new_req:.4f}   library setup time", bad)
    r = sta.parse_output(text.replace(block, bad), libs)
    assert r["slack_s"] < 0 and r["met"] is False


def test_limit_violation_in_report(saved_report):
    text, libs = saved_report
    extra = ("max slew\n\nPin                                      Limit      Slew     Slack\n"
             + "-" * 66 + "\nu_conv/Y                                0.0300    0.0400   -0.0100 (VIOLATED)\n\n")
    r = sta.parse_output(text.replace("=== LIMITS\n", "=== LIMITS\n" + extra), libs)
    assert r["limit_violations"] == [("max slew", "u_conv/Y", 0.03, 0.04, -0.01)]
    assert r["met"] is False


def _tightened(tspec, **kw):
    return dict(tspec, sta=dict(tspec["sta"], **kw))


def test_real_run_one_corner_violates(tspec, tmp_path):
    """OpenSTA itself, with the clock shortened to 500 ps (a test input, not
    the spec): the slow corner's setup path violates, the typical one meets."""
    t = _tightened(tspec, clock_period=500e-12)
    res = {c: sta.run(c, case_lib(c), tmp_path / c, t) for c in CORNERS}
    assert res["slow"]["slack_s"] < 0 < res["typical"]["slack_s"]
    assert not res["typical"]["limit_violations"] and not res["slow"]["limit_violations"]
    assert sta.judge(res) == {"typical": True, "slow": False}


def test_real_run_limit_violated(tspec, tmp_path):
    """max_transition tightened to 30 ps (a test input): OpenSTA lists violators, judged not met."""
    t = _tightened(tspec, max_transition=30e-12)
    r = sta.run("slow", case_lib("slow"), tmp_path, t)
    assert r["slack_s"] > 0
    assert ("max slew", "u_conv/Y") in {(v[0], v[1]) for v in r["limit_violations"]}
    assert r["met"] is False


# ------------------------------------------------ judging the corners

def _parsed(slack_max, slack_min=1e-10, violations=()):
    return {"slack_s": slack_max, "min": {"slack_s": slack_min},
            "worst_max_slack_s": slack_max, "worst_min_slack_s": slack_min,
            "limit_violations": list(violations)}


@pytest.mark.parametrize("bad,good", [("typical", "slow"), ("slow", "typical")])
def test_judge_one_corner_violates(bad, good):
    for order in ((bad, good), (good, bad)):
        results = {}
        for c in order:
            results[c] = _parsed(-1e-12) if c == bad else _parsed(2e-10)
        assert sta.judge(results) == {bad: False, good: True}


@pytest.mark.parametrize("bad,good", [("typical", "slow"), ("slow", "typical")])
def test_judge_hold_or_limit_violates(bad, good):
    assert sta.judge({bad: _parsed(2e-10, slack_min=-1e-12), good: _parsed(2e-10)}) == {bad: False, good: True}
    v = [("max capacitance", "u_conv/Y", 0.02, 0.03, -0.01)]
    assert sta.judge({bad: _parsed(2e-10, violations=v), good: _parsed(2e-10)}) == {bad: False, good: True}


def test_judge_missing_corner():
    with pytest.raises(sta.StaError):
        sta.judge({"typical": _parsed(1e-10)})
