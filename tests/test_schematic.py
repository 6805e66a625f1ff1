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
PORTS = ["A", "AN", "Y", "YN", "VBN", "VCC", "VSS", "VDD", "SLEEP"]

# Terminal order of each kit symbol on its netlist line (the pins of the
# cell.toml device first; the substrate terminal is checked separately).
TERMINALS = {"npn13G2": ["C", "B", "E"], "rppd": ["P", "N"],
             "sg13_hv_nmos": ["D", "G", "S"], "ptap1": ["T"]}
# Device-line prefix in lvs mode (each kit symbol's lvs_format).
LVS_PREFIX = {"npn13G2": "Q", "rppd": "R", "sg13_hv_nmos": "M", "ptap1": "R"}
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
        elif model == "sg13_hv_nmos":
            subs.add(words[4])
            assert words[5] == "sg13_hv_nmos"
            assert close(number(p["w"]), metres(dev["w"])) and close(number(p["w"]), 24e-6)
            assert close(number(p["l"]), metres(dev["l"])) and close(number(p["l"]), 0.6e-6)
            assert int(p["ng"]) == dev["ng"] == 6 and number(p["m"]) == 1
        elif model == "ptap1":
            subs.add(words[2])
            assert words[3] == "ptap1"
            if mode == "lvs":
                assert number(p["A"]) > 0 and number(p["P"]) > 0
        else:
            raise AssertionError(f"unexpected model {model}")
    assert counts == {"npn13G2": 2, "rppd": 2, "sg13_hv_nmos": 1, "ptap1": 1}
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


@pytest.mark.parametrize("mode", ["lvs", "sim"])
def test_passthrough_ports_reach_no_device(netlists, mode):
    assert CELL["passthrough"] == ["VDD", "SLEEP"]
    for words in device_lines(netlists[mode]).values():
        assert not set(CELL["passthrough"]) & set(words[1:]), words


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
TAP_PORTS = ["VCC", "VSS", "VDD", "VBN", "SLEEP"]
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


# --- ecl_buf_x1: pair, loads and tail as cml_buf_x1, plus two emitter followers
#     with sg13_hv_nmos current sources; VDD and SLEEP are ports on no device ---

ECL_DIR = REPO / "cells" / "ecl_buf_x1"
ECL_SCH = ECL_DIR / "ecl_buf_x1.sch"
ECL_SYM = ECL_DIR / "ecl_buf_x1.sym"
with open(ECL_DIR / "cell.toml", "rb") as _f:
    ECL_CELL = tomllib.load(_f)
ECL_PORTS = ["A", "AN", "Y", "YN", "VBN", "VCC", "VSS", "VDD", "SLEEP"]
ECL_PASS = ["VDD", "SLEEP"]
ECL_INTERNAL = ["TAIL", "CP", "CN"]
# Terminal order of each kit symbol on its netlist line (cell.toml terminals
# first; the substrate terminal is checked separately) and the lvs-mode prefix.
ECL_TERMINALS = {"npn13G2": ["C", "B", "E"], "rppd": ["P", "N"],
                 "sg13_hv_nmos": ["D", "G", "S"], "ptap1": ["T"]}
ECL_LVS_PREFIX = {"npn13G2": "Q", "rppd": "R", "sg13_hv_nmos": "M", "ptap1": "R"}


@pytest.fixture(scope="module")
def ecl_netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("ecl_schematic")
    return {mode: schematic.netlist(ECL_SCH, out / mode, mode) for mode in ("lvs", "sim")}


def ecl_device_lines(path: Path) -> dict[str, list[str]]:
    ports, body = schematic.subckt_block(path.read_text(), "ecl_buf_x1")
    assert ports == ECL_PORTS
    lines = {}
    for line in body:
        words = line.split()
        assert words[0] not in lines, f"duplicate device {words[0]}"
        lines[words[0]] = words
    return lines


def test_ecl_cell_toml_ports():
    assert ECL_CELL["ports"] == ECL_PORTS
    assert ECL_CELL["passthrough"] == ECL_PASS
    assert ECL_CELL["internal"] == ECL_INTERNAL


def test_ecl_symbol_pin_order():
    pins = re.findall(r"^B 5 .*\{name=(\S+)", ECL_SYM.read_text(), re.M)
    assert pins == ECL_PORTS
    numbers = re.findall(r"^B 5 .*sim_pinnumber=(\d+)", ECL_SYM.read_text(), re.M)
    assert [int(n) for n in numbers] == list(range(1, len(ECL_PORTS) + 1))


