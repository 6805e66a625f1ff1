"""The one list of unmet figures: every cell, view, part, corner and fault of
the mission not built yet, and every figure or gate not met in the last
build.  Printed by CI (make test) and by `make unmet`.

It is empty only when all is built and met.  A miss does not fail CI; a
list that cannot be made (no build results, an unreadable results file)
does: exit code 1.

Usage: python -m nodebridge.unmet [--build DIR]
"""
import argparse
import json
import sys
import tomllib
from pathlib import Path

from .spec import ROOT, load_spec

# Parts of the mission not built yet, each with the reason it is unmet.
MISSION = [
    ("cells", "nine further cells of the mission (CML/ECL and CML-to-CMOS converter slices, "
              "drives and the bias/sleep column): not built; no issue has named them yet"),
    ("placer", "z3 device ordering and diffusion sharing: not built (cml_buf_x1 uses a fixed "
               "placement derived from the spec)"),
    ("router", "OR-Tools CP-SAT assignment of Metal1/Metal2 tracks and pin columns: not built"),
    ("checker", "independent checker of the solved geometry (spacing, pin access): not built"),
    ("sizing", "sizing loop (each point redrawn, checked, extracted, simulated) and its report: not built"),
    ("liberty", "Liberty views of the CMOS-output cells: not built (no CMOS-output cell yet)"),
    ("opensta", "OpenSTA checks of the Liberty views and SDC: not built"),
    ("block", "routed block (converter column beside a driver column, OpenROAD flow, kit DRC and LVS "
              "of the block): not built"),
    ("corners", "corners beyond typical and slow run only by `make corners` (fast: mos_ff, hbt_bcs, "
                "res_bcs, -40 C), not in CI"),
    ("faults:liberty", "planted Liberty faults: not built (no Liberty yet)"),
    ("faults:block", "planted block faults: not built (no block yet)"),
    ("pex:rc", "no wire resistance in HBT cells: klayout-pex's RC mode stops on the npn13G2 layer "
               "(emwind_drw), so only 2.5D coupling capacitance is extracted"),
]


def build_rows(results):
    """Rows for gates that failed and corners that did not run in one build's results."""
    rows = []
    cell = results["cell"]
    for gate, v in results["gates"].items():
        if not v["pass"]:
            rows.append((f"{cell}:{gate}", f"gate failed: {v['detail']}"))
    return rows


def listed_misses():
    """Planted test cases that are known not to be caught (tests/known_misses.toml)."""
    path = ROOT / "tests" / "known_misses.toml"
    with open(path, "rb") as f:
        return [(f"test:{m['id']}", "listed miss: " + " ".join(m["reason"].split()))
                for m in tomllib.load(f)["miss"]]


def rows(build_dir):
    spec = load_spec()
    out = list(MISSION) + listed_misses()
    ci = [k for k, c in spec["supply"]["corners"].items() if c["ci"]]
    files = sorted(Path(build_dir).glob("*/07_views/results.json"))
    if not files:
        raise RuntimeError(f"no build results under {build_dir} (run make cells first)")
    for f in files:
        r = json.loads(f.read_text())
        out += build_rows(r)
        for c in ci:
            if c not in r["figures"]:
                out.append((f"{r['cell']}:sim:{c}", "CI corner not simulated"))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nodebridge.unmet")
    ap.add_argument("--build", default=str(ROOT / "build"))
    a = ap.parse_args(argv)
    try:
        items = rows(a.build)
    except Exception as e:
        print(f"unmet: cannot make the list: {e}", file=sys.stderr)
        return 1
    print(f"Unmet ({len(items)} rows):")
    for what, why in items:
        print(f"  - {what}: {why}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
