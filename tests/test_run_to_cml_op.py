# cmos_to_cml_1 operating-point driver

import re
from pathlib import Path

import pytest

from spandiff.netlist import read_netlist
from tests.study_driver import FAST, NAMES, ROOT, SLOW, TYPICAL, DriverChecks, bad_output_stops, load_runner
from tests.study_driver import replace_line, run_study, spec_row, with_garbled_figure, without_figure, write_limits

CASES = ROOT / "tests" / "cases" / "to_cml_op"

run_to_cml_op = load_runner("run_to_cml_op")
# runners that take the stand-in extracted sg13g2_buf_1 of the fake fixture
RUNNERS = (run_to_cml_op,)
StudyError = run_to_cml_op.StudyError
opstudy = run_to_cml_op.opstudy


def case(name):
    return (CASES / name).read_text()


def op_figures(corner=SLOW):
    return run_to_cml_op.parse_op(case(f"to_cml_op_{corner}.out"))


def bench_figures(corner=SLOW):
    return run_to_cml_op.parse_bench(case(f"to_cml_{corner}.out"))


def form_figures(form="drawn", corner=SLOW):
    return run_to_cml_op.parse_forms(case(f"to_cml_forms_{form}_{corner}.out"))


def corner_of(name):
    return next(corner for corner in run_to_cml_op.load_limits()[0] if corner["name"] == name)


def limits_rows():
    return run_to_cml_op.load_limits()[1]


def row(name):
    return spec_row(limits_rows(), name)


# Limits file

def test_limits_file_gives_both_corners_and_the_bench_rows():
    corners, rows = run_to_cml_op.load_limits()
    assert [corner["name"] for corner in corners] == list(NAMES)
    assert [item["name"] for item in rows] == ["to_cml_delay", "to_cml_delay_typ", "to_cml_skew", "to_cml_swing",
                                               "to_cml_tail_dip", "to_cml_load", "to_cml_delay_stretch"]
    limits = {item["name"]: (item.get("min"), item.get("max")) for item in rows}
    assert limits["to_cml_delay"] == (None, 250.0)
    assert limits["to_cml_delay_typ"] == (None, 170.0)
    assert limits["to_cml_skew"] == (None, 25.0)
    assert limits["to_cml_swing"] == (0.34, 0.46)
    assert limits["to_cml_tail_dip"] == (0.8, None)
    assert limits["to_cml_load"] == (None, 1.5)
    assert row("to_cml_delay_typ")["corners"] == [TYPICAL]
    assert rows[-1]["stretch"] is True


def test_measured_corners_follow_the_locked_ones():
    corners, rows = run_to_cml_op.load_limits(measured=opstudy.MEASURED)
    assert [(corner["name"], corner["locked"]) for corner in corners] == [(TYPICAL, True), (SLOW, True),
                                                                          (FAST, False)]
    assert next(corner for corner in corners if corner["name"] == FAST)["process"] == "ff"
    assert [item["name"] for item in rows][:2] == ["to_cml_delay", "to_cml_delay_typ"]


@pytest.mark.parametrize("name, message", [("absent.toml", "absent.toml: no such file"),
                                           ("measured_garbled.toml", "measured_garbled.toml"),
                                           ("measured_text_temp.toml", "no number temp")])
def test_bad_measured_file_fails(name, message):
    with pytest.raises(StudyError, match=message):
        run_to_cml_op.load_limits(measured=ROOT / "tests" / "cases" / "bias_op" / name)


def test_crossing_target_applies_at_the_slow_corner():
    corners, _ = run_to_cml_op.load_limits()
    assert run_to_cml_op.crossing_corners(corners) == [SLOW]


@pytest.mark.parametrize("old, new, message", [
    ('name = "to_cml_skew"', 'name = "to_cml_skew_ps"', "to_cml_skew is missing"),
    ('min = 0.34\nmax = 0.46\nunit = "V"\nabout = "single-ended swing of cmos_to_cml_1"',
     'max = 0.46\nunit = "V"\nabout = "single-ended swing of cmos_to_cml_1"', "to_cml_swing has no number min"),
    ('figure = "to_cml.tail_dip"\nmin = 0.8', 'figure = "to_cml.tail_dip"\nmin = "0.8"',
     "to_cml_tail_dip has no number min"),
    ('figure = "to_cml.cin_ratio"\nmax = 1.5', 'figure = "to_cml.cin_ratio"\nmin = 0.5',
     "to_cml_load has no number max"),
    ('figure = "to_cml.cin_ratio"', 'figure = "to_cml.load_ratio"', "does not print"),
    ('about = "time between the true and the complement output crossing their common mode"',
     'about = "x"\ncorners = ["nokit"]', "to_cml_skew names corners that the file does not define: nokit"),
    ('name = "slow_1p08V_125C"\nprocess = "ss"\nvdd = 1.08', 'name = "slow_1p08V_125C"\nprocess = "ss"\nvdd = "1.08"',
     "no number vdd"),
])
def test_bad_limits_file_fails(tmp_path, old, new, message):
    with pytest.raises(StudyError, match=message):
        run_to_cml_op.load_limits(write_limits(tmp_path, old, new))


def test_limits_file_without_a_slow_corner_fails(tmp_path):
    corners, _ = run_to_cml_op.load_limits(write_limits(tmp_path, 'process = "ss"', 'process = "ff"'))
    with pytest.raises(StudyError, match="no corner of process ss"):
        run_to_cml_op.crossing_corners(corners)


# Decks

def echoed(path):
    return re.findall(r"^echo (\w+) = ", Path(path).read_text(), re.MULTILINE)


def test_operating_point_deck_prints_each_figure_once():
    assert sorted(echoed(run_to_cml_op.DECK)) == sorted(run_to_cml_op.OP_FIGURES)


def test_forms_deck_prints_each_figure_once():
    assert sorted(echoed(run_to_cml_op.FORMS_DECK)) == sorted(run_to_cml_op.FORM_FIGURES)


def test_forms_deck_reads_the_tail_of_the_converter_itself():
    text = run_to_cml_op.FORMS_DECK.read_text()
    assert "@n.xdut.xm10.nsg13_lv_nmos[ids]" in text
    assert "XTAIL" not in text


