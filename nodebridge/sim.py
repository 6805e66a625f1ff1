"""Shared ngspice helpers of node-bridge's benches, and the bench entry point.

run_corner() simulates one cell netlist at one corner of spec/supply.toml and
returns its figures; it hands cells of kind "cml" and "ecl" to
nodebridge.bench_cml (the CML/ECL stage bench, template benches/cml_stage.sp).

The helpers below are shared by every bench module and kept stable:
  corner_settings(spec, corner)   corner libraries, temperature, supplies
  lib_lines(cs)                   the four .lib lines of a deck (both MOS libs)
  read_subckt(path, cell)         ports and devices of a cell's .subckt
  mos_opvar(stage, dev, model, p) ngspice name of a MOS operating-point value
  fill_template(text, values)     {{key}} substitution, strict
  spiceinit(), prepare_run_dir()  the kit's .spiceinit beside the decks
  run_deck(ngspice, dir, stem, deck)   one batch run, one thread, its log
  parse_measurements(text, names) the NB_BEGIN/NB_END block, strict
  runs(), plateau(), pwl()        stimulus helpers for bit patterns

Strict parsing: anything missing, failed or garbled raises SimError; nothing
is ever read as zero.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from nodebridge.spec import kit_file, load_cell
from nodebridge.spice import statements

REPO = Path(__file__).resolve().parents[1]
TIMEOUT_S = 900          # a run that hits it is a failure

# Kit model subcircuits the benches understand: terminal names in the order of
# the subcircuit call (libs.tech/ngspice/models).
HBT_MODELS = ("npn13G2",)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS = {
    "npn13G2": ("C", "B", "E", "S"),
    "sg13_lv_nmos": ("D", "G", "S", "B"), "sg13_lv_pmos": ("D", "G", "S", "B"),
    "sg13_hv_nmos": ("D", "G", "S", "B"), "sg13_hv_pmos": ("D", "G", "S", "B"),
    "rppd": ("P", "N", "B"), "rsil": ("P", "N", "B"),
    "ptap1": ("P", "N"), "ntap1": ("P", "N"),
}
MOS_PAIRS = (("G", "S"), ("G", "D"), ("D", "S"), ("G", "B"), ("D", "B"), ("S", "B"))

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimError(RuntimeError):
    """The bench could not produce a figure."""


# ---------------------------------------------------------------- spec access
def number(value, what: str) -> float:
    """A finite float from the loaded spec or cell (nodebridge.spec converts
    "<number> <unit>" to floats); anything else raises SimError."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise SimError(f"{what} = {value!r} is not a number: pass the spec of "
                       "nodebridge.spec.load_spec()")
    return float(value)


def corner_settings(spec: dict, corner: str) -> dict:
    """Corner libraries and the numbers a deck needs (V, A, degrees C):
    mos, hbt, res (library sections), temp, vcc (cml_supply), vdd
    (cmos_supply), itail (cml.tail_current), swing (cml.swing)."""
    s = spec["supply"]
    if corner not in s["corners"]:
        raise SimError(f"no corner {corner!r} in spec/supply.toml")
    c = s["corners"][corner]
    return {"mos": c["mos"], "hbt": c["hbt"], "res": c["res"],
            "temp": number(c["temp"], f"corners.{corner}.temp"),
            "vcc": number(c["cml_supply"], f"corners.{corner}.cml_supply"),
            "vdd": number(c["cmos_supply"], f"corners.{corner}.cmos_supply"),
            "itail": number(s["cml"]["tail_current"], "cml.tail_current"),
            "swing": number(s["cml"]["swing"], "cml.swing")}


def lib_lines(cs: dict) -> str:
    """The corner's library lines: thin- and thick-oxide MOS, HBT, resistors."""
    return "\n".join([f".lib cornerMOSlv.lib {cs['mos']}", f".lib cornerMOShv.lib {cs['mos']}",
                      f".lib cornerHBT.lib {cs['hbt']}", f".lib cornerRES.lib {cs['res']}"])


