"""The kit's SG13_dev PCell library, loaded into plain Python (klayout.db)."""
import os
import sys
import tempfile

import klayout.db as db

from .layers import region
from .spec import kit_dir

_loaded = False


def load_library():
    """Import the kit's PCell library once; it registers the library SG13_dev."""
    global _loaded
    if _loaded:
        return
    base = kit_dir() / "libs.tech" / "klayout" / "python"
    for p in (base / "pycell4klayout-api" / "source" / "python", base):
        if not p.is_dir():
            raise RuntimeError(f"kit PCell folder missing: {p}")
        if str(p) not in sys.path:
            sys.path.insert(0, str(p))
    # The library writes a scratch file into the temporary folder on import:
    # give each worker its own.
    private = tempfile.mkdtemp(prefix="nb-pcell-")
    os.environ["TMPDIR"] = private
    tempfile.tempdir = private
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("kit PCell library SG13_dev did not register")
    _loaded = True


def pcell(layout, name, params):
    """A PCell variant of the kit's library, whole and unmodified."""
    load_library()
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"kit PCell {name} not found in SG13_dev")
    return cell


def shapes(layout, cell, layer):
    """Boxes (um, sorted by x then y) of a layer in a PCell variant, merged."""
    return sorted((p.bbox().to_dtype(layout.dbu) for p in region(layout, cell, layer).each()),
                  key=lambda b: (b.left, b.bottom))


# Device model (netlist name) -> the kit PCell that draws it.  The thin-oxide
# PCells take the model as a parameter; the thick-oxide ones (nmosHV, pmosHV)
# draw ThickGateOx over the device as well.
MOS_PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos",
              "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def checked_mos(layout, w, l, ng, model="sg13_lv_nmos"):
    """A MOS PCell of total width w, length l (um) and ng fingers, read back:
    the kit ignores an unknown parameter without a word, so the drawn channels
    must be ng of l x w/ng, and a thick-oxide model's channels must lie inside
    its ThickGateOx (a thin-oxide one draws none)."""
    if model not in MOS_PCELLS:
        raise ValueError(f"no kit MOS PCell for model {model!r} (known: {sorted(MOS_PCELLS)})")
    name = MOS_PCELLS[model]
    cell = pcell(layout, name, {"model": model, "w": f"{w}u", "l": f"{l}u", "ng": ng})
    gate = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
    ch = sorted((p.bbox().to_dtype(layout.dbu) for p in gate.merged().each()), key=lambda b: b.left)
    if len(ch) != ng or any(abs(b.width() - l) > 1e-6 or abs(b.height() - w / ng) > 1e-6 for b in ch):
        raise RuntimeError(f"{name} PCell drew channels {[str(b) for b in ch]}, asked {ng} x {l} x {w / ng} um")
    tgo = region(layout, cell, "ThickGateOx")
    if model.startswith("sg13_hv_"):
        if tgo.is_empty() or not (gate - tgo).is_empty():
            raise RuntimeError(f"{name} PCell: channels not inside ThickGateOx for model {model}")
    elif not tgo.is_empty():
        raise RuntimeError(f"{name} PCell drew ThickGateOx for the thin-oxide model {model}")
    return cell


def checked_rppd(layout, w, l):
    """An rppd PCell read back: SalBlock over the body l long, GatPoly w wide."""
    cell = pcell(layout, "rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0})
    body = shapes(layout, cell, "SalBlock")
    poly = shapes(layout, cell, "GatPoly")
    if len(body) != 1 or abs(body[0].height() - l) > 1e-6 or not poly or abs(poly[0].width() - w) > 1e-6:
        raise RuntimeError(f"rppd PCell drew body {[str(b) for b in body]}, asked w={w} l={l} um")
    return cell
