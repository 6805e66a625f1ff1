"""LVS gate: planted faults fail through the kit LVS's verdict, the unpatched
copy matches; a run without a verdict is a failure.

Layout faults (patches to a copy of the drawer or the cell description):
the only contact of the tail gate removed, the tail net cut, the tail
sg13_hv_nmos W and the load rppd l one drawable step past the deck's
tolerance (it sets none for these).  Reference fault: ports A and AN
swapped in the cell's .subckt line; the kit deck compares top-level ports
by name, so the swap is caught where the array instantiates the cell by
position (LVS of the abutment array, deep mode)."""
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from faults import PATCHES, apply, patched_gds
from nodebridge import lvs

CELL = "cml_buf_x1"
LAYOUT_CASES = [None, "lvs_gate_contact.patch", "lvs_tail_cut.patch", "lvs_mos_w.patch", "lvs_rppd_l.patch"]


@pytest.fixture(scope="module")
def layout_verdicts(tmp_path_factory, build_dir):
    ref = build_dir / "01_netlist" / f"{CELL}.cdl"

    def one(patch, tmp):
        gds = patched_gds(tmp, patch)
        return lvs.check(gds, CELL, ref, tmp / "lvs")
    tmps = {p: tmp_path_factory.mktemp((p or "unpatched").replace(".", "_")) for p in LAYOUT_CASES}
    with ThreadPoolExecutor(max_workers=len(LAYOUT_CASES)) as ex:
        futures = {p: ex.submit(one, p, tmps[p]) for p in LAYOUT_CASES}
        return {p: f.result() for p, f in futures.items()}


@pytest.mark.parametrize("patch", LAYOUT_CASES, ids=lambda p: p or "unpatched")
def test_layout_fault(layout_verdicts, patch):
    if patch is None:
        assert layout_verdicts[patch] is True, "the unpatched copy must match"
    else:
        assert layout_verdicts[patch] is False, f"{patch}: LVS matched a damaged layout"


@pytest.fixture(scope="module")
def swapped_reference(tmp_path_factory, build_dir):
    tmp = tmp_path_factory.mktemp("swap")
    shutil.copy(build_dir / "01_netlist" / f"{CELL}_array.cdl", tmp)
    apply("lvs_port_swap.patch", tmp)
    return tmp / f"{CELL}_array.cdl"


def test_port_swap_fails_array_lvs(build_dir, swapped_reference, tmp_path):
    top = f"{CELL}_array"
    assert lvs.check(build_dir / f"{top}.gds", top, swapped_reference, tmp_path / "lvs", deep=True) is False


def test_build_lvs_gates(results):
    """The unpatched cell, tap cell and array (the control of the port swap) match in this build."""
    for top in (CELL, "slice_tap", f"{CELL}_array"):
        assert results["gates"][f"lvs:{top}"]["pass"], results["gates"][f"lvs:{top}"]


def test_patches_say_what_they_are():
    for p in PATCHES.glob("*.patch"):
        assert "deliberate test bug" in "\n".join(p.read_text().splitlines()[:3]).lower(), p


# ---- no verdict is a failure
@pytest.mark.parametrize("rc,text", [
    (0, "Starting SG13G2 LVS Comparison\n"),                 # no verdict at all
    (1, "INFO : Congratulations! Netlists match.\n"),        # a crash with a pass-looking line
    (0, "INFO : Congratulations! Netlists match.\nERROR : Netlists don't match\n"),  # both
], ids=["no-verdict", "crash-with-pass-line", "both-verdicts"])
def test_log_without_a_clean_verdict_fails(tmp_path, rc, text):
    log = tmp_path / "lvs_stdout.txt"
    log.write_text(text)
    with pytest.raises(lvs.LVSError):
        lvs.verdict(rc, log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(lvs.LVSError):
        lvs.verdict(0, tmp_path / "none.txt")


def test_verdict_reads_match_and_mismatch(tmp_path):
    log = tmp_path / "lvs_stdout.txt"
    log.write_text("INFO : Congratulations! Netlists match.\n")
    assert lvs.verdict(0, log) is True
    log.write_text("ERROR : Netlists don't match\n")
    assert lvs.verdict(0, log) is False


def test_missing_reference_fails(build_dir, tmp_path):
    with pytest.raises(lvs.LVSError):
        lvs.check(build_dir / f"{CELL}.gds", CELL, tmp_path / "none.cdl", tmp_path / "lvs")


def test_garbled_layout_fails(build_dir, tmp_path):
    gds = tmp_path / f"{CELL}.gds"
    gds.write_bytes(b"this is not a GDS stream\n" * 10)
    with pytest.raises(lvs.LVSError):
        lvs.check(gds, CELL, build_dir / "01_netlist" / f"{CELL}.cdl", tmp_path / "lvs")


def test_garbled_reference_fails(build_dir, tmp_path):
    """A reference whose rppd line lost its body terminal: the kit's reader stops, no verdict."""
    text = (build_dir / "01_netlist" / f"{CELL}.cdl").read_text()
    line = next(l for l in text.splitlines() if l.startswith("RRL1 "))
    ref = tmp_path / "ref.cdl"
    ref.write_text(text.replace(line, "RRL1 VCC YN rppd w=0.5e-6 l=1.2e-6 b=0 m=1"))
    with pytest.raises(lvs.LVSError):
        lvs.check(build_dir / f"{CELL}.gds", CELL, ref, tmp_path / "lvs")
