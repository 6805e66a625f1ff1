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
