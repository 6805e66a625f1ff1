"""The one rule table (nodebridge.rules) against the kit's DRC deck as
installed under PDK_ROOT; the drawers read it and keep no copy."""
import json
import re

import pytest

from conftest import REPO
from nodebridge import rules
from nodebridge.spec import kit_dir


def kit(*parts):
    return kit_dir().joinpath(*parts)


def test_every_value_equals_the_kits():
    assert rules.kit_mismatches(kit(*rules.KIT_RULES), kit(*rules.KIT_DECK)) == []


def test_only_the_bipolar_rules_go_uncompared():
    """The rules kit_mismatches leaves out are the ones the kit's deck holds
    no value for, and no other: the deck's table lacks each of them."""
    table = json.loads(kit(*rules.KIT_RULES).read_text())["drc_rules"]
    assert rules.NOT_IN_DECK == {"npnG2.d", "npnG2.d1"}
    assert all(r.replace(".", "_") not in table for r in rules.NOT_IN_DECK)
    assert all(r.replace(".", "_") in table for r in set(rules.RULES) - rules.NOT_IN_DECK)


def test_the_deck_prints_a_sample_of_the_values():
    """At least these rules' limits stand in the deck's messages, so the
    second comparison is not empty."""
    text = kit(*rules.KIT_DECK).read_text(errors="replace")
    for rule in ("NW.c", "NW.d1", "TGO.b", "pSD.j1", "EXTB.c", "Sal.b", "M1.d"):
        assert re.search(rf'output\("{re.escape(rule)}", "[^"]*= {rules.um(rule):.2f}', text), rule


@pytest.mark.parametrize("rule, step", [("TGO.b", 0.005), ("TGO.b", -0.005), ("Cnt.d", 0.005), ("Mn.b", -0.005)])
def test_one_grid_step_off_in_the_kit_is_found(tmp_path, rule, step):
    """One value one manufacturing grid step (5 nm) off, on each side, the
    others equal: that rule alone is reported."""
    table = json.loads(kit(*rules.KIT_RULES).read_text())
    table["drc_rules"][rule.replace(".", "_")] = round(rules.um(rule) + step, 4)
    p = tmp_path / "rules.json"
    p.write_text(json.dumps(table))
    bad = rules.kit_mismatches(p)
    assert len(bad) == 1 and bad[0].startswith(rule), bad


def test_a_deck_message_off_is_found(tmp_path):
    deck = tmp_path / "deck.drc"
    deck.write_text('x.output("NW.c", "Min. NWell enclosure of P+Activ not inside ThickGateOx = 0.32")\n')
    assert rules.kit_mismatches(kit(*rules.KIT_RULES), deck) == ["NW.c: table 0.31, the deck's message 0.32"]


@pytest.mark.parametrize("text", [None, "", "{", '{"other": {}}', '{"drc_rules": {"NW_c": 0.31}}',
                                  '{"drc_rules": "x"}'])
def test_missing_or_garbled_kit_values_fail(tmp_path, text):
    p = tmp_path / "rules.json"
    if text is not None:
        p.write_text(text)
    with pytest.raises(ValueError):
        rules.kit_mismatches(p)


def test_a_deck_without_messages_fails(tmp_path):
    deck = tmp_path / "deck.drc"
    deck.write_text("# no rule here\n")
    with pytest.raises(ValueError, match="no rule message"):
        rules.kit_mismatches(kit(*rules.KIT_RULES), deck)


def test_no_drawer_keeps_a_copy():
    """No drawer assigns a number to a name of a rule of the table (NW_C,
    TGO_B, CNT_D, MN_B, ...): each reads rules.um."""
    names = {r.upper().replace(".", "_") for r in rules.RULES} | {"NPNG2_D", "NPNG2_D1"}
    found = []
    for f in sorted((REPO / "nodebridge" / "cells").glob("*.py")):
        for no, line in enumerate(f.read_text().splitlines(), 1):
            m = re.match(r"([A-Z][A-Z0-9_]*) = (.*)", line)
            if m and m.group(1) in names and not m.group(2).startswith("um("):
                found.append(f"{f.name}:{no}: {line.strip()}")
    assert found == []
