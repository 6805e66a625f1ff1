"""Harness for planted faults: a copy of the repository with one patch of
tests/patches applied, drawn and checked by the project's own stages."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
PATCHES = REPO / "tests" / "patches"
PARTS = ("nodebridge", "cells", "spec", "benches")


def copy_repo(dst):
    dst = Path(dst)
    for part in PARTS:
        shutil.copytree(REPO / part, dst / part, ignore=shutil.ignore_patterns("__pycache__"))
    return dst


def apply(patch, where):
    """Apply tests/patches/<patch> in the folder where; raises if it does not apply."""
    path = PATCHES / patch
    head = path.read_text().splitlines()[:3]
    if not any("deliberate test bug" in line.lower() for line in head):
        raise AssertionError(f"{patch}: its first lines do not say it is a deliberate test bug")
    subprocess.run(["git", "apply", "-p1", str(path)], cwd=where, check=True)


def draw(copy, cell, gds):
    """Draw `cell` with the copy's own code; returns the GDS path."""
    env = dict(os.environ, PYTHONPATH=str(copy))
    subprocess.run([sys.executable, "-m", "nodebridge.cells", cell, str(gds)], cwd=copy, env=env, check=True)
    return Path(gds)


def draw_array(copy, name, cells, out, rows=3):
    """Draw the abutment array of `cells` (one row, left to right) in `rows`
    slices with the copy's own code (python -m nodebridge.array); returns
    (GDS, LVS reference, the rail check's faults)."""
    env = dict(os.environ, PYTHONPATH=str(copy))
    out = Path(out)
    subprocess.run([sys.executable, "-m", "nodebridge.array", name, str(out), *cells, "--rows", str(rows)],
                   cwd=copy, env=env, check=True)
    return out / f"{name}.gds", out / f"{name}.cdl", json.loads((out / f"{name}_rails.json").read_text())


def patched_gds(tmp, patch, cell="cml_buf_x1"):
    """A copy of the repository, the patch applied (None: unpatched), the cell drawn."""
    copy = copy_repo(Path(tmp) / "repo")
    if patch:
        apply(patch, copy)
    return draw(copy, cell, Path(tmp) / f"{cell}.gds")
