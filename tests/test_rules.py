# Rule table tests

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from spandiff.rules import (
    DECK,
    DEFAULT,
    ROOT,
    RULE_DECKS,
    Rule,
    RuleError,
    compare_with_deck,
    deck_literals,
    deck_values,
    load_rules,
)

CASES = Path(__file__).resolve().parent / "cases" / "rules"
LITERALS = CASES / "literals"

EXPECTED = """
    Act.a Act.b Act.d Gat.a Gat.b Gat.c Gat.d Gat.e
    Cnt.a Cnt.b Cnt.c Cnt.d Cnt.e Cnt.f
    M1.a M1.b M1.c M1.c1 M1.d M1.e V1.a V1.b V1.b1 V1.c V1.c1
    M2.a M2.b M2.c M2.c1 M2.d M2.e
    pSD.a pSD.b pSD.c pSD.c1 pSD.d pSD.d1 pSD.i pSD.j pSD.n
    NW.a NW.c NW.d NW.e NW.f LU.a LU.b
    Sal.a Sal.b Sal.c Sal.d Sal.e EXT.a EXT.b Rppd.a Rppd.b Rppd.c Rppd.e
""".split()


@pytest.fixture(scope="module")
def deck():
    return deck_values()


@pytest.fixture(scope="module")
def literals():
    return deck_literals()


@pytest.fixture
def fake_kit(tmp_path):
    shutil.copytree(LITERALS, tmp_path / RULE_DECKS)
    return tmp_path


def edited(tmp_path, name, field, value):
    text = DEFAULT.read_text()
    header = f'[rule."{name}"]\n'
    start = text.index(header) + len(header)
    end = text.find("\n[", start)
    end = len(text) if end < 0 else end
    block = text[start:end]

    # Replace the field, or add it below the header
    line = f"{field} = {value}"
    block, count = re.subn(rf"^{field} = .*$", line, block, count=1, flags=re.M)
    if count == 0:
        block = line + "\n" + block

    path = tmp_path / "edited.toml"
    path.write_text(text[:start] + block + text[end:])
    return path