def test_bench_prints_each_figure_as_often_as_the_driver_reads_it():
    printed = echoed(run_to_cml_op.BENCH)
    assert {name: printed.count(name) for name in run_to_cml_op.BENCH_FIGURES} == run_to_cml_op.BENCH_FIGURES


def test_sense_copy_moves_only_the_tail_sources():
    cell = run_to_cml_op.CELL.read_text()
    text, ports = opstudy.sense_copy(run_to_cml_op.CELL, run_to_cml_op.SENSE)
    assert ports == ["xm7_s", "xm10_s", "xm11_s"]
    changed = [(before.split(), after.split()) for before, after in zip(cell.splitlines(), text.splitlines())
               if before != after]
    assert [(before[0], after[0]) for before, after in changed] == [(".subckt", ".subckt"), ("XM7", "XM7"),
                                                                    ("XM11", "XM11"), ("XM10", "XM10")]
    assert changed[0][1] == changed[0][0] + ["xm7_s", "xm10_s", "xm11_s"]
    changed[1:] = [changed[1], changed[3], changed[2]]
    for (before, after), port in zip(changed[1:], ports):
        assert after == before[:3] + [port] + before[4:]
    assert run_to_cml_op.CELL.read_text() == cell


# First form

def test_first_form_is_the_inverter_form():
    text = run_to_cml_op.FIRST_FORM.read_text()
    assert text.splitlines()[0].startswith("* cmos_to_cml_1, first form")
    first = run_to_cml_op.read_first_form()
    sizes = {item.name: (item.device, " ".join(item.pins.values()), item.w, item.l, item.ng)
             for item in first.instances}
    assert sizes["XM1"] == ("sg13_lv_nmos", "D_N A VSS VSS", 0.64, 0.13, 1)
    assert sizes["XM4"] == ("sg13_lv_pmos", "D D_N VDD VDD", 0.84, 0.13, 1)
    assert sizes["XM5"] == ("sg13_lv_nmos", "P_N D ptail VSS", 1.0, 0.13, 1)
    assert sizes["XM6"] == ("sg13_lv_nmos", "P D_N ptail VSS", 1.0, 0.13, 1)
    assert sizes["XM10"] == ("sg13_lv_nmos", "tail VBN VSS VSS", 38.08, 0.13, 14)
    assert sizes["XR3"][:4] == ("rppd", "VDD Y_N VDD", 0.5, 4.0)
    assert len(sizes) == 14


@pytest.mark.parametrize("old, new, message", [
    (".subckt cmos_to_cml_1 A Y Y_N VBN VDD VSS", ".subckt cmos_to_cml_1 A Y Y_N VBN VDD", "is not cmos_to_cml_1"),
    (".subckt cmos_to_cml_1 A Y Y_N VBN VDD VSS", ".subckt cmos_to_cml_0 A Y Y_N VBN VDD VSS", "is not cmos_to_cml_1"),
    ("XM10 tail VBN VSS VSS", "XM10 tail VBN VSS", "XM10: sg13_lv_nmos takes 4 pins"),
    (".ends cmos_to_cml_1", ".ends cmos_to_cml", ".ends names cmos_to_cml, not cmos_to_cml_1"),
])
def test_bad_first_form_fails(tmp_path, monkeypatch, old, new, message):
    path = tmp_path / "first.spice"
    text = run_to_cml_op.FIRST_FORM.read_text()
    assert old in text
    text = text.replace(old, new)
    if old.startswith(".subckt"):
        text = text.replace(".ends cmos_to_cml_1", ".ends " + new.split()[1])
    path.write_text(text)
    monkeypatch.setattr(run_to_cml_op, "FIRST_FORM", path)
    with pytest.raises(StudyError, match=message):
        run_to_cml_op.read_first_form()


# Operating-point output

def test_operating_point_gives_every_figure():
    figures = op_figures()
    assert set(figures) == set(run_to_cml_op.OP_FIGURES)
    assert figures["high_tail_ua"] == pytest.approx(209.607)
    assert figures["low_ptail_vds_v"] == pytest.approx(0.0770133)
    assert figures["high_ref_vds_v"] == pytest.approx(0.733311)
    assert figures["low_xm5_ua"] == pytest.approx(5.47408e-05)
    assert figures["high_xm6_vgt_v"] == pytest.approx(-0.0591138)
    assert figures["rise_p_cross_v"] == pytest.approx(0.941802)
    assert figures["fall_p_cross_v"] == pytest.approx(0.994696)
    assert figures["fall_ptail_least_ua"] == pytest.approx(62.3804)
    assert figures["fall_cm_greatest_v"] == pytest.approx(0.832336)
    assert figures["rise_r_greatest_v"] == pytest.approx(0.741196)


@pytest.mark.parametrize("name", run_to_cml_op.OP_FIGURES)
def test_operating_point_without_a_figure_fails(name):
    without_figure(run_to_cml_op.parse_op, case(f"to_cml_op_{SLOW}.out"), name)


@pytest.mark.parametrize("name", run_to_cml_op.OP_FIGURES)
@pytest.mark.parametrize("value, message", [("0.1.2", "has no number"), ("", "has no number"),
                                            ("inf", "not finite"), ("0.9 V", "line does not parse")])
def test_operating_point_with_a_garbled_figure_fails(name, value, message):
    with_garbled_figure(run_to_cml_op.parse_op, case(f"to_cml_op_{SLOW}.out"), name, value, message)


def test_operating_point_figure_printed_twice_fails():
    text = case(f"to_cml_op_{SLOW}.out") + "vbn_v = 0.496044\n"
    with pytest.raises(StudyError, match="vbn_v is printed 2 times, not 1"):
        run_to_cml_op.parse_op(text)


@pytest.mark.parametrize("edge", run_to_cml_op.EDGES)
@pytest.mark.parametrize("tail", run_to_cml_op.EDGE_TAILS)
def test_least_tail_current_above_the_settled_one_fails(edge, tail):
    text = case(f"to_cml_op_{SLOW}.out")
    settled = op_figures()[f"{edge}_{tail}_settled_ua"]
    at = replace_line(text, f"{edge}_{tail}_least_ua = ", f"{edge}_{tail}_least_ua = {settled:g}")
    assert run_to_cml_op.parse_op(at)[f"{edge}_{tail}_least_ua"] == settled
    above = replace_line(text, f"{edge}_{tail}_least_ua = ", f"{edge}_{tail}_least_ua = {settled + 0.01:g}")
    with pytest.raises(StudyError, match=f"{edge}_{tail}_least_ua .* is above {edge}_{tail}_settled_ua"):
        run_to_cml_op.parse_op(above)


