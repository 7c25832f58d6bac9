# SG13G2 rule table

import argparse
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "rules" / "sg13g2.toml"
DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
RULE_DECKS = DECK.parent

GRID_NM = 5
TOLERANCE = 1e-9
KINDS = ("width", "space", "enclosure", "extension", "area", "distance")
BOUNDS = ("min", "max", "exact")
UNITS = ("mA/um", "mA/cut")
RULE_FIELDS = ("value", "kind", "source")
REFERENCE_FIELDS = ("deck", "literal")
CURRENT_FIELDS = ("value", "unit", "source")

# Kinds for which a value of 0 means that the shapes may touch
ZERO_KINDS = ("space", "enclosure", "extension")

# Deck rule file patterns
COMMENT = re.compile(r"^[ \t]*#(?!\{).*$", re.M)
BLOCK = re.compile(r'^[ \t]*->[ \t]*(?:\([^)\n]*\)[ \t]*)?do\b|\.output\(\s*"(?P<name>[^"]*)"', re.M)
BOUNDED = re.compile(r"<\s*(\d+(?:\.\d+)?)\.um\b")
PLAIN = re.compile(r"(?<![\w.])(\d+(?:\.\d+)?)\.um\b")


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    deck: str | None
    value: float
    kind: str
    bound: str
    source: str
    literal: str | None = None


class Rules:
    def __init__(self, entries, currents, grid, path):
        self._entries = entries
        self._currents = currents
        self.grid = grid
        self.path = path

    def __getitem__(self, name):
        return self.entry(name).value

    def __contains__(self, name):
        return name in self._entries

    def __iter__(self):
        return iter(self._entries)

    def __len__(self):
        return len(self._entries)

    def entry(self, name):
        if name not in self._entries:
            raise RuleError(f"rule table has no rule {name}")
        return self._entries[name]

    def current(self, name):
        if name not in self._currents:
            raise RuleError(f"rule table has no current rating {name}")
        return self._currents[name]


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _on_grid(value, grid_nm):
    nm = round(value * 1000)
    return abs(value * 1000 - nm) <= TOLERANCE * 1000 and nm % grid_nm == 0


def _text(value):
    return isinstance(value, str) and value.strip() != ""


# Rule entries

def _rule(name, fields, path):
    where = f"{path}: rule {name}"
    if not isinstance(fields, dict):
        raise RuleError(f"{where}: entry is not a table")

    for field in RULE_FIELDS:
        if field not in fields:
            raise RuleError(f"{where}: missing field {field}")
    unknown = sorted(set(fields) - set(RULE_FIELDS) - set(REFERENCE_FIELDS) - {"bound"})
    if unknown:
        raise RuleError(f"{where}: unknown field {unknown[0]}")

    # Check the deck key or literal
    if all(field in fields for field in REFERENCE_FIELDS):
        raise RuleError(f"{where}: has both a deck key and a literal")
    if not any(field in fields for field in REFERENCE_FIELDS):
        raise RuleError(f"{where}: missing field deck or literal")
    deck, literal = fields.get("deck"), fields.get("literal")
    if deck is not None and not _text(deck):
        raise RuleError(f"{where}: deck key is not a name")
    if literal is not None and not _text(literal):
        raise RuleError(f"{where}: literal is not a rule name")

    value, kind, source = (fields[field] for field in RULE_FIELDS)
    bound = fields.get("bound", "min")
    if not _text(source):
        raise RuleError(f"{where}: source is empty")
    if kind not in KINDS:
        raise RuleError(f"{where}: unknown kind {kind!r}")
    if bound not in BOUNDS:
        raise RuleError(f"{where}: unknown bound {bound!r}")

    # Check the value
    if not _number(value):
        raise RuleError(f"{where}: value {value!r} is not a number")
    if value < 0 or (value == 0 and kind not in ZERO_KINDS):
        raise RuleError(f"{where}: value {value} is not positive")
    if kind != "area" and not _on_grid(value, GRID_NM):
        raise RuleError(f"{where}: value {value} is off the {GRID_NM / 1000} um grid")

    return Rule(name, deck, float(value), kind, bound, source, literal)


def _current(name, fields, path):
    where = f"{path}: current {name}"
    if not isinstance(fields, dict):
        raise RuleError(f"{where}: entry is not a table")

    for field in CURRENT_FIELDS:
        if field not in fields:
            raise RuleError(f"{where}: missing field {field}")
    unknown = sorted(set(fields) - set(CURRENT_FIELDS))
    if unknown:
        raise RuleError(f"{where}: unknown field {unknown[0]}")

    value = fields["value"]
    if not _number(value) or value <= 0:
        raise RuleError(f"{where}: value {value!r} is not a positive number")
    if fields["unit"] not in UNITS:
        raise RuleError(f"{where}: unknown unit {fields['unit']!r}")
    if not _text(fields["source"]):
        raise RuleError(f"{where}: source is empty")
    return float(value)


# Table loader

