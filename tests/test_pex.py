"""to_ngspice on small netlists in klayout-pex 0.6.12's format (tests/cases/pex/).

good.spice is trimmed from a kpex run on cml_buf_x1; the others are edits of it.
No kpex or ngspice run here.
"""
from pathlib import Path

import pytest

from nodebridge import pex

CASES = Path(__file__).parent / "cases" / "pex"
PORTS = ["A", "AN", "Y", "YN", "VBN", "VCC", "VSS"]
CELL = "cml_buf_x1"

EXPECTED_DEVICES = [
    "X_1 VSS SUB ptap1",
    "X_2 YN VCC SUB rppd w=5e-07 l=1.2e-06 ps=0 b=0 m=1",
    "X_3 Y VCC SUB rppd w=5e-07 l=1.2e-06 ps=0 b=0 m=1",
    "X_4 TAIL VBN VSS SUB sg13_lv_nmos w=2e-06 l=5e-07 as=6.8e-13 ad=3.8e-13"
    " ps=4.68e-06 pd=2.38e-06 ng=1",
    "X_5 VSS VBN TAIL SUB sg13_lv_nmos w=2e-06 l=5e-07 as=3.8e-13 ad=6.8e-13"
    " ps=2.38e-06 pd=4.68e-06 ng=1",
    "X_6 YN A TAIL SUB npn13G2 le=9e-07 we=7e-08 Nx=1",
    "X_7 Y AN TAIL SUB npn13G2 le=9e-07 we=7e-08 Nx=1",
]


def body(path):
    return [l for l in path.read_text().splitlines() if l and not l.startswith("*")]


def test_good_converts(tmp_path):
    out = pex.to_ngspice(CASES / "good.spice", tmp_path / "x.spice", CELL, PORTS)
    lines = body(out)
    assert lines[0] == ".subckt cml_buf_x1 A AN Y YN VBN VCC VSS"
    assert lines[-1] == ".ends cml_buf_x1"
    assert [l for l in lines if l.startswith("X")] == EXPECTED_DEVICES
    caps = [l for l in lines if l.startswith("C")]
    assert len(caps) == 8
    assert "Cext_38 SUB Y 0.564996f" in caps
    assert "Cext_3 A TAIL 0.116844f" in caps
    assert len(lines) == 2 + len(EXPECTED_DEVICES) + len(caps)
    text = out.read_text()
    assert "sub!" not in text and "$" not in text


def test_port_order_follows_argument(tmp_path):
    ports = ["VSS", "VCC", "VBN", "YN", "Y", "AN", "A"]
    out = pex.to_ngspice(CASES / "good.spice", tmp_path / "x.spice", CELL, ports)
    assert body(out)[0] == ".subckt cml_buf_x1 " + " ".join(ports)


def test_labelled_port_can_be_exposed(tmp_path):
    out = pex.to_ngspice(CASES / "good.spice", tmp_path / "x.spice", CELL, PORTS + ["TAIL"])
    assert body(out)[0].endswith(" VSS TAIL")


def test_unnamed_nets_renamed(tmp_path):
    src = (CASES / "good.spice").read_text().replace("TAIL", r"\$I7")
    (tmp_path / "in.spice").write_text(src)
    out = pex.to_ngspice(tmp_path / "in.spice", tmp_path / "x.spice", CELL, PORTS)
    assert "X_6 YN A n_I7 SUB npn13G2 le=9e-07 we=7e-08 Nx=1" in body(out)


def test_empty_raises(tmp_path):
    with pytest.raises(ValueError, match="empty"):
        pex.to_ngspice(CASES / "empty.spice", tmp_path / "x.spice", CELL, PORTS)


def test_comments_only_raises(tmp_path):
    (tmp_path / "in.spice").write_text("* only a comment\n\n")
    with pytest.raises(ValueError, match="empty"):
        pex.to_ngspice(tmp_path / "in.spice", tmp_path / "x.spice", CELL, PORTS)


def test_unknown_device_raises(tmp_path):
    with pytest.raises(ValueError, match="unknown device model 'rsil'.*X\\$8"):
        pex.to_ngspice(CASES / "unknown_device.spice", tmp_path / "x.spice", CELL, PORTS)


