"""The build's job graph (nodebridge.graph) and the graph the build writes
(nodebridge.build.graph): failure spreads to every dependant as "not run",
a missing or garbled input fails its job, a cycle or an unknown name stops
the run before any job, the slot count holds, search points keep their
order, and the build's exit code follows its jobs.  Toy jobs, no tools."""
import json
import threading
import time

import pytest

from conftest import REPO
from nodebridge import build, graph as gr
from nodebridge.graph import Job


def ok(log=None, name=None, t=0.0):
    def fn():
        time.sleep(t)
        if log is not None:
            log.append(name)
        return []
    return fn


def failing(*lines):
    return lambda: list(lines)


def test_one_failing_job_fails_every_dependant_and_nothing_else():
    ran = []
    jobs = [Job("a", "draw", ok(ran, "a draw")),
            Job("a", "drc", failing("drc:a: 3 errors"), needs=("a draw",)),
            Job("a", "views", ok(ran, "a views"), needs=("a drc",)),
            Job("a", "function", ok(ran, "a function"), needs=("a views",)),
            Job("b", "sim", ok(ran, "b sim"), needs=("a draw",))]
    lines = []
    out = gr.run(jobs, 2, log=lines.append)
    assert out["a drc"].status == "FAIL" and out["a drc"].detail == ["drc:a: 3 errors"]
    for n in ("a views", "a function"):
        assert out[n].status == "NOT RUN" and out[n].detail == ["not run: a drc failed"]
    assert out["a draw"].status == out["b sim"].status == "PASS"
    assert sorted(ran) == ["a draw", "b sim"]
    assert len(lines) == 5 and all(l.startswith("[") and "/5] " in l for l in lines)
    assert any(l.endswith("FAIL not run: a drc failed") and " a views " in l for l in lines)


def test_a_job_that_raises_fails_and_its_dependants_are_not_run():
    def boom():
        raise OSError("no such tool")
    out = gr.run([Job("a", "pex", boom), Job("a", "sim:typical", ok(), needs=("a pex",))], 2, log=lambda s: None)
    assert out["a pex"].status == "FAIL" and out["a pex"].raised
    assert "could not run: OSError: no such tool" in out["a pex"].detail[0]
    assert out["a sim:typical"].status == "NOT RUN"


def test_missing_empty_and_garbled_input_files(tmp_path):
    good = tmp_path / "good.json"
    good.write_text('{"x": 1}')
    empty = tmp_path / "empty.json"
    empty.write_text("")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"x": 1')

    def reader(p):
        return lambda: [] if json.loads(p.read_text()) == {"x": 1} else ["wrong"]
    jobs = [Job("a", "good", reader(good), inputs=(good,)),
            Job("a", "missing", reader(tmp_path / "none.json"), inputs=(tmp_path / "none.json",)),
            Job("a", "empty", reader(empty), inputs=(empty,)),
            Job("a", "garbled", reader(garbled), inputs=(garbled,)),
            Job("a", "after", ok(), needs=("a missing",)),
            Job("a", "after2", ok(), needs=("a garbled",))]
    out = gr.run(jobs, 3, log=lambda s: None)
    assert out["a good"].status == "PASS"
    assert out["a missing"].status == "FAIL" and "missing" in out["a missing"].detail[0]
    assert out["a empty"].status == "FAIL" and "empty" in out["a empty"].detail[0]
    assert out["a garbled"].status == "FAIL" and "JSONDecodeError" in out["a garbled"].detail[0]
    assert out["a after"].status == out["a after2"].status == "NOT RUN"


@pytest.mark.parametrize("jobs, words", [
    ([Job("a", "x", ok(), needs=("a y",)), Job("a", "y", ok(), needs=("a z",)), Job("a", "z", ok(), needs=("a x",))],
     "cycle"),
    ([Job("a", "x", ok(), needs=("a x",))], "cycle"),
    ([Job("a", "x", ok(), needs=("a nothing",))], "no job of the graph"),
    ([Job("a", "x", ok()), Job("a", "x", ok())], "defined twice"),
])
def test_a_wrong_graph_runs_nothing(jobs, words):
    ran = []
    for j in jobs:
        j.fn = ok(ran, j.name)
    with pytest.raises(gr.GraphError, match=words):
        gr.run(jobs, 2, log=ran.append)
    assert ran == []


def test_slots_bound_jobs_and_points_together():
    now, most, lock = [0], [0], threading.Lock()

    def busy():
        with lock:
            now[0] += 1
            most[0] = max(most[0], now[0])
        time.sleep(0.05)
        with lock:
            now[0] -= 1

    def job():
        busy()
        gr.points(lambda i: busy(), range(7))
        return []
    jobs = [Job("a", f"j{k}", job) for k in range(5)]
    out = gr.run(jobs, 3, log=lambda s: None)
    assert all(o.status == "PASS" for o in out.values())
    assert most[0] == 3


