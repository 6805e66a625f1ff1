"""DRC gate: planted spacing faults one grid step (5 nm) below the rule fail
through the kit DRC's verdict; the same spacing exactly at the rule and the
unpatched copy pass.  A missing or garbled report is a failure."""
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from faults import patched_gds
from nodebridge import drc

CASES = {  # patch -> rule that must fail (None: must pass)
    None: None,
    "drc_m1_below.patch": "M1.b",
    "drc_m1_at.patch": None,
    "drc_m2_below.patch": "M2.b",
    "drc_m2_at.patch": None,
}


@pytest.fixture(scope="module")
def verdicts(tmp_path_factory):
    def one(patch, tmp):
        gds = patched_gds(tmp, patch)
        return drc.check(gds, "cml_buf_x1", tmp / "drc")
    tmps = {p: tmp_path_factory.mktemp((p or "unpatched").replace(".", "_")) for p in CASES}
    with ThreadPoolExecutor(max_workers=len(CASES)) as ex:
        futures = {p: ex.submit(one, p, tmps[p]) for p in CASES}
        return {p: f.result() for p, f in futures.items()}


@pytest.mark.parametrize("patch", list(CASES), ids=lambda p: p or "unpatched")
def test_planted_spacing(verdicts, patch):
    rule = CASES[patch]
    v = verdicts[patch]
    if rule is None:
        assert v == {}, f"{patch}: expected clean, got {v}"
    else:
        assert set(v) == {rule}, f"{patch}: expected only {rule}, got {v}"


def test_build_drc_clean(results):
    for top in ("cml_buf_x1", "slice_tap", "cml_buf_x1_array"):
        assert results["gates"][f"drc:{top}"]["pass"], results["gates"][f"drc:{top}"]


def copy_report(build_dir, tmp_path):
    src = build_dir / "02_drc" / "cml_buf_x1"
    dst = tmp_path / "drc"
    shutil.copytree(src, dst)
    return dst


def test_report_as_built_reads_clean(build_dir, tmp_path):
    assert drc.read_report(copy_report(build_dir, tmp_path), "cml_buf_x1") == {}


def test_no_report_fails(build_dir, tmp_path):
    d = copy_report(build_dir, tmp_path)
    for f in d.glob("*.lyrdb"):
        f.unlink()
    with pytest.raises(drc.DRCError):
        drc.read_report(d, "cml_buf_x1")


def test_garbled_report_fails(build_dir, tmp_path):
    d = copy_report(build_dir, tmp_path)
    for f in d.glob("*_full.lyrdb"):
        f.write_text(f.read_text()[:500])
    with pytest.raises(drc.DRCError):
        drc.read_report(d, "cml_buf_x1")


def test_report_without_extra_rules_fails(build_dir, tmp_path):
    d = copy_report(build_dir, tmp_path)
    for f in list(d.glob("*.txt")) + list(d.glob("drc_run_*.log")):
        f.write_text(f.read_text().replace("Completed running Sg13g2_maximal checks", ""))
    with pytest.raises(drc.DRCError):
        drc.read_report(d, "cml_buf_x1")


def test_report_of_other_cell_fails(build_dir, tmp_path):
    with pytest.raises(drc.DRCError):
        drc.read_report(copy_report(build_dir, tmp_path), "slice_tap")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(drc.DRCError):
        drc.check(tmp_path / "none.gds", "cml_buf_x1", tmp_path / "drc")


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "cml_buf_x1.gds"
    gds.write_bytes(b"this is not a GDS stream\n" * 10)
    with pytest.raises(drc.DRCError):
        drc.check(gds, "cml_buf_x1", tmp_path / "drc")


def test_layout_without_the_top_cell_fails(build_dir, tmp_path):
    with pytest.raises(drc.DRCError):
        drc.check(build_dir / "cml_buf_x1.gds", "no_such_cell", tmp_path / "drc")