def load_rules(path=None):
    path = Path(path) if path is not None else DEFAULT
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"{path}: no such rule table") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: cannot read the rule table ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: {error}") from None

    unknown = sorted(set(data) - {"grid", "rule", "current"})
    if unknown:
        raise RuleError(f"{path}: unknown entry {unknown[0]}")

    # Check the grid
    grid = data.get("grid")
    if grid is None:
        raise RuleError(f"{path}: grid: missing")
    if not _number(grid) or round(grid * 1000) != GRID_NM or abs(grid * 1000 - GRID_NM) > TOLERANCE * 1000:
        raise RuleError(f"{path}: grid: {grid!r} is not the kit grid of {GRID_NM / 1000} um")

    # Read the entries
    rule_table = data.get("rule")
    if not isinstance(rule_table, dict) or not rule_table:
        raise RuleError(f"{path}: rule table has no [rule] entries")
    current_table = data.get("current")
    if not isinstance(current_table, dict) or not current_table:
        raise RuleError(f"{path}: rule table has no [current] entries")
    entries = {name: _rule(name, fields, path) for name, fields in rule_table.items()}
    currents = {name: _current(name, fields, path) for name, fields in current_table.items()}

    return Rules(entries, currents, float(grid), path)


# Kit deck

def deck_values(pdk_root=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    if not str(root):
        raise RuleError("cannot read the kit deck: PDK_ROOT is not set")
    path = Path(root) / DECK
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"{path}: no such kit deck") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RuleError(f"{path}: cannot read the kit deck ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise RuleError(f"{path}: kit deck has no drc_rules section")
    return data["drc_rules"]


def _blocks(text):
    # Drop whole-line comments, so that a disabled output call is not read as a rule
    text = COMMENT.sub("", text)
    start = 0
    for match in BLOCK.finditer(text):
        if match.group("name") is None:
            start = match.end()
            continue
        yield match.group("name"), text[start:match.start()]

        # Start the next block after the line of this output call
        end = text.find("\n", match.end())
        start = len(text) if end < 0 else end


def _literal_values(body):
    found = BOUNDED.findall(body) or PLAIN.findall(body)
    return tuple(dict.fromkeys(float(text) for text in found))


def deck_literals(pdk_root=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    if not str(root):
        raise RuleError("cannot read the deck rule files: PDK_ROOT is not set")
    folder = Path(root) / RULE_DECKS
    if not folder.is_dir():
        raise RuleError(f"{folder}: no such rule deck folder")
    files = sorted(folder.rglob("*.drc"))
    if not files:
        raise RuleError(f"{folder}: rule deck folder has no *.drc rule files")

    # Collect the values of each output block, one tuple per block
    literals = {}
    for path in files:
        try:
            text = path.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise RuleError(f"{path}: cannot read the deck rule file ({error})") from None
        for name, body in _blocks(text):
            literals.setdefault(name, []).append(_literal_values(body))
    return literals


def _numbers(values):
    return ", ".join(f"{value:g}" for value in values)


def _against(name, value, bound, label, theirs):
    if bound == "min" and value < theirs - TOLERANCE:
        return f"{name}: {value:g} is below the deck's {label} {theirs:g}"
    if bound == "max" and value > theirs + TOLERANCE:
        return f"{name}: {value:g} is above the deck's {label} {theirs:g}"
    if bound == "exact" and abs(value - theirs) > TOLERANCE:
        return f"{name}: the exact rule differs from the deck's {label}, {value:g} against {theirs:g}"
    return None


def _compare(name, value, bound, key, deck):
    if key not in deck:
        return f"{name}: deck has no key {key}"
    theirs = deck[key]
    if not _number(theirs):
        return f"{name}: the deck's {key} is {theirs!r}, not a number"
    return _against(name, value, bound, key, theirs)


def _compare_literal(rule, literals):
    name, literal = rule.name, rule.literal
    blocks = literals.get(literal)
    if not blocks:
        return f"{name}: deck rule files have no literal for {literal}"
    for values in blocks:
        if not values:
            return f"{name}: the deck's {literal} block holds no literal value"
        if len(values) > 1:
            return f"{name}: the deck's {literal} block holds several values ({_numbers(values)})"
    found = tuple(dict.fromkeys(values[0] for values in blocks))
    if len(found) > 1:
        return f"{name}: the deck's {literal} blocks disagree ({_numbers(found)})"
    return _against(name, rule.value, rule.bound, f"{literal} literal", found[0])


def compare_with_deck(rules, deck, literals=None):
    entries = [rules.entry(name) for name in rules]
    if literals is None and any(rule.literal is not None for rule in entries):
        literals = deck_literals()

    problems = [_compare("grid", rules.grid, "exact", "grid", deck)]
    for rule in entries:
        if rule.literal is not None:
            problems.append(_compare_literal(rule, literals))
        else:
            problems.append(_compare(rule.name, rule.value, rule.bound, rule.deck, deck))
    return [problem for problem in problems if problem]


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spandiff.rules")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="compare the rule table with the kit deck")
    check.add_argument("table", nargs="?", help="rule table (default rules/sg13g2.toml)")
    arguments = parser.parse_args(argv)

    try:
        rules = load_rules(arguments.table)
        deck = deck_values()
        literals = deck_literals()
    except RuleError as error:
        print(f"rule table: {error}", file=sys.stderr)
        return 1

    problems = compare_with_deck(rules, deck, literals)
    for problem in problems:
        print(problem)
    if problems:
        noun = "problem" if len(problems) == 1 else "problems"
        print(f"rule table: {len(problems)} {noun} against the kit deck")
        return 1
    print(f"rule table: {len(rules)} rules agree with the kit deck")
    return 0


if __name__ == "__main__":
    sys.exit(main())