@pytest.mark.parametrize("edge", run_to_cml_op.EDGES)
@pytest.mark.parametrize("tail", run_to_cml_op.EDGE_TAILS)
def test_settled_tail_current_must_be_positive(edge, tail):
    text = replace_line(case(f"to_cml_op_{SLOW}.out"), f"{edge}_{tail}_settled_ua = ", f"{edge}_{tail}_settled_ua = 0")
    with pytest.raises(StudyError, match=f"{edge}_{tail}_settled_ua is 0"):
        run_to_cml_op.parse_op(text)


@pytest.mark.parametrize("net", ["cm", "r"])
@pytest.mark.parametrize("edge", run_to_cml_op.EDGES)
def test_least_level_above_greatest_fails(edge, net):
    greatest = op_figures()[f"{edge}_{net}_greatest_v"]
    at = replace_line(case(f"to_cml_op_{SLOW}.out"), f"{edge}_{net}_least_v = ",
                      f"{edge}_{net}_least_v = {greatest:g}")
    assert run_to_cml_op.parse_op(at)[f"{edge}_{net}_least_v"] == greatest
    text = replace_line(case(f"to_cml_op_{SLOW}.out"), f"{edge}_{net}_least_v = ",
                        f"{edge}_{net}_least_v = {greatest + 0.001:g}")
    with pytest.raises(StudyError, match=f"{edge}_{net}_least_v .* is above {edge}_{net}_greatest_v"):
        run_to_cml_op.parse_op(text)


@pytest.mark.parametrize("state", run_to_cml_op.STATES)
@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True), (-0.0099, False), (-0.0101, True)])
def test_pair_currents_must_add_up_to_the_tail(state, share, fails):
    figures = op_figures()
    tail = figures[f"{state}_ptail_ua"]
    xm6 = tail * (1 + share) - figures[f"{state}_xm5_ua"]
    text = replace_line(case(f"to_cml_op_{SLOW}.out"), f"{state}_xm6_ua = ", f"{state}_xm6_ua = {xm6:.6f}")
    if fails:
        with pytest.raises(StudyError, match=f"{state}_xm5_ua and {state}_xm6_ua add up to .*, not {state}_ptail_ua"):
            run_to_cml_op.parse_op(text)
    else:
        assert run_to_cml_op.parse_op(text)[f"{state}_xm6_ua"] == pytest.approx(xm6)


@pytest.mark.parametrize("state", run_to_cml_op.STATES)
def test_pre_stage_tail_current_must_be_positive(state):
    text = replace_line(case(f"to_cml_op_{SLOW}.out"), f"{state}_ptail_ua = ", f"{state}_ptail_ua = 0")
    with pytest.raises(StudyError, match=f"{state}_ptail_ua is 0"):
        run_to_cml_op.parse_op(text)


@pytest.mark.parametrize("stream", ["Error: no such vector pc_r", "error: measure pc_time_r failed"])
def test_operating_point_with_an_error_line_fails(stream):
    with pytest.raises(StudyError, match="ngspice reported"):
        run_to_cml_op.parse_op(case(f"to_cml_op_{SLOW}.out") + stream + "\n")


# Bench output

def test_bench_gives_every_figure():
    figures = bench_figures()
    assert set(figures) == set(run_to_cml_op.BENCH_FIGURES)
    assert figures["delay_ps"] == (67.346, 77.716)
    assert figures["skew_ps"] == (12.52, 7.289)
    assert figures["tail_dip"] == (0.929784, 1.00998)
    assert figures["swing_v"] == (0.371204, 0.353649)
    assert figures["cin_ratio"] == pytest.approx(1.06616)
    assert figures["kit_cin_ff"] == pytest.approx(2.54987)


@pytest.mark.parametrize("name", run_to_cml_op.BENCH_FIGURES)
def test_bench_without_a_figure_fails(name):
    without_figure(run_to_cml_op.parse_bench, case(f"to_cml_{SLOW}.out"), name)


@pytest.mark.parametrize("name", run_to_cml_op.BENCH_FIGURES)
@pytest.mark.parametrize("value, message", [("1x37.8", "has no number"), ("", "has no number"),
                                            ("nan", "not finite"), ("137.8 ps", "line does not parse")])
def test_bench_with_a_garbled_figure_fails(name, value, message):
    with_garbled_figure(run_to_cml_op.parse_bench, case(f"to_cml_{SLOW}.out"), name, value, message)


@pytest.mark.parametrize("name", [name for name, count in run_to_cml_op.BENCH_FIGURES.items() if count == 2])
def test_bench_with_one_edge_or_output_fails(name):
    lines = case(f"to_cml_{SLOW}.out").splitlines()
    lines.remove(next(line for line in lines if line.startswith(f"{name} = ")))
    with pytest.raises(StudyError, match=f"{name} is printed 1 times, not 2"):
        run_to_cml_op.parse_bench("\n".join(lines))


@pytest.mark.parametrize("old, new, message", [
    ("delay_rise_ps = 67.346", "delay_rise_ps = 77.716", "delay_ps .* is not delay_rise_ps and delay_fall_ps"),
    ("skew_fall_ps = 7.289", "skew_fall_ps = 12.52", "skew_ps .* is not skew_rise_ps and skew_fall_ps"),
    ("tail_dip_rise = 0.929784", "tail_dip_rise = 0.92978", "tail_dip .* is not tail_dip_rise and tail_dip_fall"),
    ("cin_ratio = 1.06616", "cin_ratio = 1.06622", "cin_ratio 1.06622 is not cin_ff over kit_cin_ff"),
    ("cin_ratio = 1.06616", "cin_ratio = 1.06610", "cin_ratio 1.0661 is not cin_ff over kit_cin_ff"),
    ("kit_cin_ff = 2.54987", "kit_cin_ff = 0", "kit_cin_ff is 0"),
    ("tail_low_ua = 217.169", "tail_low_ua = -1", "tail_low_ua is -1"),
    ("tail_high_ua = 209.607", "tail_high_ua = 0", "tail_high_ua is 0"),
])
def test_bench_figures_that_disagree_fail(old, new, message):
    text = case(f"to_cml_{SLOW}.out")
    assert old in text
    with pytest.raises(StudyError, match=message):
        run_to_cml_op.parse_bench(text.replace(old, new))


