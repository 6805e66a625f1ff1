"""Abutment-array gate: one net per rail and track in each slice.

The array (slice_tap | cml_buf_x1 | cml_buf_x1 | slice_tap, three slices) is
drawn from a copy of the repository, with one planted patch or none, and
judged twice: the kit LVS in deep mode against the reference that
instantiates the hand-drawn cell netlists by position, and the rail check
(array.rail_faults: nets of the drawn Metal1-Metal3 stack, probed along
every rail and track of every slice).  The gate passes only when both do.

The kit deck purges layout nets that reach no device, so a break in a rail
or track that passes through the cells reaching no device (SLEEP, VDD in
this array) does not fail its LVS; in runs here (kit LVS, deep mode) the
SLEEP and VDD gaps matched and the VSS gap did not.  The rail check is what
fails those cases; the tests below assert the gate's verdict and which
check named which net."""
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from faults import apply, copy_repo, draw_array
from nodebridge import array, draw, lvs
from nodebridge.cells import DRAW
from nodebridge.spec import load_cell

ROW = ["slice_tap", "cml_buf_x1", "cml_buf_x1", "slice_tap"]
NAME = "cml_buf_x1_array"
CASES = {  # patch -> (nets the rail check must name, kit LVS must fail)
    None: (set(), False),
    "array_sleep_gap.patch": ({"SLEEP_r0", "SLEEP_r1", "SLEEP_r2"}, False),
    "array_vdd_gap.patch": ({"VDD_r0", "VDD_r1", "VDD_r2"}, False),
    "array_vss_gap.patch": ({"VSS_e0", "VSS_e2"}, True),
    "array_vdd_sleep_short.patch": ({"SLEEP_r0", "SLEEP_r1", "SLEEP_r2"}, False),
}


@pytest.fixture(scope="module")
def verdicts(tmp_path_factory):
    # the folders are made here, not in the threads: pytest makes its base
    # temporary folder on the first call, and two threads doing so at once
    # made two of them (seen in a clean-clone CI run)
    tmps = {p: tmp_path_factory.mktemp((p or "unpatched").replace(".", "_")) for p in CASES}

    def one(patch):
        tmp = tmps[patch]
        copy = copy_repo(tmp / "repo")
        if patch:
            apply(patch, copy)
        gds, ref, rails = draw_array(copy, NAME, ROW, tmp / "array")
        return lvs.check(gds, NAME, ref, tmp / "lvs", deep=True), rails
    with ThreadPoolExecutor(max_workers=2) as ex:
        futures = {p: ex.submit(one, p) for p in CASES}
        return {p: f.result() for p, f in futures.items()}


@pytest.mark.parametrize("patch", list(CASES), ids=lambda p: p or "unpatched")
def test_array_gate(verdicts, patch):
    match, rails = verdicts[patch]
    nets, lvs_fails = CASES[patch]
    if patch is None:
        assert match is True and rails == [], (match, rails)
        return
    assert not (match and not rails), f"{patch}: the array gate passed a damaged array"
    named = {f.split(":")[0].split(" and ")[0] for f in rails}
    assert named == nets, rails
    if lvs_fails:
        assert match is False, f"{patch}: the kit LVS matched a rail cut between devices"


def test_short_names_both_nets(verdicts):
    _, rails = verdicts["array_vdd_sleep_short.patch"]
    assert rails and all(f.startswith("SLEEP_r") and f" and VDD_r{f[7]} are one net" in f for f in rails), rails


# ---- in-process: labels and the reference of the array as drawn here
@pytest.fixture(scope="module")
def drawn(spec):
    ly = db.Layout()
    ly.dbu = 0.001
    made = {n: (DRAW[n](ly, spec, load_cell(n, spec)), load_cell(n, spec)["ports"]) for n in dict.fromkeys(ROW)}
    row = [made[n] for n in ROW]
    top, text, ports = array.build(ly, spec, row, rows=3, name=NAME)
    return ly, top, text, ports, row


def slice_nets(spec):
    s = spec["slice"]
    return [r["net"] for r in s["rails"] + list(s["tracks"].values())]


def test_each_rail_and_track_labelled_once(spec, drawn):
    ly, top, _, ports, _ = drawn
    texts = [sh.text_string for li in ly.layer_indexes() for sh in top.shapes(li).each() if sh.is_text()]
    rail_names = {array.slice_net(spec, n, r) for n in slice_nets(spec) for r in range(3)}
    for name in rail_names:
        assert texts.count(name) == 1, (name, texts.count(name))
    # VSS_e0 VCC_e1 VSS_e2 VCC_e3 (mirrored neighbours share the edge rail) and 3 x VDD, VBN, SLEEP
    assert len(rail_names) == 4 + 3 * 3


def test_reference_joins_every_instance_to_its_slice_nets(spec, drawn):
    _, _, text, _, row = drawn
    lines = [l.split() for l in text.splitlines() if l.startswith("X")]
    assert len(lines) == 3 * len(ROW)
    for words in lines:
        r, k = (int(v) for v in words[0][1:].split("_"))
        cell_ports = row[k][1]
        assert words[-1] == ROW[k] and len(words) == len(cell_ports) + 2
        for port, net in zip(cell_ports, words[1:-1]):
            want = array.slice_net(spec, port, r) or f"{port}_r{r}c{k}"
            assert net == want, (words[0], port, net)


def test_missing_track_is_a_fault(spec, drawn):
    """A cell that draws no rails at all: every probe in it finds no metal."""
    ly = db.Layout()
    ly.dbu = 0.001
    tap = DRAW["slice_tap"](ly, spec, load_cell("slice_tap", spec))
    bare = draw.Drawing(ly, "bare", tap.width, tap.height)
    draw.boundary(bare)
    for net, shapes in tap.pins.items():
        bare.pins[net] = shapes
    row = [(tap, load_cell("slice_tap", spec)["ports"]), (bare, load_cell("slice_tap", spec)["ports"])]
    top, _, _ = array.build(ly, spec, row, rows=1, name="bare_array")
    faults = array.rail_faults(ly, top, spec, row, rows=1)
    assert len([f for f in faults if "in bare (slot 1)" in f]) == 3 * len(slice_nets(spec)), faults