@pytest.mark.parametrize("mode", ["lvs", "sim"])
def test_ecl_port_order(ecl_netlists, mode):
    ports, _ = schematic.subckt_block(ecl_netlists[mode].read_text(), "ecl_buf_x1")
    assert ports == ECL_PORTS
    assert ecl_netlists[mode].suffix == {"lvs": ".cdl", "sim": ".spice"}[mode]


def ecl_check_devices(lines: dict[str, list[str]], mode: str) -> None:
    """Every cell.toml device present once, on its nets, with its sizes; all
    substrate terminals on one inner net that is neither a port, an inner
    node of cell.toml nor VSS."""
    assert len(lines) == len(ECL_CELL["devices"]) == 10
    subs = set()
    counts: dict[str, int] = {}
    for name, dev in ECL_CELL["devices"].items():
        model = dev["model"]
        counts[model] = counts.get(model, 0) + 1
        key = ("X" if mode == "sim" else ECL_LVS_PREFIX[model]) + name
        words = lines[key]
        terms = ECL_TERMINALS[model]
        assert words[1:1 + len(terms)] == [dev["nets"][t] for t in terms], key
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
        elif model == "sg13_hv_nmos":
            subs.add(words[4])
            assert words[5] == "sg13_hv_nmos"
            assert close(number(p["w"]), metres(dev["w"]))
            assert close(number(p["l"]), metres(dev["l"])) and close(number(p["l"]), 0.6e-6)
            assert int(p["ng"]) == dev["ng"] and number(p["m"]) == 1
        elif model == "ptap1":
            subs.add(words[2])
            assert words[3] == "ptap1"
            if mode == "lvs":
                assert number(p["A"]) > 0 and number(p["P"]) > 0
        else:
            raise AssertionError(f"unexpected model {model}")
    assert counts == {"npn13G2": 4, "rppd": 2, "sg13_hv_nmos": 3, "ptap1": 1}
    sizes = {n: (number(params(lines[("X" if mode == "sim" else "M") + n])["w"]),
                 int(params(lines[("X" if mode == "sim" else "M") + n])["ng"]))
             for n in ("MT", "MF1", "MF2")}
    assert sizes == {"MT": (24e-6, 6), "MF1": (6e-6, 2), "MF2": (6e-6, 2)}
    assert len(subs) == 1, subs
    sub = subs.pop()
    assert sub not in ECL_PORTS and sub not in ECL_INTERNAL and sub != "VSS"


def test_ecl_lvs_devices(ecl_netlists):
    ecl_check_devices(ecl_device_lines(ecl_netlists["lvs"]), "lvs")


def test_ecl_sim_devices(ecl_netlists):
    lines = ecl_device_lines(ecl_netlists["sim"])
    assert all(k.startswith("X") for k in lines)
    ecl_check_devices(lines, "sim")
    text = ecl_netlists["sim"].read_text().lower()
    assert not re.search(r"^\s*\.(lib|include|control|tran|dc|op)\b", text, re.M)


def test_ecl_inner_nets_labelled(ecl_netlists):
    """TAIL joins the pair's emitters and MT's drain; CN and CP join each
    collector, its load and the other side's follower base."""
    lines = ecl_device_lines(ecl_netlists["lvs"])
    assert lines["QQ1"][3] == lines["QQ2"][3] == lines["MMT"][1] == "TAIL"
    assert lines["QQ1"][1] == lines["RRL1"][2] == lines["QQ4"][2] == "CN"
    assert lines["QQ2"][1] == lines["RRL2"][2] == lines["QQ3"][2] == "CP"
    assert lines["QQ3"][3] == lines["MMF1"][1] == "Y"
    assert lines["QQ4"][3] == lines["MMF2"][1] == "YN"


@pytest.mark.parametrize("mode", ["lvs", "sim"])
def test_ecl_passthrough_reach_no_device(ecl_netlists, mode):
    lines = ecl_device_lines(ecl_netlists[mode])
    for words in lines.values():
        nets = [w for w in words[1:] if "=" not in w]
        assert not set(nets) & set(ECL_PASS), words


def test_ecl_wrong_ports_raise(tmp_path):
    with pytest.raises(schematic.NetlistError):
        schematic.netlist(ECL_SCH, tmp_path, "lvs", ports=ECL_PORTS[:-2])


# --- cml_bias_sleep: thick-oxide MOS, two rppd in series, ptap1 and ntap1;
#     VDD is a port on no device ---