@pytest.mark.parametrize("ratio", [1.06620, 1.06612])
def test_load_ratio_within_rounding_passes(ratio):
    text = case(f"to_cml_{SLOW}.out").replace("cin_ratio = 1.06616", f"cin_ratio = {ratio}")
    assert run_to_cml_op.parse_bench(text)["cin_ratio"] == ratio


@pytest.mark.parametrize("stream", ["Error: no such vector a_next", "error: measure tail_min_fall failed"])
def test_bench_with_an_error_line_fails(stream):
    with pytest.raises(StudyError, match="ngspice reported"):
        run_to_cml_op.parse_bench(case(f"to_cml_{SLOW}.out") + stream + "\n")


# Output of the forms deck

@pytest.mark.parametrize("form, corner, delay, dip, ratio", [
    ("drawn", SLOW, 67.203, 1.01186, 1.06656), ("inverter", SLOW, 137.717, 0.955823, 1.22782),
    ("drawn", TYPICAL, 62.069, 0.982519, 1.03828), ("inverter", TYPICAL, 102.41, 0.946605, 1.25057),
])
def test_forms_deck_gives_every_figure(form, corner, delay, dip, ratio):
    figures = form_figures(form, corner)
    assert set(figures) == set(run_to_cml_op.FORM_FIGURES)
    assert (figures["delay_rise_ps"], figures["tail_dip_fall"], figures["cin_ratio"]) == (delay, dip, ratio)


@pytest.mark.parametrize("name", run_to_cml_op.FORM_FIGURES)
def test_forms_deck_without_a_figure_fails(name):
    without_figure(run_to_cml_op.parse_forms, case(f"to_cml_forms_inverter_{SLOW}.out"), name)


@pytest.mark.parametrize("name", run_to_cml_op.FORM_FIGURES)
@pytest.mark.parametrize("value, message", [("1x37.8", "has no number"), ("", "has no number"),
                                            ("-inf", "not finite"), ("137.8 ps", "line does not parse")])
def test_forms_deck_with_a_garbled_figure_fails(name, value, message):
    with_garbled_figure(run_to_cml_op.parse_forms, case(f"to_cml_forms_inverter_{SLOW}.out"), name, value, message)


@pytest.mark.parametrize("old, new, message", [
    ("cin_ratio = 1.22782", "cin_ratio = 1.22789", "cin_ratio 1.22789 is not cin_ff over kit_cin_ff"),
    ("cin_ratio = 1.22782", "cin_ratio = 1.22775", "cin_ratio 1.22775 is not cin_ff over kit_cin_ff"),
    ("kit_cin_ff = 2.54987", "kit_cin_ff = -2.54987", "kit_cin_ff is -2.54987"),
    ("tail_low_ua = 189.892", "tail_low_ua = 0", "tail_low_ua is 0"),
    ("tail_high_ua = 189.892", "tail_high_ua = -189.892", "tail_high_ua is -189.892"),
])
def test_forms_deck_figures_that_disagree_fail(old, new, message):
    text = case(f"to_cml_forms_inverter_{SLOW}.out")
    assert old in text
    with pytest.raises(StudyError, match=message):
        run_to_cml_op.parse_forms(text.replace(old, new))


def test_forms_deck_figure_printed_twice_fails():
    with pytest.raises(StudyError, match="supply_ua is printed 2 times, not 1"):
        run_to_cml_op.parse_forms(case(f"to_cml_forms_drawn_{SLOW}.out") + "supply_ua = 465.288\n")


def test_forms_deck_with_an_error_line_fails():
    with pytest.raises(StudyError, match="ngspice reported"):
        run_to_cml_op.parse_forms(case(f"to_cml_forms_drawn_{SLOW}.out") + "Error: no such vector a_next\n")


def test_empty_output_fails():
    with pytest.raises(StudyError, match="missing"):
        run_to_cml_op.parse_bench("")


# Crossing target

@pytest.mark.parametrize("crossing, missed", [(0.8499, True), (0.85, True), (0.8501, False)])
@pytest.mark.parametrize("edge", run_to_cml_op.EDGES)
def test_crossing_target_bounds(edge, crossing, missed):
    op = {name: op_figures(name) for name in NAMES}
    op[SLOW][f"{edge}_p_cross_v"] = crossing
    misses = run_to_cml_op.crossing_misses(op, [SLOW])
    if missed:
        assert misses == [f"{SLOW}: P and P_N cross at {crossing:.4f} V at the {edge} edge, not above 0.85 V"]
    else:
        assert misses == []


def test_crossing_target_judges_only_the_corners_it_names():
    op = {name: op_figures(name) for name in NAMES}
    op[TYPICAL]["rise_p_cross_v"] = 0.5
    assert run_to_cml_op.crossing_misses(op, [SLOW]) == []
    assert len(run_to_cml_op.crossing_misses(op, [TYPICAL, SLOW])) == 1


@pytest.mark.parametrize("rise, fall, lower", [(0.9, 0.95, (0.9, "rise")), (0.95, 0.9, (0.9, "fall"))])
def test_lower_crossing_is_the_lower_edge(rise, fall, lower):
    figures = op_figures()
    figures["rise_p_cross_v"], figures["fall_p_cross_v"] = rise, fall
    assert run_to_cml_op.lower_crossing(figures) == lower


def test_slow_case_meets_the_crossing_target():
    op = {name: op_figures(name) for name in NAMES}
    assert run_to_cml_op.lower_crossing(op[SLOW]) == (0.941802, "rise")
    assert run_to_cml_op.crossing_misses(op, [SLOW]) == []


# Swings and tail dips

def test_swings_are_taken_between_the_states():
    figures = op_figures()
    figures.update(high_p_v=1.08, low_p_v=0.81, high_p_n_v=0.80, low_p_n_v=1.08, high_y_v=1.04, low_y_v=0.66,
                   high_y_n_v=0.67, low_y_n_v=1.05)
    swings = run_to_cml_op.swings(figures)
    assert swings == pytest.approx({"p": 0.27, "p_n": 0.28, "y": 0.38, "y_n": 0.38})


