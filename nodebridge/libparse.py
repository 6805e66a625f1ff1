"""A small Liberty (.lib) reader for the kit's standard-cell timing views.

parse(path) returns the library as plain dicts (values in the file's own
units, no conversion):

  {"name", "attrs": {simple library attributes}, "units": {time_unit,
   capacitive_load_unit, voltage_unit, current_unit, leakage_power_unit,
   pulling_resistance_unit, as written}, "operating_conditions": {name:
   {process, temperature, voltage}}, "templates": {name: {variable_1,
   variable_2, index_1, index_2}}, "cells": {cell: {"area", "leakage":
   [{"when", "value"}], "cell_leakage_power", "pins": {pin: {"direction",
   "capacitance", "rise_capacitance", "fall_capacitance", "function",
   "max_capacitance", "max_transition", "timing": [{"related_pin",
   "timing_sense", "timing_type", "when", "tables": {group: table}}],
   "internal_power": [{"related_pin", "when", "tables": {group: table}}]}}}}}

A table is {"index_1": [..], "index_2": [..], "values": [[..]]}; a table
without its own index_1/index_2 takes its template's.  Only the pins directly
inside a cell group are cell pins (those of test_cell are not).

to_si(lib) gives the factors from the file's units to SI: time (s),
capacitance (F), voltage (V), current (A), leakage power (W) and energy (J)
of internal_power tables.  Liberty states no energy unit: as OpenSTA's
LibertyReader does, it is voltage_unit^2 x capacitive_load_unit
(1 V^2 x 1 pF = 1 pJ in the kit's files).

interp(table, x1, x2) interpolates bilinearly over index_1 x index_2 and
extrapolates linearly outside the grid from the two nearest index points of
each axis (as OpenSTA's table model does); with inside=True a point outside
the grid raises LibertyError instead.

groups(path) returns the file's raw group tree, every statement in file
order: {"type", "args", "attrs": [(name, value)], "complex": [(name,
[args])], "groups": [...]} for the library group; sub(), one(), attr() and
table() look things up in it (one() and attr() raise unless there is exactly
one hit; table() gives (index_1, index_2, values rows) of a table group that
carries its own indices).

Strict: a character sequence the tokenizer does not know, a statement that is
neither `name : value ;`, `name (args) ;` nor `name (args) { ... }`, an
unbalanced brace or parenthesis, a file that ends inside a group, a table
whose values do not fit its indices, a number that does not read, or a
duplicate cell or pin raises LibertyError with the line number.
"""
from __future__ import annotations

import bisect
import re
from pathlib import Path


class LibertyError(ValueError):
    """The Liberty file could not be read completely."""


# ------------------------------------------------------------------ tokens
_TOKEN = re.compile(r"""
    (?P<ws>[ \t\r\n]+|\\[ \t]*\r?\n)            # blanks, line continuations
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\.|\\\r?\n)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[A-Za-z0-9_.+\-!&|*'\[\]<>=^~$/]+)
""", re.S | re.X)


def _tokens(text: str, where: str):
    """(kind, value, line) tuples; raises on anything unknown."""
    out, pos, line, n = [], 0, 1, len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m:
            raise LibertyError(f"{where}:{line}: cannot read {text[pos:pos + 30]!r}")
        kind = m.lastgroup
        val = m.group()
        if kind == "string":
            out.append(("string", re.sub(r"\\\r?\n", "", val[1:-1]), line))
        elif kind in ("punct", "word"):
            out.append((kind, val, line))
        line += val.count("\n")
        pos = m.end()
    return out


# ------------------------------------------------------------------ syntax
class _Group:
    __slots__ = ("kind", "args", "attrs", "complex", "groups", "line")

    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.attrs: list[tuple[str, str, int]] = []       # simple: name : value ;
        self.complex: list[tuple[str, list, int]] = []    # complex: name (args) ;
        self.groups: list[_Group] = []

    def attr(self, name):
        vals = [v for k, v, _ in self.attrs if k == name]
        if len(vals) > 1:
            raise LibertyError(f"line {self.line}: {self.kind} {self.args} sets {name} twice")
        return vals[0] if vals else None

    def cplx(self, name):
        vals = [v for k, v, _ in self.complex if k == name]
        if len(vals) > 1:
            raise LibertyError(f"line {self.line}: {self.kind} {self.args} has {name} twice")
        return vals[0] if vals else None


