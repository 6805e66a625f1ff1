"""The unmet list and the mission's checklist (checklist.toml): every cell
and planted fault of the mission is an entry; an entry marked built whose
gate did not run or did not pass fails; an unbuilt entry is printed; a
missing or garbled checklist or build result means no list (exit 1).

The negative cases use a fake checklist and fake results folders in
tmp_path; test_built_entries_ran_in_this_build reads the real build."""
import json
import subprocess
import sys

import pytest

from conftest import REPO
from nodebridge import unmet

MISSION_CELLS = ("cml_bias_sleep", "cml_buf_x1", "ecl_buf_x1", "cml2cmos_x1", "cmos2cml_x1",
                 "cml_buf_x2", "cml_or2", "cml2cmos_x4", "slice_tap", "slice_fill")
# The mission's planted faults: checklist id -> words its text must hold.
MISSION_FAULTS = {
    "fault:cml2cmos_x1_inputs_swapped": ("cml2cmos_x1", "swapped"),
    "fault:sleep_gate_contact": ("sleep gate contact", "removed"),
    "fault:solver_shift": ("solver result", "one grid step", "spacing"),
    "fault:loop_acceptance_reversed": ("acceptance", "reversed"),
}
THIS_TEST = "tests/test_unmet.py::test_failed_gate_is_listed"


@pytest.fixture(scope="module")
def items():
    return {it["id"]: it for it in unmet.load_checklist()}


def test_every_cell_of_the_mission_is_named(items):
    cells = {i[len("cell:"):] for i, it in items.items() if it["kind"] == "cell"}
    assert cells == set(MISSION_CELLS)


def test_each_planted_fault_of_the_mission_is_named(items):
    for fid, words in MISSION_FAULTS.items():
        assert fid in items and items[fid]["kind"] == "fault", fid
        assert all(w in items[fid]["text"] for w in words), (fid, items[fid]["text"])


def test_parts_views_and_later_work_are_named(items):
    for i in ("part:placer", "part:router", "part:checker", "part:loop", "part:sizing_report", "ci:opensta",
              "ci:block", "cml2cmos_x1:liberty", "cml2cmos_x4:liberty", "later:wired_or_predecoder",
              "later:bicmos_wordline_driver", "pex:rc"):
        assert i in items, i
    assert "no wire resistance in HBT cells" in items["pex:rc"]["reason"]


def test_built_entries_ran_in_this_build(items):
    """Every gate of every built entry is in the real build's results and
    passed, or is a test that pytest collects from tests/."""
    results = unmet.load_results(REPO / "build")
    tests = [g for it in items.values() if it["built"] for g in it["gates"] if unmet.is_test_id(g)]
    assert unmet.gate_problems(list(items.values()), results, unmet.collected_tests(tests)) == []


def test_real_list_prints_every_unbuilt_entry(items):
    p = run_unmet("--build", str(REPO / "build"))
    assert p.returncode == 0, p.stderr
    for i, it in items.items():
        if not it["built"]:
            assert f"  - {i}: not built: " in p.stdout, i


# ---------------------------------------------------------------- fakes ----

GOOD = """
[[item]]
id = "cell:c"
kind = "cell"
text = "cell c"
built = true
gates = ["c:drc:c", "%s"]

[[item]]
id = "cell:d"
kind = "cell"
text = "cell d, the one not drawn"
built = false
reason = "no issue has taken it"
""" % THIS_TEST


def fake_results(folder, gates, cell="c", **extra):
    d = folder / "build" / cell / "07_views"
    d.mkdir(parents=True)
    r = {"cell": cell, "gates": gates, "figures": {"typical": {}, "slow": {}}, **extra}
    (d / "results.json").write_text(json.dumps(r))
    return folder / "build"


def fake_checklist(folder, text=GOOD):
    p = folder / "checklist.toml"
    p.write_text(text)
    return p


def run_unmet(*args):
    return subprocess.run([sys.executable, "-m", "nodebridge.unmet", *args], cwd=REPO, capture_output=True, text=True)


def problems(tmp_path, gates, checklist=GOOD):
    items = unmet.load_checklist(fake_checklist(tmp_path, checklist))
    results = unmet.load_results(fake_results(tmp_path, gates))
    return unmet.gate_problems(items, results, unmet.collected_tests([THIS_TEST, "tests/test_unmet.py::no_such"]))


def test_fake_built_entry_with_its_gates_passes(tmp_path):
    assert problems(tmp_path, {"drc:c": {"pass": True, "detail": "clean"}}) == []


def test_built_entry_whose_gate_did_not_run_fails(tmp_path):
    rows = problems(tmp_path, {"lvs:c": {"pass": True, "detail": "match"}})
    assert rows == [("cell:c", "marked built, but gate c:drc:c did not run (not in the build's results)")]


def test_built_entry_of_a_cell_with_no_results_fails(tmp_path):
    rows = problems(tmp_path, {"drc:c": {"pass": True, "detail": "clean"}},
                    GOOD.replace('"c:drc:c"', '"e:drc:e"'))
    assert rows == [("cell:c", "marked built, but gate e:drc:e did not run (not in the build's results)")]