def test_tail_dip_is_least_over_settled():
    figures = op_figures()
    assert run_to_cml_op.dip(figures, "fall", "ptail") == pytest.approx(62.3804 / 109.699)
    assert run_to_cml_op.dip(figures, "fall", "tail") == pytest.approx(212.089 / 215.778)


# Steering of the pre-stage

def test_steering_of_the_slow_case():
    steer = run_to_cml_op.steering(op_figures(), 1.08)
    assert steer["a_over_r_v"] == pytest.approx(1.08 - 0.733311)
    assert steer["high_off_vgt_v"] == pytest.approx(-0.0591138)
    assert steer["high_off_share"] == pytest.approx(2.95846 / (103.485 + 2.95846))
    assert steer["low_on_vgt_v"] == pytest.approx(0.19117)
    assert steer["low_off_vgt_v"] == pytest.approx(-0.541543)
    assert steer["low_off_share"] == pytest.approx(5.47408e-05 / (5.47408e-05 + 63.7339))
    assert steer["r_over_floor_v"] == pytest.approx(0.0770133 - 0.166701)
    assert steer["ptail_low_over_high"] == pytest.approx(63.734 / 106.443)


def test_steering_takes_a_from_the_supply_of_the_corner():
    figures = op_figures(TYPICAL)
    assert run_to_cml_op.steering(figures, 1.2)["a_over_r_v"] == pytest.approx(1.2 - 0.880561)
    assert corner_of(TYPICAL)["vdd"] == 1.2 and corner_of(SLOW)["vdd"] == 1.08


@pytest.mark.parametrize("state, on, off", [("high", "xm5", "xm6"), ("low", "xm6", "xm5")])
def test_off_share_is_the_device_that_is_to_be_off(state, on, off):
    figures = op_figures()
    figures[f"{state}_{on}_ua"], figures[f"{state}_{off}_ua"] = 90.0, 10.0
    assert run_to_cml_op.steering(figures, 1.08)[f"{state}_off_share"] == pytest.approx(0.1)
    figures[f"{state}_{on}_ua"], figures[f"{state}_{off}_ua"] = 10.0, 90.0
    assert run_to_cml_op.steering(figures, 1.08)[f"{state}_off_share"] == pytest.approx(0.9)


# Tail region

@pytest.mark.parametrize("tail, device", [("ptail", "XM7"), ("tail", "XM10"), ("ref", "XM11")])
@pytest.mark.parametrize("state", ["high", "low"])
def test_triode_flag_names_its_tail_and_state(tail, device, state):
    op = {name: op_figures(name) for name in NAMES}
    op[SLOW]["low_ptail_vds_v"] = 0.17
    op[TYPICAL][f"{state}_{tail}_vds_v"] = 0.1669
    op[TYPICAL][f"{state}_{tail}_vdsat_v"] = 0.167
    assert run_to_cml_op.triode_flags(op) == [
        f"{TYPICAL}: {device} is in triode with A {state} (Vds 0.1669 V, Vdsat 0.1670 V)"]
    op[TYPICAL][f"{state}_{tail}_vds_v"] = 0.1671
    assert run_to_cml_op.triode_flags(op) == []


# Spec rows

@pytest.mark.parametrize("name, key", [("to_cml_delay", "delay_ps"), ("to_cml_skew", "skew_ps")])
@pytest.mark.parametrize("first, second", [(15.0, 15.1), (15.1, 15.0)])
def test_worst_edge_is_the_greater(name, key, first, second):
    figures = bench_figures()
    figures[key] = (first, second)
    assert opstudy.worst_value(row(name), figures) == 15.1


@pytest.mark.parametrize("first, second", [(0.85, 0.86), (0.86, 0.85)])
def test_worst_tail_dip_is_the_lesser_edge(first, second):
    figures = bench_figures()
    figures["tail_dip"] = (first, second)
    assert opstudy.worst_value(row("to_cml_tail_dip"), figures) == 0.85


@pytest.mark.parametrize("first, second, worst", [(0.35, 0.44, 0.35), (0.44, 0.35, 0.35), (0.355, 0.45, 0.45),
                                                  (0.45, 0.355, 0.45)])
def test_worst_swing_is_the_nearer_to_its_window(first, second, worst):
    swing = row("to_cml_swing")
    assert opstudy.worst_value(swing, dict(bench_figures(), swing_v=(first, second))) == worst
    bench = {name: bench_figures(name) for name in NAMES}
    bench[TYPICAL]["swing_v"], bench[SLOW]["swing_v"] = (first, 0.4), (second, 0.4)
    assert opstudy.worst_corner(swing, bench) == (worst, TYPICAL if first == worst else SLOW)


@pytest.mark.parametrize("name, key", [("to_cml_delay", "delay_ps"), ("to_cml_skew", "skew_ps"),
                                       ("to_cml_load", "cin_ratio")])
@pytest.mark.parametrize("first, second", [(0.5, 0.6), (0.6, 0.5)])
def test_worst_corner_is_the_greater(name, key, first, second):
    bench = {corner: bench_figures(corner) for corner in NAMES}
    for corner, value in zip(NAMES, (first, second)):
        bench[corner][key] = (value, 0.1) if key != "cin_ratio" else value
    assert opstudy.worst_corner(row(name), bench) == (0.6, TYPICAL if first > second else SLOW)


@pytest.mark.parametrize("first, second", [(0.85, 0.86), (0.86, 0.85)])
def test_worst_corner_of_the_tail_dip_is_the_lesser(first, second):
    bench = {corner: bench_figures(corner) for corner in NAMES}
    for corner, value in zip(NAMES, (first, second)):
        bench[corner]["tail_dip"] = (0.95, value)
    assert opstudy.worst_corner(row("to_cml_tail_dip"), bench) == (0.85, TYPICAL if first < second else SLOW)


def test_typical_row_judges_the_typical_corner_alone():
    typical = row("to_cml_delay_typ")
    bench = {name: bench_figures(name) for name in NAMES}
    bench[SLOW]["delay_ps"] = (200.0, 100.0)
    assert opstudy.worst_corner(typical, bench) == (71.862, TYPICAL)
    assert run_to_cml_op.row_misses([typical], bench) == []
    bench[TYPICAL]["delay_ps"] = (170.01, 100.0)
    assert run_to_cml_op.row_misses([typical], bench) == [
        f"{TYPICAL}: to_cml_delay_typ to_cml.delay_ps 170.01 is not at most 170 ps"]


