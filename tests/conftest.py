"""Shared fixtures.  The suite reads the outputs of `make cells` (build/);
a missing build is a failure, never a skip."""
import json
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

CELL = "cml_buf_x1"


@pytest.fixture(scope="session")
def build_dir():
    d = REPO / "build" / CELL
    if not (d / "07_views" / "results.json").is_file():
        pytest.fail(f"no build results in {d}: run `make cells` first")
    return d


@pytest.fixture(scope="session")
def results(build_dir):
    return json.loads((build_dir / "07_views" / "results.json").read_text())


@pytest.fixture(scope="session")
def spec():
    from nodebridge.spec import load_spec
    return load_spec()
