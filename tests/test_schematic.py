"""Netlisting of the xschem schematic of cml_buf_x1 (runs xschem with the kit's
xschemrc; needs $PDK_ROOT). Expected sizes and nets come from cell.toml."""
import re
import tomllib
from pathlib import Path

import pytest

from nodebridge import schematic

REPO = Path(__file__).resolve().parents[1]
CELL_DIR = REPO / "cells" / "cml_buf_x1"
SCH = CELL_DIR / "cml_buf_x1.sch"
SYM = CELL_DIR / "cml_buf_x1.sym"
with open(CELL_DIR / "cell.toml", "rb") as _f:
    CELL = tomllib.load(_f)
PORTS = ["A", "AN", "Y", "YN", "VBN", "VCC", "VSS"]

# Terminal order of each kit symbol on its netlist line (the pins of the
# cell.toml device first; the substrate terminal is checked separately).
TERMINALS = {"npn13G2": ["C", "B", "E"], "rppd": ["P", "N"],
             "sg13_lv_nmos": ["D", "G", "S"], "ptap1": ["T"]}
# Device-line prefix in lvs mode (each kit symbol's lvs_format).
LVS_PREFIX = {"npn13G2": "Q", "rppd": "R", "sg13_lv_nmos": "M", "ptap1": "R"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12}