@pytest.mark.parametrize("name, key, inside, past", [
    ("to_cml_delay", "delay_ps", 250.0, 250.01),
    ("to_cml_skew", "skew_ps", 25.0, 25.01),
    ("to_cml_swing", "swing_v", 0.34, 0.3399),
    ("to_cml_swing", "swing_v", 0.46, 0.4601),
    ("to_cml_tail_dip", "tail_dip", 0.8, 0.7999),
    ("to_cml_load", "cin_ratio", 1.5, 1.5001),
])
@pytest.mark.parametrize("corner", [0, 1])
def test_spec_row_bounds(corner, name, key, inside, past):
    rows = limits_rows()
    for value, missed in ((inside, False), (past, True)):
        bench = {item: bench_figures(item) for item in NAMES}
        figures = bench[NAMES[corner]]
        figures[key] = (0.4, value) if key == "swing_v" else (0.9, value) if key == "tail_dip" else \
            (10.0, value) if isinstance(figures[key], tuple) else value
        misses = [miss for miss in run_to_cml_op.row_misses(rows, bench) if not miss.startswith(f"{TYPICAL}: "
                                                                                               "to_cml_delay_typ ")]
        if missed:
            assert len(misses) == 1 and misses[0].startswith(f"{NAMES[corner]}: {name} ")
        else:
            assert misses == []


def test_typical_delay_row_bound():
    rows = limits_rows()
    for value, missed in ((170.0, False), (170.01, True)):
        bench = {item: bench_figures(item) for item in NAMES}
        bench[TYPICAL]["delay_ps"] = (100.0, value)
        misses = run_to_cml_op.row_misses(rows, bench)
        assert misses == ([f"{TYPICAL}: to_cml_delay_typ to_cml.delay_ps {value:g} is not at most 170 ps"]
                          if missed else [])


def test_stretch_row_sets_no_miss():
    bench = {name: bench_figures(name) for name in NAMES}
    assert run_to_cml_op.row_misses(limits_rows(), bench) == []
    bench[SLOW]["delay_ps"] = (67.346, 130.01)
    assert bench[SLOW]["delay_ps"][1] > row("to_cml_delay_stretch")["max"]
    assert run_to_cml_op.row_misses(limits_rows(), bench) == []


# Driver

class TestDriver(DriverChecks):
    runner = run_to_cml_op
    cases = CASES


def study(tmp_path, *extra):
    return run_study(run_to_cml_op, CASES, tmp_path, *extra)


def test_driver_runs_every_run_and_writes_the_report(tmp_path, fake, capsys):
    status, report = study(tmp_path, "--jobs", "3")
    out = capsys.readouterr().out
    assert status == 0, out
    assert f"to_cml_op: ngspice-0, 3 corners ({TYPICAL}, {SLOW}, {FAST} (measured only)), 12 runs on 3 jobs" in out
    assert "(12 of 12)" in out
    assert f"to_cml_op: {SLOW}: P and P_N cross at 0.942 and 0.995 V" in out
    assert f"to_cml_op: {FAST}: P and P_N cross at 1.155 and 1.194 V" in out
    assert f"to_cml_op: {SLOW}: first form delay 137.7 and 143.2 ps" in out
    assert f"to_cml_op: TRIODE {SLOW}: XM7 is in triode with A low (Vds 0.0770 V, Vdsat 0.1667 V)" in out
    assert "to_cml_op: PASS, 0 targets missed, 1 sinks in triode" in out

    text = report.read_text()
    assert text.startswith("# cmos_to_cml_1 operating-point study\n\n`study/run_to_cml_op.py` writes this file. "
                           "This run is `study/run_to_cml_op.py --ngspice ")
    assert "with ngspice-0 and" in text
    assert f"| {FAST} | mos_ff | res_bcs | 1.32 | -40 | measured only |" in text
    assert f"| {SLOW} | mos_ss | res_wcs | 1.08 | 125 | locked |" in text
    assert f"{TYPICAL} and {SLOW} are the corners of the locked specification, and {FAST} is measured beside " \
           "them only." in text
    assert "| XM7, pre-stage tail | A low | 81.9 | 0.193 | 0.144 | saturation | 63.7 | 0.077 | 0.167 | " \
           "triode | 108.5 | 0.372 | 0.129 | saturation |" in text
    assert "| XM11, reference | A high | 166.6 | 0.881 | 0.144 | saturation | 163.4 | 0.733 | 0.167 | " \
           "saturation | 181.5 | 1.046 | 0.130 | saturation |" in text
    assert "| R with A high (V) | 0.881 | 0.733 | 1.046 |" in text
    assert "| P swing (V) | 0.212 | 0.181 | 0.238 |" in text
    assert "| Y_N swing (V) | 0.382 | 0.354 | 0.419 |" in text
    assert "| A high: XM6 off share (%) | 2.52 | 2.78 | 7.61 |" in text
    assert "| A low: R over the floor (V) | 0.049 | -0.090 | 0.243 |" in text
    assert "| P and P_N crossing, falling edge (V) | 1.109 | 0.995 | 1.194 |" in text
    assert "| XM7 least over settled, falling edge | 0.678 | 0.569 | 0.782 |" in text
    assert "| Output common mode, least, rising edge (V) | 0.943 | 0.815 | 1.064 |" in text
    assert "| R, range, falling edge (mV) | 25.3 | 21.6 | 28.3 |" in text
    assert "| cin_ratio | 1.039 | 1.066 | 1.031 |" in text
    assert f"| Crossing of P and P_N, lower edge, at {SLOW} | above 0.85 V | (1.055) | 0.942 | (1.155) | met |" in text
    assert f"| XM7 Vds/Vdsat, A low | at least 1 | 1.34 | 0.46 | 2.88 | missed, triode at {SLOW} |" in text
    assert "| to_cml_delay_typ (to_cml.delay_ps) | at most 170 ps | 71.9 ps |  |  | met |" in text
    assert "| to_cml_delay_stretch (to_cml.delay_ps) | at most 130 ps | 71.9 ps | 77.7 ps | 69.1 ps | " \
           "met (stretch row, gates nothing) |" in text
    assert f"| Figure | {TYPICAL} drawn form | {TYPICAL} first form | {SLOW} drawn form | {SLOW} first form | " \
           f"{FAST} drawn form | {FAST} first form |" in text
    assert "| Tail dip of XM10, falling edge | 0.983 | 0.947 | 1.012 | 0.956 | 0.958 | 0.943 |" in text
    assert "| cin_ratio | 1.038 | 1.251 | 1.067 | 1.228 | 1.031 | 1.274 |" in text
    assert "| Supply current (uA) | 492.9 | 308.7 | 465.3 | 285.6 | 564.0 | 355.2 |" in text
    assert "| XM10 | sg13_lv_nmos | tail VBN VSS VSS | 38.08 | 0.13 | 14 | 2.72 |" in text
    assert "| XM10 | sg13_lv_nmos | tail VBN VSS VSS | 43.52 | 0.13 | 16 | 2.72 |" in text
    assert not Path(f"{report}.part").exists()

    # Sense copy and run folders
    sense = (tmp_path / "scratch" / "cells" / "cmos_to_cml_1_sense.spice").read_text()
    assert re.search(r"^XM7 ptail VBN xm7_s VSS ", sense, re.MULTILINE)
    assert re.search(r"^XM10 tail VBN xm10_s VSS ", sense, re.MULTILINE)
    assert re.search(r"^XM11 R VBN xm11_s VSS ", sense, re.MULTILINE)
    first = tmp_path / "scratch" / "cells" / "cmos_to_cml_inverter_form.spice"
    assert first.read_text() == run_to_cml_op.FIRST_FORM.read_text()
    assert (tmp_path / "scratch" / "op" / SLOW / "run.log").is_file()
    assert (tmp_path / "scratch" / "bench" / TYPICAL / "run.log").is_file()
    drawn = (tmp_path / "scratch" / "forms" / "drawn" / SLOW / "run.sp").read_text()
    inverter = (tmp_path / "scratch" / "forms" / "inverter" / SLOW / "run.sp").read_text()
    assert f".include {run_to_cml_op.CELL}" in drawn and ".include " + str(first.resolve()) in inverter
    assert "inverter_form" not in drawn and f".include {run_to_cml_op.CELL}" not in inverter


