"""Netlist an xschem schematic of a cell, headless, with the kit's xschemrc.

Two modes, both with `top_is_subckt 1` (the file holds the cell's .subckt only):
  lvs  `lvs_netlist 1`: Q/M/R device lines that the kit's KLayout LVS deck reads
       (reference netlist for run_lvs.py); written as <out_dir>/<cell>.cdl
  sim  `lvs_netlist 0`: devices as X calls of the kit's ngspice model
       subcircuits, no .lib lines, no stimulus; written as <out_dir>/<cell>.spice

xschem runs with PDK=ihp-sg13g2, the rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/
xschem/xschemrc, `set undo_type memory` (parallel runs) and a private, empty
HOME (holding only an empty .xschem folder).

Every failure raises: missing schematic or rcfile, unknown mode, non-zero exit,
timeout, missing or empty output, a symbol xschem could not find (it still
exits 0 and writes "IS MISSING" into the netlist), no `.subckt <cell>` line,
a port list other than the expected one (default: `ports` of the cell.toml
beside the schematic), or a statement outside the .subckt block (for example
a .GLOBAL line, which the LVS reader would turn into an extra port).

Usage: python -m nodebridge.schematic SCH OUTDIR lvs|sim
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from nodebridge.spec import kit_file
from nodebridge.spice import statements

PDK = "ihp-sg13g2"
MODES = {"lvs": ("1", ".cdl"), "sim": ("0", ".spice")}
TIMEOUT_S = 120          # xschem netlists a cell in well under a second


class NetlistError(RuntimeError):
    """xschem did not produce a usable netlist."""


def xschem_rcfile() -> Path:
    """The kit's xschemrc under $PDK_ROOT."""
    return kit_file("libs.tech", "xschem", "xschemrc")


def cell_ports(cell_toml: Path) -> list[str]:
    """The `ports` list (the .subckt order) of a cell.toml."""
    with open(cell_toml, "rb") as f:
        ports = tomllib.load(f).get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) for p in ports):
        raise NetlistError(f"{cell_toml}: no list of port names under 'ports'")
    return ports


def logical_lines(text: str) -> list[str]:
    """The netlist's statements (nodebridge.spice.statements), as NetlistError on a bad continuation."""
    try:
        return [s for _, s in statements(text, "xschem netlist")]
    except ValueError as e:
        raise NetlistError(str(e)) from None


def subckt_block(text: str, cell: str) -> tuple[list[str], list[str]]:
    """(ports, body lines) of `.subckt <cell>`; raise when it is absent or when
    a statement stands outside the .subckt ... .ends block."""
    ports = None
    body: list[str] = []
    inside = False
    for line in logical_lines(text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if inside or ports is not None or len(words) < 2 or words[1] != cell:
                raise NetlistError(f"unexpected .subckt line: {line!r}")
            ports = [w for w in words[2:] if "=" not in w]
            inside = True
        elif key == ".ends":
            if not inside:
                raise NetlistError(f".ends without .subckt: {line!r}")
            inside = False
        elif inside:
            body.append(line)
        else:
            raise NetlistError(f"statement outside .subckt {cell}: {line!r}")
    if ports is None:
        raise NetlistError(f"no '.subckt {cell}' line")
    if inside:
        raise NetlistError(f".subckt {cell} has no .ends")
    return ports, body


def check_netlist(text: str, cell: str, ports: list[str]) -> list[str]:
    """Raise unless text is a complete netlist of cell with these ports;
    return the device lines."""
    if not text.strip():
        raise NetlistError("empty netlist")
    missing = [l.strip() for l in text.splitlines() if "IS MISSING" in l]
    if missing:
        raise NetlistError("xschem could not resolve: " + "; ".join(missing))
    found, body = subckt_block(text, cell)
    if found != list(ports):
        raise NetlistError(f".subckt {cell} ports {found} differ from expected {list(ports)}")
    if not body:
        raise NetlistError(f".subckt {cell} holds no device")
    return body


def netlist(sch: Path, out_dir: Path, mode: str, ports: list[str] | None = None) -> Path:
    """Netlist the schematic sch in mode "lvs" or "sim" into out_dir; return
    the file written. ports: the expected .subckt port order; default the
    `ports` of cell.toml in the schematic's folder."""
    sch = Path(sch).resolve()
    out_dir = Path(out_dir)
    if mode not in MODES:
        raise ValueError(f"mode must be one of {sorted(MODES)}, not {mode!r}")
    if not sch.is_file():
        raise FileNotFoundError(f"schematic not found: {sch}")
    cell = sch.stem
    if ports is None:
        toml = sch.parent / "cell.toml"
        if not toml.is_file():
            raise NetlistError(f"no expected ports given and no {toml}")
        ports = cell_ports(toml)
    exe = shutil.which("xschem")
    if exe is None:
        raise NetlistError("xschem not found on PATH")
    rc = xschem_rcfile()
    lvs_flag, suffix = MODES[mode]
    out_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="xschem_", dir=out_dir) as tmp:
        home = Path(tmp) / "home"
        (home / ".xschem").mkdir(parents=True)
        raw_dir = Path(tmp) / "out"
        raw_dir.mkdir()
        env = dict(os.environ, PDK=PDK, HOME=str(home), TMPDIR=tmp)
        cmd = [exe, "-n", "-s", "-q", "-x", "--rcfile", str(rc),
               "--tcl", f"set undo_type memory; set top_is_subckt 1; set lvs_netlist {lvs_flag}",
               "-o", str(raw_dir), str(sch)]
        try:
            run = subprocess.run(cmd, cwd=tmp, env=env, capture_output=True, text=True,
                                 timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired as e:
            raise NetlistError(f"xschem timed out after {TIMEOUT_S} s on {sch}") from e
        if run.returncode != 0:
            raise NetlistError(f"xschem exit code {run.returncode} on {sch}:\n"
                               f"{run.stdout}\n{run.stderr}")
        raw = raw_dir / f"{cell}.spice"
        if not raw.is_file() or raw.stat().st_size == 0:
            raise NetlistError(f"xschem wrote no netlist {raw.name} for {sch}:\n"
                               f"{run.stdout}\n{run.stderr}")
        text = raw.read_text()
    check_netlist(text, cell, ports)
    out = out_dir / f"{cell}{suffix}"
    out.write_text(text)
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m nodebridge.schematic",
                                 description="Netlist an xschem schematic (lvs or sim).")
    ap.add_argument("sch", type=Path)
    ap.add_argument("out_dir", type=Path)
    ap.add_argument("mode", choices=sorted(MODES))
    args = ap.parse_args(argv)
    print(netlist(args.sch, args.out_dir, args.mode))
    return 0


if __name__ == "__main__":
    sys.exit(main())
