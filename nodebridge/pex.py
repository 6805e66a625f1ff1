"""Parasitic extraction with klayout-pex (kpex) and conversion for ngspice.

run_pex() runs kpex 0.6.12 with the 2.5D engine, in RC mode (wire
resistance and coupling capacitance) for a cell without an npn13G2 and in
CC mode (coupling capacitance only, no wire resistance) for a cell with one:
the project's kit notes record that the RC and R modes stop on cells with
npn13G2, "tech info can't model emwind_drw".  mode_for() picks the mode from
the cell's description.  to_ngspice()
rewrites kpex's SPICE netlist into a subcircuit whose devices call the kit's
ngspice model subcircuits.  Every line of kpex's netlist must be understood:
anything else raises ValueError naming the line.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .spice import statements

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
KPEX_TIMEOUT_S = 900          # hitting it is a failure, not a pass

# kpex's name of the substrate net, and the name it gets in the converted netlist
KPEX_SUBSTRATE = "sub!"
SUBSTRATE = "SUB"

# Kit ngspice model subcircuits (libs.tech/ngspice/models): terminal count and
# the instance parameters kpex writes that the converter accepts.
#   npn13G2 c b e bn        (.param Nx le we ...; ngspice's own m multiplier)
#   rppd 1 2 bn             (.param w l b ps m ...)
#   sg13_lv_nmos d g s b    (.param w l ng m as ad ps pd rfmode ...; sg13_lv_pmos,
#                           sg13_hv_nmos and sg13_hv_pmos alike)
#   ptap1 1 2 / ntap1 1 2   (.param R w l: a resistor between tie and substrate/well)
DEVICES = {
    "npn13G2": (4, {"Nx", "le", "we", "m"}, {"Nx"}),
    "rppd": (3, {"w", "l", "ps", "b", "m"}, {"w", "l"}),
    "sg13_lv_nmos": (4, {"w", "l", "ng", "m", "as", "ad", "ps", "pd", "rfmode"}, {"w", "l"}),
    "sg13_lv_pmos": (4, {"w", "l", "ng", "m", "as", "ad", "ps", "pd", "rfmode"}, {"w", "l"}),
    "sg13_hv_nmos": (4, {"w", "l", "ng", "m", "as", "ad", "ps", "pd", "rfmode"}, {"w", "l"}),
    "sg13_hv_pmos": (4, {"w", "l", "ng", "m", "as", "ad", "ps", "pd", "rfmode"}, {"w", "l"}),
    "ptap1": (2, {"A", "P"}, set()),
    "ntap1": (2, {"A", "P"}, set()),
}

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?:meg|[fpnumkgt])?", re.I)
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
           "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_LABEL = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_UNNAMED = re.compile(r"\\?\$(I?)(\d+)")    # kpex writes unnamed nets as \$I<n> or \$<n>
# RC mode: a wire's sub-node is <net>.<P|$><k>.<layer> (e.g. A.$0.GatPoly,
# VSS.P0.nSD); it becomes <net>__<P|S><k>_<layer>, a name no label can take
# (labels are refused when they contain a double underscore)
_SUBNODE = re.compile(r"(\\?\$I?\d+|[A-Za-z_][A-Za-z0-9_]*)\.(P|\\?\$)(\d+)\.([A-Za-z0-9]+)")


def kpex_exe():
    """Path of the kpex executable: $NODEBRIDGE_KPEX, else <repo>/.venv-kpex/bin/kpex."""
    exe = Path(os.environ.get("NODEBRIDGE_KPEX") or ROOT / ".venv-kpex" / "bin" / "kpex")
    if not (exe.is_file() and os.access(exe, os.X_OK)):
        raise RuntimeError(f"kpex not found at {exe}: run tools/install_kpex.sh "
                           "or set NODEBRIDGE_KPEX")
    return exe


def pex_netlist_path(gds, cell, run_dir):
    """Where kpex 0.6.12 writes the 2.5D netlist: <run_dir>/<gds stem>__<cell>/."""
    return Path(run_dir) / f"{Path(gds).stem}__{cell}" / f"{cell}_k25d_pex_netlist.spice"


def _kpex_env(run_dir):
    env = dict(os.environ)
    if not env.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set")
    env["PDK"] = KIT
    tmp, home = run_dir / "tmp", run_dir / "home"
    tmp.mkdir(parents=True, exist_ok=True)
    home.mkdir(parents=True, exist_ok=True)
    env["TMPDIR"] = str(tmp)     # private scratch folder
    env["HOME"] = str(home)      # no user KLayout settings or macros, works with any HOME
    env["COLUMNS"] = "160"       # kpex's log is formatted to the terminal width
    return env


def run_pex(gds, cell, run_dir, mode="CC"):
    """Run kpex (2.5D, `mode` CC or RC) on cell of gds inside run_dir; return the SPICE netlist path.

    Raises RuntimeError on a non-zero exit, a timeout, a missing or empty netlist,
    a netlist without '.subckt <cell>', or substrate capacitance that kpex
    could not attach to the substrate net.
    """
    if mode not in ("CC", "RC"):
        raise RuntimeError(f"kpex mode {mode!r}: the project runs CC or RC")
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise RuntimeError(f"GDS not found: {gds}")
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = pex_netlist_path(gds, cell, run_dir)
    csv = netlist.with_suffix(".csv")
    for old in (netlist, csv):          # never take a previous run's output
        old.unlink(missing_ok=True)
    cmd = [str(kpex_exe()), "extract", "--pdk", KIT, "--gds", str(gds), "--cell", cell,
           "--2.5D", "--mode", mode, "--out-dir", str(run_dir), "--threads", "1"]
    log = run_dir / "kpex_stdout.log"   # kpex itself moves a run_dir/kpex.log away
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n")
        f.flush()
        try:
            rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=run_dir,
                                env=_kpex_env(run_dir), timeout=KPEX_TIMEOUT_S).returncode
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"kpex timed out after {KPEX_TIMEOUT_S} s (log {log})") from None
    if rc != 0:
        raise RuntimeError(f"kpex exited with {rc} (log {log})")
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise RuntimeError(f"kpex wrote no netlist {netlist} (log {log})")
    text = netlist.read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}(\s|$)", text, re.I | re.M):
        raise RuntimeError(f"{netlist} has no '.subckt {cell}' line")
    # kpex names the substrate VSUBS in its CSV table and sub! in the SPICE netlist.
    # In a layout without a substrate net (seen with overlapping devices) it put
    # the VSUBS capacitances onto a signal net: refuse that netlist.
    if not csv.is_file():
        raise RuntimeError(f"kpex wrote no capacitance table {csv}")
    if "VSUBS" in csv.read_text() and not re.search(r"\ssub!(\s|$)", text, re.M):
        raise RuntimeError(f"{netlist}: substrate capacitance but no substrate net sub!")
    return netlist


def _number(text, line):
    if not _NUMBER.fullmatch(text):
        raise ValueError(f"not a number {text!r} in line: {line}")
    m = re.fullmatch(r"(.*?)(meg|[fpnumkgt])?", text, re.I)
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def mode_for(cell):
    """kpex mode of a cell description: RC without an npn13G2, else CC."""
    models = {d["model"] for d in cell.get("devices", {}).values()}
    return "CC" if "npn13G2" in models else "RC"


def _net(name, where):
    """kpex net name -> ngspice net name."""
    if name == KPEX_SUBSTRATE:
        return SUBSTRATE
    m = _SUBNODE.fullmatch(name)
    if m:
        base = _net(m.group(1), where)
        return f"{base}__{'P' if m.group(2) == 'P' else 'S'}{m.group(3)}_{m.group(4)}"
    if "__" in name:
        raise ValueError(f"net label {name!r} is reserved by the converter (double underscore), in line: {where}")
    m = _UNNAMED.fullmatch(name)
    if m:
        return f"n_{m.group(1)}{m.group(2)}"
    if not _LABEL.fullmatch(name) or name.lower() in ("gnd", "0"):
        raise ValueError(f"net name {name!r} not usable in ngspice, in line: {where}")
    if name.lower() == SUBSTRATE.lower() or re.fullmatch(r"n_I?\d+", name, re.I):
        raise ValueError(f"net label {name!r} is reserved by the converter, in line: {where}")
    return name


def _tap_resistance(params, line):
    """ptap1/ntap1 resistance by the kit's xschem symbol formula from area A and perimeter P."""
    if not params:
        return None          # kit subcircuit default R=262.8 (the 0.78 x 0.78 um tap)
    if set(params) != {"A", "P"}:
        raise ValueError(f"tap needs both A and P or neither, in line: {line}")
    a, p = _number(params["A"], line), _number(params["P"], line)
    return 1.0 / (a / 9.8e-10 + p / 9.8e-4)