def test_built_entry_whose_gate_failed_fails(tmp_path):
    rows = problems(tmp_path, {"drc:c": {"pass": False, "detail": {"M1.b": 1}}})
    assert rows == [("cell:c", "marked built, but gate c:drc:c failed: {'M1.b': 1}")]


def test_built_entry_whose_test_is_not_collected_fails(tmp_path):
    rows = problems(tmp_path, {"drc:c": {"pass": True, "detail": "clean"}},
                    GOOD.replace(THIS_TEST, "tests/test_unmet.py::no_such"))
    assert rows == [("cell:c", "marked built, but test tests/test_unmet.py::no_such is not collected from tests/")]


def test_unbuilt_entry_and_failed_gate_are_printed(tmp_path):
    build = fake_results(tmp_path, {"drc:c": {"pass": True, "detail": "clean"},
                                    "sim": {"pass": False, "detail": ["swing below the limit"]}},
                         unmet_figures=[{"id": "max_rate", "text": "below the target at slow"}])
    p = run_unmet("--build", str(build), "--checklist", str(fake_checklist(tmp_path)))
    assert p.returncode == 0, p.stderr
    rows = [l for l in p.stdout.splitlines() if l.startswith("  - ")]
    assert "  - cell:d: not built: cell d, the one not drawn -- no issue has taken it" in rows
    assert "  - c:sim: gate failed: ['swing below the limit']" in rows
    assert "  - c:max_rate: figure not met: below the target at slow" in rows
    assert any(r.startswith("  - test:") for r in rows)           # the listed misses
    assert not any(r.startswith("  - cell:c:") for r in rows)      # built and proved: no row


def test_test_collection_that_cannot_run_fails(tmp_path):
    """A test file that pytest cannot collect: no list, never a silent pass."""
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_x.py").write_text("import no_such_module_of_node_bridge\n\ndef test_a():\n    pass\n")
    with pytest.raises(unmet.ListError, match="could not collect"):
        unmet.collected_tests(["tests/test_x.py::test_a"], root=tmp_path)


def test_failed_gate_is_listed():
    r = {"cell": "c", "gates": {"drc:c": {"pass": False, "detail": {"M1.b": 1}},
                                "lvs:c": {"pass": True, "detail": "match"}}, "figures": {}}
    assert unmet.build_rows(r) == [("c:drc:c", "gate failed: {'M1.b': 1}")]


GARBLED = {
    "not TOML": "[[item]\nid = ",
    "no entries": "",
    "built without gates": GOOD.replace('gates = ["c:drc:c", "%s"]' % THIS_TEST, ""),
    "built with empty gates": GOOD.replace('["c:drc:c", "%s"]' % THIS_TEST, "[]"),
    "unbuilt without reason": GOOD.replace('reason = "no issue has taken it"', ""),
    "built is a string": GOOD.replace("built = false", 'built = "no"'),
    "duplicate id": GOOD.replace('id = "cell:d"', 'id = "cell:c"'),
    "unknown kind": GOOD.replace('kind = "cell"', 'kind = "celll"', 1),
    "gate not a name": GOOD.replace('"c:drc:c"', '"drc"'),
    "test id outside tests": GOOD.replace(THIS_TEST, "test_unmet.py::test_failed_gate_is_listed"),
    "no text": GOOD.replace('text = "cell c"', ""),
    "unknown key": GOOD.replace("built = false", "built = false\nbuit = true"),
}


def test_garbled_checklist_fails(tmp_path, capsys):
    """A missing checklist and each garbling of a good one: no list, exit 1."""
    build = fake_results(tmp_path, {"drc:c": {"pass": True, "detail": "clean"}})
    assert unmet.main(["--build", str(build), "--checklist", str(fake_checklist(tmp_path))]) == 0
    capsys.readouterr()
    cases = {"missing": tmp_path / "none.toml"}
    for name, text in GARBLED.items():
        p = tmp_path / f"{name.replace(' ', '_')}.toml"
        p.write_text(text)
        cases[name] = p
    for name, path in cases.items():
        assert unmet.main(["--build", str(build), "--checklist", str(path)]) == 1, name
        err = capsys.readouterr().err
        assert "cannot make the list" in err, (name, err)


def test_no_results_fails(tmp_path):
    p = run_unmet("--build", str(tmp_path))
    assert p.returncode == 1 and "cannot make the list" in p.stderr


@pytest.mark.parametrize("text", [
    "{not json",
    json.dumps({"cell": "c", "figures": {}}),
    json.dumps({"cell": "c", "gates": {"drc:c": {"detail": "clean"}}, "figures": {}}),
    json.dumps({"cell": "c", "gates": {}, "figures": {}, "unmet_figures": [{"id": "x"}]}),
])
def test_garbled_results_fail(tmp_path, text):
    d = tmp_path / "c" / "07_views"
    d.mkdir(parents=True)
    (d / "results.json").write_text(text)
    p = run_unmet("--build", str(tmp_path))
    assert p.returncode == 1 and "cannot make the list" in p.stderr, p.stdout + p.stderr