def test_report_sizes_are_read_from_the_cell_file(tmp_path, fake, monkeypatch):
    cell = tmp_path / "cmos_to_cml_1.spice"
    text = run_to_cml_op.CELL.read_text()
    line = next(line for line in text.splitlines() if line.startswith("XR1 "))
    cell.write_text(text.replace(line, re.sub(r"\bl=\S+", "l=7.5u", line)))
    monkeypatch.setattr(run_to_cml_op, "CELL", cell)
    status, report = study(tmp_path)
    assert status == 0
    assert "| XR1 | rppd | VDD P_N VDD | " in report.read_text()
    assert re.search(r"^\| XR1 \| rppd \| VDD P_N VDD \| \S+ \| 7\.5 \|", report.read_text(), re.MULTILINE)
    for instance in read_netlist(cell).instances:
        assert f"| {instance.name} | {instance.device} | " in report.read_text()


def test_driver_reports_a_missed_crossing(tmp_path, fake, capsys):
    path = fake / f"to_cml_op_{SLOW}.out"
    path.write_text(path.read_text().replace("fall_p_cross_v = 0.994696", "fall_p_cross_v = 0.85"))
    status, report = study(tmp_path)
    out = capsys.readouterr().out
    assert status == 1
    assert f"to_cml_op: MISS {SLOW}: P and P_N cross at 0.8500 V at the fall edge, not above 0.85 V" in out
    assert "to_cml_op: FAIL, 1 targets missed" in out
    assert f"| Crossing of P and P_N, lower edge, at {SLOW} | above 0.85 V | (1.055) | 0.850 | (1.155) | missed |" \
        in report.read_text()


def test_driver_passes_a_low_crossing_at_the_typical_corner(tmp_path, fake, capsys):
    path = fake / f"to_cml_op_{TYPICAL}.out"
    path.write_text(path.read_text().replace("rise_p_cross_v = 1.05451", "rise_p_cross_v = 0.8"))
    status, report = study(tmp_path)
    assert status == 0, capsys.readouterr().out
    assert "| above 0.85 V | (0.800) | 0.942 | (1.155) | met |" in report.read_text()


def test_driver_reports_a_missed_spec_row(tmp_path, fake, capsys):
    path = fake / f"to_cml_{TYPICAL}.out"
    path.write_text(path.read_text().replace("tail_dip = 0.980787", "tail_dip = 0.799")
                    .replace("tail_dip_fall = 0.980787", "tail_dip_fall = 0.799"))
    status, report = study(tmp_path)
    out = capsys.readouterr().out
    assert status == 1
    assert f"to_cml_op: MISS {TYPICAL}: to_cml_tail_dip to_cml.tail_dip 0.799" in out
    assert "| to_cml_tail_dip (to_cml.tail_dip) | at least 0.8 | 0.799 | 0.930 | 0.928 | missed |" in report.read_text()


def break_fast_tail_dip(fake):
    path = fake / f"to_cml_{FAST}.out"
    text = path.read_text()
    assert "tail_dip = 0.928467" in text and "tail_dip_rise = 0.928467" in text
    path.write_text(text.replace("tail_dip = 0.928467", "tail_dip = 0.799").replace("tail_dip_rise = 0.928467",
                                                                                    "tail_dip_rise = 0.799"))


def test_driver_names_a_row_missed_only_at_the_measured_corner_without_failing(tmp_path, fake, capsys):
    break_fast_tail_dip(fake)
    status, report = study(tmp_path)
    out = capsys.readouterr().out
    assert status == 0, out
    assert f"to_cml_op: MISS (measured only) {FAST}: to_cml_tail_dip to_cml.tail_dip 0.799" in out
    assert "to_cml_op: PASS, 0 targets missed, 1 missed at corners measured only, 1 sinks in triode" in out
    assert ("| to_cml_tail_dip (to_cml.tail_dip) | at least 0.8 | 0.937 | 0.930 | 0.799 | met at the locked corners, "
            f"missed at {FAST} (measured only) |") in report.read_text()