def _device(name, tokens, line):
    """One kpex X line -> (model, nets, ngspice instance line)."""
    pos = [t for t in tokens if "=" not in t]
    kv = [t for t in tokens if "=" in t]
    if not pos or any(t.count("=") != 1 for t in kv) or tokens[:len(pos)] != pos:
        raise ValueError(f"cannot parse device line: {line}")
    model, nodes = pos[-1], pos[:-1]
    if model not in DEVICES:
        raise ValueError(f"unknown device model {model!r} in line: {line}")
    nterm, allowed, required = DEVICES[model]
    if len(nodes) != nterm:
        raise ValueError(f"{model} needs {nterm} terminals, got {len(nodes)}: {line}")
    params = {}
    for t in kv:
        k, v = t.split("=")
        if k not in allowed or k in params:
            raise ValueError(f"unexpected parameter {k!r} for {model} in line: {line}")
        _number(v, line)
        params[k] = v
    if not required <= set(params):
        raise ValueError(f"{model} lacks {sorted(required - set(params))} in line: {line}")
    nets = [_net(n, line) for n in nodes]
    if model in ("ptap1", "ntap1"):
        r = _tap_resistance(params, line)
        params = {} if r is None else {"R": f"{r:.6g}"}
    elif model == "npn13G2":
        if params.get("m") is not None and _number(params["m"], line) == 1:
            del params["m"]          # m=1 is the default multiplier
    elif model.startswith(("sg13_lv_", "sg13_hv_")):
        params.setdefault("ng", "1")  # kpex writes each finger as its own device
    inst = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name[1:])
    text = " ".join([inst] + nets + [model] + [f"{k}={v}" for k, v in params.items()])
    return model, nets, text


