# cml_bias_1 operating-point driver

import os
import shutil
import sys
import tempfile
from pathlib import Path

import pytest

from tests.study_driver import FAST, ROOT, SLOW, TYPICAL, load_runner

CASES = ROOT / "tests" / "cases" / "bias_op"
LIMITS_CASES = ROOT / "tests" / "cases" / "buf_op"
SIGNOFF_CASES = CASES / "signoff"
FIRST_TAILS = SIGNOFF_CASES / "first.toml"

run_bias_op = load_runner("run_bias_op")
StudyError = run_bias_op.StudyError
opstudy = run_bias_op.opstudy

WINDOWS = {"swing_v": (0.34, 0.46), "tail_ua": (340.0, 460.0)}
GOALS = dict(WINDOWS, buf_tail=(340.0, 460.0), bias_tail=(340.0, 460.0), converter_row_tail=(340.0, 460.0),
             row_far_tail=(340.0, 460.0))
STARTUP_MAX = 1000.0
NAMES = (TYPICAL, SLOW, FAST)
FIRST = run_bias_op.FIRST
FIRST_EDITS = dict(run_bias_op.CANDIDATES)[FIRST]


def case(name):
    return (CASES / name).read_text()


def figures_at(name):
    return run_bias_op.parse_output(case(f"{name}.out"), "")


def slow_figures():
    return figures_at(SLOW)


def typical_figures():
    return figures_at(TYPICAL)


def all_figures():
    return {name: figures_at(name) for name in NAMES}


def first_figures():
    """Return the figures of the first drawing (nb mirror at 0.5 um, XR1 13.5 um) at every corner."""
    return {name: figures_at(f"first_drawing_{name}") for name in NAMES}


def corners(measured=True):
    return run_bias_op.load_limits(measured=run_bias_op.MEASURED if measured else None)[0]


@pytest.fixture(autouse=True)
def run_folders(tmp_path, monkeypatch):
    # Keep the run folders of failing runs inside the test's own folder.
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))


# Limits file

def test_limits_file_gives_corners_windows_and_start_up():
    found, windows, startup_max = run_bias_op.load_limits()
    assert [(corner["name"], corner["locked"]) for corner in found] == [(TYPICAL, True), (SLOW, True)]
    assert windows == WINDOWS
    assert startup_max == STARTUP_MAX
    assert run_bias_op.typical_corner(found)["name"] == TYPICAL
    assert run_bias_op.slow_corners(found) == [SLOW]


def test_measured_corners_follow_the_locked_ones():
    found = corners()
    assert [(corner["name"], corner["locked"]) for corner in found] == [(TYPICAL, True), (SLOW, True), (FAST, False)]
    assert found[2] == {"name": FAST, "mos": "mos_ff", "res": "res_bcs", "vdd": 1.32, "temp": -40.0, "locked": False}


@pytest.mark.parametrize("path, message", [
    (LIMITS_CASES / "absent.toml", "no such file"),
    (LIMITS_CASES / "garbled.toml", "garbled.toml"),
    (LIMITS_CASES / "text_vdd.toml", "no number vdd"),
    (LIMITS_CASES / "no_tail_row.toml", "buf_tail is missing"),
    (CASES / "no_startup_row.toml", "bias_startup is missing"),
])
def test_bad_limits_file_fails(path, message):
    with pytest.raises(StudyError, match=message):
        run_bias_op.load_limits(path)


@pytest.mark.parametrize("name, message", [("absent.toml", "absent.toml: no such file"),
                                           ("measured_garbled.toml", "measured_garbled.toml"),
                                           ("measured_text_temp.toml", "no number temp")])
def test_bad_measured_file_fails(name, message):
    with pytest.raises(StudyError, match=message):
        run_bias_op.load_limits(measured=CASES / name)


def test_two_typical_corners_fail():
    found, _, _ = run_bias_op.load_limits(CASES / "two_typical.toml")
    with pytest.raises(StudyError, match="2 locked corners with mos_tt"):
        run_bias_op.typical_corner(found)


def test_typical_corner_measured_only_does_not_count():
    found = [dict(corner, locked=False) if corner["name"] == TYPICAL else corner for corner in corners()]
    with pytest.raises(StudyError, match="0 locked corners with mos_tt"):
        run_bias_op.typical_corner(found)


def test_missing_slow_corner_fails():
    found = [corner for corner in corners() if corner["name"] != SLOW]
    with pytest.raises(StudyError, match="none with mos_ss"):
        run_bias_op.slow_corners(found)


@pytest.mark.parametrize("key, value", [("res", "res_typ"), ("vdd", 1.2), ("temp", 25.0), ("mos", "mos_tt")])
def test_factor_corner_takes_one_setting_from_the_typical_corner(key, value):
    typical, _, fast = corners()
    changed = run_bias_op.factor_corner(fast, typical, key)
    assert changed[key] == value
    assert {k: v for k, v in changed.items() if k not in (key, "name")} == \
        {k: v for k, v in fast.items() if k not in (key, "name")}
    assert changed["name"] == f"{FAST}_typical_{key}"


# Sense copy

def test_sense_copy_puts_each_source_on_a_port():
    original = run_bias_op.BIAS.read_text().splitlines()
    text, ports = opstudy.sense_copy(run_bias_op.BIAS, ("XMN1", "XMNT"))
    assert ports == ["xmn1_s", "xmnt_s"]
    lines = text.splitlines()
    assert "\n.subckt cml_bias_1 VBN VDD VSS xmn1_s xmnt_s\n" in text
    assert "\nXMN1 nb nb xmn1_s VSS sg13_lv_nmos w=2u l=1u ng=1 m=1\n" in text
    assert "\nXMNT T VBN xmnt_s VSS sg13_lv_nmos w=19.04u l=0.13u ng=7 m=1\n" in text
    assert len([pair for pair in zip(original, lines) if pair[0] != pair[1]]) == 3


@pytest.mark.parametrize("instances, message", [
    (("XMNZ",), "no instance XMNZ"),
    (("XR1",), "XR1 is not a MOS device"),
])
def test_bad_sense_instance_fails(instances, message):
    with pytest.raises(StudyError, match=message):
        opstudy.sense_copy(run_bias_op.BIAS, instances)


def test_sense_copy_of_a_missing_cell_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read the file"):
        opstudy.sense_copy(tmp_path / "absent.spice", ("XMN1",))