def _syntax(toks, where: str) -> _Group:
    """The tree of the single top-level group (library)."""
    i, n = 0, len(toks)

    def need(kind, value=None):
        nonlocal i
        if i >= n:
            raise LibertyError(f"{where}: file ends inside a statement "
                               f"(after line {toks[-1][2] if toks else 0})")
        t = toks[i]
        if t[0] != kind or (value is not None and t[1] != value):
            raise LibertyError(f"{where}:{t[2]}: expected {value or kind}, found {t[1]!r}")
        i += 1
        return t

    def args():
        """Arguments between ( and ), comma- or blank-separated."""
        need("punct", "(")
        out = []
        while True:
            if i >= n:
                raise LibertyError(f"{where}: file ends inside an argument list")
            t = toks[i]
            if t == ("punct", ")", t[2]):
                break
            if t[0] in ("word", "string"):
                out.append(t[1])
            elif t[1] != ",":
                raise LibertyError(f"{where}:{t[2]}: unexpected {t[1]!r} in an argument list")
            advance()
        need("punct", ")")
        return out

    def advance():
        nonlocal i
        i += 1

    def statement(parent):
        nonlocal i
        name = need("word")
        if i >= n:
            raise LibertyError(f"{where}:{name[2]}: file ends after {name[1]!r}")
        t = toks[i]
        if t[1] == ":" and t[0] == "punct":
            i += 1
            if i >= n or toks[i][0] not in ("word", "string"):
                raise LibertyError(f"{where}:{name[2]}: attribute {name[1]} has no value")
            val = toks[i]
            i += 1
            # an unquoted value may be an expression of several words
            parts = [val[1]]
            while i < n and toks[i][0] == "word":
                parts.append(toks[i][1])
                i += 1
            need("punct", ";")
            parent.attrs.append((name[1], " ".join(parts), name[2]))
            return
        if t[1] == "(" and t[0] == "punct":
            a = args()
            if i < n and toks[i][:2] == ("punct", "{"):
                i += 1
                g = _Group(name[1], a, name[2])
                body(g)
                parent.groups.append(g)
                return
            need("punct", ";")
            parent.complex.append((name[1], a, name[2]))
            return
        raise LibertyError(f"{where}:{t[2]}: expected ':' or '(' after {name[1]!r}, found {t[1]!r}")

    def body(g):
        nonlocal i
        while True:
            if i >= n:
                raise LibertyError(f"{where}: file ends inside {g.kind} ({', '.join(g.args)}) "
                                   f"opened on line {g.line}")
            if toks[i][:2] == ("punct", "}"):
                i += 1
                return
            statement(g)

    if not toks:
        raise LibertyError(f"{where}: empty file")
    name = need("word")
    if name[1] != "library":
        raise LibertyError(f"{where}:{name[2]}: the file must start with a library group")
    a = args()
    need("punct", "{")
    lib = _Group("library", a, name[2])
    body(lib)
    if i != n:
        raise LibertyError(f"{where}:{toks[i][2]}: text after the library group: {toks[i][1]!r}")
    return lib


# ------------------------------------------------------------------ values
def _num(text, what):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise LibertyError(f"{what}: {text!r} is not a number") from None


def _numlist(text, what):
    return [_num(v, what) for v in text.replace(",", " ").split()]


def _opt_num(g, name, what):
    v = g.attr(name)
    return None if v is None else _num(v, f"{what}.{name}")


def _table(g, templates, what):
    tmpl = templates.get(g.args[0]) if g.args else None
    if g.args and g.args[0] != "scalar" and tmpl is None:
        raise LibertyError(f"{what}: line {g.line}: unknown template {g.args[0]!r}")
    t = {}
    for k in ("index_1", "index_2"):
        c = g.cplx(k)
        if c is not None:
            if len(c) != 1:
                raise LibertyError(f"{what}: line {g.line}: {k} takes one string")
            t[k] = _numlist(c[0], f"{what}.{k}")
        elif tmpl is not None and tmpl.get(k) is not None:
            t[k] = list(tmpl[k])
    vals = g.cplx("values")
    if vals is None:
        raise LibertyError(f"{what}: line {g.line}: table without values")
    rows = [_numlist(r, f"{what}.values") for r in vals]
    n1, n2 = len(t.get("index_1", [0])), len(t.get("index_2", [0]))
    if "index_2" not in t and "index_1" in t and len(rows) == 1:
        rows = [[v] for v in rows[0]]          # one-dimensional table
    if len(rows) != n1 or any(len(r) != n2 for r in rows):
        raise LibertyError(f"{what}: line {g.line}: values are not {n1} x {n2}")
    for k in ("index_1", "index_2"):
        if k in t and any(b <= a for a, b in zip(t[k], t[k][1:])):
            raise LibertyError(f"{what}: line {g.line}: {k} is not rising")
    t["values"] = rows
    return t