def test_driver_fails_a_row_missed_at_a_locked_and_the_measured_corner(tmp_path, fake, capsys):
    break_fast_tail_dip(fake)
    path = fake / f"to_cml_{SLOW}.out"
    path.write_text(path.read_text().replace("tail_dip = 0.929784", "tail_dip = 0.79")
                    .replace("tail_dip_rise = 0.929784", "tail_dip_rise = 0.79"))
    status, report = study(tmp_path)
    out = capsys.readouterr().out
    assert status == 1
    assert f"to_cml_op: MISS {SLOW}: to_cml_tail_dip" in out
    assert f"to_cml_op: MISS (measured only) {FAST}: to_cml_tail_dip" in out
    assert "to_cml_op: FAIL, 1 targets missed, 1 missed at corners measured only" in out
    assert "| to_cml_tail_dip (to_cml.tail_dip) | at least 0.8 | 0.937 | 0.790 | 0.799 | missed |" in report.read_text()


def test_driver_without_measured_corners_runs_the_locked_ones(tmp_path, fake, capsys):
    status, report = study(tmp_path, "--measured", "")
    out = capsys.readouterr().out
    assert status == 0, out
    assert f"to_cml_op: ngspice-0, 2 corners ({TYPICAL}, {SLOW}), 8 runs on 1 jobs" in out
    text = report.read_text()
    assert "| Corner | MOS section | Resistor section | VDD (V) | Temperature (C) |\n" in text
    assert FAST not in text and "| measured only |" not in text


def test_driver_with_a_missing_measured_file_stops(tmp_path, fake, capsys):
    status, report = study(tmp_path, "--measured", str(tmp_path / "absent.toml"))
    assert status == 1
    assert "absent.toml: no such file" in capsys.readouterr().out
    assert not report.exists()


def test_first_form_gates_nothing(tmp_path, fake, capsys):
    path = fake / f"to_cml_forms_inverter_{SLOW}.out"
    path.write_text(path.read_text().replace("delay_fall_ps = 143.222", "delay_fall_ps = 400")
                    .replace("tail_dip_rise = 0.966225", "tail_dip_rise = 0.5"))
    status, report = study(tmp_path)
    assert status == 0, capsys.readouterr().out
    assert "| Delay, falling edge (ps) | 72.2 | 110.0 | 78.1 | 400.0 |" in report.read_text()


def test_driver_flags_a_tail_in_triode_without_failing(tmp_path, fake, capsys):
    path = fake / f"to_cml_op_{SLOW}.out"
    path.write_text(path.read_text().replace("high_ref_vds_v = 0.733311", "high_ref_vds_v = 0.15"))
    status, report = study(tmp_path)
    out = capsys.readouterr().out
    assert status == 0
    assert f"to_cml_op: TRIODE {SLOW}: XM11 is in triode with A high (Vds 0.1500 V, Vdsat 0.1672 V)" in out
    assert "to_cml_op: PASS, 0 targets missed, 2 sinks in triode" in out
    assert f"| XM11 Vds/Vdsat, A high | at least 1 | 6.11 | 0.90 | 8.04 | missed, triode at {SLOW} |" \
        in report.read_text()


@pytest.mark.parametrize("name", ["DECK", "FORMS_DECK", "BENCH", "CELL", "FIRST_FORM", "BUFFER", "BIAS"])
def test_missing_input_stops_the_driver(tmp_path, fake, monkeypatch, capsys, name):
    monkeypatch.setattr(run_to_cml_op, name, tmp_path / "absent.spice")
    status, report = study(tmp_path)
    assert status == 1
    assert "absent.spice: no such file" in capsys.readouterr().out
    assert not report.exists()


def test_garbled_cell_stops_the_driver(tmp_path, fake, monkeypatch, capsys):
    cell = tmp_path / "cmos_to_cml_1.spice"
    text = run_to_cml_op.CELL.read_text()
    assert "XM10 tail VBN VSS VSS" in text
    cell.write_text(text.replace("XM10 tail VBN VSS VSS", "XM10 tail VBN VSS"))
    monkeypatch.setattr(run_to_cml_op, "CELL", cell)
    status, report = study(tmp_path)
    assert status == 1
    assert "to_cml_op: FAIL" in capsys.readouterr().out
    assert not report.exists()


def test_first_form_with_other_ports_stops_the_driver(tmp_path, fake, monkeypatch, capsys):
    first = tmp_path / "first.spice"
    text = run_to_cml_op.FIRST_FORM.read_text()
    first.write_text(text.replace("cmos_to_cml_1 A Y Y_N VBN VDD VSS", "cmos_to_cml_1 A Y_N Y VBN VDD VSS"))
    monkeypatch.setattr(run_to_cml_op, "FIRST_FORM", first)
    status, report = study(tmp_path)
    assert status == 1
    assert "(A Y_N Y VBN VDD VSS) is not cmos_to_cml_1 (A Y Y_N VBN VDD VSS)" in capsys.readouterr().out
    assert not report.exists()


@pytest.mark.parametrize("name, old, new, message", [
    (f"to_cml_{SLOW}.out", "cin_ratio = 1.06616", "cin_ratio = 1.0z616", "figure cin_ratio has no number"),
    (f"to_cml_{SLOW}.out", "skew_fall_ps = 7.289", "", "missing from the ngspice output: skew_fall_ps"),
    (f"to_cml_forms_inverter_{TYPICAL}.out", "supply_ua = 308.717", "supply_ua = ", "figure supply_ua has no number"),
    (f"to_cml_forms_drawn_{SLOW}.out", "tail_dip_fall = 1.01186", "", "missing from the ngspice output: tail_dip_fall"),
    (f"to_cml_op_{TYPICAL}.out", "vbn_v = ", "vbn_v : ", "line does not parse"),
    (f"to_cml_op_{SLOW}.out", "rise_p_cross_v = 0.941802", "Error: no such vector pc_r", "ngspice reported"),
])
def test_bad_run_output_stops_the_driver_without_a_report(tmp_path, fake, capsys, name, old, new, message):
    bad_output_stops(study, fake, tmp_path, capsys, name, old, new, message)


def test_absent_ngspice_stops_the_driver(tmp_path, fake, capsys):
    report = tmp_path / "to_cml_op.md"
    status = run_to_cml_op.main(["--ngspice", str(tmp_path / "absent_ngspice"), "--report", str(report),
                                 "--scratch", str(tmp_path / "scratch")])
    assert status == 1
    assert "cannot start" in capsys.readouterr().out
    assert not report.exists()
