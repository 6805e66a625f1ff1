"""The bias cell's datasheet figures (the build's bias bench) agree with the
independent second bench of the same build, at every corner and level, to
the tolerances of nodebridge.xcheck_bias.compare."""
import json

import pytest

from conftest import REPO
from nodebridge import xcheck_bias

CELL = "cml_bias_sleep"


def results():
    p = REPO / "build" / CELL / "07_views" / "results.json"
    if not p.is_file():
        pytest.fail(f"no build results for {CELL}: run `make cells` first")
    return json.loads(p.read_text())


@pytest.mark.parametrize("level", ["post-layout", "schematic"])
@pytest.mark.parametrize("corner", ["typical", "slow"])
def test_bias_bench_agrees_with_second_bench(corner, level):
    r = results()
    res = r if level == "post-layout" else r["schematic"]
    assert xcheck_bias.compare(res["figures"][corner], res["xcheck"][corner]) == []


# ngspice's own lines around an operating point that dynamic gmin stepping
# failed to find and true gmin stepping then found (the fast corner's log of
# cml_bias_sleep's RC extraction, 2026-12-17)
ATTEMPT = ["Note: Starting dynamic gmin stepping",
           "Warning: singular matrix:  check node xbias.n_3__s3_metal1",
           "",
           "Warning: Dynamic gmin stepping failed",
           "Note: Starting true gmin stepping",
           "Note: True gmin stepping completed"]


def test_singular_inside_an_abandoned_attempt_is_not_a_failure():
    from nodebridge.xcheck_bias import fallback_lines
    assert fallback_lines(ATTEMPT) == {1, 3}


def test_singular_without_a_completed_fallback_fails():
    from nodebridge.xcheck_bias import fallback_lines
    assert fallback_lines(ATTEMPT[:4] + ["Note: Starting true gmin stepping", "Warning: True gmin stepping failed"]) == set()


def test_singular_outside_the_attempt_fails():
    from nodebridge.xcheck_bias import fallback_lines
    lines = ["Warning: singular matrix:  check node x", "Note: Starting dynamic gmin stepping"] + ATTEMPT[2:]
    assert 0 not in fallback_lines(lines) and 3 in fallback_lines(lines)