def _unquote_unit(v):
    return v.strip().strip('"')


def _pin(g, templates, what):
    p = {"direction": g.attr("direction"), "function": g.attr("function")}
    for k in ("capacitance", "rise_capacitance", "fall_capacitance",
              "max_capacitance", "max_transition"):
        p[k] = _opt_num(g, k, what)
    p["timing"], p["internal_power"] = [], []
    for sub in g.groups:
        if sub.kind in ("timing", "internal_power"):
            tables = {}
            for tg in sub.groups:
                if tg.kind in tables:
                    raise LibertyError(f"{what}: line {tg.line}: {tg.kind} twice in one {sub.kind} group")
                tables[tg.kind] = _table(tg, templates, f"{what}.{sub.kind}.{tg.kind}")
        if sub.kind == "timing":
            p["timing"].append({"related_pin": sub.attr("related_pin"),
                                "timing_sense": sub.attr("timing_sense"),
                                "timing_type": sub.attr("timing_type") or "combinational",
                                "when": sub.attr("when"), "tables": tables})
        elif sub.kind == "internal_power":
            p["internal_power"].append({"related_pin": sub.attr("related_pin"),
                                        "when": sub.attr("when"), "tables": tables})
    return p


def _tree(path) -> _Group:
    """The syntax tree of the Liberty file at `path`."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} missing")
    where = str(path)
    try:
        text = path.read_text(errors="strict")
    except UnicodeDecodeError as e:
        raise LibertyError(f"{where}: not UTF-8 text: {e}") from None
    return _syntax(_tokens(text, where), where)


def parse(path) -> dict:
    """The Liberty file at `path` as dicts (see the module docstring)."""
    where = str(path)
    lib = _tree(path)
    if len(lib.args) != 1:
        raise LibertyError(f"{where}: library group needs one name")
    out = {"name": lib.args[0], "attrs": {}, "units": {}, "operating_conditions": {},
           "templates": {}, "cells": {}}
    seen = set()
    for k, v, line in lib.attrs:
        if k in seen:
            raise LibertyError(f"{where}:{line}: library attribute {k} twice")
        seen.add(k)
        out["attrs"][k] = v
    for k in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
              "pulling_resistance_unit"):
        if k in out["attrs"]:
            out["units"][k] = _unquote_unit(out["attrs"][k])
    c = lib.cplx("capacitive_load_unit")
    if c is not None:
        if len(c) != 2:
            raise LibertyError(f"{where}: capacitive_load_unit takes (number, unit)")
        out["units"]["capacitive_load_unit"] = f"{c[0]}{c[1]}"
    for g in lib.groups:
        what = f"{where}:{g.line}"
        if g.kind == "operating_conditions":
            out["operating_conditions"][g.args[0]] = {
                k: _opt_num(g, k, what) for k in ("process", "temperature", "voltage")}
        elif g.kind.endswith("_template"):
            if len(g.args) != 1 or g.args[0] in out["templates"]:
                raise LibertyError(f"{what}: template needs one new name")
            t = {"variable_1": g.attr("variable_1"), "variable_2": g.attr("variable_2")}
            for k in ("index_1", "index_2"):
                ci = g.cplx(k)
                t[k] = None if ci is None else _numlist(ci[0], f"{what}.{k}")
            out["templates"][g.args[0]] = t
    for g in lib.groups:
        if g.kind != "cell":
            continue
        what = f"{where}:{g.line}:cell {g.args}"
        if len(g.args) != 1 or g.args[0] in out["cells"]:
            raise LibertyError(f"{what}: cell needs one new name")
        area = g.attr("area")
        cell = {"area": _num(area, f"{what}.area") if area is not None else None,
                "cell_leakage_power": _opt_num(g, "cell_leakage_power", what),
                "leakage": [], "pins": {}}
        for sub in g.groups:
            if sub.kind == "leakage_power":
                cell["leakage"].append({"when": sub.attr("when"),
                                        "value": _num(sub.attr("value"), f"{what}.leakage_power")})
            elif sub.kind == "pin":
                p = _pin(sub, out["templates"], f"{what}.pin {sub.args}")
                for name in sub.args:
                    if name in cell["pins"]:
                        raise LibertyError(f"{what}: pin {name} twice")
                    cell["pins"][name] = p
        out["cells"][g.args[0]] = cell
    return out


# ------------------------------------------------------------------ raw tree
def _as_dict(g: _Group) -> dict:
    return {"type": g.kind, "args": list(g.args), "attrs": [(k, v) for k, v, _ in g.attrs],
            "complex": [(k, list(a)) for k, a, _ in g.complex],
            "groups": [_as_dict(x) for x in g.groups]}


def groups(path) -> dict:
    """The raw group tree of the Liberty file at `path` (see the module
    docstring); raises LibertyError on anything it cannot read."""
    return _as_dict(_tree(path))


def sub(g: dict, gtype: str, arg: str | None = None) -> list[dict]:
    return [x for x in g["groups"] if x["type"] == gtype and (arg is None or x["args"] == [arg])]


def one(g: dict, gtype: str, arg: str | None = None) -> dict:
    hits = sub(g, gtype, arg)
    if len(hits) != 1:
        raise LibertyError(f"{len(hits)} groups {gtype} ({arg}) in {g['type']} ({', '.join(g['args'])})")
    return hits[0]


def attr(g: dict, name: str) -> str:
    hits = [v for k, v in g["attrs"] if k == name]
    if len(hits) != 1:
        raise LibertyError(f"attribute {name} {len(hits)} times in {g['type']} ({', '.join(g['args'])})")
    return hits[0]


def table(g: dict) -> tuple[list, list, list]:
    """(index_1, index_2, values rows) of a table group of the raw tree."""
    cx = dict(g["complex"])
    for k in ("index_1", "index_2", "values"):
        if k not in cx:
            raise LibertyError(f"table {g['type']} without {k}")
    i1 = _numlist(cx["index_1"][0], f"table {g['type']}.index_1")
    i2 = _numlist(cx["index_2"][0], f"table {g['type']}.index_2")
    rows = [_numlist(r, f"table {g['type']}.values") for r in cx["values"]]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise LibertyError(f"table {g['type']}: {len(rows)} rows for {len(i1)} x {len(i2)} indices")
    return i1, i2, rows


# ------------------------------------------------------------------ units
_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit(text, base, what):
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([fpnumk]?)" + base + r"\s*", text)
    if not m:
        raise LibertyError(f"{what} = {text!r}: not a {base} unit")
    scale = float(m.group(1)) if m.group(1) else 1.0
    pre = m.group(2)
    return scale * _PREFIX[pre]


def to_si(lib: dict) -> dict:
    """Factors from the file's units to SI: time_s, cap_F, voltage_V,
    current_A, leakage_W, energy_J (voltage_unit^2 x capacitive_load_unit)."""
    u = lib["units"]
    for k in ("time_unit", "capacitive_load_unit", "voltage_unit", "leakage_power_unit"):
        if k not in u:
            raise LibertyError(f"library {lib['name']} has no {k}")
    cap = u["capacitive_load_unit"]
    m = re.fullmatch(r"([0-9.eE+-]+)(ff|pf|nf|uf)", cap.lower())
    if not m:
        raise LibertyError(f"capacitive_load_unit {cap!r} not understood")
    cap_f = float(m.group(1)) * _PREFIX[m.group(2)[0]]
    volt = _unit(u["voltage_unit"], "V", "voltage_unit")
    out = {"time_s": _unit(u["time_unit"], "s", "time_unit"), "cap_F": cap_f, "voltage_V": volt,
           "leakage_W": _unit(u["leakage_power_unit"], "W", "leakage_power_unit"),
           "energy_J": volt * volt * cap_f}
    if "current_unit" in u:
        out["current_A"] = _unit(u["current_unit"], "A", "current_unit")
    return out


# ------------------------------------------------------------------ lookup
def _segment(axis, x):
    """Index i of the segment axis[i]..axis[i+1] used for x (the end segments
    for x outside the axis: linear extrapolation)."""
    if len(axis) < 2:
        raise LibertyError("an interpolation axis needs at least 2 points")
    i = bisect.bisect_right(axis, x) - 1
    return min(max(i, 0), len(axis) - 2)


def interp(table: dict, x1: float, x2: float, inside: bool = False) -> float:
    """Bilinear interpolation of a 2-D table at (index_1 = x1, index_2 = x2),
    linear extrapolation outside the grid; inside=True: a point outside the
    grid raises LibertyError."""
    a1, a2, v = table["index_1"], table["index_2"], table["values"]
    if inside and not (a1[0] <= x1 <= a1[-1] and a2[0] <= x2 <= a2[-1]):
        raise LibertyError(f"point ({x1:g}, {x2:g}) outside the table")
    i, j = _segment(a1, x1), _segment(a2, x2)
    t = (x1 - a1[i]) / (a1[i + 1] - a1[i])
    u = (x2 - a2[j]) / (a2[j + 1] - a2[j])
    return ((1 - t) * (1 - u) * v[i][j] + t * (1 - u) * v[i + 1][j]
            + (1 - t) * u * v[i][j + 1] + t * u * v[i + 1][j + 1])
