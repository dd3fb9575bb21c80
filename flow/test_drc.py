#!/usr/bin/env python3
"""Known-answer tests of the DRC deck's split into parts (flow/drc.py)."""
import re
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import drc  # noqa: E402
from drc import DeckError  # noqa: E402

# A deck in the platform deck's form: XML-escaped text, inputs, a constant, a helper method, derived
# layers with their releases, rule checks (one of them on a derived layer), and a disabled block.
DECK = """<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <text>
deep
OFFGRID = false
m1 = input(19, 0)
m2 = input(20, 0)
v1 = input(21, 0)
def helper(layer)
  layer.sized(1.nm)
end
m1wide = m1.sized(2.nm) # a derived layer
m1.width(18.nm).output("M1.W.1", "M1.W.1 : width")
m1wide.space(20.nm).output("M1.S.1", "M1.S.1 : spacing &gt; 20nm")
(m2in , m2out) = m2.andnot(v1)
m2in.space(18.nm).output("M2.S.1", "M2.S.1 : space")
m1wide.forget
# v1.width(1.nm).output("V1.OFF", "commented out")
v1.width(18.nm).output("V1.W.1", "V1.W.1 : width")
if OFFGRID
  m1.ongrid(24.nm, 0).output("M1.AUX.1", "M1.AUX.1 : grid")
end
 </text>
</klayout-macro>
"""


def body(macro):
    return re.search(r"<text>(.*)</text>", macro, re.S)[1].split("\n")


def rules_of(macro):
    return [line for line in body(macro) if ".output(" in line and not line.lstrip().startswith(("#", "m1.ongrid"))]


class Split(unittest.TestCase):
    def test_rule_lines(self):
        text = re.search(r"<text>(.*)</text>", DECK, re.S)[1]
        lines = text.split("\n")
        found = [lines[index].split(".output")[0] for index in drc.rule_lines(text)]
        self.assertEqual(found, ["m1.width(18.nm)", "m1wide.space(20.nm)", "m2in.space(18.nm)", "v1.width(18.nm)"])

    def test_every_rule_once(self):
        decks, rules = drc.split(DECK, 3)
        self.assertEqual(rules, 4)
        dealt = [rule for deck in decks for rule in rules_of(deck)]
        self.assertEqual(sorted(dealt), sorted(rules_of(DECK)))
        self.assertEqual(len(dealt), len(set(dealt)))

    def test_parts_take_turns(self):
        decks, _ = drc.split(DECK, 3)
        self.assertEqual([len(rules_of(deck)) for deck in decks], [2, 1, 1])
        self.assertIn("M1.W.1", "".join(rules_of(decks[0])))
        self.assertIn("V1.W.1", "".join(rules_of(decks[0])))
        self.assertIn("M1.S.1", "".join(rules_of(decks[1])))

    def test_derived_layers_only_where_needed(self):
        decks, _ = drc.split(DECK, 3)
        has = [("m1wide = m1.sized" in deck, "m1wide.forget" in deck, "(m2in , m2out)" in deck) for deck in decks]
        self.assertEqual(has, [(False, False, False), (True, True, False), (False, False, True)])

    def test_the_rest_stays_in_every_part(self):
        for deck in drc.split(DECK, 3)[0]:
            for line in ("deep", "OFFGRID = false", "m1 = input(19, 0)", "def helper(layer)", "if OFFGRID",
                         '  m1.ongrid(24.nm, 0).output("M1.AUX.1", "M1.AUX.1 : grid")', "<klayout-macro>"):
                self.assertIn(line, body(deck) if not line.startswith("<") else deck)

    def test_fewer_rules_than_parts_fails(self):
        with self.assertRaises(DeckError):
            drc.split(DECK, 5)

    def test_open_block_fails(self):
        with self.assertRaises(DeckError):
            drc.split(DECK.replace("end\n </text>", " </text>"), 2)

    def test_stray_end_fails(self):
        with self.assertRaises(DeckError):
            drc.split(DECK.replace("deep\n", "end\n"), 2)

    def test_no_text_fails(self):
        with self.assertRaises(DeckError):
            drc.split(DECK.replace("<text>", "<txt>"), 2)

    def test_values_counted_as_the_flow_counts(self):
        database = "<items>\n<item><values><value>a</value></values></item>\n<item><values><value>b</value>" \
                   "</values></item>\n</items>\n"
        self.assertEqual(drc.values(database), 2)
        self.assertEqual(drc.values("<items/>\n"), 0)


if __name__ == "__main__":
    unittest.main()