def test_garbled_line_raises(tmp_path):
    with pytest.raises(ValueError, match="Cext_41 Y YN"):
        pex.to_ngspice(CASES / "garbled_line.spice", tmp_path / "x.spice", CELL, PORTS)


@pytest.mark.parametrize("old,new", [
    ("Cext_1 A AN 0.00537015f", "L1 A AN 1n"),                 # unknown element
    ("Nx=1 m=1\nX$7", "Nx=1 m=1 dtemp=3\nX$7"),                # unknown parameter
    ("l=1.2e-06 ps=0 b=0 m=1\nX$3", "l=1.2x ps=0 b=0 m=1\nX$3"),  # not a number
    ("X$1 VSS sub! ptap1", "X$1 VSS ptap1"),                   # too few terminals
    (".ENDS cml_buf_x1", ".ENDS cml_buf_x1\n.param x=1"),      # text after .ends
    ("\n.SUBCKT", "\n.option foo\n.SUBCKT"),                   # text before .subckt
])
def test_other_bad_lines_raise(tmp_path, old, new):
    src = (CASES / "good.spice").read_text()
    assert old in src
    (tmp_path / "in.spice").write_text(src.replace(old, new, 1))
    with pytest.raises(ValueError):
        pex.to_ngspice(tmp_path / "in.spice", tmp_path / "x.spice", CELL, PORTS)


def test_missing_port_raises(tmp_path):
    with pytest.raises(ValueError, match="VDD"):
        pex.to_ngspice(CASES / "good.spice", tmp_path / "x.spice", CELL,
                       ["A", "AN", "Y", "YN", "VBN", "VDD", "VSS"])
    assert not (tmp_path / "x.spice").exists()


def test_duplicate_port_raises(tmp_path):
    with pytest.raises(ValueError, match="duplicates"):
        pex.to_ngspice(CASES / "good.spice", tmp_path / "x.spice", CELL, PORTS + ["A"])


def test_wrong_cell_raises(tmp_path):
    with pytest.raises(ValueError, match="not cell"):
        pex.to_ngspice(CASES / "good.spice", tmp_path / "x.spice", "cml_buf_x2", PORTS)


def test_substrate_without_tap_raises(tmp_path):
    src = (CASES / "good.spice").read_text().replace("X$1 VSS sub! ptap1\n", "")
    (tmp_path / "in.spice").write_text(src)
    with pytest.raises(ValueError, match="no ptap1"):
        pex.to_ngspice(tmp_path / "in.spice", tmp_path / "x.spice", CELL, PORTS)


def test_reserved_label_raises(tmp_path):
    src = (CASES / "good.spice").read_text().replace("TAIL", "SUB")
    (tmp_path / "in.spice").write_text(src)
    with pytest.raises(ValueError, match="reserved"):
        pex.to_ngspice(tmp_path / "in.spice", tmp_path / "x.spice", CELL, PORTS)


def test_tap_resistance_from_area_and_perimeter(tmp_path):
    # the kit's default 0.78 um tap gives the model's default R=262.8
    src = (CASES / "good.spice").read_text().replace(
        "X$1 VSS sub! ptap1", "X$1 VSS sub! ptap1 A=0.6084p P=3.12u")
    (tmp_path / "in.spice").write_text(src)
    out = pex.to_ngspice(tmp_path / "in.spice", tmp_path / "x.spice", CELL, PORTS)
    tap = [l for l in body(out) if l.startswith("X_1 ")]
    assert len(tap) == 1 and tap[0].startswith("X_1 VSS SUB ptap1 R=")
    assert float(tap[0].split("R=")[1]) == pytest.approx(262.8, abs=0.1)


def test_kpex_exe_missing_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("NODEBRIDGE_KPEX", str(tmp_path / "no-kpex"))
    with pytest.raises(RuntimeError, match="kpex not found"):
        pex.kpex_exe()


def test_netlist_path_layout():
    p = pex.pex_netlist_path(Path("b/cml_buf_x1.gds"), CELL, Path("r"))
    assert p == Path("r/cml_buf_x1__cml_buf_x1/cml_buf_x1_k25d_pex_netlist.spice")