BIAS_DIR = REPO / "cells" / "cml_bias_sleep"
BIAS_SCH = BIAS_DIR / "cml_bias_sleep.sch"
BIAS_SYM = BIAS_DIR / "cml_bias_sleep.sym"
with open(BIAS_DIR / "cell.toml", "rb") as _f:
    BIAS_CELL = tomllib.load(_f)
BIAS_PORTS = ["VBN", "SLEEP", "VCC", "VSS", "VDD"]
BIAS_PASS = ["VDD"]
BIAS_INTERNAL = ["SLB", "X", "XM"]
# Terminal order of each kit symbol on its netlist line (cell.toml terminals;
# an nmos bulk and an rppd body are checked separately) and the lvs-mode prefix.
BIAS_TERMINALS = {"sg13_hv_nmos": ["D", "G", "S"], "sg13_hv_pmos": ["D", "G", "S", "B"],
                  "rppd": ["P", "N"], "ptap1": ["T"], "ntap1": ["T"]}
BIAS_LVS_PREFIX = {"sg13_hv_nmos": "M", "sg13_hv_pmos": "M", "rppd": "R",
                   "ptap1": "R", "ntap1": "R"}
# Sizes as written in cell.toml, in metres: (w, l, ng) for MOS, (w, l) for rppd.
BIAS_SIZES = {"MPU": (0.5e-6, 2e-6, 1), "MLS": (2e-6, 0.6e-6, 1), "MSW": (12e-6, 0.5e-6, 2),
              "MREF": (6e-6, 0.6e-6, 2), "MPD": (1e-6, 0.6e-6, 1),
              "RREF1": (0.5e-6, 9.5e-6), "RREF2": (0.5e-6, 9.5e-6)}


@pytest.fixture(scope="module")
def bias_netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("bias_schematic")
    return {mode: schematic.netlist(BIAS_SCH, out / mode, mode) for mode in ("lvs", "sim")}


def bias_device_lines(path: Path) -> dict[str, list[str]]:
    ports, body = schematic.subckt_block(path.read_text(), "cml_bias_sleep")
    assert ports == BIAS_PORTS
    lines = {}
    for line in body:
        words = line.split()
        assert words[0] not in lines, f"duplicate device {words[0]}"
        lines[words[0]] = words
    return lines


def test_bias_cell_toml_ports():
    assert BIAS_CELL["ports"] == BIAS_PORTS
    assert BIAS_CELL["passthrough"] == BIAS_PASS
    assert BIAS_CELL["internal"] == BIAS_INTERNAL


def test_bias_symbol_pin_order():
    pins = re.findall(r"^B 5 .*\{name=(\S+)", BIAS_SYM.read_text(), re.M)
    assert pins == BIAS_PORTS
    numbers = re.findall(r"^B 5 .*sim_pinnumber=(\d+)", BIAS_SYM.read_text(), re.M)
    assert [int(n) for n in numbers] == list(range(1, len(BIAS_PORTS) + 1))


@pytest.mark.parametrize("mode", ["lvs", "sim"])
def test_bias_port_order(bias_netlists, mode):
    ports, _ = schematic.subckt_block(bias_netlists[mode].read_text(), "cml_bias_sleep")
    assert ports == BIAS_PORTS
    assert bias_netlists[mode].suffix == {"lvs": ".cdl", "sim": ".spice"}[mode]


