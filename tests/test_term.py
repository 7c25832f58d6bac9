# Termination and row measurements

from pathlib import Path

import pytest

from spandiff.char import datasheet, term
from spandiff.char.spice import CharError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "term"
TYP = {"name": "typ", "res": "typ", "temp": 25.0}
SLOW = {"name": "slow", "res": "wcs", "temp": 125.0}


# Hand calculation

def test_hand_resistance_matches_the_numbers_worked_out():
    # 260 x 1.485 / 9.512 x (1 - 340e-6 + 1.6e-6) + 2 x 35 / 9.5 x (1 + 1.9e-3)
    expected = 260 * 1.485 / 9.512 * (1 - 2 * 170e-6 + 4 * 0.4e-6) + 2 * 35 / 9.5 * (1 + 2 * 950e-6)
    found = term.hand_ohm(9.5e-6, 1.485e-6, TYP)
    print("typical line from the model values:", found)
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(47.96, abs=0.01)


def test_slow_corner_raises_the_body_and_lowers_the_ends():
    typical, slow = (term.hand_ohm(9.5e-6, 1.485e-6, corner) for corner in (TYP, SLOW))
    print("typical and slow from the model values:", typical, slow)
    assert slow == pytest.approx(52.25, abs=0.02)
    assert 45 < typical < slow < 55


def test_hand_resistance_refuses_an_unknown_corner_and_no_size():
    with pytest.raises(CharError, match="no rppd sheet resistance"):
        term.hand_ohm(9.5e-6, 1.485e-6, dict(TYP, res="nokit"))
    with pytest.raises(CharError, match="has no resistance"):
        term.hand_ohm(0.0, 1.485e-6, TYP)


def test_line_sizes_come_from_the_schematic_and_must_agree():
    width, length = term.line_resistors(ROOT / "cells" / "cml_term_50.spice")
    print("line size:", width, length)
    assert (width, length) == (pytest.approx(9.5e-6), pytest.approx(1.555e-6))
    with pytest.raises(CharError, match="the loads of A, A_N are not one size"):
        term.line_resistors(CASES / "unequal_lines.spice")
    with pytest.raises(CharError, match="no such file"):
        term.line_resistors(CASES / "missing.spice")


# Figures of one run

@pytest.mark.parametrize("lines", [[47.0, 53.5], [53.5, 47.0]])
def test_worse_line_is_the_one_farther_from_the_middle(lines):
    found = term.summarise_term({"line_ohm": lines, "mismatch_pct": [12.9]}, 50.0)
    print("lines", lines, "worse", found["worse_ohm"])
    assert found["worse_ohm"] == 53.5


@pytest.mark.parametrize("lines", [[46.5, 52.0], [52.0, 46.5]])
def test_worse_line_below_the_middle_is_kept(lines):
    assert term.summarise_term({"line_ohm": lines, "mismatch_pct": [11.2]}, 50.0)["worse_ohm"] == 46.5


def test_a_run_without_both_lines_fails():
    with pytest.raises(CharError, match="mismatch_pct"):
        term.summarise_term({"line_ohm": [48.0, 48.0]}, 50.0)
    with pytest.raises(CharError, match="printed 1 line resistances, not 2"):
        term.summarise_term({"line_ohm": [48.0], "mismatch_pct": [0.0]}, 50.0)
    with pytest.raises(CharError, match="printed 3 line resistances"):
        term.summarise_term({"line_ohm": [48.0] * 3, "mismatch_pct": [0.0]}, 50.0)


def test_hand_check_passes_inside_and_fails_just_past_its_tolerance():
    expected = term.hand_ohm(9.5e-6, 1.485e-6, TYP)
    inside = expected * (1 + 0.9 * term.TERM_TOLERANCE)
    outside = expected * (1 + 1.1 * term.TERM_TOLERANCE)
    rows = term.term_check({"line_ohm": [inside, outside]}, 9.5e-6, 1.485e-6, TYP)
    print([(row["method"], row["passed"]) for row in rows])
    assert [row["passed"] for row in rows] == [True, False]
    assert rows[0]["method"].startswith("line A,") and rows[1]["method"].startswith("line A_N,")


def test_hand_check_catches_a_forgotten_head():
    body_only = 260 * 1.485 / 9.512
    rows = term.term_check({"line_ohm": [body_only, 2 * body_only]}, 9.5e-6, 1.485e-6, TYP)
    assert not any(row["passed"] for row in rows)


# Datasheet

def test_change_from_zero_is_named_not_divided():
    assert datasheet.change(0.0, 0.0) == "none"
    assert datasheet.change(0.0, 0.2) == "from zero"
    assert datasheet.change(2.0, 1.0) == "-50.0 %"


# Row

ROW = {"load_ohm": 897.7, "lone_tail_ua": 399.9, "near_tail_ua": 399.9, "far_tail_ua": 399.9,
       "tail_drop_pct": 0.0, "far_tail_at_limit_ua": 460.0, "tail_drop_at_limit_pct": 0.0}


def test_row_check_runs_on_the_schematic_only():
    assert term.row_check("extracted", ROW) == []
    rows = term.row_check("schematic", ROW)
    print([(row["method"], row["passed"]) for row in rows])
    assert len(rows) == 2 and all(row["passed"] for row in rows)


@pytest.mark.parametrize("far", [399.9 * (1 + 1.1 * term.ROW_TOLERANCE), 399.9 * (1 - 1.1 * term.ROW_TOLERANCE)])
def test_row_check_fails_just_past_its_tolerance_either_way(far):
    rows = term.row_check("schematic", dict(ROW, far_tail_ua=far))
    assert [row["passed"] for row in rows] == [True, False]


def test_percent_rows_change_in_points():
    lines = datasheet.table(["typ"], {}, {"schematic": {"typ": {"row": {"tail_drop_pct": 1e-16}}},
                                          "extracted": {"typ": {"row": {"tail_drop_pct": 1.56}}}},
                            [("Fall", "%", "tail_drop_pct", None, 2)], datasheet.section_value("row"))
    print(lines[-1])
    assert lines[-1] == "| Fall | % |  | 0.00 | 1.56 | +1.56 points |"
