"""The one list of unmet items: every entry of the mission's checklist
(checklist.toml) not built yet, every built entry whose gate did not run or
did not pass, the listed misses (tests/known_misses.toml), every failed gate
and every figure not met in the build's results, and every CI corner not
simulated.  Printed by CI (make test) and by `make unmet`.

A gate of the checklist is either "<cell>:<gate>", read from
results["gates"] of build/<cell>/07_views/results.json (it must be there and
pass), or a pytest node id "tests/<file>.py::<test>", which must be
collected from tests/ (`pytest --collect-only`); make test runs every
collected test and stops on a failure before it prints this list.

A row does not fail CI; a list that cannot be made (no build results, an
unreadable results file, a missing or garbled checklist, a test collection
that cannot run) does: exit code 1.

Usage: python -m nodebridge.unmet [--build DIR] [--checklist FILE]
"""
import argparse
import json
import subprocess
import sys
import tomllib
from pathlib import Path

from .spec import ROOT, load_spec

CHECKLIST = ROOT / "checklist.toml"
KINDS = ("input", "cell", "view", "part", "invariant", "proof", "fault", "ci", "found", "later")


class ListError(Exception):
    """The list cannot be made."""


def _text(v):
    return isinstance(v, str) and v.strip() != ""


def is_test_id(gate):
    return "::" in gate


def load_checklist(path=CHECKLIST):
    """The checklist's entries; raises ListError on a missing file, bad TOML
    or an entry that breaks the format described in the file's header."""
    path = Path(path)
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except FileNotFoundError:
        raise ListError(f"no checklist at {path}") from None
    except tomllib.TOMLDecodeError as e:
        raise ListError(f"{path}: not TOML: {e}") from None
    items = data.get("item")
    if set(data) != {"item"} or not isinstance(items, list) or not items:
        raise ListError(f"{path}: expected only [[item]] entries, found keys {sorted(data)}")
    seen = set()
    for n, it in enumerate(items, 1):
        where = f"{path}: item {n} ({it.get('id', 'no id')})"
        if not isinstance(it, dict):
            raise ListError(f"{where}: not a table")
        for key in ("id", "kind", "text"):
            if not _text(it.get(key)):
                raise ListError(f"{where}: '{key}' missing or empty")
        if it["id"] in seen:
            raise ListError(f"{where}: id given twice")
        seen.add(it["id"])
        if it["kind"] not in KINDS:
            raise ListError(f"{where}: kind '{it['kind']}' is none of {', '.join(KINDS)}")
        if not isinstance(it.get("built"), bool):
            raise ListError(f"{where}: 'built' must be true or false")
        if it["built"]:
            gates = it.get("gates")
            if not isinstance(gates, list) or not gates or not all(_text(g) for g in gates):
                raise ListError(f"{where}: built, but 'gates' is not a list of gate names")
            for g in gates:
                if is_test_id(g):
                    if not g.startswith("tests/") or ".py::" not in g:
                        raise ListError(f"{where}: test gate '{g}' is not a node id tests/<file>.py::<test>")
                elif ":" not in g:
                    raise ListError(f"{where}: gate '{g}' is neither <cell>:<gate> nor a test node id")
            if "reason" in it:
                raise ListError(f"{where}: built, but has a reason for not being built")
        else:
            if not _text(it.get("reason")):
                raise ListError(f"{where}: not built, but no reason")
            if "gates" in it:
                raise ListError(f"{where}: not built, but names gates")
        extra = set(it) - {"id", "kind", "text", "built", "gates", "reason"}
        if extra:
            raise ListError(f"{where}: unknown keys {sorted(extra)}")
    return items