def test_sense_net_already_in_the_cell_fails(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(run_bias_op.BIAS.read_text().replace("XMCD VSS VBN VSS VSS", "XMCD xmn1_s VBN VSS VSS"))
    with pytest.raises(StudyError, match="net xmn1_s is already in cml_bias_1"):
        opstudy.sense_copy(cell, ("XMN1",))


# Candidate copies

def changed_lines(before, after):
    return [pair for pair in zip(before.splitlines(), after.splitlines()) if pair[0] != pair[1]]


def test_candidate_copy_changes_only_the_edited_lines():
    cell = run_bias_op.BIAS.read_text()
    drawn, _ = opstudy.sense_copy(run_bias_op.BIAS, run_bias_op.SENSE)
    copy = run_bias_op.candidate_copy(FIRST_EDITS)
    assert [after for _, after in changed_lines(drawn, copy)] == [
        "XR1 VDD sp VDD rppd w=0.5u l=13.5u m=1 b=0",
        "XMN1 nb nb xmn1_s VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
        "XMN2 pg nb VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
        "XMNS TR nb xmns_s VSS sg13_lv_nmos w=6u l=0.5u ng=3 m=1",
    ]
    assert run_bias_op.BIAS.read_text() == cell


def test_every_candidate_can_be_copied():
    for _, edits in run_bias_op.CANDIDATES:
        run_bias_op.candidate_copy(edits)


def test_edit_text_names_only_what_changes():
    assert run_bias_op.edit_text(FIRST_EDITS) == "XMN1 l 0.5 um; XMN2 l 0.5 um; XMNS l 0.5 um; XR1 l 13.5 um"
    assert run_bias_op.edit_text((("XR1", 1.0, 25.6),)) == "XR1 w 1 um, l 25.6 um"
    assert run_bias_op.edit_text((("XMN1", 2.0, 1.0, 2),)) == "XMN1 ng 2"
    assert run_bias_op.edit_text((("XMN1", 2.0, 1.0, 1),)) == "XMN1 as drawn"


@pytest.mark.parametrize("edit, message", [
    (("XMNZ", 2.0, 1.0, 1), "cml_bias_1 has no instance XMNZ"),
    (("XR1", 2.0, 1.0, 1), "XR1 is not a MOS device"),
    (("XMN1", 0.5, 13.0), "XMN1 is not an rppd resistor"),
    (("XR1", 1.0), "neither"),
])
def test_bad_candidate_edit_fails(edit, message):
    with pytest.raises(StudyError, match=message):
        run_bias_op.candidate_copy((edit,))


def test_resistor_with_its_length_on_a_continuation_line_fails(tmp_path):
    bias = tmp_path / "cml_bias_1.spice"
    text = run_bias_op.BIAS.read_text()
    assert "XR1 VDD sp VDD rppd w=0.5u l=12.8u m=1 b=0" in text
    bias.write_text(text.replace("w=0.5u l=12.8u m=1 b=0", "w=0.5u\n+ l=12.8u m=1 b=0"))
    with pytest.raises(StudyError, match="XR1 does not give l on its first line"):
        run_bias_op.candidate_copy((("XR1", 0.5, 12.95),), bias=bias)


# Simulator output

def test_good_output_gives_every_figure():
    figures = slow_figures()
    assert set(figures) == set(run_bias_op.FIGURES)
    assert figures["tail_ua"] == pytest.approx(391.734)
    assert figures["xmns_vdsat_v"] == pytest.approx(0.273466)
    assert figures["startup_ns"] == pytest.approx(116.661)
    assert figures_at(FAST)["tail_ua"] == pytest.approx(441.881)
    assert first_figures()[FAST]["tail_ua"] == pytest.approx(456.224)


@pytest.mark.parametrize("name, message", [
    ("missing_figure.out", "missing.*ref_ua"),
    ("unit_figure.out", "t_offset_mv has no number"),
    ("empty_figure.out", "does not parse"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(StudyError, match=message):
        run_bias_op.parse_output(case(name), "")


def test_output_without_the_saturation_voltage_of_xmns_fails():
    text = case(f"{FAST}.out")
    assert "figure xmns_vdsat_v 0.1741\n" in text
    with pytest.raises(StudyError, match="missing from the ngspice output: xmns_vdsat_v"):
        run_bias_op.parse_output(text.replace("figure xmns_vdsat_v 0.1741\n", ""), "")


def test_empty_output_fails():
    with pytest.raises(StudyError, match="missing"):
        run_bias_op.parse_output("", "")


def test_error_on_stderr_fails():
    with pytest.raises(StudyError, match="ngspice reported"):
        run_bias_op.parse_output(case(f"{SLOW}.out"), (LIMITS_CASES / "device_error.err").read_text())


def test_start_up_that_never_reaches_the_goal_names_its_target():
    with pytest.raises(StudyError, match="startup_ns: the tail does not reach 90 %"):
        run_bias_op.parse_output(case("no_startup.out"), case("no_startup.err"))


# Targets

def test_good_figures_meet_every_target():
    assert run_bias_op.judge(typical_figures(), WINDOWS, STARTUP_MAX, True) == []
    assert run_bias_op.judge(slow_figures(), WINDOWS, STARTUP_MAX, False) == []
    assert run_bias_op.judge(figures_at(FAST), WINDOWS, STARTUP_MAX, False) == []
    for name, figures in first_figures().items():
        assert run_bias_op.judge(figures, WINDOWS, STARTUP_MAX, name == TYPICAL) == []


@pytest.mark.parametrize("name, value, typical", [
    ("tail_ua", 340.0, False), ("tail_ua", 460.0, False), ("swing_v", 0.34, False), ("swing_v", 0.46, False),
    ("swing_v", 0.35, True), ("swing_v", 0.39, True),
    ("t_offset_mv", 5.0, False), ("t_offset_mv", -5.0, False), ("startup_ns", 1000.0, False),
])
def test_figure_on_its_limit_passes(name, value, typical):
    figures = typical_figures() if typical else slow_figures()
    figures[name] = value
    assert run_bias_op.judge(figures, WINDOWS, STARTUP_MAX, typical) == []


@pytest.mark.parametrize("name, value, typical", [
    ("tail_ua", 339.9, False), ("tail_ua", 460.1, False), ("swing_v", 0.3399, False), ("swing_v", 0.4601, False),
    ("swing_v", 0.3499, True), ("swing_v", 0.3901, True),
    ("t_offset_mv", 5.01, False), ("t_offset_mv", -5.01, False), ("startup_ns", 1000.1, False),
])
def test_figure_past_its_limit_fails(name, value, typical):
    figures = typical_figures() if typical else slow_figures()
    figures[name] = value
    misses = run_bias_op.judge(figures, WINDOWS, STARTUP_MAX, typical)
    assert len(misses) == 1 and misses[0].startswith(name)


def test_typical_swing_applies_only_at_the_typical_corner():
    figures = slow_figures()
    figures["swing_v"] = 0.40
    assert run_bias_op.judge(figures, WINDOWS, STARTUP_MAX, False) == []
    assert len(run_bias_op.judge(figures, WINDOWS, STARTUP_MAX, True)) == 1


@pytest.mark.parametrize("typical, slow, misses", [
    (400.0, 448.0, 0), (400.0, 448.1, 1), (448.1, 400.0, 0), (448.0, 400.0, 0),
])
def test_ratio_is_slow_over_typical(typical, slow, misses):
    ratio = run_bias_op.tail_ratio({"tail_ua": typical}, {"tail_ua": slow})
    assert ratio == pytest.approx(slow / typical)
    assert len(run_bias_op.judge_ratio(ratio)) == misses


def test_ratio_needs_a_typical_tail():
    with pytest.raises(StudyError, match="typical tail current is 0"):
        run_bias_op.tail_ratio({"tail_ua": 0.0}, {"tail_ua": 400.0})


def test_ratio_target_applies_at_the_slow_corner_alone():
    found = corners()
    results = first_figures()
    assert results[FAST]["tail_ua"] / results[TYPICAL]["tail_ua"] > run_bias_op.RATIO_MAX
    assert run_bias_op.corner_misses(found, results, WINDOWS, STARTUP_MAX, found[0]) == []
    results[SLOW]["tail_ua"] = results[TYPICAL]["tail_ua"] * 1.121
    assert run_bias_op.corner_misses(found, results, WINDOWS, STARTUP_MAX, found[0]) == [
        f"{SLOW}: tail_ratio 1.121 is above 1.12"]


def test_corner_misses_name_their_corner():
    found = corners()
    results = all_figures()
    results[FAST]["startup_ns"] = 1200.0
    results[TYPICAL]["swing_v"] = 0.395
    assert run_bias_op.corner_misses(found, results, WINDOWS, STARTUP_MAX, found[0]) == [
        f"{TYPICAL}: swing_v 0.395 is outside the typical 0.35 to 0.39", f"{FAST}: startup_ns 1200 is above 1000"]


# Locked and measured corners

@pytest.mark.parametrize("order", [1, -1])
def test_misses_part_into_locked_and_measured_corners(order):
    misses = [f"{SLOW}: startup_ns 1200 is above 1000", f"{FAST}: tail_ua 461 is outside 340 to 460"][::order]
    locked, measured = opstudy.split_misses(misses, corners())
    assert locked == [f"{SLOW}: startup_ns 1200 is above 1000"]
    assert measured == [f"{FAST}: tail_ua 461 is outside 340 to 460"]


def test_without_measured_corners_every_miss_binds():
    misses = [f"{SLOW}: startup_ns 1200 is above 1000"]
    assert opstudy.split_misses(misses, corners(False)) == (misses, [])


def test_corner_sentence_names_the_locked_and_the_measured_corners():
    assert opstudy.corner_sentence(corners()).startswith(
        f"{TYPICAL} and {SLOW} are the corners of the locked specification, and {FAST} is measured beside them only.")
    assert opstudy.corner_sentence(corners(False)) == \
        f"The corners are those of the locked specification ({TYPICAL} and {SLOW})."


def test_corner_table_marks_the_measured_corner():
    lines = opstudy.corner_table(corners())
    assert lines[0].endswith("| Specification |")
    assert f"| {FAST} | mos_ff | res_bcs | 1.32 | -40 | measured only |" in lines
    assert f"| {TYPICAL} | mos_tt | res_typ | 1.20 | 25 | locked |" in lines
    assert opstudy.corner_table(corners(False))[0] == \
        "| Corner | MOS section | Resistor section | VDD (V) | Temperature (C) |"


# Tail margins

@pytest.mark.parametrize("value, limit, gap, share", [
    (340.0, 340.0, 0.0, 0.0), (339.9, 340.0, -0.1, -0.1 / 3.4), (460.0, 460.0, 0.0, 0.0),
    (460.1, 460.0, -0.1, -0.1 / 4.6), (456.2, 460.0, 3.8, 3.8 / 4.6), (345.5, 340.0, 5.5, 5.5 / 3.4),
    (399.9, 340.0, 59.9, 59.9 / 3.4), (400.1, 460.0, 59.9, 59.9 / 4.6),
])
def test_margin_is_to_the_nearer_limit(value, limit, gap, share):
    found = opstudy.nearer_limit(value, (340.0, 460.0))
    assert found == (limit, pytest.approx(gap), pytest.approx(share))


def test_signoff_tails_need_their_corners(monkeypatch):
    monkeypatch.setattr(opstudy, "SIGNOFF", FIRST_TAILS)
    assert len(opstudy.signoff_tails(NAMES)) == len(opstudy.load_signoff()["tails"])
    assert [corner for _, corner, _ in opstudy.signoff_tails(NAMES, ("buf_tail",))] == [TYPICAL, SLOW, FAST]
    with pytest.raises(StudyError, match=f"quoted at {FAST} need that corner"):
        opstudy.signoff_tails((TYPICAL, SLOW))


def test_tail_windows_come_from_both_files(monkeypatch):
    monkeypatch.setattr(opstudy, "SIGNOFF", FIRST_TAILS)
    assert opstudy.tail_windows(run_bias_op.LIMITS) == {row: (340.0, 460.0) for row in
                                                        ("buf_tail", "bias_tail", "converter_row_tail", "row_far_tail")}
    windows = opstudy.tail_windows(run_bias_op.LIMITS, CASES / "config_narrow.toml")
    assert windows["row_far_tail"] == (350.0, 450.0) and windows["converter_row_tail"] == (330.0, 460.0)


@pytest.mark.parametrize("config, message", [
    ("absent.toml", "absent.toml: no such file"),
    ("config_no_row.toml", "has the spec row converter_row_tail"),
    ("config_text_min.toml", "converter_row_tail has no number min"),
    ("measured_garbled.toml", "measured_garbled.toml"),
])
def test_bad_tail_windows_fail(config, message):
    with pytest.raises(StudyError, match=message):
        opstudy.tail_windows(run_bias_op.LIMITS, CASES / config)


def test_signoff_table_takes_the_window_of_each_row():
    windows = {"buf_tail": (340.0, 460.0), "converter_row_tail": (330.0, 460.0)}
    lines = opstudy.signoff_table([("buf_tail", SLOW, 345.5), ("converter_row_tail", SLOW, 345.5)], windows)
    assert f"| buf_tail | {SLOW} | 345.5 | 340 | 5.5 | 1.6 |" in lines
    assert f"| converter_row_tail | {SLOW} | 345.5 | 330 | 15.5 | 4.7 |" in lines


# Re-centring

def scaled(results, factors):
    """Return a copy of the figures of every corner with the tail and swing scaled by the factor of its corner."""
    copy = {name: dict(figures) for name, figures in results.items()}
    for name, factor in factors.items():
        copy[name]["tail_ua"] *= factor
        copy[name]["swing_v"] *= factor
    return copy


@pytest.mark.parametrize("tails, expected", [((380.0, 400.0, 450.0), 70.0), ((450.0, 400.0, 380.0), 70.0),
                                             ((400.0, 380.0, 450.0), 70.0)])
def test_spread_is_greatest_less_least(tails, expected):
    assert run_bias_op.spread(dict(zip(NAMES, tails))) == pytest.approx(expected)


def test_signoff_tails_scale_with_the_schematic_tail_at_their_corner():
    drawn = {TYPICAL: 400.0, SLOW: 377.0, FAST: 456.0}
    tails = {TYPICAL: 400.0, SLOW: 392.08, FAST: 447.0}
    quoted = [("converter_row_tail", SLOW, 345.5), ("bias_tail", FAST, 456.2)]
    found = run_bias_op.scaled_signoff(tails, drawn, quoted)
    assert found == [("converter_row_tail", SLOW, pytest.approx(345.5 * 1.04)),
                     ("bias_tail", FAST, pytest.approx(456.2 * 447 / 456))]


def quoted():
    """Return the signoff tails of the first drawing."""
    return opstudy.load_signoff(FIRST_TAILS)["tails"]


def goal_misses(results):
    """Return the goals that results miss, with the signoff tails scaled from the first drawing, which they are of."""
    return run_bias_op.candidate_misses(results, first_figures(), quoted(), GOALS, STARTUP_MAX, TYPICAL)


def test_first_drawing_misses_the_fast_goal():
    assert goal_misses(first_figures()) == [f"tail at {FAST} 456.2 uA is above 450.8",
                                            f"buf_tail at {FAST} 455.8 uA is above 450.8",
                                            f"bias_tail at {FAST} 456.2 uA is above 450.8"]


def test_drawn_cell_meets_every_goal():
    assert goal_misses(all_figures()) == []


@pytest.mark.parametrize("fast, missed", [(450.8 / 456.224 - 1e-9, False), (450.81 / 456.224, True)])
def test_fast_goal_bounds(fast, missed):
    misses = goal_misses(scaled(first_figures(), {FAST: fast}))
    assert any(miss.startswith(f"tail at {FAST} ") for miss in misses) == missed
    assert all(f"at {FAST}" in miss for miss in misses)


@pytest.mark.parametrize("slow, missed", [(340.001 / 345.5, False), (339.9 / 345.5, True)])
def test_slow_goal_bounds_on_the_row_tail(slow, missed):
    misses = goal_misses(scaled(first_figures(), {FAST: 0.97, SLOW: slow}))
    assert misses == ([f"converter_row_tail at {SLOW} 339.9 uA is below 340"] if missed else [])


def test_row_window_of_its_own_judges_its_scaled_tail():
    goals = dict(GOALS, converter_row_tail=(359.0, 460.0))
    misses = run_bias_op.candidate_misses(all_figures(), first_figures(), quoted(), goals, STARTUP_MAX, TYPICAL)
    assert misses == [f"converter_row_tail at {SLOW} 358.8 uA is below 359"]


@pytest.mark.parametrize("name, key, value, message", [
    (FAST, "swing_v", 0.3399, f"swing at {FAST} 0.340 V is outside 0.34 to 0.46"),
    (TYPICAL, "swing_v", 0.3499, f"swing at {TYPICAL} 0.350 V is outside 0.35 to 0.39"),
    (SLOW, "startup_ns", 1000.1, f"start-up at {SLOW} 1000.1 ns is above 1000"),
    (SLOW, "tr_v", 0.2734, f"XMNS in triode at {SLOW} (Vds 0.273 V, Vdsat 0.273 V)"),
])
def test_candidate_goal_past_its_limit(name, key, value, message):
    results = all_figures()
    assert goal_misses(results) == []
    results[name][key] = value
    assert goal_misses(results) == [message]


@pytest.mark.parametrize("name, key, value", [(FAST, "swing_v", 0.34), (TYPICAL, "swing_v", 0.35),
                                              (SLOW, "startup_ns", 1000.0), (SLOW, "tr_v", 0.273466)])
def test_candidate_goal_on_its_limit(name, key, value):
    results = all_figures()
    results[name][key] = value
    assert goal_misses(results) == []


@pytest.mark.parametrize("order", [1, -1])
def test_candidates_that_meet_the_goal_come_narrowest_first(order):
    drawn = all_figures()
    items = [("wide", scaled(drawn, {FAST: 0.985})), ("narrow", scaled(drawn, {FAST: 0.95, SLOW: 1.02}))][::order]
    candidates = {run_bias_op.DRAWN: drawn, FIRST: first_figures(), **dict(items)}
    assert run_bias_op.meeting(candidates, quoted(), GOALS, STARTUP_MAX, TYPICAL, FIRST) == \
        ["narrow", "wide", run_bias_op.DRAWN]


def test_signoff_tails_scale_from_the_row_that_signoff_extracted():
    candidates = {run_bias_op.DRAWN: all_figures(), FIRST: first_figures()}
    assert run_bias_op.meeting(candidates, quoted(), GOALS, STARTUP_MAX, TYPICAL, FIRST) == [run_bias_op.DRAWN]
    assert run_bias_op.meeting(candidates, quoted(), GOALS, STARTUP_MAX, TYPICAL) == []
    candidates[run_bias_op.DRAWN] = scaled(all_figures(), {FAST: 456.224 / 441.881})
    assert run_bias_op.meeting(candidates, quoted(), GOALS, STARTUP_MAX, TYPICAL, FIRST) == []


def test_saturation_margin_is_vds_over_vdsat():
    assert run_bias_op.saturation_margin(slow_figures()) == pytest.approx(0.306553 / 0.273466)


# Signoff tails

def test_signoff_tails_file_gives_the_run_sizes_and_tails(monkeypatch):
    monkeypatch.setattr(opstudy, "SIGNOFF", FIRST_TAILS)
    signoff = opstudy.load_signoff()
    assert signoff["path"] == str(opstudy.SIGNOFF)
    assert signoff["run"] == "the signoff run at the measured corners before commit 320ce87"
    assert signoff["extracted"] == {"XMN1": {"w": 2.0, "l": 0.5, "ng": 1}, "XMN2": {"w": 2.0, "l": 0.5, "ng": 1},
                                    "XMNS": {"w": 6.0, "l": 0.5, "ng": 3}, "XR1": {"w": 0.5, "l": 13.5}}
    assert signoff["tails"] == (("buf_tail", TYPICAL, 399.2), ("buf_tail", SLOW, 375.5), ("buf_tail", FAST, 455.8),
                                ("bias_tail", FAST, 456.2), ("converter_row_tail", SLOW, 345.5),
                                ("row_far_tail", SLOW, 364.9))


def test_live_signoff_tails_file_is_of_the_cell_as_drawn():
    signoff = opstudy.load_signoff()
    assert signoff["path"] == str(ROOT / "study" / "signoff_tails.toml")
    assert run_bias_op.signoff_path(signoff) == "study/signoff_tails.toml"

    # Compare the extracted sizes with the cell
    cell = {instance.name: instance for instance in opstudy.read_cell(run_bias_op.BIAS).instances}
    assert set(signoff["extracted"]) == {*run_bias_op.NB_MIRROR, "XR1"}
    for name, sizes in signoff["extracted"].items():
        drawn = {"w": cell[name].w, "l": cell[name].l}
        if cell[name].device != "rppd":
            drawn["ng"] = cell[name].ng
        assert sizes == pytest.approx(drawn), f"{name}: {sizes} in {opstudy.SIGNOFF}, {drawn} in {run_bias_op.BIAS}"
    assert opstudy.signoff_drawing(signoff) == ""
    assert run_bias_op.signoff_row(signoff["extracted"]) == run_bias_op.DRAWN

    # Place each tail at a corner and in a window
    quoted = opstudy.signoff_tails([corner["name"] for corner in corners()], tails=signoff["tails"])
    assert quoted == list(signoff["tails"])
    opstudy.tail_windows(run_bias_op.LIMITS, rows=[row for row, _, _ in quoted])


@pytest.mark.parametrize("name, message", [
    ("absent.toml", "absent.toml: no such file"),
    ("garbled.toml", "garbled.toml"),
    ("unknown_key.toml", "unknown key drawing"),
    ("no_run.toml", "run does not name the signoff run"),
    ("empty_run.toml", "run does not name the signoff run"),
    ("no_extracted.toml", r"\[extracted\] gives no sizes"),
    ("extracted_not_a_table.toml", "extracted XR1 is not a table of sizes"),
    ("extracted_unknown_key.toml", "extracted XR1 has unknown key length"),
    ("extracted_text_w.toml", "extracted XR1 has no number w"),
    ("extracted_zero_l.toml", "extracted XR1 has l 0, which is not positive"),
    ("extracted_zero_ng.toml", "extracted XMN1 has no finger count ng"),
    ("extracted_fraction_ng.toml", "extracted XMN1 has no finger count ng"),
    ("no_tails.toml", r"no \[\[tail\]\] entries"),
    ("tail_not_a_table.toml", "tail 1 is not a table"),
    ("tail_text_ua.toml", "tail 1 has no number ua"),
    ("tail_zero_ua.toml", "tail 1 has ua 0, which is not positive"),
    ("tail_no_corner.toml", "tail 1 has no corner"),
    ("tail_unknown_key.toml", "tail 1 has unknown key uA"),
    ("tail_twice.toml", f"tail 3 gives buf_tail at {SLOW} a second time"),
])
def test_bad_signoff_tails_file_fails(name, message):
    with pytest.raises(StudyError, match=message):
        opstudy.load_signoff(SIGNOFF_CASES / name)


def test_small_positive_sizes_and_tails_load():
    assert opstudy.load_signoff(SIGNOFF_CASES / "extracted_small_l.toml")["extracted"]["XR1"]["l"] == 0.000001
    assert opstudy.load_signoff(SIGNOFF_CASES / "tail_small_ua.toml")["tails"] == (("buf_tail", SLOW, 0.001),)


def test_signoff_drawing_names_what_differs_from_the_cell():
    assert opstudy.signoff_drawing(opstudy.load_signoff(FIRST_TAILS)) == \
        "XMN1 l 0.5 um; XMN2 l 0.5 um; XMNS l 0.5 um; XR1 l 13.5 um"
    assert opstudy.signoff_drawing(opstudy.load_signoff(SIGNOFF_CASES / "drawn.toml")) == ""
    with pytest.raises(StudyError, match="cml_bias_1 has no instance XMNZ"):
        opstudy.signoff_drawing(opstudy.load_signoff(SIGNOFF_CASES / "extracted_no_instance.toml"))


@pytest.mark.parametrize("name, row", [("first.toml", FIRST), ("drawn.toml", run_bias_op.DRAWN)])
def test_signoff_row_is_the_one_with_the_extracted_sizes(name, row):
    assert run_bias_op.signoff_row(opstudy.load_signoff(SIGNOFF_CASES / name)["extracted"]) == row


def test_signoff_sizes_of_no_row_fail():
    extracted = opstudy.load_signoff(SIGNOFF_CASES / "extracted_no_row.toml")["extracted"]
    with pytest.raises(StudyError, match="with XMN1 l 0.5 um; XMN2 l 0.5 um; XMNS l 0.5 um; XR1 l 13.501 um, which is "
                                         "neither the cell as drawn nor a candidate"):
        run_bias_op.signoff_row(extracted)


@pytest.mark.parametrize("order", [1, -1])
def test_signoff_row_is_the_first_that_matches(order, monkeypatch):
    rows = [("one", FIRST_EDITS), ("two", FIRST_EDITS), ("other", (("XR1", 0.5, 12.95),))][::order]
    monkeypatch.setattr(run_bias_op, "CANDIDATES", tuple(rows))
    extracted = opstudy.load_signoff(SIGNOFF_CASES / "first.toml")["extracted"]
    assert run_bias_op.signoff_row(extracted) == ("one" if order == 1 else "two")


def test_signoff_row_of_a_missing_cell_fails(tmp_path):
    extracted = opstudy.load_signoff(SIGNOFF_CASES / "first.toml")["extracted"]
    with pytest.raises(StudyError, match="cannot read the file"):
        run_bias_op.signoff_row(extracted, tmp_path / "absent.spice")


# Report

def factor_results():
    """Return stand-in factor runs: the tail of each corner with one setting typical, in steps of 10 uA."""
    results = all_figures()
    factors = {}
    for name in (SLOW, FAST):
        for step, (key, _) in enumerate(run_bias_op.FACTORS, 1):
            figures = dict(results[name])
            figures["tail_ua"] = results[name]["tail_ua"] + 10.0 * step * (1 if name == SLOW else -1)
            factors.setdefault(name, {})[key] = figures
    return factors


def candidate_results():
    """Return the drawn cell, the first drawing as run, and each other candidate as the drawn cell with its fast
    tail and swing scaled."""
    drawn = all_figures()
    candidates = {run_bias_op.DRAWN: drawn, FIRST: first_figures()}
    others = [label for label, _ in run_bias_op.CANDIDATES if label != FIRST]
    for label, factor in zip(others, (0.988, 1.0, 1.01, 0.95, 0.94)):
        candidates[label] = scaled(drawn, {FAST: factor})
    return candidates


def write_report(path, misses=(), measured=(), signoff=None):
    """Write the report from the case figures, with the signoff tails of the first drawing unless signoff gives
    others, and return its text."""
    signoff = signoff or opstudy.load_signoff(FIRST_TAILS)
    found, windows, startup_max = run_bias_op.load_limits(measured=run_bias_op.MEASURED)
    rows = [row for row, _, _ in signoff["tails"]]
    run = {"script": "study/run_bias_op.py", "command": "study/run_bias_op.py --jobs 3", "date": "today",
           "version": "ngspice-45", "runs": 29, "jobs": 3, "seconds": 120.0}
    run_bias_op.write_report(path, found, all_figures(), factor_results(), candidate_results(),
                             dict(windows, **opstudy.tail_windows(run_bias_op.LIMITS, rows=rows)), startup_max,
                             list(misses), list(measured), run, signoff)
    return path.read_text()


def test_report_gives_the_run_and_the_figures(tmp_path):
    text = write_report(tmp_path / "bias_op.md")
    assert text.startswith("# cml_bias_1 operating-point study\n\n`study/run_bias_op.py` writes this file. "
                           "This run is `study/run_bias_op.py --jobs 3` on today with ngspice-45")
    assert f"| Figure | {TYPICAL} | {SLOW} | {FAST} |" in text
    assert "| Tail current (uA) | 402.0 | 391.7 | 441.9 |" in text
    assert "| Vdsat of XMNS (V) | 0.207 | 0.273 | 0.174 |" in text
    assert "| Start-up time (ns) | 102.6 | 116.7 | 92.4 |" in text
    assert f"is 0.974 at {SLOW} and 1.099 at {FAST}. The ratio target applies at {SLOW}." in text
    assert f"| {FAST} | mos_ff | res_bcs | 1.32 | -40 | measured only |" in text
    assert "Every corner meets every target." in text


def test_report_gives_the_tail_margins(tmp_path):
    text = write_report(tmp_path / "bias_op.md")
    assert f"| {TYPICAL} | locked | 402.0 | 460 | 58.0 | 12.6 |" in text
    assert f"| {SLOW} | locked | 391.7 | 340 | 51.7 | 15.2 |" in text
    assert f"| {FAST} | measured only | 441.9 | 460 | 18.1 | 3.9 |" in text
    assert f"| bias_tail | {FAST} | 456.2 | 460 | 3.8 | 0.8 |" in text
    assert f"| converter_row_tail | {SLOW} | 345.5 | 340 | 5.5 | 1.6 |" in text
    assert f"| row_far_tail | {SLOW} | 364.9 | 340 | 24.9 | 7.3 |" in text
    assert text.index("## Results") < text.index("## Tail margins") < text.index("## What moves the tail") \
        < text.index("## Re-centring candidates")


def test_report_says_the_signoff_tails_are_of_the_first_drawing(tmp_path):
    text = write_report(tmp_path / "bias_op.md")
    assert ("quoted here from `tests/cases/bias_op/signoff/first.toml` and not run by this study. They are of the "
            "first drawing (XMN1 l 0.5 um; XMN2 l 0.5 um; XMNS l 0.5 um; XR1 l 13.5 um), not of the cell as drawn, "
            "and come from the signoff run at the measured corners before commit 320ce87.") in text
    assert "| Row | Corner | Scaled to the cell as drawn (uA) | Nearer limit (uA) | Margin (uA) |" in text
    assert f"| bias_tail | {FAST} | 441.9 | 460 | 18.1 | 3.9 |" in text
    assert f"| converter_row_tail | {SLOW} | 358.8 | 340 | 18.8 | 5.5 |" in text
    assert f"| row_far_tail | {SLOW} | 379.0 | 340 | 39.0 | 11.5 |" in text
    assert "over that of the first drawing at its corner, the drawing that signoff extracted" in text


def test_report_with_the_signoff_tails_of_the_drawn_cell(tmp_path):
    signoff = opstudy.load_signoff(SIGNOFF_CASES / "drawn.toml")
    text = write_report(tmp_path / "bias_op.md", signoff=signoff)
    assert "and not run by this study. They are of the cell as drawn and come from a signoff run." in text
    assert f"| converter_row_tail | {SLOW} | 345.5 | 340 | 5.5 | 1.6 |" in text
    assert "Scaled to the cell as drawn" not in text
    assert "over that of the cell as drawn at its corner, the drawing that signoff extracted" in text


def test_report_with_signoff_sizes_of_no_row_fails(tmp_path):
    signoff = opstudy.load_signoff(SIGNOFF_CASES / "extracted_no_row.toml")
    with pytest.raises(StudyError, match="neither the cell as drawn nor a candidate"):
        write_report(tmp_path / "bias_op.md", signoff=signoff)
    assert not (tmp_path / "bias_op.md").exists()


def test_report_splits_the_change_of_the_tail(tmp_path):
    text = write_report(tmp_path / "bias_op.md")
    assert f"| Current ratio | {TYPICAL} | {SLOW} | {FAST} | Change at {SLOW} | Change at {FAST} |" in text
    assert "| XMNS against XMN1 (mirror of nb) | 2.975 | 2.819 | 3.135 | -5.2 % | +5.4 % |" in text
    assert "| Tail current (uA) | 402.0 | 391.7 | 441.9 | -2.6 % | +9.9 % |" in text
    assert f"| {SLOW} | +33.5 | +13.6 | +11.8 | +1.6 | -2.6 |" in text
    assert f"| {FAST} | -21.8 | -5.1 | -10.5 | +6.0 | +9.9 |" in text
    assert f"XMNS has its drain at TR (0.435 V at {TYPICAL}, 0.307 V at {SLOW} and 0.560 V at {FAST})" in text


def test_report_gives_the_effect_of_each_setting(tmp_path):
    text = write_report(tmp_path / "bias_op.md")
    assert f"| Resistor section set to that of {TYPICAL} | 401.7 | -10.0 | 15.23 | 431.9 | +10.0 | 15.90 |" in text
    assert f"| MOS section set to that of {TYPICAL} | 431.7 | -40.0 | 15.23 | 401.9 | +40.0 | 15.90 |" in text
    assert "| Sum of the four effects |  | -100.0 |  |  | +100.0 |  |" in text
    assert f"| Change from {TYPICAL} |  | -10.3 |  |  | +39.8 |  |" in text
    assert (f"Largest first, the effects at {SLOW} are MOS section (-40.0 uA), temperature (-30.0 uA), VDD "
            f"(-20.0 uA) and resistor section (-10.0 uA). Largest first, the effects at {FAST} are MOS section "
            "(+40.0 uA),") in text


@pytest.mark.parametrize("order", [1, -1])
def test_effects_are_ordered_by_size_whatever_their_sign(order):
    found = corners()
    results = all_figures()
    factors = {name: {} for name in (SLOW, FAST)}
    for name in (SLOW, FAST):
        for (key, _), effect in zip(run_bias_op.FACTORS, (5.0, -30.0, 12.0, -1.0)[::order]):
            factors[name][key] = dict(results[name], tail_ua=results[name]["tail_ua"] - effect)
    text = run_bias_op.effect_sentence(results, factors, found, found[0])
    labels = ("resistor section", "VDD", "temperature", "MOS section")[::order]
    expected = f"{labels[1]} (-30.0 uA), {labels[2]} (+12.0 uA), {labels[0]} (+5.0 uA) and {labels[3]} (-1.0 uA)."
    assert text == f"Largest first, the effects at {SLOW} are {expected} Largest first, the effects at {FAST} are " \
                   f"{expected}"


def test_report_gives_the_candidates(tmp_path):
    text = write_report(tmp_path / "bias_op.md")
    assert "| as drawn | none | 402.0 | 0.361 | 103 | 391.7 | 0.382 | 117 | 441.9 | 0.360 | 92 | 50.1 | 12.5 | " \
           "441.9 | 358.8 | 1.12 | met |" in text
    assert "| first drawing | XMN1 l 0.5 um; XMN2 l 0.5 um; XMNS l 0.5 um; XR1 l 13.5 um | 399.9 | 0.359 | 102 | " \
           "377.2 | 0.369 | 115 | 456.2 | 0.372 | 93 | 79.1 | 19.8 | 456.2 | 345.5 | 1.43 | " \
           f"tail at {FAST} 456.2 uA is above 450.8; buf_tail at {FAST} 455.8 uA is above 450.8; " in text
    assert "| XR1 longer | XR1 l 12.95 um | 402.0 |" in text
    assert "the rows that meet every goal are, narrowest spread first, nb mirror at 1.5 um, XR1 longer, the cell " \
           "as drawn, XR1 twice as wide and nb mirror at 0.8 um." in text
    assert "The swing spreads over 13 mV across the corners in the first drawing and over 21 mV in the cell as " \
           "drawn." in text


def test_report_says_what_is_drawn_and_why(tmp_path):
    text = write_report(tmp_path / "bias_op.md")
    assert ("\n\nThe cell is drawn with the nb mirror (XMN1, XMN2 and XMNS) at 1 um and XR1 at 12.8 um. Its "
            f"greatest tail is 441.9 uA ({FAST}), 8.9 uA under the goal of 450.8 uA, where that of the first drawing "
            f"is 456.2 uA ({FAST}), 5.4 uA over the goal, and its spread over the corners is 50.1 uA against 79.1 uA "
            "for the first drawing. Its signoff tails, scaled from the first drawing, run from 358.8 uA "
            f"(converter_row_tail at {SLOW}), 18.8 uA above the lower limit, to 441.9 uA (bias_tail at {FAST}), "
            f"18.1 uA below the upper limit. XMNS is in saturation at every corner, with its least Vds/Vdsat 1.12 "
            f"at {SLOW}. The cell as drawn meets every goal of the re-centring.\n\n") in text
    assert ("\n\nThe XR1 longer candidate narrows the spread to 44.8 uA and meets every goal, with its signoff "
            "tails, scaled, from 358.8 to 436.6 uA. The nb mirror at 1.5 um candidate narrows the spread to 28.1 uA "
            "and meets every goal, with its signoff tails, scaled, from 358.8 to 419.8 uA. The nb mirror at 2 um "
            f"candidate narrows the spread to 23.6 uA and misses the goal (swing at {FAST} 0.339 V is outside 0.34 "
            "to 0.46). The XR1 twice as wide and nb mirror at 0.8 um candidates meet every goal with a wider "
            "spread.\n") in text
    assert text.index("| nb mirror at 2 um |") < text.index("Read from the table") < text.index("The cell is drawn")


def paragraph(drawn, others=()):
    candidates = {run_bias_op.DRAWN: drawn, FIRST: first_figures(), **dict(others)}
    return " ".join(run_bias_op.drawn_paragraphs(candidates, NAMES, quoted(), GOALS, STARTUP_MAX, TYPICAL, FIRST))


@pytest.mark.parametrize("order", [1, -1])
def test_drawn_paragraph_takes_the_greatest_tail(order):
    drawn = all_figures()
    drawn[TYPICAL]["tail_ua"], drawn[FAST]["tail_ua"] = (430.0, 445.0)[::order]
    corner = FAST if order == 1 else TYPICAL
    assert f"Its greatest tail is 445.0 uA ({corner}), 5.8 uA under the goal of 450.8 uA," in paragraph(drawn)


@pytest.mark.parametrize("order", [1, -1])
def test_drawn_paragraph_takes_the_least_saturation_margin(order):
    drawn = all_figures()
    for name, share in zip((SLOW, FAST), (1.3, 1.2)[::order]):
        drawn[name]["tr_v"] = drawn[name]["xmns_vdsat_v"] * share
    corner = FAST if order == 1 else SLOW
    assert f"XMNS is in saturation at every corner, with its least Vds/Vdsat 1.20 at {corner}." in paragraph(drawn)


def test_drawn_paragraph_names_xmns_in_triode():
    drawn = all_figures()
    drawn[SLOW]["tr_v"] = drawn[SLOW]["xmns_vdsat_v"] * 0.99
    text = paragraph(drawn)
    assert f"XMNS is in triode at {SLOW} (Vds/Vdsat 0.99)." in text
    assert f"The cell as drawn misses the goal: XMNS in triode at {SLOW}." in text


@pytest.mark.parametrize("order", [1, -1])
def test_drawn_paragraph_parts_the_narrower_rows_by_their_goals(order):
    drawn = all_figures()
    narrow = scaled(drawn, {FAST: 0.95})
    missing = dict(narrow)
    missing[SLOW] = dict(narrow[SLOW], startup_ns=1000.1)
    wide = scaled(drawn, {SLOW: 0.99})
    text = paragraph(drawn, [("narrow", narrow), ("missing", missing), ("wide", wide)][::order])
    assert "The narrow candidate narrows the spread to 28.1 uA and meets every goal, with its signoff tails, " \
           "scaled, from 358.8 to 419.8 uA." in text
    assert f"The missing candidate narrows the spread to 28.1 uA and misses the goal (start-up at {SLOW} 1000.1 " \
           "ns is above 1000)." in text
    assert "The wide candidate meets every goal with a wider spread." in text


def test_drawn_paragraph_with_the_signoff_tails_of_the_drawn_cell():
    candidates = {run_bias_op.DRAWN: all_figures(), "narrow": scaled(all_figures(), {FAST: 0.95})}
    tails = opstudy.load_signoff(SIGNOFF_CASES / "drawn.toml")["tails"]
    text = " ".join(run_bias_op.drawn_paragraphs(candidates, NAMES, tails, GOALS, STARTUP_MAX, TYPICAL))
    assert f"Its signoff tails run from 345.5 uA (converter_row_tail at {SLOW}), 5.5 uA above the lower limit, to " \
           f"375.5 uA (buf_tail at {SLOW}), 84.5 uA below the upper limit." in text
    assert "first drawing" not in text
    assert "with its signoff tails from 345.5 to 375.5 uA." in text


@pytest.mark.parametrize("order", [1, -1])
def test_signoff_range_takes_the_least_and_the_greatest_scaled_tail(order):
    tails = [("buf_tail", SLOW, 375.5), ("converter_row_tail", SLOW, 345.5), ("bias_tail", FAST, 456.2)][::order]
    windows = dict(GOALS, converter_row_tail=(330.0, 460.0), bias_tail=(340.0, 470.0))
    least, greatest = run_bias_op.signoff_range(all_figures(), first_figures(), tails, windows)
    assert least == (pytest.approx(345.5 * 391.734 / 377.171), "converter_row_tail", SLOW,
                     pytest.approx(345.5 * 391.734 / 377.171 - 330.0))
    assert greatest == (pytest.approx(456.2 * 441.881 / 456.224), "bias_tail", FAST,
                        pytest.approx(470.0 - 456.2 * 441.881 / 456.224))


def test_report_lists_the_misses_apart(tmp_path):
    text = write_report(tmp_path / "bias_op.md", [f"{SLOW}: startup_ns 1200 is above 1000"],
                        [f"{FAST}: tail_ua 461 is outside 340 to 460"])
    assert f"at locked corners:\n\n- {SLOW}: startup_ns 1200 is above 1000\n" in text
    assert f"at corners measured only:\n\n- {FAST}: tail_ua 461 is outside 340 to 460\n" in text
    assert "meets every target" not in text


def test_report_with_a_miss_at_the_measured_corner_alone(tmp_path):
    text = write_report(tmp_path / "bias_op.md", measured=[f"{FAST}: tail_ua 461 is outside 340 to 460"])
    assert "Every locked corner meets every target." in text


def test_report_gives_the_drawn_tail_and_replica(tmp_path):
    text = write_report(tmp_path / "bias_op.md")
    assert "on a tail of 7 of the 28 tail fingers of the buffer" in text
    assert "the output resistance of the 0.13 um tail" in text


@pytest.mark.parametrize("tail_node, words", [
    (0.45, "sits 50 mV higher at the typical corner, and the tail then carries more than its share"),
    (0.35, "sits 50 mV lower at the typical corner, and the tail then carries less than its share"),
])
def test_replica_paragraph_follows_the_side_of_the_tail_node(tail_node, words):
    assert words in run_bias_op.replica_paragraph({"tail_node_v": tail_node, "vbn_v": 0.4}, 0.13)


def test_report_without_a_replica_in_the_bias_cell_fails(tmp_path, monkeypatch):
    bias = tmp_path / "cml_bias_1.spice"
    bias.write_text(run_bias_op.BIAS.read_text().replace("XMNT T", "XMNU T"))
    monkeypatch.setattr(run_bias_op, "BIAS", bias)
    with pytest.raises(StudyError, match="cml_bias_1 has no instance XMNT"):
        write_report(tmp_path / "bias_op.md")
    assert not (tmp_path / "bias_op.md").exists()


# Driver

def fake_study(monkeypatch, tmp_path, change=None):
    """Stand in for ngspice with the corner cases: a factor run gives its corner's figures less 10 uA, the first
    drawing its own figures, and every other candidate its corner's figures with the fast tail and swing cut by
    3 %."""
    results = all_figures()
    first = first_figures()
    if change:
        change(results)
    seen = []

    def run_copy(study, sense, corner, ngspice, pdk_root):
        name = corner["name"].split("_typical_")[0]
        figures = dict(results[name])
        if corner["name"] != name:
            figures["tail_ua"] -= 10.0
        if study == "bias_op_candidate" and "\nXMN1 nb nb xmn1_s VSS sg13_lv_nmos w=2u l=0.5u " in sense:
            figures = dict(first[name])
        elif study == "bias_op_candidate" and name == FAST:
            figures["tail_ua"] *= 0.97
            figures["swing_v"] *= 0.97
        seen.append((study, corner["name"], sense))
        return figures

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(run_bias_op, "ngspice_version", lambda ngspice: "ngspice-45")
    monkeypatch.setattr(run_bias_op, "run_copy", run_copy)
    return seen


def run_main(tmp_path, *extra, signoff=FIRST_TAILS):
    return run_bias_op.main(["--report", str(tmp_path / "bias_op.md"), "--signoff", str(signoff), *extra])


def test_driver_runs_every_corner_setting_and_candidate(tmp_path, monkeypatch, capsys):
    seen = fake_study(monkeypatch, tmp_path)
    assert run_main(tmp_path, "--jobs", "3") == 0
    out = capsys.readouterr().out
    candidates = len(run_bias_op.CANDIDATES)
    assert f"bias_op: ngspice-45, 3 corners ({TYPICAL}, {SLOW}, {FAST} (measured only)), {3 + 8 + 3 * candidates} " \
           "runs on 3 jobs" in out
    assert f"bias_op: {FAST} with the VDD of the typical corner finished in" in out
    assert f"bias_op: ratio of the tail current at {FAST} to {TYPICAL} 1.0991" in out
    assert "bias_op: signoff tails from the signoff run at the measured corners before commit 320ce87, on the " \
           "sizes of the first drawing" in out
    assert "bias_op: the cell as drawn meets every goal of the re-centring" in out
    assert "bias_op: the first drawing meets" not in out
    assert "bias_op: PASS, 0 targets missed" in out
    factors = sorted(name for study, name, _ in seen if "_typical_" in name)
    assert factors == sorted(f"{name}_typical_{key}" for name in (SLOW, FAST) for key in ("res", "vdd", "temp", "mos"))
    copies = {sense for study, _, sense in seen if study == "bias_op_candidate"}
    assert len(copies) == candidates
    assert all("xmns_s" in sense for sense in copies)
    text = (tmp_path / "bias_op.md").read_text()
    assert f"| Resistor section set to that of {TYPICAL} | 381.7 | +10.0 |" in text
    assert f"| first drawing | XMN1 l 0.5 um; XMN2 l 0.5 um; XMNS l 0.5 um; XR1 l 13.5 um | 399.9 |" in text


def test_driver_names_a_missed_corner_target(tmp_path, monkeypatch, capsys):
    fake_study(monkeypatch, tmp_path, lambda results: results[SLOW].update(startup_ns=1200.0))
    assert run_main(tmp_path) == 1
    out = capsys.readouterr().out
    assert f"bias_op: MISS {SLOW}: startup_ns 1200 is above 1000" in out
    assert "bias_op: FAIL, 1 targets missed" in out
    assert "startup_ns 1200 is above 1000" in (tmp_path / "bias_op.md").read_text()


def test_driver_reports_a_miss_at_the_measured_corner_without_failing(tmp_path, monkeypatch, capsys):
    fake_study(monkeypatch, tmp_path, lambda results: results[FAST].update(tail_ua=460.1))
    assert run_main(tmp_path) == 0
    out = capsys.readouterr().out
    assert f"bias_op: MISS (measured only) {FAST}: tail_ua 460.1 is outside 340 to 460" in out
    assert "bias_op: PASS, 0 targets missed, 1 missed at corners measured only" in out


def test_driver_names_a_missed_ratio(tmp_path, monkeypatch, capsys):
    fake_study(monkeypatch, tmp_path,
               lambda results: results[SLOW].update(tail_ua=results[TYPICAL]["tail_ua"] * 1.121, swing_v=0.4))
    assert run_main(tmp_path) == 1
    assert f"bias_op: MISS {SLOW}: tail_ratio 1.121 is above 1.12" in capsys.readouterr().out


def test_driver_without_the_fast_corner_cannot_place_the_signoff_tails(tmp_path, monkeypatch, capsys):
    fake_study(monkeypatch, tmp_path)
    assert run_main(tmp_path, "--measured", "") == 1
    assert f"bias_op: FAIL the signoff tails quoted at {FAST} need that corner" in capsys.readouterr().out
    assert not (tmp_path / "bias_op.md").exists()


@pytest.mark.parametrize("name, message", [
    ("absent.toml", "absent.toml: no such file"),
    ("garbled.toml", "garbled.toml"),
    ("tail_text_ua.toml", "tail 1 has no number ua"),
    ("extracted_no_row.toml", "neither the cell as drawn nor a candidate"),
])
def test_driver_stops_on_a_bad_signoff_tails_file_before_any_run(tmp_path, monkeypatch, capsys, name, message):
    seen = fake_study(monkeypatch, tmp_path)
    assert run_main(tmp_path, signoff=SIGNOFF_CASES / name) == 1
    assert message in capsys.readouterr().out
    assert seen == [] and not (tmp_path / "bias_op.md").exists()


def test_driver_with_the_signoff_tails_of_the_drawn_cell(tmp_path, monkeypatch, capsys):
    fake_study(monkeypatch, tmp_path)
    assert run_main(tmp_path, signoff=SIGNOFF_CASES / "drawn.toml") == 0
    assert "on the sizes of the cell as drawn" in capsys.readouterr().out
    text = (tmp_path / "bias_op.md").read_text()
    assert "quoted here from `tests/cases/bias_op/signoff/drawn.toml`" in text
    assert "They are of the cell as drawn and come from a signoff run." in text


def test_driver_reads_the_signoff_tails_file_named_at_the_call(tmp_path, monkeypatch, capsys):
    fake_study(monkeypatch, tmp_path)
    tails = tmp_path / "tails.toml"
    shutil.copy(SIGNOFF_CASES / "drawn.toml", tails)
    monkeypatch.setattr(opstudy, "SIGNOFF", tails)
    assert run_bias_op.main(["--report", str(tmp_path / "bias_op.md")]) == 0
    assert "on the sizes of the cell as drawn" in capsys.readouterr().out
    assert f"quoted here from `{tails}`" in (tmp_path / "bias_op.md").read_text()


def test_driver_stops_on_a_bad_candidate_before_any_run(tmp_path, monkeypatch, capsys):
    seen = fake_study(monkeypatch, tmp_path)
    monkeypatch.setattr(run_bias_op, "CANDIDATES", (("bad", (("XMNZ", 2.0, 1.0, 1),)),))
    assert run_main(tmp_path) == 1
    assert "cml_bias_1 has no instance XMNZ" in capsys.readouterr().out
    assert seen == [] and not (tmp_path / "bias_op.md").exists()


def test_driver_stops_on_a_failed_run_without_a_report(tmp_path, monkeypatch, capsys):
    fake_study(monkeypatch, tmp_path)

    def failing(study, sense, corner, ngspice, pdk_root):
        raise StudyError(f"{corner['name']}: ngspice exited with 1 (run folder x)")

    monkeypatch.setattr(run_bias_op, "run_copy", failing)
    assert run_main(tmp_path, "--jobs", "2") == 1
    assert "ngspice exited with 1" in capsys.readouterr().out
    assert not (tmp_path / "bias_op.md").exists()


# Runs

def fake_ngspice(tmp_path, code, text=""):
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!{sys.executable}\nimport sys\nprint({text!r})\nsys.exit({code})\n")
    script.chmod(0o755)
    return str(script)


CORNER = {"name": TYPICAL, "mos": "mos_tt", "res": "res_typ", "vdd": 1.2, "temp": 25.0, "locked": True}


def test_ngspice_exit_status_fails(tmp_path, pdk):
    ngspice = fake_ngspice(tmp_path, 1, case("typ.out"))
    with pytest.raises(StudyError, match="exited with 1"):
        run_bias_op.run_corner(CORNER, ngspice, pdk)


def test_silent_ngspice_fails(tmp_path, pdk):
    ngspice = fake_ngspice(tmp_path, 0)
    with pytest.raises(StudyError, match="missing"):
        run_bias_op.run_corner(CORNER, ngspice, pdk)


def test_failed_run_keeps_its_folder(tmp_path, pdk):
    ngspice = fake_ngspice(tmp_path, 0)
    with pytest.raises(StudyError, match="run folder") as error:
        run_bias_op.run_corner(CORNER, ngspice, pdk)
    folder = Path(str(error.value).rsplit("run folder ", 1)[1].rstrip(")"))
    assert (folder / "cml_bias_1_sense.spice").is_file() and (folder / "corner.inc").is_file()


def test_good_candidate_run_gives_its_figures(tmp_path, pdk):
    ngspice = fake_ngspice(tmp_path, 0, case(f"first_drawing_{TYPICAL}.out"))
    assert run_bias_op.run_candidate(FIRST_EDITS, CORNER, ngspice, pdk)["tail_ua"] == pytest.approx(399.921)


def test_failed_candidate_run_keeps_its_copy(tmp_path, pdk):
    ngspice = fake_ngspice(tmp_path, 1, case(f"{TYPICAL}.out"))
    with pytest.raises(StudyError, match="exited with 1") as error:
        run_bias_op.run_candidate(FIRST_EDITS, CORNER, ngspice, pdk)
    folder = Path(str(error.value).rsplit("run folder ", 1)[1].rstrip(")"))
    copy = (folder / "cml_bias_1_sense.spice").read_text()
    assert "\nXMNS TR nb xmns_s VSS sg13_lv_nmos w=6u l=0.5u ng=3 m=1\n" in copy
    assert "\nXR1 VDD sp VDD rppd w=0.5u l=13.5u m=1 b=0\n" in copy


def test_missing_spiceinit_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, 0, case(f"{TYPICAL}.out"))
    with pytest.raises(StudyError, match=r"\.spiceinit: no such file"):
        run_bias_op.run_corner(CORNER, ngspice, tmp_path / "nokit")


def test_absent_ngspice_fails(tmp_path, pdk, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    assert run_main(tmp_path, "--ngspice", str(tmp_path / "absent")) == 1
    assert "cannot start" in capsys.readouterr().out
    assert not (tmp_path / "bias_op.md").exists()


def test_unset_pdk_root_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert run_bias_op.main([]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().out


@pytest.mark.parametrize("jobs", ["0", "-1", "two"])
def test_jobs_must_be_a_positive_count(tmp_path, jobs):
    with pytest.raises(SystemExit):
        run_main(tmp_path, "--jobs", jobs)


# Kit runs

def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the kit for the ngspice runs"
    assert shutil.which("ngspice"), "ngspice must be installed for the ngspice runs"
    return root


def test_drawn_cells_and_a_candidate_run_at_every_corner(capsys):
    root = kit_root()
    found = corners()
    runs = [(corner["name"], lambda corner=corner: run_bias_op.run_corner(corner, "ngspice", root))
            for corner in found]
    runs.append(("candidate", lambda: run_bias_op.run_candidate(FIRST_EDITS, found[2], "ngspice", root)))
    results = opstudy.execute(runs, 3, str, print)
    for corner in found:
        misses = run_bias_op.judge(results[corner["name"]], WINDOWS, STARTUP_MAX, corner["name"] == TYPICAL)
        assert misses == [], f"{corner['name']}: {misses}"
    assert results["candidate"]["tail_ua"] > 450.8 > results[FAST]["tail_ua"]

    # Hold the recorded outputs of the cases to the cell as drawn and the first drawing
    for name in NAMES:
        assert results[name]["tail_ua"] == pytest.approx(figures_at(name)["tail_ua"], rel=1e-5), name
    assert results["candidate"]["tail_ua"] == pytest.approx(first_figures()[FAST]["tail_ua"], rel=1e-5)