def to_ngspice(pex_netlist, out_path, cell, ports, passthrough=()):
    """Rewrite kpex's netlist as '.subckt <cell> <ports>' for ngspice with the kit models.

    - Devices become X instances of the kit's model subcircuits (npn13G2, rppd,
      sg13_lv_nmos/pmos, ptap1, ntap1); the extracted capacitors are kept.
    - Substrate: kpex's substrate net sub! (bulk of every device, one end of the
      substrate capacitances) becomes the internal net SUB.  The ptap1 devices stay
      as the kit's ptap1 subcircuit, a resistor from the tie net (VSS) to SUB, so
      SUB is held at the tie's potential through the tap resistance as in
      silicon.  A substrate net without a ptap1 raises ValueError (it would float).
      ntap1 likewise stays a resistor from its tie net to the well net.
    - Labelled nets keep their names; unnamed nets \\$I<n> become n_I<n>, \\$<n> become n_<n>.
    - The port list is exactly `ports`; extracted ports not listed (e.g. the
      labelled inner node TAIL and the substrate) become internal nets.
    Raises ValueError on an empty file, an unknown device or any unparsed line,
    a missing or duplicated port, or two nets that ngspice would merge.
    """
    pex_netlist, out_path = Path(pex_netlist), Path(out_path)
    lines = statements(pex_netlist.read_text(), str(pex_netlist))
    if not lines:
        raise ValueError(f"{pex_netlist}: empty netlist")
    if len(set(ports)) != len(ports) or not ports:
        raise ValueError(f"port list empty or with duplicates: {ports}")
    ext_ports, body, state = None, [], "before"
    taps_on_substrate, seen_inst, all_nets, resistors = 0, set(), set(), 0
    for no, s in lines:
        where = f"{pex_netlist}:{no}: {s}"
        tok = s.split()
        key = tok[0].lower()
        if state == "before":
            if key != ".subckt" or len(tok) < 2:
                raise ValueError(f"expected '.subckt {cell}' first, got line {where}")
            if tok[1] != cell:
                raise ValueError(f"subcircuit {tok[1]!r} is not cell {cell!r}: {where}")
            ext_ports = tok[2:]
            for p in ext_ports:
                all_nets.add(_net(p, where))
            state = "in"
        elif state == "in":
            if key == ".ends":
                if len(tok) > 2 or (len(tok) == 2 and tok[1] != cell):
                    raise ValueError(f"unexpected .ends line {where}")
                state = "after"
                continue
            if key.startswith(("c", "r")):
                what = "capacitor" if key.startswith("c") else "resistor"
                if len(tok) != 4:
                    raise ValueError(f"cannot parse {what} line {where}")
                a, b = _net(tok[1], where), _net(tok[2], where)
                _number(tok[3], where)
                name = tok[0][0].upper() + re.sub(r"[^A-Za-z0-9_]", "_", tok[0][1:])
                text, nets = " ".join([name, a, b, tok[3]]), [a, b]
                resistors += key.startswith("r")
            elif key.startswith("x"):
                model, nets, text = _device(tok[0], tok[1:], where)
                name = text.split()[0]
                if model == "ptap1" and SUBSTRATE in nets:
                    taps_on_substrate += 1
            else:
                raise ValueError(f"unknown line {where}")
            if name.lower() in seen_inst:
                raise ValueError(f"duplicate instance name {name} at {where}")
            seen_inst.add(name.lower())
            all_nets.update(nets)
            body.append(text)
        else:
            if key != ".end" or len(tok) != 1:
                raise ValueError(f"line after .ends: {where}")
            state = "end"
    if state in ("before", "in"):
        raise ValueError(f"{pex_netlist}: no complete '.subckt {cell}' ... '.ends' block")
    # ngspice is case-insensitive: two nets differing only in case would merge.
    lower = {}
    for n in all_nets:
        if lower.setdefault(n.lower(), n) != n:
            raise ValueError(f"{pex_netlist}: nets {n!r} and {lower[n.lower()]!r} collide in ngspice")
    # A pass-through rail or track (cell.toml `passthrough`) reaches no device;
    # kpex leaves such a net out of its netlist (and with it its coupling to
    # the cell's nets).  It stays a port that connects to nothing inside.
    absent = [p for p in ports if p not in ext_ports and p in passthrough]
    missing = [p for p in ports if p not in ext_ports and p not in passthrough]
    if missing:
        raise ValueError(f"{pex_netlist}: ports {missing} not in the extracted "
                         f"port list {ext_ports}")
    if SUBSTRATE in all_nets and taps_on_substrate == 0:
        raise ValueError(f"{pex_netlist}: substrate net {KPEX_SUBSTRATE} has no ptap1 tie")
    internal = [_net(p, "") for p in ext_ports if p not in ports]
    out = [f"* {cell}: klayout-pex 2.5D {'RC' if resistors else 'CC'} extraction of {pex_netlist.name}, "
           "converted by nodebridge.pex.to_ngspice",
           "* devices call the kit's ngspice model subcircuits; "
           + (f"wire resistance ({resistors} resistors) and coupling capacitance" if resistors
              else "coupling capacitance only, no wire resistance"),
           f"* substrate net {SUBSTRATE} is tied to its rail through the kit's ptap1 resistor",
           f"* extracted ports made internal: {' '.join(internal) or '(none)'}",
           f"* pass-through ports absent from the extraction (reach no device): {' '.join(absent) or '(none)'}",
           f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}", ""]
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(out))
    return out_path


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nodebridge.pex",
                                 description="Run klayout-pex on a cell; optionally convert for ngspice.")
    ap.add_argument("gds", type=Path)
    ap.add_argument("cell")
    ap.add_argument("run_dir", type=Path)
    ap.add_argument("--ports", help="comma-separated port order; writes <run_dir>/<cell>_pex.spice")
    a = ap.parse_args(argv)
    netlist = run_pex(a.gds, a.cell, a.run_dir)
    print(netlist)
    if a.ports:
        out = to_ngspice(netlist, a.run_dir / f"{a.cell}_pex.spice", a.cell, a.ports.split(","))
        print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