def load_results(build_dir):
    """{cell: results} of every build/<cell>/07_views/results.json; raises
    ListError when there is none or one cannot be read."""
    files = sorted(Path(build_dir).glob("*/07_views/results.json"))
    if not files:
        raise ListError(f"no build results under {build_dir} (run make cells first)")
    out = {}
    for f in files:
        try:
            r = json.loads(f.read_text())
        except (OSError, ValueError) as e:
            raise ListError(f"{f}: unreadable: {e}") from None
        if not isinstance(r, dict) or not _text(r.get("cell")) or not isinstance(r.get("gates"), dict) \
                or not isinstance(r.get("figures"), dict):
            raise ListError(f"{f}: no cell, gates or figures")
        for g, v in r["gates"].items():
            if not isinstance(v, dict) or not isinstance(v.get("pass"), bool) or "detail" not in v:
                raise ListError(f"{f}: gate {g} has no pass/detail")
        figs = r.get("unmet_figures", [])
        if not isinstance(figs, list) or not all(isinstance(m, dict) and _text(m.get("id")) and _text(m.get("text"))
                                                 for m in figs):
            raise ListError(f"{f}: unmet_figures is not a list of {{id, text}}")
        if r["cell"] in out:
            raise ListError(f"{f}: a second results file of cell {r['cell']}")
        out[r["cell"]] = r
    return out


def collected_tests(node_ids, root=ROOT):
    """The node ids among node_ids that pytest collects from their files
    under root (an id of a missing file is not collected); raises ListError
    when the collection cannot run."""
    files = sorted({n.split("::")[0] for n in node_ids if (Path(root) / n.split("::")[0]).is_file()})
    if not files:
        return set()
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider", *files],
                       cwd=root, capture_output=True, text=True)
    if p.returncode not in (0, 5):      # 5: no test collected
        raise ListError(f"pytest could not collect {', '.join(files)} (exit {p.returncode}): "
                        + (p.stdout + p.stderr).strip()[-800:])
    return {line.strip() for line in p.stdout.splitlines()} & set(node_ids)


def gate_problems(items, results, collected):
    """Rows (id, why) for each built entry whose gate did not run or pass.
    results: {cell: results}; collected: the test node ids pytest collects."""
    out = []
    for it in items:
        if not it["built"]:
            continue
        for g in it["gates"]:
            if is_test_id(g):
                if g not in collected:
                    out.append((it["id"], f"marked built, but test {g} is not collected from tests/"))
                continue
            cell, gate = g.split(":", 1)
            v = results.get(cell, {}).get("gates", {}).get(gate)
            if v is None:
                out.append((it["id"], f"marked built, but gate {g} did not run (not in the build's results)"))
            elif not v["pass"]:
                out.append((it["id"], f"marked built, but gate {g} failed: {v['detail']}"))
    return out


def unbuilt_rows(items):
    return [(it["id"], f"not built: {it['text']} -- {' '.join(it['reason'].split())}")
            for it in items if not it["built"]]


def build_rows(results):
    """Rows for gates that failed and figures not met in one build's results."""
    rows = []
    cell = results["cell"]
    for gate, v in results["gates"].items():
        if not v["pass"]:
            rows.append((f"{cell}:{gate}", f"gate failed: {v['detail']}"))
    for m in results.get("unmet_figures", []):
        rows.append((f"{cell}:{m['id']}", f"figure not met: {m['text']}"))
    return rows


def listed_misses():
    """Planted test cases that are known not to be caught (tests/known_misses.toml)."""
    path = ROOT / "tests" / "known_misses.toml"
    with open(path, "rb") as f:
        return [(f"test:{m['id']}", "listed miss: " + " ".join(m["reason"].split()))
                for m in tomllib.load(f)["miss"]]


def rows(build_dir, checklist=CHECKLIST):
    items = load_checklist(checklist)
    results = load_results(build_dir)
    tests = [g for it in items if it["built"] for g in it["gates"] if is_test_id(g)]
    out = unbuilt_rows(items) + gate_problems(items, results, collected_tests(tests)) + listed_misses()
    ci = [k for k, c in load_spec()["supply"]["corners"].items() if c["ci"]]
    for cell, r in results.items():
        out += build_rows(r)
        for c in ci:
            if c not in r["figures"]:
                out.append((f"{cell}:sim:{c}", "CI corner not simulated"))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nodebridge.unmet")
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--checklist", default=str(CHECKLIST))
    a = ap.parse_args(argv)
    try:
        items = rows(a.build, a.checklist)
    except Exception as e:
        print(f"unmet: cannot make the list: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    print(f"Unmet ({len(items)} rows):")
    for what, why in items:
        print(f"  - {what}: {why}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