# ------------------------------------------------------------ netlist reading
def read_subckt(path: Path, cell: str) -> dict:
    """Ports and devices of `.subckt <cell>` in a netlist file.

    Returns {"ports": [names], "devices": {instance: {"model", "nets": {terminal:
    net}}}, "nets": every net name}.  Devices are the kit's model subcircuits
    called by X lines (TERMINALS); C and R lines (extracted parasitics) are
    read past.  Raises SimError on a missing file or subckt, .lib lines
    (the bench sets the corner), an X line calling another model or with the
    wrong number of nets, any other statement inside the subckt, or a
    duplicate instance name."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"netlist {path} missing")
    text = path.read_text()
    try:
        stmts = statements(text, str(path))
    except ValueError as e:
        raise SimError(str(e)) from None
    out, inside = None, False
    for no, s in stmts:
        words = s.split()
        head = words[0].lower()
        if head == ".lib":
            raise SimError(f"{path}:{no}: .lib line; the bench sets the corner libraries")
        if head == ".subckt" and len(words) >= 2 and words[1].lower() == cell.lower():
            if out is not None:
                raise SimError(f"{path}: .subckt {cell} twice")
            out = {"ports": [w for w in words[2:] if "=" not in w], "devices": {}}
            inside = True
            continue
        if not inside:
            continue
        if head == ".ends":
            inside = False
            continue
        if head[0] in "cr":
            continue
        if head[0] != "x":
            raise SimError(f"{path}:{no}: statement the bench cannot read: {s!r}")
        pos = [w for w in words[1:] if "=" not in w]
        if not pos:
            raise SimError(f"{path}:{no}: subcircuit call without a model: {s!r}")
        model = pos[-1]
        if model not in TERMINALS:
            raise SimError(f"{path}:{no}: unknown device model {model!r}: {s!r}")
        nets = pos[:-1]
        if len(nets) != len(TERMINALS[model]):
            raise SimError(f"{path}:{no}: {model} takes {len(TERMINALS[model])} nets: {s!r}")
        name = words[0]
        if name.lower() in {n.lower() for n in out["devices"]}:
            raise SimError(f"{path}:{no}: instance {name} twice")
        out["devices"][name] = {"model": model, "nets": dict(zip(TERMINALS[model], nets))}
    if out is None:
        raise SimError(f"no .subckt {cell} in {path}")
    if inside:
        raise SimError(f"{path}: .subckt {cell} has no .ends")
    if not out["devices"]:
        raise SimError(f"{path}: .subckt {cell} has no devices")
    out["nets"] = set(out["ports"]) | {n for d in out["devices"].values() for n in d["nets"].values()}
    return out


def oxide(model: str) -> str:
    """"lv" (thin oxide) or "hv" (thick oxide) of a MOS model."""
    m = re.fullmatch(r"sg13_(lv|hv)_[np]mos", model)
    if not m:
        raise SimError(f"{model} is not a MOS model of the kit")
    return m.group(1)


def mos_opvar(stage: str, device: str, model: str, param: str) -> str:
    """ngspice vector of a MOS operating-point value inside the kit's model
    subcircuit (whose device instance is N<model>), e.g.
    @n.xdut.xmt.nsg13_hv_nmos[vdss].  PSP103 (the kit's MOS model) reports
    these in the device's operating mode: vds and ids are positive for an
    nmos conducting either way round."""
    return f"@n.x{stage}.{device}.n{model}[{param}]".lower()


# ------------------------------------------------------------------ stimulus
def runs(bits, period) -> list[tuple[int, float, float]]:
    """(value, start, end) of each run of equal bits."""
    out, start = [], 0
    for i in range(1, len(bits) + 1):
        if i == len(bits) or bits[i] != bits[start]:
            out.append((bits[start], start * period, i * period))
            start = i
    return out


def plateau(value: int, bits, period) -> tuple[float, float]:
    """Settled window: the second half of the last bit of the first run
    (>= 2 bits) of value that starts at an edge."""
    for v, t0, t1 in runs(bits, period):
        if v == value and t0 > 0 and t1 - t0 >= 2 * period - 1e-18:
            return t1 - 0.5 * period, t1 - 0.05 * period
    raise SimError(f"bit pattern has no settled run of {value}")


def first_edge(rising: bool, bits, period) -> float:
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1] and bool(bits[i]) == rising:
            return i * period
    raise SimError("bit pattern lacks an edge")


def pwl(levels: tuple[float, float], bits, period, edge) -> str:
    """PWL points of a source at levels[bit], linear edges of `edge` seconds
    starting at each bit boundary."""
    pts = [(0.0, levels[bits[0]])]
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            t = i * period
            pts += [(t, levels[bits[i - 1]]), (t + edge, levels[bits[i]])]
    pts.append((len(bits) * period, levels[bits[-1]]))
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in pts)


# ---------------------------------------------------------------- the deck
def fill_template(template: str, values: dict) -> str:
    """Replace every {{key}}; a missing or an unused key raises."""
    keys = set(re.findall(r"\{\{(\w+)\}\}", template))
    if keys != set(values):
        raise SimError(f"template keys {sorted(keys)} != values {sorted(values)}")
    for k, v in values.items():
        template = template.replace("{{" + k + "}}", str(v))
    return template


# ------------------------------------------------------------------ parsing
_BAD_LINE = re.compile(r"^\s*error\b|\bfailed\b|timestep too small|simulation\(s\) aborted"
                       r"|no such vector|not available", re.I)


FALLBACK_FAILED = "Warning: Dynamic gmin stepping failed"
FALLBACK_DONE = ("Note: True gmin stepping completed", "Note: Source stepping completed")


def converged(text: str) -> str:
    """The log without ngspice's warning that dynamic gmin stepping failed,
    where ngspice then reports that the next method it tries for the same
    operating point (true gmin stepping, source stepping) completed, before
    any other warning of that kind; every other failure line stays."""
    lines = text.splitlines()
    out = []
    for i, line in enumerate(lines):
        if line.strip() == FALLBACK_FAILED:
            nxt = [l.strip() for l in lines[i + 1:] if "stepping" in l]
            if len(nxt) >= 2 and nxt[0].startswith("Note: Starting") and nxt[1] in FALLBACK_DONE:
                continue
        out.append(line)
    return "\n".join(out)


def parse_measurements(text: str, expected: list[str]) -> dict:
    """Values printed between NB_BEGIN and NB_END as `name = number`.

    Raises SimError on an ngspice error or failed measurement anywhere in the
    text (an operating point that ngspice completed by its fallback after
    dynamic gmin stepping failed is not an error: see converged), a missing
    block, a line in the block that is not `name = number`, a non-finite
    value, a duplicate, an unexpected or a missing name."""
    text = converged(text)
    for line in text.splitlines():
        if _BAD_LINE.search(line):
            raise SimError(f"ngspice reported: {line.strip()}")
    lines = [ln.strip() for ln in text.splitlines()]
    if lines.count("NB_BEGIN") != 1 or lines.count("NB_END") != 1:
        raise SimError("measurement block NB_BEGIN/NB_END missing or repeated")
    i0, i1 = lines.index("NB_BEGIN"), lines.index("NB_END")
    if i1 < i0:
        raise SimError("NB_END before NB_BEGIN")
    want = {n.lower() for n in expected}
    if len(want) != len(expected):
        raise SimError("a measurement name is expected twice")
    out: dict[str, float] = {}
    for line in lines[i0 + 1:i1]:
        if not line:
            continue
        m = re.fullmatch(rf"(\w+)\s*=\s*({_NUMBER})", line)
        if not m:
            raise SimError(f"unparsed line in measurement block: {line!r}")
        name, value = m.group(1).lower(), float(m.group(2))
        if not math.isfinite(value):
            raise SimError(f"{name} is not finite: {line!r}")
        if name in out:
            raise SimError(f"{name} printed twice")
        if name not in want:
            raise SimError(f"unexpected measurement {name}")
        out[name] = value
    missing = sorted(want - set(out))
    if missing:
        raise SimError(f"missing measurements: {missing}")
    return out


# ------------------------------------------------------------------- running
def spiceinit() -> Path:
    return kit_file("libs.tech", "ngspice", ".spiceinit")


def find_ngspice() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise SimError("ngspice not found")
    return exe


def prepare_run_dir(run_dir: Path) -> Path:
    """Create run_dir and copy the kit's .spiceinit into it."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), run_dir / ".spiceinit")
    return run_dir


def run_deck(ngspice: str, run_dir: Path, stem: str, deck: str) -> str:
    """Write run_dir/<stem>.sp, run ngspice in batch mode with the log
    run_dir/<stem>.log and return the log text; raises SimError on a timeout,
    a non-zero exit or a missing log.  The deck sets num_threads=1 itself."""
    run_dir = Path(run_dir)
    deck_path = run_dir / f"{stem}.sp"
    log_path = run_dir / f"{stem}.log"
    deck_path.write_text(deck)
    if log_path.exists():
        log_path.unlink()
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run([ngspice, "-b", deck_path.name, "-o", log_path.name],
                              cwd=run_dir, env=env, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as e:
        raise SimError(f"ngspice timed out after {TIMEOUT_S} s on {deck_path}") from e
    if proc.returncode != 0:
        raise SimError(f"ngspice exit {proc.returncode} on {deck_path}: {proc.stderr[-2000:]}")
    if not log_path.is_file():
        raise SimError(f"ngspice wrote no log {log_path}")
    return log_path.read_text(errors="replace")


def run_corner(dut: Path, cell: str, corner: str, spec: dict, run_dir: Path,
               driver: Path | None = None, max_rate: bool = True) -> dict:
    """Simulate the netlist `dut` of `cell` at `corner`; return its figures.

    Cells of kind "cml" and "ecl" go to nodebridge.bench_cml.run_corner (see
    there for the decks and figures); an ecl cell needs `driver`, the netlist
    of the driving cml_buf_x1 at the same level as `dut` (post-layout for a
    post-layout run).  max_rate=False leaves out the max-rate search."""
    desc = load_cell(cell, spec)
    if desc["kind"] in ("cml", "ecl"):
        from nodebridge import bench_cml
        return bench_cml.run_corner(Path(dut), cell, corner, spec, Path(run_dir),
                                    driver=driver, max_rate=max_rate)
    raise SimError(f"{cell}: no bench for cell kind {desc['kind']!r} in nodebridge.sim")