def run_check(*arguments, env=None):
    environment = dict(os.environ if env is None else env)
    environment["PYTHONPATH"] = str(ROOT)
    return subprocess.run(
        [sys.executable, "-m", "spandiff.rules", "check", *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


# Real table

def test_table_holds_the_expected_rules():
    rules = load_rules()
    assert sorted(rules) == sorted(EXPECTED)
    assert len(rules) == len(EXPECTED)
    assert rules.grid == 0.005


def test_table_agrees_with_deck(deck):
    assert compare_with_deck(load_rules(), deck) == []


def test_lookup():
    rules = load_rules()
    assert rules["M1.b"] == 0.18
    assert rules["M1.c"] == 0.0
    assert rules.entry("M2.b") == Rule(
        "M2.b", "Mn_b", 0.21, "space", "min", "SG13G2 Main DRC Rules, Metal2")
    assert rules.entry("M2.c1") == Rule(
        "M2.c1", None, 0.05, "enclosure", "min", "SG13G2 Extra DRC Rules, M2.c1", "M2.c1")
    assert rules["M2.c1"] == 0.05
    assert rules.entry("M2.b").literal is None
    assert rules.entry("LU.b").bound == "max"
    assert rules.entry("Rppd.c").bound == "exact"
    assert "M1.b" in rules
    assert "M9.z" not in rules
    assert rules.current("Metal1") == 1.0
    assert rules.current("Metal2") == 2.0
    assert rules.current("Rppd") == 1.2
    assert rules.current("Cont") == 0.3
    assert rules.current("Via1") == 0.4


def test_unknown_rule_fails():
    rules = load_rules()
    with pytest.raises(RuleError, match=r"^rule table has no rule M9\.z$"):
        rules["M9.z"]
    with pytest.raises(RuleError, match=r"M9\.z"):
        rules.entry("M9.z")
    with pytest.raises(RuleError, match="Metal9"):
        rules.current("Metal9")


def test_small_valid_table_loads():
    rules = load_rules(CASES / "minimal.toml")
    assert list(rules) == ["M2.b"]
    assert rules.current("Metal2") == 2.0


# Comparison with the deck

def test_min_rule_below_deck_fails(tmp_path, deck):
    problems = compare_with_deck(load_rules(edited(tmp_path, "M2.b", "value", "0.205")), deck)
    assert problems == ["M2.b: 0.205 is below the deck's Mn_b 0.21"]


def test_min_rule_at_and_above_deck_passes(tmp_path, deck):
    assert compare_with_deck(load_rules(edited(tmp_path, "M2.b", "value", "0.21")), deck) == []
    assert compare_with_deck(load_rules(edited(tmp_path, "M2.b", "value", "0.215")), deck) == []


def test_max_rule_above_deck_fails(tmp_path, deck):
    problems = compare_with_deck(load_rules(edited(tmp_path, "LU.b", "value", "20.005")), deck)
    assert len(problems) == 1
    assert problems[0].startswith("LU.b: ")
    assert "above" in problems[0] and "LU_b" in problems[0]


def test_max_rule_below_deck_passes(tmp_path, deck):
    assert compare_with_deck(load_rules(edited(tmp_path, "LU.b", "value", "19.995")), deck) == []


@pytest.mark.parametrize("name, value", [
    ("Rppd.c", "0.205"), ("Rppd.c", "0.195"), ("Cnt.a", "0.165"), ("Cnt.a", "0.155"),
])
def test_exact_rule_off_fails(tmp_path, deck, name, value):
    problems = compare_with_deck(load_rules(edited(tmp_path, name, "value", value)), deck)
    assert len(problems) == 1
    assert problems[0].startswith(f"{name}: ")
    assert "exact rule differs" in problems[0]


def test_bound_changes_the_verdict(tmp_path, deck):
    path = edited(tmp_path, "M2.b", "value", "0.215")
    path.write_text(path.read_text().replace(
        'value = 0.215\nkind = "space"', 'value = 0.215\nkind = "space"\nbound = "max"'))
    problems = compare_with_deck(load_rules(path), deck)
    assert problems == ["M2.b: 0.215 is above the deck's Mn_b 0.21"]


def test_deck_key_missing_fails(tmp_path, deck):
    problems = compare_with_deck(load_rules(edited(tmp_path, "M2.b", "deck", '"M2_b"')), deck)
    assert problems == ["M2.b: deck has no key M2_b"]


def test_key_missing_from_deck_fails(deck):
    reduced = {key: value for key, value in deck.items() if key != "Cnt_f"}
    assert compare_with_deck(load_rules(), reduced) == ["Cnt.f: deck has no key Cnt_f"]


def test_deck_value_not_a_number_fails(deck):
    garbled = dict(deck, Mn_b="No value")
    problems = compare_with_deck(load_rules(), garbled)
    assert len(problems) == 1 and problems[0].startswith("M2.b: ")


def test_grid_differs_from_deck_fails(deck):
    problems = compare_with_deck(load_rules(), dict(deck, grid=0.001))
    assert len(problems) == 1 and problems[0].startswith("grid: ")


# Literal rules

def test_real_deck_holds_the_m2c1_literal(literals):
    print("M2.c1 blocks:", literals["M2.c1"])
    assert literals["M2.c1"] == [(0.05,)]
    assert literals["M2.c"] == [(0.005,)]


def test_literal_rules_agree_with_real_deck(deck, literals):
    assert compare_with_deck(load_rules(), deck, literals) == []


def test_lowered_literal_rule_fails(tmp_path, deck, literals):
    problems = compare_with_deck(load_rules(edited(tmp_path, "M2.c1", "value", "0.045")), deck, literals)
    assert problems == ["M2.c1: 0.045 is below the deck's M2.c1 literal 0.05"]


def test_lowered_literal_rule_fails_with_literals_from_pdk_root(tmp_path, deck):
    problems = compare_with_deck(load_rules(edited(tmp_path, "M2.c1", "value", "0.045")), deck)
    assert problems == ["M2.c1: 0.045 is below the deck's M2.c1 literal 0.05"]


def test_raised_literal_rule_passes(tmp_path, deck, literals):
    assert compare_with_deck(load_rules(edited(tmp_path, "M2.c1", "value", "0.055")), deck, literals) == []


def test_max_literal_rule_above_deck_fails(tmp_path, deck, literals):
    path = edited(tmp_path, "M2.c1", "bound", '"max"')
    assert compare_with_deck(load_rules(path), deck, literals) == []
    path.write_text(path.read_text().replace('value = 0.05\nkind = "enclosure"\nsource = "SG13G2 Extra',
                                             'value = 0.055\nkind = "enclosure"\nsource = "SG13G2 Extra'))
    problems = compare_with_deck(load_rules(path), deck, literals)
    assert problems == ["M2.c1: 0.055 is above the deck's M2.c1 literal 0.05"]


def test_literal_absent_from_real_deck_fails(tmp_path, deck, literals):
    problems = compare_with_deck(load_rules(edited(tmp_path, "M2.c1", "literal", '"M9.c1"')), deck, literals)
    assert problems == ["M2.c1: deck rule files have no literal for M9.c1"]


def test_real_block_with_two_values_fails(tmp_path, deck, literals):
    problems = compare_with_deck(load_rules(edited(tmp_path, "M2.c1", "literal", '"V1.c1"')), deck, literals)
    assert problems == ["M2.c1: the deck's V1.c1 block holds several values (0.01, 0.05)"]


def test_literal_missing_from_reduced_deck_fails(deck, literals):
    reduced = {name: blocks for name, blocks in literals.items() if name != "M2.c1"}
    assert compare_with_deck(load_rules(), deck, reduced) == [
        "M2.c1: deck rule files have no literal for M2.c1"]


@pytest.mark.parametrize("case, message", [
    ("deck_and_literal.toml", r"deck_and_literal\.toml: rule M2\.c1: has both a deck key and a literal"),
    ("no_reference.toml", r"no_reference\.toml: rule M2\.c1: missing field deck or literal"),
    ("empty_literal.toml", r"empty_literal\.toml: rule M2\.c1: literal is not a rule name"),
])
def test_bad_literal_entry_fails(case, message):
    with pytest.raises(RuleError, match=message):
        load_rules(CASES / case)


def test_real_entry_with_deck_and_literal_fails(tmp_path):
    with pytest.raises(RuleError, match=r"rule M2\.c1: has both a deck key and a literal"):
        load_rules(edited(tmp_path, "M2.c1", "deck", '"Mn_c"'))
    with pytest.raises(RuleError, match=r"rule M2\.b: has both a deck key and a literal"):
        load_rules(edited(tmp_path, "M2.b", "literal", '"M2.b"'))


def test_literal_blocks_from_fake_deck(fake_kit):
    problems = compare_with_deck(load_rules(CASES / "literal_rules.toml"), {"grid": 0.005},
                                 deck_literals(fake_kit))
    for problem in problems:
        print(problem)
    assert problems == [
        "M2.d: the deck's M2.d block holds no literal value",
        "M1.c: the deck's M1.c block holds no literal value",
        "V1.c1: the deck's V1.c1 block holds no literal value",
        "M3.c1: the deck's M3.c1 block holds several values (0.05, 0.06)",
        "M4.c1: the deck's M4.c1 block holds several values (0.06, 0.05)",
        "M3.c: the deck's M3.c blocks disagree (0.045, 0.05)",
        "M4.c: the deck's M4.c blocks disagree (0.05, 0.045)",
        "M1.c1: deck rule files have no literal for M1.c1",
        "M9.c1: deck rule files have no literal for M9.c1",
    ]


def test_fake_deck_values(fake_kit):
    literals = deck_literals(fake_kit)
    assert literals["M2.c1"] == [(0.05,), (0.05,)]
    assert literals["M2.c"] == [(0.005,)]
    assert literals["M5.c1"] == [(0.05,)]
    assert literals["V2.c1"] == [(0.05,)]
    assert literals["V3.c1"] == [(0.05,)]
    assert literals["V4.c1"] == [(0.05,)]
    assert "M1.c1" not in literals


def test_fake_deck_lowered_literal_fails(tmp_path, fake_kit):
    table = tmp_path / "lowered.toml"
    table.write_text((CASES / "literal_rules.toml").read_text().replace(
        'literal = "M5.c1"\nvalue = 0.05', 'literal = "M5.c1"\nvalue = 0.045'))
    problems = compare_with_deck(load_rules(table), {"grid": 0.005}, deck_literals(fake_kit))
    assert "M5.c1: 0.045 is below the deck's M5.c1 literal 0.05" in problems


def test_literals_need_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        deck_literals()
    with pytest.raises(RuleError, match="PDK_ROOT"):
        compare_with_deck(load_rules(), {"grid": 0.005})


def test_literal_folder_missing_fails(tmp_path):
    with pytest.raises(RuleError, match=r"rule_decks: no such rule deck folder"):
        deck_literals(tmp_path / "nokit")


def test_literal_folder_without_rule_files_fails(tmp_path):
    (tmp_path / RULE_DECKS).mkdir(parents=True)
    shutil.copy(CASES / "no_drc_rules.json", tmp_path / RULE_DECKS / "sg13g2_tech_default.json")
    with pytest.raises(RuleError, match=r"rule deck folder has no \*\.drc rule files"):
        deck_literals(tmp_path)


def test_garbled_rule_file_fails(fake_kit):
    shutil.copy(CASES / "garbled_rules.drc", fake_kit / RULE_DECKS / "beol" / "garbled_rules.drc")
    with pytest.raises(RuleError, match=r"garbled_rules\.drc: cannot read the deck rule file"):
        deck_literals(fake_kit)


# Grid

def test_off_grid_value_fails(tmp_path):
    with pytest.raises(RuleError, match=r"edited\.toml: rule M2\.b: value 0\.183 is off the 0\.005 um grid"):
        load_rules(edited(tmp_path, "M2.b", "value", "0.183"))


def test_fraction_of_a_nanometre_off_grid_fails(tmp_path):
    with pytest.raises(RuleError, match=r"M2\.b.*off the 0\.005 um grid"):
        load_rules(edited(tmp_path, "M2.b", "value", "0.1851"))


def test_on_grid_value_passes(tmp_path):
    assert load_rules(edited(tmp_path, "M2.b", "value", "0.185"))["M2.b"] == 0.185


def test_rounding_error_is_on_grid(tmp_path):
    assert load_rules(edited(tmp_path, "M2.b", "value", repr(0.1 + 0.2)))["M2.b"] == 0.1 + 0.2


def test_area_is_exempt_from_grid(tmp_path):
    assert load_rules(edited(tmp_path, "Act.d", "value", "0.1223"))["Act.d"] == 0.1223


# Bad tables

@pytest.mark.parametrize("case, message", [
    ("garbled.toml", r"garbled\.toml"),
    ("missing_field.toml", r"missing_field\.toml: rule M2\.b: missing field kind"),
    ("unknown_kind.toml", r"unknown_kind\.toml: rule M2\.b: unknown kind 'spacing'"),
    ("unknown_bound.toml", r"unknown_bound\.toml: rule M2\.b: unknown bound 'least'"),
    ("unknown_field.toml", r"unknown_field\.toml: rule M2\.b: unknown field bund"),
    ("text_value.toml", r"text_value\.toml: rule M2\.b: value '0\.21' is not a number"),
    ("negative_value.toml", r"negative_value\.toml: rule M2\.b: value -0\.21 is not positive"),
    ("zero_width.toml", r"zero_width\.toml: rule M2\.a: value 0\.0 is not positive"),
    ("no_deck_key.toml", r"no_deck_key\.toml: rule M2\.b: deck key"),
    ("wrong_grid.toml", r"wrong_grid\.toml: grid"),
    ("no_grid.toml", r"no_grid\.toml: grid"),
    ("no_rules.toml", r"no_rules\.toml: .*\[rule\]"),
    ("no_currents.toml", r"no_currents\.toml: .*\[current\]"),
    ("current_no_value.toml", r"current_no_value\.toml: current Metal2: missing field value"),
    ("current_zero.toml", r"current_zero\.toml: current Metal2: value"),
    ("current_unit.toml", r"current_unit\.toml: current Metal2: unknown unit"),
])
def test_bad_table_fails(case, message):
    with pytest.raises(RuleError, match=message):
        load_rules(CASES / case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError, match=r"absent\.toml: no such rule table"):
        load_rules(tmp_path / "absent.toml")


# Kit deck

def test_deck_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        deck_values()


def test_deck_missing_fails(tmp_path):
    with pytest.raises(RuleError, match=r"sg13g2_tech_default\.json: no such kit deck"):
        deck_values(tmp_path / "nokit")


@pytest.mark.parametrize("case, message", [
    ("garbled_deck.json", "cannot read the kit deck"),
    ("no_drc_rules.json", "no drc_rules section"),
])
def test_bad_deck_fails(tmp_path, case, message):
    target = tmp_path / DECK
    target.parent.mkdir(parents=True)
    shutil.copy(CASES / case, target)
    with pytest.raises(RuleError, match=message):
        deck_values(tmp_path)


def test_deck_reads_from_pdk_root(deck):
    assert deck["Mn_b"] == 0.21
    assert deck_values(os.environ["PDK_ROOT"]) == deck


# Command line

def test_check_passes_on_the_real_table():
    result = run_check()
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == f"rule table: {len(EXPECTED)} rules agree with the kit deck"


def test_check_fails_on_lowered_m2b(tmp_path):
    result = run_check(str(edited(tmp_path, "M2.b", "value", "0.20")))
    assert result.returncode == 1
    assert "M2.b" in result.stdout
    assert "M2.b: 0.2 is below the deck's Mn_b 0.21" in result.stdout.splitlines()


def test_check_fails_on_lowered_m2c1(tmp_path):
    result = run_check(str(edited(tmp_path, "M2.c1", "value", "0.045")))
    assert result.returncode == 1
    assert "M2.c1: 0.045 is below the deck's M2.c1 literal 0.05" in result.stdout.splitlines()
    assert "rule table: 1 problem against the kit deck" in result.stdout


def test_check_fails_on_missing_literal(tmp_path):
    result = run_check(str(edited(tmp_path, "M2.c1", "literal", '"M9.c1"')))
    assert result.returncode == 1
    assert "M2.c1: deck rule files have no literal for M9.c1" in result.stdout.splitlines()


def test_check_fails_on_bad_table():
    result = run_check(str(CASES / "garbled.toml"))
    assert result.returncode == 1
    assert "garbled.toml" in result.stderr


def test_check_fails_without_pdk_root():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_check(env=environment)
    assert result.returncode == 1
    assert "PDK_ROOT" in result.stderr