def test_points_keep_order_and_raise_the_first_error_after_all_ran():
    assert gr.points(lambda x: (time.sleep(0.01 * (5 - x)), x * x)[1], range(5)) == [0, 1, 4, 9, 16]
    done = []

    def f(x):
        time.sleep(0.01)
        done.append(x)
        if x in (2, 3):
            raise ValueError(f"point {x}")
        return x
    with pytest.raises(ValueError, match="point 2"):
        gr.points(f, range(5))
    assert sorted(done) == [0, 1, 2, 3, 4]


def test_ready_jobs_take_free_slots_in_the_given_order():
    ran = []
    jobs = [Job("a", f"j{k}", ok(ran, k, 0.01)) for k in range(6)]
    gr.run(jobs, 1, log=lambda s: None)
    assert ran == list(range(6))


def test_timing_table_lists_stages_and_cells():
    jobs = [Job("a", "drc:a", ok()), Job("a", "drc:a_array", ok()), Job("b", "sim:typical", ok(t=0.02))]
    out = gr.run(jobs, 2, log=lambda s: None)
    t = gr.timing_table(jobs, out, 1.0, 2)
    assert "| drc | 2 |" in t and "| sim | 1 |" in t and "| a | 2 |" in t and "| b | 1 |" in t
    assert "Wall time 1.0 s over 2 slots; 3 jobs, 0 failed" in t


@pytest.mark.parametrize("fail, code", [(None, 0), ("gate", 1), ("raise", 3)])
def test_build_exit_code_follows_its_jobs(tmp_path, monkeypatch, capsys, fail, code):
    def fake_graph(spec, names, corners, out_root, argv, *a):
        def bad():
            if fail == "raise":
                raise RuntimeError("tool crashed")
            return ["drc:x: 1 error"] if fail == "gate" else []
        return [Job("x", "draw", ok()), Job("x", "drc:x", bad, needs=("x draw",)),
                Job("x", "views", ok(), needs=("x drc:x",))], {}
    monkeypatch.setattr(build, "graph", fake_graph)
    assert build.main(["--out", str(tmp_path), "-j", "2"]) == code
    printed = capsys.readouterr()
    assert "[3/3]" in printed.out and (tmp_path / "timing.md").is_file()
    if fail:
        assert "not run: x drc:x failed" in printed.out
        assert "FAILED x views" in printed.err


def test_the_build_graph_is_whole_and_ordered(spec, tmp_path):
    """The real graph: no cycle or unknown name; each bench after its
    driver's or load's netlist of the same level; the slice after its cells'
    netlists and extractions; the block after every slice cell's drawing and
    netlist; the converter's Liberty after ecl_buf_x1's extraction."""
    from nodebridge import kinds
    jobs, groups = build.graph(spec, build.CELLS, ["typical", "slow"], tmp_path, "test")
    by = gr.check(jobs)
    assert set(groups) == set(build.CELLS) | {"slice", "block"}
    for name in build.CELLS:
        other = kinds.DRIVER.get(groups[name].desc["kind"])
        for c in ("typical", "slow"):
            for step in ("sim", "xcheck"):
                assert f"{name} pex" in by[f"{name} {step}:{c}"].needs
                assert f"{name} netlist" in by[f"{name} {step}:{c}_schematic"].needs
                if other:
                    assert f"{other} pex" in by[f"{name} {step}:{c}"].needs
                    assert f"{other} netlist" in by[f"{name} {step}:{c}_schematic"].needs
    for c in ("typical", "slow"):
        assert {"cml2cmos_x1 pex", "ecl_buf_x1 pex"} <= set(by[f"cml2cmos_x1 liberty:{c}"].needs)
        assert {f"{n} pex" for n in ("cml_bias_sleep", "cmos2cml_x1", "cml_buf_x1", "ecl_buf_x1",
                                     "cml2cmos_x1")} <= set(by[f"slice sim:{c}"].needs)
    assert {f"{n} {s}" for n in build.CELLS for s in ("draw", "netlist")} <= set(by["block flow"].needs)
    assert set(by["slice report"].needs) == {j.name for j in jobs if j.group == "slice" and j.step != "report"}


def test_a_free_slot_goes_to_the_longest_chain():
    """With one slot, the ready job that starts the longest chain of
    estimated work runs first; without estimates, the given order."""
    ran = []
    jobs = [Job("a", "short", ok(ran, "short")), Job("b", "head", ok(ran, "head")),
            Job("b", "tail", ok(ran, "tail"), needs=("b head",))]
    est = {"short": 5.0, "head": 1.0, "tail": 10.0}
    assert gr.ranks(jobs, lambda j: est[j.step]) == {"a short": 5.0, "b head": 11.0, "b tail": 10.0}
    gr.run(jobs, 1, log=lambda s: None, cost=lambda j: est[j.step])
    assert ran == ["head", "tail", "short"]
    ran.clear()
    gr.run(jobs, 1, log=lambda s: None)
    assert ran == ["short", "head", "tail"]