def number(text: str) -> float:
    """SPICE number: "0.5e-6", "4u", "70.0n" -> float."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?",
                     text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def metres(value: str) -> float:
    """cell.toml length "0.50 um" -> 5e-7."""
    m = re.fullmatch(r"\s*([\d.]+)\s*um\s*", value)
    if not m:
        raise ValueError(f"not a length in um: {value!r}")
    return float(m.group(1)) * 1e-6


def device_lines(path: Path) -> dict[str, list[str]]:
    ports, body = schematic.subckt_block(path.read_text(), "cml_buf_x1")
    assert ports == PORTS
    lines = {}
    for line in body:
        words = line.split()
        assert words[0] not in lines, f"duplicate device {words[0]}"
        lines[words[0]] = words
    return lines


def params(words: list[str]) -> dict[str, str]:
    return dict(w.split("=", 1) for w in words if "=" in w and not w.startswith("$"))


def close(a: float, b: float) -> bool:
    # the LVS deck compares w/l without tolerance (kit-notes): demand equality
    # up to float rounding
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b))


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("schematic")
    return {mode: schematic.netlist(SCH, out / mode, mode) for mode in ("lvs", "sim")}


def test_cell_toml_ports():
    assert CELL["ports"] == PORTS


def test_symbol_pin_order():
    pins = re.findall(r"^B 5 .*\{name=(\S+)", SYM.read_text(), re.M)
    assert pins == PORTS


@pytest.mark.parametrize("mode", ["lvs", "sim"])
def test_port_order(netlists, mode):
    ports, _ = schematic.subckt_block(netlists[mode].read_text(), "cml_buf_x1")
    assert ports == PORTS
    assert netlists[mode].suffix == {"lvs": ".cdl", "sim": ".spice"}[mode]


def check_devices(lines: dict[str, list[str]], mode: str) -> None:
    """Every cell.toml device present once, on its nets, with its sizes; all
    substrate terminals on one inner net that is neither a port nor VSS."""
    assert len(lines) == len(CELL["devices"]) == 6
    subs = set()
    counts: dict[str, int] = {}
    for name, dev in CELL["devices"].items():
        model = dev["model"]
        counts[model] = counts.get(model, 0) + 1
        key = ("X" if mode == "sim" else LVS_PREFIX[model]) + name
        words = lines[key]
        terms = TERMINALS[model]
        nets = words[1:1 + len(terms)]
        assert nets == [dev["nets"][t] for t in terms], key
        p = params(words)
        if model == "npn13G2":
            subs.add(words[4])
            assert words[5] == "npn13G2"
            if mode == "lvs":     # the lvs_format writes Nx as m
                assert number(p["m"]) == dev["Nx"] == 1
                assert close(number(p["we"]), 70e-9) and close(number(p["le"]), 900e-9)
            else:
                assert number(p["Nx"]) == dev["Nx"] == 1
        elif model == "rppd":
            if mode == "lvs":     # R p n 0 $SUB=sub $[rppd] ...: value 0 (kit-notes)
                assert words[3] == "0" and words[5] == "$[rppd]", key
                assert words[4].startswith("$SUB=")
                subs.add(words[4].split("=", 1)[1])
            else:                 # X p n bn rppd ...
                assert words[4] == "rppd"
                subs.add(words[3])
            assert close(number(p["w"]), metres(dev["w"])) and close(number(p["w"]), 0.5e-6)
            assert close(number(p["l"]), metres(dev["l"])) and close(number(p["l"]), 1.2e-6)
            assert number(p["b"]) == 0 and number(p["m"]) == 1
        elif model == "sg13_lv_nmos":
            subs.add(words[4])
            assert words[5] == "sg13_lv_nmos"
            assert close(number(p["w"]), metres(dev["w"])) and close(number(p["w"]), 4e-6)
            assert close(number(p["l"]), metres(dev["l"])) and close(number(p["l"]), 0.5e-6)
            assert int(p["ng"]) == dev["ng"] == 2 and number(p["m"]) == 1
        elif model == "ptap1":
            subs.add(words[2])
            assert words[3] == "ptap1"
            if mode == "lvs":
                assert number(p["A"]) > 0 and number(p["P"]) > 0
        else:
            raise AssertionError(f"unexpected model {model}")
    assert counts == {"npn13G2": 2, "rppd": 2, "sg13_lv_nmos": 1, "ptap1": 1}
    assert len(subs) == 1, subs
    sub = subs.pop()
    assert sub not in PORTS and sub != "TAIL"


def test_lvs_devices(netlists):
    check_devices(device_lines(netlists["lvs"]), "lvs")


def test_sim_devices(netlists):
    lines = device_lines(netlists["sim"])
    assert all(k.startswith("X") for k in lines)
    check_devices(lines, "sim")
    text = netlists["sim"].read_text().lower()
    assert not re.search(r"^\s*\.(lib|include|control|tran|dc|op)\b", text, re.M)


def test_tail_is_labelled(netlists):
    lines = device_lines(netlists["lvs"])
    assert lines["QQ1"][3] == lines["QQ2"][3] == lines["MMT"][1] == "TAIL"


def test_missing_schematic_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        schematic.netlist(tmp_path / "nosuch.sch", tmp_path, "lvs")


def test_wrong_ports_raise(tmp_path):
    with pytest.raises(schematic.NetlistError):
        schematic.netlist(SCH, tmp_path, "lvs", ports=list(reversed(PORTS)))


def test_unknown_mode_raises(tmp_path):
    with pytest.raises(ValueError):
        schematic.netlist(SCH, tmp_path, "nomode")


def test_missing_symbol_raises(tmp_path):
    broken = tmp_path / "cml_buf_x1.sch"
    broken.write_text(SCH.read_text().replace("sg13g2_pr/npn13G2.sym", "sg13g2_pr/nosuch.sym"))
    with pytest.raises(schematic.NetlistError, match="IS MISSING|could not resolve"):
        schematic.netlist(broken, tmp_path / "out", "lvs", ports=PORTS)


def test_statement_outside_subckt_raises():
    text = ".subckt cml_buf_x1 " + " ".join(PORTS) + "\nR1 A AN 1k\n.ends\n.GLOBAL sub!\n"
    with pytest.raises(schematic.NetlistError, match="outside"):
        schematic.check_netlist(text, "cml_buf_x1", PORTS)


# --- slice_tap: ntap1 (NWell to VCC) and ptap1 (substrate to VSS), lvs mode ---

TAP_DIR = REPO / "cells" / "slice_tap"
TAP_SCH = TAP_DIR / "slice_tap.sch"
TAP_SYM = TAP_DIR / "slice_tap.sym"
with open(TAP_DIR / "cell.toml", "rb") as _f:
    TAP_CELL = tomllib.load(_f)
TAP_PORTS = ["VCC", "VSS"]
# Size of both taps: the kit default w = l = 0.78u (template of the kit's
# ntap1/ptap1 symbols, checked in test_tap_kit_default_size).
TAP_W = TAP_L = 0.78e-6


@pytest.fixture(scope="module")
def tap_lvs(tmp_path_factory):
    out = tmp_path_factory.mktemp("tap_schematic")
    return schematic.netlist(TAP_SCH, out, "lvs")


def tap_device_lines(path: Path) -> dict[str, list[str]]:
    ports, body = schematic.subckt_block(path.read_text(), "slice_tap")
    assert ports == TAP_PORTS
    lines = {}
    for line in body:
        words = line.split()
        assert words[0] not in lines, f"duplicate device {words[0]}"
        lines[words[0]] = words
    return lines


def test_tap_cell_toml_ports():
    assert TAP_CELL["ports"] == TAP_PORTS


def test_tap_symbol_pin_order():
    pins = re.findall(r"^B 5 .*\{name=(\S+)", TAP_SYM.read_text(), re.M)
    assert pins == TAP_PORTS


@pytest.mark.parametrize("model", ["ntap1", "ptap1"])
def test_tap_kit_default_size(model):
    sym = schematic.xschem_rcfile().parent / "sg13g2_pr" / f"{model}.sym"
    template = re.search(r'template="([^"]*)"', sym.read_text())
    assert template, f"no template in {sym}"
    p = dict(re.findall(r"^(\w+)=(\S+)$", template.group(1), re.M))
    assert p["model"] == model
    assert close(number(p["w"]), TAP_W) and close(number(p["l"]), TAP_L)


def test_tap_lvs_port_order(tap_lvs):
    ports, _ = schematic.subckt_block(tap_lvs.read_text(), "slice_tap")
    assert ports == TAP_PORTS
    assert tap_lvs.suffix == ".cdl"


def test_tap_lvs_devices(tap_lvs):
    """One ptap1 VSS -> substrate, one ntap1 VCC -> well, with the A = w*l and
    P = 2*(w+l) that the kit symbols' lvs_format writes and the deck compares."""
    lines = tap_device_lines(tap_lvs)
    assert sorted(lines) == ["RTN", "RTP"]
    assert {n: d["model"] for n, d in TAP_CELL["devices"].items()} == {"TN": "ntap1",
                                                                       "TP": "ptap1"}
    tn, tp = lines["RTN"], lines["RTP"]
    # R<name> <tie net> <well or substrate> <model> A= P=
    assert tn[1] == TAP_CELL["devices"]["TN"]["nets"]["T"] == "VCC" and tn[3] == "ntap1"
    assert tp[1] == TAP_CELL["devices"]["TP"]["nets"]["T"] == "VSS" and tp[3] == "ptap1"
    assert tn[2] == "WELL" and tp[2] == "SUB"
    for words in (tn, tp):
        assert len(words) == 6, words
        p = params(words)
        assert sorted(p) == ["A", "P"], words
        assert close(number(p["A"]), TAP_W * TAP_L)
        assert close(number(p["P"]), 2 * (TAP_W + TAP_L))