def bias_check_devices(lines: dict[str, list[str]], mode: str) -> None:
    """Every cell.toml device present once, on its nets, with its sizes.
    The nmos bulks and rppd bodies are the net behind the ptap1 TS, the pmos
    bulks the net behind the ntap1 TN (cell.toml's B = VCC is reached through
    TN: the kit's LVS deck extracts the tie as a device between VCC and the
    NWell); both inner nets are neither ports nor inner nodes of cell.toml."""
    assert len(lines) == len(BIAS_CELL["devices"]) == 9
    key = {n: ("X" if mode == "sim" else BIAS_LVS_PREFIX[d["model"]]) + n
           for n, d in BIAS_CELL["devices"].items()}
    ts, tn = lines[key["TS"]], lines[key["TN"]]
    assert ts[1] == BIAS_CELL["devices"]["TS"]["nets"]["T"] == "VSS" and ts[3] == "ptap1"
    assert tn[1] == BIAS_CELL["devices"]["TN"]["nets"]["T"] == "VCC" and tn[3] == "ntap1"
    sub, well = ts[2], tn[2]
    for net in (sub, well):
        assert net not in BIAS_PORTS and net not in BIAS_INTERNAL, net
    assert sub != well
    for words in (ts, tn):
        p = params(words)
        if mode == "lvs":     # A = w*l and P = 2(w+l) of the kit default tie
            assert sorted(p) == ["A", "P"], words
            assert close(number(p["A"]), TAP_W * TAP_L)
            assert close(number(p["P"]), 2 * (TAP_W + TAP_L))
        else:
            assert close(number(p["w"]), TAP_W) and close(number(p["l"]), TAP_L)
    counts: dict[str, int] = {}
    for name, dev in BIAS_CELL["devices"].items():
        model = dev["model"]
        counts[model] = counts.get(model, 0) + 1
        words = lines[key[name]]
        p = params(words)
        if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            assert words[1:4] == [dev["nets"][t] for t in ("D", "G", "S")], key[name]
            if model == "sg13_hv_pmos":
                assert dev["nets"]["B"] == tn[1] and words[4] == well, key[name]
            else:
                assert words[4] == sub, key[name]
            assert words[5] == model
            w, l, ng = BIAS_SIZES[name]
            assert close(number(p["w"]), metres(dev["w"])) and close(number(p["w"]), w), key[name]
            assert close(number(p["l"]), metres(dev["l"])) and close(number(p["l"]), l), key[name]
            assert int(p["ng"]) == dev["ng"] == ng and number(p["m"]) == 1, key[name]
        elif model == "rppd":
            assert words[1:3] == [dev["nets"][t] for t in ("P", "N")], key[name]
            if mode == "lvs":     # R p n 0 $SUB=sub $[rppd] ...: value 0 (kit-notes)
                assert words[3] == "0" and words[4] == f"$SUB={sub}" and words[5] == "$[rppd]", key[name]
            else:                 # X p n bn rppd ...
                assert words[3] == sub and words[4] == "rppd", key[name]
            w, l = BIAS_SIZES[name]
            assert close(number(p["w"]), metres(dev["w"])) and close(number(p["w"]), w), key[name]
            assert close(number(p["l"]), metres(dev["l"])) and close(number(p["l"]), l), key[name]
            assert number(p["b"]) == 0 and number(p["m"]) == 1
        elif model not in ("ptap1", "ntap1"):
            raise AssertionError(f"unexpected model {model}")
    assert counts == {"sg13_hv_pmos": 2, "sg13_hv_nmos": 3, "rppd": 2, "ptap1": 1, "ntap1": 1}


def test_bias_lvs_devices(bias_netlists):
    bias_check_devices(bias_device_lines(bias_netlists["lvs"]), "lvs")


def test_bias_sim_devices(bias_netlists):
    lines = bias_device_lines(bias_netlists["sim"])
    assert all(k.startswith("X") for k in lines)
    bias_check_devices(lines, "sim")
    text = bias_netlists["sim"].read_text().lower()
    assert not re.search(r"^\s*\.(lib|include|control|tran|dc|op)\b", text, re.M)


def test_bias_inner_nets_labelled(bias_netlists):
    """SLB joins MLS's and MPU's drains to the gates of MSW and MPD; X joins
    MSW's drain to RREF1; XM joins RREF1 to RREF2; VBN is MREF's gate and
    drain, MPD's drain and RREF2's end."""
    lines = bias_device_lines(bias_netlists["lvs"])
    assert lines["MMLS"][1] == lines["MMPU"][1] == lines["MMSW"][2] == lines["MMPD"][2] == "SLB"
    assert lines["MMSW"][1] == lines["RRREF1"][1] == "X"
    assert lines["RRREF1"][2] == lines["RRREF2"][1] == "XM"
    assert lines["MMREF"][1] == lines["MMREF"][2] == lines["MMPD"][1] == lines["RRREF2"][2] == "VBN"


@pytest.mark.parametrize("mode", ["lvs", "sim"])
def test_bias_passthrough_reach_no_device(bias_netlists, mode):
    lines = bias_device_lines(bias_netlists[mode])
    used = set()
    for words in lines.values():
        nets = [w for w in words[1:] if "=" not in w]
        assert not set(nets) & set(BIAS_PASS), words
        used |= set(nets)
    assert set(BIAS_PORTS) - set(BIAS_PASS) <= used


def test_bias_wrong_ports_raise(tmp_path):
    with pytest.raises(schematic.NetlistError):
        schematic.netlist(BIAS_SCH, tmp_path, "lvs", ports=list(reversed(BIAS_PORTS)))
