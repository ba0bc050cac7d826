import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

TOP = "stolvo_logic"
STRAP_VIA_RULE = re.compile(r"^V\d+\.(M\d+\.)?AUX\.2$")
FILLER_RULES = {"GATE.S.1"}

# CAUSES
# The deck runs hierarchically, so a marker inside a kit cell is reported once, in that cell,
# and one on a grid via in the via cell that the flow made for it.
KIT_CELL = "inside a kit cell"
STRAP_VIA = "cut narrower than the grid's wide strap"
FILLER = "gate pitch beside a half-width filler"
ROUTING = "routing rule the router's technology file does not carry"
KIT_EXCEPTIONS = (KIT_CELL, STRAP_VIA)


class MarkerError(RuntimeError):
    """The marker database is missing or cannot be read."""


def read_markers(path):
    """(rule, cell) of every marker in a KLayout report database."""
    path = Path(path)
    if not path.exists():
        raise MarkerError(f"{path} does not exist")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise MarkerError(f"{path} is not a marker database: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MarkerError(f"{path} holds no marker list")
    markers = []
    for item in items.findall("item"):
        rule, cell = item.findtext("category"), item.findtext("cell")
        if rule is None or cell is None:
            raise MarkerError(f"{path} has a marker without a rule or a cell")
        markers.append((rule.strip().strip("'").strip(), cell.strip()))
    return markers


def cause(rule, cell, top=TOP):
    if STRAP_VIA_RULE.match(rule):
        return STRAP_VIA
    if cell != top:
        return KIT_CELL
    if rule in FILLER_RULES:
        return FILLER
    return ROUTING


def by_cause(markers, top=TOP):
    counts = {}
    for rule, cell in markers:
        counts.setdefault(cause(rule, cell, top), Counter())[rule or "(unnamed)"] += 1
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stolvo.drc_markers")
    parser.add_argument("database")
    parser.add_argument("--latchup", type=int, choices=(0, 1), required=True)
    args = parser.parse_args(argv)
    try:
        markers = read_markers(args.database)
    except MarkerError as error:
        print(f"drc_markers: {error}", file=sys.stderr)
        return 1
    counts = by_cause(markers)
    print(f"latchup_rule_ran = {args.latchup}")
    print(f"markers = {len(markers)}")
    for name, rules in counts.items():
        listed = ", ".join(f"{rule} {count}" for rule, count in sorted(rules.items()))
        print(f"note: {sum(rules.values())} {name}: {listed}")
    own = sum(sum(rules.values()) for name, rules in counts.items() if name not in KIT_EXCEPTIONS)
    print(f"kit_exception_markers = {len(markers) - own}")
    print(f"design_markers = {own}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
