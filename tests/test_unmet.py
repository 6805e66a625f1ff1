"""The one list of unmet figures: it holds the mission's unbuilt parts and
the listed misses, and it cannot be made without build results."""
import subprocess
import sys

from conftest import REPO
from nodebridge import unmet


def test_list_holds_unbuilt_parts_and_misses():
    rows = dict(unmet.rows(REPO / "build"))
    for part in ("cells", "placer", "router", "checker", "sizing", "liberty", "opensta", "block",
                 "corners", "faults:liberty", "faults:block", "pex:rc"):
        assert part in rows, part
    assert "no wire resistance in HBT cells" in rows["pex:rc"]
    assert any(k.startswith("test:") for k in rows)


def test_failed_gate_is_listed():
    r = {"cell": "c", "gates": {"drc:c": {"pass": False, "detail": {"M1.b": 1}},
                                "lvs:c": {"pass": True, "detail": "match"}}, "figures": {}}
    assert unmet.build_rows(r) == [("c:drc:c", "gate failed: {'M1.b': 1}")]


def test_no_results_fails(tmp_path):
    p = subprocess.run([sys.executable, "-m", "nodebridge.unmet", "--build", str(tmp_path)],
                       cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 1 and "cannot make the list" in p.stderr
