"""The layout rule values the drawers use, in one place: each with its rule
name and its section of the SG13G2 Layout Rules (Rev. 0.4).  A drawer reads
a value by rule name (`um`); it keeps no copy.  tests/test_rules.py compares
every value with the kit's DRC deck as installed under PDK_ROOT (the rule
values of libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json,
which its run_drc.py reads, and the messages of sg13g2_maximal.drc).

Values in um (areas in um2).  Mn.b and Mn.d are the rules of Metal2 (the
deck's Mn_* values, section 5.17 states them for Metal2 to Metal5).
"""

RULES = {   # rule: (value, section of the SG13G2 Layout Rules, what it limits)
    "NW.c": (0.31, "5.1", "NWell enclosure of P+Activ not inside ThickGateOx"),
    "NW.d": (0.31, "5.1", "NWell space to external N+Activ not inside ThickGateOx"),
    "NW.d1": (0.62, "5.1", "NWell space to external N+Activ inside ThickGateOx"),
    "NW.e": (0.24, "5.1", "NWell enclosure of an NWell tie in N+Activ not inside ThickGateOx"),
    "NW.e1": (0.62, "5.1", "NWell enclosure of an NWell tie in N+Activ inside ThickGateOx"),
    "NBL.c": (3.20, "5.3", "nBuLay space to nBuLay of another net"),
    "NBL.d": (2.20, "5.3", "PWell width between nBuLay and NWell of different nets"),
    "NBL.e": (1.00, "5.3", "nBuLay space to unrelated N+Activ"),
    "NBL.f": (0.50, "5.3", "nBuLay space to unrelated P+Activ"),
    "Act.b": (0.21, "5.5", "Activ space"),
    "TGO.b": (0.27, "5.7", "ThickGateOx space to Activ outside the thick gate oxide region"),
    "Gat.b1": (0.25, "5.8", "space between unrelated 3.3 V GatPoly over Activ"),
    "Gat.d": (0.07, "5.8", "GatPoly space to Activ"),
    "pSD.d": (0.18, "5.10", "pSD space to unrelated N+Activ in PWell"),
    "pSD.j1": (0.40, "5.10", "pSD space to an NFET gate inside ThickGateOx"),
    "EXTB.c": (0.31, "5.12", "EXTBlock space to pSD"),
    "Sal.b": (0.42, "5.13", "SalBlock space or notch"),
    "Sal.d": (0.20, "5.13", "SalBlock space to unrelated Activ or GatPoly"),
    "Cnt.d": (0.07, "5.14", "GatPoly enclosure of Cont"),
    "Cnt.e": (0.14, "5.14", "Cont on GatPoly space to Activ"),
    "M1.b": (0.18, "5.16", "Metal1 space"),
    "M1.d": (0.09, "5.16", "Metal1 area (um2)"),
    "Mn.b": (0.21, "5.17", "Metal2 space"),
    "Mn.d": (0.144, "5.17", "Metal2 area (um2)"),
    "npnG2.d": (1.21, "6.1.3", "TRANS space to unrelated N+Activ, NWell, PWell:block, nBuLay, nSD:block"),
    "npnG2.d1": (0.90, "6.1.3", "unrelated GatPoly space to TRANS (npnG2.d2: SalBlock, the same value)"),
}
# Rules the kit's DRC deck holds no value for, so kit_mismatches does not
# compare them: the bipolar rules of section 6.1.3 (the deck relies on the
# npn13G2 PCell, which the layout rules say must not be modified).
NOT_IN_DECK = {"npnG2.d", "npnG2.d1"}


def um(rule):
    """The value of `rule` (um, or um2 for an area); KeyError for a rule
    the table does not hold."""
    return RULES[rule][0]


KIT_RULES = ("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
KIT_DECK = ("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_maximal.drc")


def kit_mismatches(values_json, deck=None):
    """Every rule of RULES whose value differs from the kit's: the
    "drc_rules" value of values_json (the rule name with '_' for '.') and,
    where the deck (sg13g2_maximal.drc) prints the rule's limit in its
    message (`output("NW.c", "... = 0.31")`), that value too.  A missing or
    unreadable file, a rule the JSON lacks, or a value that is not a number
    raises ValueError: a comparison that cannot be made is no match."""
    import json
    import re
    from pathlib import Path
    try:
        table = json.loads(Path(values_json).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise ValueError(f"{values_json}: no drc_rules table: {type(e).__name__}: {e}") from None
    if not isinstance(table, dict):
        raise ValueError(f"{values_json}: drc_rules is not a table")
    printed = {}
    if deck is not None:
        try:
            text = Path(deck).read_text(errors="replace")
        except OSError as e:
            raise ValueError(f"{deck}: {e}") from None
        for name, value in re.findall(r'output\("([^"]+)", "[^"]*= ([0-9.]+)"\)', text):
            printed.setdefault(name, set()).add(float(value))
        if not printed:
            raise ValueError(f"{deck}: no rule message with a value")
    bad = []
    for rule, (value, section, what) in RULES.items():
        if rule in NOT_IN_DECK:
            continue
        kit = table.get(rule.replace(".", "_"))
        if isinstance(kit, bool) or not isinstance(kit, (int, float)):
            raise ValueError(f"{values_json}: rule {rule} missing or not a number: {kit!r}")
        if abs(kit - value) > 1e-9:
            bad.append(f"{rule} ({what}, section {section}): table {value}, kit {kit}")
        for v in printed.get(rule, ()):
            if abs(v - value) > 1e-9:
                bad.append(f"{rule}: table {value}, the deck's message {v}")
    return bad
