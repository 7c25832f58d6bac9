# cml_to_cmos_1 operating-point driver

import math
from pathlib import Path

import pytest

from tests.study_driver import FAST, NAMES, ROOT, SLOW, TYPICAL, DriverChecks, bad_output_stops, load_runner
from tests.study_driver import run_study, spec_row, with_garbled_figure, without_figure, write_limits

CASES = ROOT / "tests" / "cases" / "to_cmos_op"
CORNERS = (TYPICAL, SLOW, FAST)
REFUSAL = ("net D: 2 risers bridged at y 6.835 um keep 1 Via1 cuts, too few for their 0.46 mA in any of the 12 "
           "placements tried")

run_to_cmos_op = load_runner("run_to_cmos_op")
# runners that take the stand-in extracted sg13g2_buf_1 of the fake fixture
RUNNERS = (run_to_cmos_op,)
StudyError = run_to_cmos_op.StudyError
opstudy = run_to_cmos_op.opstudy
BUILDER = run_to_cmos_op.BUILDER


@pytest.fixture(autouse=True)
def stand_in_builder(monkeypatch):
    """Draw with the stand-in layout command, which refuses the rows whose folder names a mirror."""
    monkeypatch.setattr(run_to_cmos_op, "BUILDER", (str(CASES / "fake_spandiff"),))
    monkeypatch.setenv("FAKE_REFUSE", "mirror")
    monkeypatch.delenv("FAKE_WIDTH", raising=False)
    monkeypatch.delenv("FAKE_BUILD_OUTPUT", raising=False)


def case(name):
    return (CASES / name).read_text()


def op_figures(corner=SLOW):
    return run_to_cmos_op.parse_op(case(f"to_cmos_op_{corner}.out"))


def bench_figures(corner=SLOW):
    return run_to_cmos_op.parse_bench(case(f"to_cmos_{corner}.out"))


def every_corner():
    return {name: bench_figures(name) for name in CORNERS}


def limits_rows():
    return run_to_cmos_op.load_limits()[1]


def row(name):
    return spec_row(limits_rows(), name)


# Limits file

def test_limits_file_gives_both_corners_and_the_bench_rows():
    corners, rows = run_to_cmos_op.load_limits()
    assert [corner["name"] for corner in corners] == list(NAMES)
    assert [item["name"] for item in rows] == ["to_cmos_delay", "to_cmos_duty", "to_cmos_supply", "to_cmos_drive",
                                               "to_cmos_delay_stretch"]
    limits = {item["name"]: (item.get("min"), item.get("max")) for item in rows}
    assert limits["to_cmos_delay"] == (None, 180.0)
    assert limits["to_cmos_duty"] == (45.0, 55.0)
    assert limits["to_cmos_supply"] == (None, 250.0)
    assert limits["to_cmos_drive"] == (None, 1.0)
    assert rows[-1]["stretch"] is True


def test_measured_corners_follow_the_locked_ones():
    corners, _ = run_to_cmos_op.load_limits(measured=opstudy.MEASURED)
    assert [(corner["name"], corner["locked"]) for corner in corners] == [(TYPICAL, True), (SLOW, True),
                                                                          (FAST, False)]
    assert next(corner for corner in corners if corner["name"] == FAST)["process"] == "ff"


@pytest.mark.parametrize("name, message", [("absent.toml", "no such file"),
                                           ("measured_garbled.toml", "measured_garbled.toml"),
                                           ("measured_text_vdd.toml", "no number vdd")])
def test_bad_measured_file_fails(name, message):
    with pytest.raises(StudyError, match=message):
        run_to_cmos_op.load_limits(measured=CASES / name)


@pytest.mark.parametrize("old, new, message", [
    ('name = "to_cmos_duty"', 'name = "to_cmos_duty_cycle"', "to_cmos_duty is missing"),
    ('min = 45\nmax = 55', 'max = 55', "to_cmos_duty has no number min"),
    ('figure = "to_cmos.supply_ua"\nmax = 250', 'figure = "to_cmos.supply_ua"\nmax = "250"',
     "to_cmos_supply has no number max"),
    ('figure = "to_cmos.slew_ratio"', 'figure = "to_cmos.slew_ps"', "does not print"),
    ('about = "converter delay at both corners"', 'about = "x"\ncorners = ["nokit"]', "does not define: nokit"),
    ('name = "typ_1p20V_25C"\nprocess = "tt"\nvdd = 1.2', 'name = "typ_1p20V_25C"\nprocess = "tt"\nvdd = "1.2"',
     "no number vdd"),
])
def test_bad_limits_file_fails(tmp_path, old, new, message):
    with pytest.raises(StudyError, match=message):
        run_to_cmos_op.load_limits(write_limits(tmp_path, old, new))


def test_drive_row_must_be_there_once():
    rows = limits_rows()
    assert run_to_cmos_op.spec(rows, "to_cmos_drive")["max"] == 1.0
    with pytest.raises(StudyError, match="0 rows named to_cmos_drive, not one"):
        run_to_cmos_op.spec([item for item in rows if item["name"] != "to_cmos_drive"], "to_cmos_drive")


# Area budget

def test_area_budget_comes_from_the_goals():
    assert run_to_cmos_op.area_budget() == 200.0


@pytest.mark.parametrize("name, message", [("config_without_goal.toml", "has 0 goals for cml_to_cmos_1.area_um2"),
                                           ("config_two_goals.toml", "has 2 goals for cml_to_cmos_1.area_um2"),
                                           ("config_text_goal.toml", "has no number max"),
                                           ("measured_garbled.toml", "measured_garbled.toml"),
                                           ("absent.toml", "no such file")])
def test_bad_area_budget_fails(name, message):
    with pytest.raises(StudyError, match=message):
        run_to_cmos_op.area_budget(CASES / name)


# Operating-point output

def test_operating_point_gives_every_figure():
    figures = op_figures()
    assert set(figures) == set(run_to_cmos_op.OP_FIGURES)
    assert figures["high_tail_ua"] == pytest.approx(126.192)
    assert figures["high_tail_vds_v"] == pytest.approx(0.102904)
    assert figures["low_y_v"] == pytest.approx(1.80274e-06)
    assert figures["xm6_vds_v"] == pytest.approx(0.0114857)
    assert figures["buf_tail_ua"] == pytest.approx(377.17)
    assert op_figures(FAST)["high_tail_ua"] == pytest.approx(172.999)


@pytest.mark.parametrize("name", run_to_cmos_op.OP_FIGURES)
def test_operating_point_without_a_figure_fails(name):
    without_figure(run_to_cmos_op.parse_op, case(f"to_cmos_op_{SLOW}.out"), name)


@pytest.mark.parametrize("name", run_to_cmos_op.OP_FIGURES)
def test_operating_point_with_a_garbled_figure_fails(name):
    with_garbled_figure(run_to_cmos_op.parse_op, case(f"to_cmos_op_{SLOW}.out"), name, "0.1.2",
                        f"figure {name} has no number")


def test_operating_point_figure_printed_twice_fails():
    text = case(f"to_cmos_op_{SLOW}.out") + "vbn_v = 0.496044\n"
    with pytest.raises(StudyError, match="vbn_v is printed 2 times, not 1"):
        run_to_cmos_op.parse_op(text)


# Bench output

def test_bench_gives_every_figure():
    figures = bench_figures()
    assert set(figures) == set(run_to_cmos_op.BENCH_FIGURES)
    assert figures["delay_ps"] == (123.872, 131.621)
    assert figures["slew_ratio"] == (0.465195, 0.647644)
    assert figures["duty_pct"] == pytest.approx(50.8841)
    assert figures["supply_ua"] == pytest.approx(171.429)
    assert figures["ref_fall_ps"] == pytest.approx(136.646)
    assert bench_figures(FAST)["slew_ratio"] == (0.876537, 0.997213)


@pytest.mark.parametrize("name", run_to_cmos_op.BENCH_FIGURES)
def test_bench_without_a_figure_fails(name):
    without_figure(run_to_cmos_op.parse_bench, case(f"to_cmos_{SLOW}.out"), name)


@pytest.mark.parametrize("name", run_to_cmos_op.BENCH_FIGURES)
@pytest.mark.parametrize("value, message", [("4x8.6", "has no number"), ("", "has no number"),
                                            ("nan", "not finite"), ("48.6 %", "line does not parse")])
def test_bench_with_a_garbled_figure_fails(name, value, message):
    with_garbled_figure(run_to_cmos_op.parse_bench, case(f"to_cmos_{SLOW}.out"), name, value, message)


@pytest.mark.parametrize("name", ["delay_ps", "slew_ratio"])
def test_bench_with_one_edge_fails(name):
    lines = case(f"to_cmos_{SLOW}.out").splitlines()
    lines.remove(next(line for line in lines if line.startswith(f"{name} = ")))
    with pytest.raises(StudyError, match=f"{name} is printed 1 times, not 2"):
        run_to_cmos_op.parse_bench("\n".join(lines))


@pytest.mark.parametrize("old, new, message", [
    ("delay_rise_ps = 123.872", "delay_rise_ps = 131.621", "is not delay_rise_ps and delay_fall_ps"),
    ("slew_ratio = 0.647644", "slew_ratio = 0.6477", "is not slew_fall_ps over ref_fall_ps"),
    ("ref_rise_ps = 178.611", "ref_rise_ps = 0", "ref_rise_ps is 0"),
])
def test_bench_figures_that_disagree_fail(old, new, message):
    with pytest.raises(StudyError, match=message):
        run_to_cmos_op.parse_bench(case(f"to_cmos_{SLOW}.out").replace(old, new))


@pytest.mark.parametrize("stream", ["Error: no such vector y_next", "error: measure y_up failed"])
def test_bench_with_an_error_line_fails(stream):
    with pytest.raises(StudyError, match="ngspice reported"):
        run_to_cmos_op.parse_bench(case(f"to_cmos_{SLOW}.out") + stream + "\n")


def test_empty_output_fails():
    with pytest.raises(StudyError, match="missing"):
        run_to_cmos_op.parse_bench("")


# Duty-cycle target

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("duty, missed", [(47.99, True), (48.0, False), (52.0, False), (52.01, True)])
def test_duty_target_bounds(corner, duty, missed):
    bench = every_corner()
    for name in CORNERS:
        bench[name]["duty_pct"] = 50.0
    bench[corner]["duty_pct"] = duty
    misses = run_to_cmos_op.duty_misses(bench)
    if missed:
        assert misses == [f"{corner}: duty_pct {duty:g} is outside the study target 48 to 52 %"]
        assert run_to_cmos_op.duty_corners(bench) == [corner]
    else:
        assert misses == [] and run_to_cmos_op.duty_corners(bench) == []


@pytest.mark.parametrize("duty, keeps", [(47.99, False), (48.0, True), (52.0, True), (52.01, False)])
@pytest.mark.parametrize("corner", CORNERS)
def test_sizing_row_keeps_the_target_only_at_every_corner(corner, duty, keeps):
    results = every_corner()
    for name in CORNERS:
        results[name]["duty_pct"] = 50.0
    results[corner]["duty_pct"] = duty
    assert run_to_cmos_op.balanced({"XM7 2.0": results}) == (["XM7 2.0"] if keeps else [])


@pytest.mark.parametrize("first, second, span, corner", [(47.5, 52.2, 0.5, TYPICAL), (52.2, 47.5, 0.5, SLOW),
                                                         (47.9, 52.7, 0.7, SLOW), (52.7, 47.9, 0.7, TYPICAL)])
def test_duty_excursion_is_the_greater_over_the_corners(first, second, span, corner):
    results = every_corner()
    results[TYPICAL]["duty_pct"], results[SLOW]["duty_pct"], results[FAST]["duty_pct"] = first, second, 50.0
    found, where = run_to_cmos_op.duty_excursion(results)
    assert (round(found, 6), where) == (span, corner)


def test_duty_excursion_inside_the_window_is_none():
    results = every_corner()
    for name in CORNERS:
        results[name]["duty_pct"] = 48.0
    assert run_to_cmos_op.duty_excursion(results)[0] == 0.0


# Drive row over the rows of a table

@pytest.mark.parametrize("edge", [0, 1])
@pytest.mark.parametrize("ratio, missed", [(1.0, False), (1.001, True)])
def test_drive_row_bounds_at_the_fast_corner(edge, ratio, missed):
    drive = row("to_cmos_drive")
    results = every_corner()
    ratios = [0.9, 0.9]
    ratios[edge] = ratio
    results[FAST]["slew_ratio"] = tuple(ratios)
    assert run_to_cmos_op.row_corners(drive, results) == ([FAST] if missed else [])
    assert run_to_cmos_op.driving({"drawn": results}, drive) == ([] if missed else ["drawn"])


def table_of(ratios, duties):
    """Return a table of rows named one and two, with the fast corner's falling ratio and duty cycle of each."""
    table = {}
    for name, ratio, duty in zip(("one", "two"), ratios, duties):
        results = every_corner()
        results[FAST]["slew_ratio"] = (0.5, ratio)
        for corner in CORNERS:
            results[corner]["duty_pct"] = 50.0
        results[FAST]["duty_pct"] = duty
        table[name] = results
    return table


@pytest.mark.parametrize("ratios, least", [((0.95, 0.93), "two"), ((0.93, 0.95), "one")])
def test_least_ratio_is_the_lesser_worst_ratio(ratios, least):
    drive = row("to_cmos_drive")
    table = table_of(ratios, (50.0, 50.0))
    name, ratio, corner = run_to_cmos_op.least_ratio(table, ["one", "two"], drive)
    assert (name, ratio, corner) == (least, 0.93, FAST)


@pytest.mark.parametrize("duties, nearest, span", [((47.2, 52.5), "two", 0.5), ((52.5, 47.2), "one", 0.5),
                                                   ((47.6, 52.5), "one", 0.4), ((52.5, 47.6), "two", 0.4)])
def test_least_excursion_is_the_nearer_to_the_window(duties, nearest, span):
    table = table_of((0.9, 0.9), duties)
    name, found, corner = run_to_cmos_op.least_excursion(table, ["one", "two"])
    assert (name, round(found, 6), corner) == (nearest, span, FAST)


def test_findings_name_the_rows_and_the_nearest():
    drive = row("to_cmos_drive")
    table = table_of((0.95, 1.02), (47.6, 50.0))
    assert run_to_cmos_op.findings(table, drive, "row") == (
        'Only the row "one" keeps to_cmos_drive (at most 1) at every corner in the schematic. Only the row "two" '
        'keeps the duty cycle within 48 to 52 % at every corner. No row does both. The least worst slew ratio is '
        f'that of "one", 0.950 at {FAST}. Of the rows that keep the duty window, "two" has the least worst slew '
        f'ratio, 1.020 at {FAST}. Of the rows that keep to_cmos_drive and leave the duty window, "one" comes nearest '
        f'it, 0.40 points outside at {FAST} (47.60 %).')


def test_findings_with_rows_that_do_both():
    drive = row("to_cmos_drive")
    table = table_of((0.95, 0.97), (50.0, 50.0))
    text = run_to_cmos_op.findings(table, drive, "form")
    assert text.startswith('The forms "one" and "two" keep to_cmos_drive (at most 1) at every corner in the '
                           'schematic. The forms "one" and "two" keep the duty cycle within 48 to 52 % at every '
                           'corner. The forms "one" and "two" do both.')
    assert "leave the duty window" not in text


@pytest.mark.parametrize("missed, measured, text", [
    ([], [FAST], "met"),
    ([FAST], [FAST], f"met at the locked corners, missed at {FAST} (measured only)"),
    ([SLOW, FAST], [FAST], "missed"),
    ([FAST], [], "missed"),
])
def test_result_names_a_miss_at_the_measured_corner_apart(missed, measured, text):
    assert run_to_cmos_op.result_text(missed, measured) == text


# Tail region

@pytest.mark.parametrize("state, label", [("high", "A high"), ("low", "A low")])
def test_triode_flag_names_its_state(state, label):
    op = {name: op_figures(name) for name in NAMES}
    for name in NAMES:
        for other in ("high", "low"):
            op[name][f"{other}_tail_vds_v"] = 0.3
            op[name][f"{other}_tail_vdsat_v"] = 0.167
    op[TYPICAL][f"{state}_tail_vds_v"] = 0.1669
    assert run_to_cmos_op.triode_flags(op) == [
        f"{TYPICAL}: the tail is in triode with {label} (Vds 0.1669 V, Vdsat 0.1670 V)"]
    op[TYPICAL][f"{state}_tail_vds_v"] = 0.1671
    assert run_to_cmos_op.triode_flags(op) == []


def test_slow_case_flags_the_tail_with_a_high():
    op = {name: op_figures(name) for name in CORNERS}
    assert run_to_cmos_op.triode_flags(op) == [
        f"{SLOW}: the tail is in triode with A high (Vds 0.1029 V, Vdsat 0.1667 V)"]


# Spec rows

@pytest.mark.parametrize("first, second", [(150.0, 151.0), (151.0, 150.0)])
def test_worst_delay_is_the_greater_edge(first, second):
    figures = bench_figures()
    figures["delay_ps"] = (first, second)
    assert opstudy.worst_value(row("to_cmos_delay"), figures) == 151.0


@pytest.mark.parametrize("first, second, worst", [(46.0, 53.0, 46.0), (53.0, 46.0, 46.0), (46.5, 54.0, 54.0),
                                                  (54.0, 46.5, 54.0)])
def test_worst_duty_is_the_nearer_to_its_window(first, second, worst):
    duty = row("to_cmos_duty")
    values = {name: bench_figures(name) for name in NAMES}
    values[TYPICAL]["duty_pct"], values[SLOW]["duty_pct"] = first, second
    assert opstudy.worst_corner(duty, values) == (worst, TYPICAL if first == worst else SLOW)


@pytest.mark.parametrize("name, key", [("to_cmos_delay", "delay_ps"), ("to_cmos_supply", "supply_ua"),
                                       ("to_cmos_drive", "slew_ratio")])
@pytest.mark.parametrize("first, second", [(0.5, 0.6), (0.6, 0.5)])
def test_worst_corner_is_the_greater(name, key, first, second):
    bench = {corner: bench_figures(corner) for corner in NAMES}
    for corner, value in zip(NAMES, (first, second)):
        bench[corner][key] = (value, 0.1) if key in ("delay_ps", "slew_ratio") else value
    assert opstudy.worst_corner(row(name), bench) == (0.6, TYPICAL if first > second else SLOW)


def test_row_limited_to_one_corner_judges_that_corner_alone():
    delay = dict(row("to_cmos_delay"), corners=[SLOW])
    bench = {name: bench_figures(name) for name in NAMES}
    bench[TYPICAL]["delay_ps"] = (200.0, 100.0)
    assert opstudy.worst_corner(delay, bench) == (131.621, SLOW)
    assert run_to_cmos_op.row_misses([delay], bench) == []
    assert run_to_cmos_op.row_corners(delay, bench) == []


@pytest.mark.parametrize("name, key, inside, past", [
    ("to_cmos_delay", "delay_ps", 180.0, 180.01),
    ("to_cmos_duty", "duty_pct", 45.0, 44.99),
    ("to_cmos_duty", "duty_pct", 55.0, 55.01),
    ("to_cmos_supply", "supply_ua", 250.0, 250.01),
    ("to_cmos_drive", "slew_ratio", 1.0, 1.001),
])
@pytest.mark.parametrize("corner", CORNERS)
def test_spec_row_bounds(corner, name, key, inside, past):
    rows = limits_rows()
    for value, missed in ((inside, False), (past, True)):
        bench = every_corner()
        figures = bench[corner]
        figures[key] = (0.5, value) if isinstance(figures[key], tuple) else value
        misses = run_to_cmos_op.row_misses(rows, bench)
        if missed:
            assert len(misses) == 1 and misses[0].startswith(f"{corner}: {name} ")
        else:
            assert misses == []


def test_stretch_row_sets_no_miss():
    bench = every_corner()
    assert bench[SLOW]["delay_ps"][1] > row("to_cmos_delay_stretch")["max"]
    assert run_to_cmos_op.row_misses(limits_rows(), bench) == []


def test_miss_at_the_fast_corner_is_set_apart():
    corners, rows = run_to_cmos_op.load_limits(measured=opstudy.MEASURED)
    bench = every_corner()
    bench[FAST]["slew_ratio"] = (0.9, 1.05)
    bench[FAST]["duty_pct"] = 47.0
    misses, measured = opstudy.split_misses(run_to_cmos_op.duty_misses(bench) + run_to_cmos_op.row_misses(rows, bench),
                                            corners)
    assert misses == []
    assert measured == [f"{FAST}: duty_pct 47 is outside the study target 48 to 52 %",
                        f"{FAST}: to_cmos_drive to_cmos.slew_ratio 1.05 is not at most 1"]


# Sizing copies

def changed_lines(before, after):
    assert len(before.splitlines()) == len(after.splitlines())
    return [pair for pair in zip(before.splitlines(), after.splitlines()) if pair[0] != pair[1]]


def test_copy_changes_only_the_named_lines():
    cell = run_to_cmos_op.CELL.read_text()
    copy = run_to_cmos_op.sizing_copy("pair 2.72 mirror 4/2", run_to_cmos_op.SIZINGS["pair 2.72 mirror 4/2"])
    assert changed_lines(cell, copy) == [
        ("XM1 O A tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1",
         "XM1 O A tail VSS sg13_lv_nmos w=2.72u l=0.13u ng=1 m=1"),
        ("XM2 D A_N tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1",
         "XM2 D A_N tail VSS sg13_lv_nmos w=2.72u l=0.13u ng=1 m=1"),
        ("XM4 D D VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 m=1",
         "XM4 D D VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1"),
        ("XM5 O D VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 m=1",
         "XM5 O D VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1"),
        ("XM6 Y O VDD VDD sg13_lv_pmos w=5.61u l=0.13u ng=3 m=1",
         "XM6 Y O VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=2 m=1"),
        ("XM7 Y O VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1",
         "XM7 Y O VSS VSS sg13_lv_nmos w=2.2u l=0.13u ng=1 m=1"),
    ]
    assert run_to_cmos_op.CELL.read_text() == cell


@pytest.mark.parametrize("name", list(run_to_cmos_op.SIZINGS))
def test_every_row_edits_its_devices_alone_at_their_drawn_lengths(name):
    edits = run_to_cmos_op.SIZINGS[name]
    cell = run_to_cmos_op.CELL.read_text()
    copy = run_to_cmos_op.sizing_copy(name, edits)
    drawn = {item.name: item for item in opstudy.read_cell(run_to_cmos_op.CELL).instances}
    changed = {before.split()[0] for before, _ in changed_lines(cell, copy)}
    assert changed == {device for device, (w, ng) in edits.items() if (drawn[device].w, drawn[device].ng) != (w, ng)}
    for item in opstudy.parse_netlist(copy).instances:
        w, ng = edits.get(item.name, (drawn[item.name].w, drawn[item.name].ng))
        assert (item.w, item.l, item.ng) == (pytest.approx(w), drawn[item.name].l, ng)


def test_drawn_row_is_the_cell():
    assert run_to_cmos_op.sizing_copy("drawn", {}) == run_to_cmos_op.CELL.read_text()
    run_to_cmos_op.check_sizings()


@pytest.mark.parametrize("edits, message", [
    ({"XM99": (1.0, 1)}, "XM99 is not an instance of cml_to_cmos_1"),
    ({"XM6": (8.0, 3)}, "finger width 2.66667 um .w/ng. is off the 0.005 um grid"),
    ({"XM6": (0.0, 1)}, "the width 0.0, not a positive number"),
    ({"XM6": (-4.48, 2)}, "the width -4.48, not a positive number"),
    ({"XM6": (math.nan, 2)}, "the width nan, not a positive number"),
    ({"XM6": ("4.48", 2)}, "the width '4.48', not a positive number"),
    ({"XM6": (4.48, 0)}, "has 0 fingers, not a positive count"),
    ({"XM6": (4.48, 2.0)}, "has 2.0 fingers, not a positive count"),
    ({"XM6": (4.48, True)}, "has True fingers, not a positive count"),
    ({"XM6": (4.48,)}, "not a width and a finger count"),
    ({"XM6": "4.48/2"}, "not a width and a finger count"),
])
def test_bad_edit_fails(edits, message):
    with pytest.raises(StudyError, match=f"sizing row 'bad': .*{message}"):
        run_to_cmos_op.sizing_copy("bad", edits)


@pytest.mark.parametrize("sizings, message", [
    ({"XM7 2.0": {"XM7": (2.0, 1)}}, "no row 'drawn' without edits"),
    ({"drawn": {"XM7": (2.0, 1)}}, "no row 'drawn' without edits"),
    ({"drawn": {}, "XM7 2.0": {"XM7": (2.0, 1)}, "xm7 2.0": {"XM7": (2.0, 1)}}, "XM7 2.0 and xm7 2.0 share"),
    ({"drawn": {}, "feedback!": {"XM7": (2.0, 1)}}, "feedback and feedback! share"),
    ({"drawn": {}, "??": {"XM7": (2.0, 1)}}, r"\?\? share a folder name or have none"),
    ({"drawn": {}, "bad": {"XM6": (8.0, 3)}}, "off the 0.005 um grid"),
])
def test_bad_sizing_table_fails(sizings, message):
    with pytest.raises(StudyError, match=message):
        run_to_cmos_op.check_sizings(sizings)


@pytest.mark.parametrize("edits, text", [({}, "none"), ({"XM7": (2.0, 1)}, "XM7 2/1"),
                                         ({"XM6": (7.995, 3), "XM7": (2.72, 1)}, "XM6 7.995/3, XM7 2.72/1")])
def test_edits_read_as_width_over_fingers(edits, text):
    assert run_to_cmos_op.edits_text(edits) == text


def test_tail_fingers_scale_from_the_netlists():
    assert run_to_cmos_op.tail_fingers() == (14, 28)


# Other forms

def test_forms_keep_the_cell_name_and_ports():
    for path in run_to_cmos_op.FORMS.values():
        assert run_to_cmos_op.read_form(path).ports == ["A", "A_N", "Y", "VBN", "VDD", "VSS"]


def test_form_changes_name_each_changed_and_added_instance():
    forms = run_to_cmos_op.FORMS
    assert run_to_cmos_op.form_changes(forms["feedback"]) == ["XM8 PMOS D O VDD VDD 0.6/1 (added)"]
    assert run_to_cmos_op.form_changes(forms["two inverters"]) == [
        "XM1 NMOS O A_N tail VSS 4/2", "XM2 NMOS D A tail VSS 4/2", "XM6 PMOS N1 O VDD VDD 3/2",
        "XM7 NMOS N1 O VSS VSS 0.9/1", "XM8 PMOS Y N1 VDD VDD 2.5/1 (added)", "XM9 NMOS Y N1 VSS VSS 1.2/1 (added)"]
    narrow = run_to_cmos_op.form_changes(forms["narrow pair"])
    assert narrow[:2] == ["XM1 NMOS O A_N tail VSS 2.72/1", "XM2 NMOS D A tail VSS 2.72/1"]
    assert narrow[2:] == run_to_cmos_op.form_changes(forms["two inverters"])[2:]
    assert run_to_cmos_op.form_changes(CASES / "form_without_xm7.spice") == [
        "XM6 PMOS Y O VDD VDD 5.61/3 at l 0.15", "XM7 left out"]


@pytest.mark.parametrize("name, message", [
    ("form_wrong_name.spice", r"cml_to_cmos_2 \(A A_N Y VBN VDD VSS\) is not cml_to_cmos_1"),
    ("form_wrong_ports.spice", r"cml_to_cmos_1 \(A_N A Y VBN VDD VSS\) is not cml_to_cmos_1 \(A A_N"),
    ("form_garbled.spice", "XM2: w=4x does not parse"),
    ("absent.spice", "absent.spice"),
])
def test_bad_form_fails(name, message):
    with pytest.raises(StudyError, match=message):
        run_to_cmos_op.read_form(CASES / name)


# Layouts

def write_lef(folder, width="17.280", height="11.340"):
    lef = Path(folder) / "lef" / "cml_to_cmos_1.lef"
    lef.parent.mkdir(parents=True)
    lef.write_text(f"MACRO cml_to_cmos_1\n  SIZE {width} BY {height} ;\nEND cml_to_cmos_1\n")


SIZE = "spandiff: cml_to_cmos_1 17.28 x 11.34 um, 632 shapes, 0.05 s\n"


def test_build_gives_the_width_and_area_of_its_lef(tmp_path):
    write_lef(tmp_path)
    drawing = run_to_cmos_op.parse_build("copy.spice", tmp_path, 0, SIZE, "")
    assert drawing == {"width": 17.28, "height": 11.34, "area": pytest.approx(195.9552)}


def test_refused_build_is_a_finding(tmp_path):
    drawing = run_to_cmos_op.parse_build("copy.spice", tmp_path, 1, "", f"spandiff: copy.spice: {REFUSAL}\n")
    assert drawing == {"refusal": REFUSAL}


@pytest.mark.parametrize("status, stdout, stderr, message", [
    (1, "", "Traceback (most recent call last):\n  File x\nKeyError: 'D'\n", "exited with 1 and printed"),
    (1, "", f"spandiff: other.spice: {REFUSAL}\n", "exited with 1"),
    (1, "", "spandiff: copy.spice: \n", "exited with 1"),
    (1, SIZE, f"spandiff: copy.spice: {REFUSAL}\n", "exited with 1"),
    (2, "", "usage: spandiff [-h] {build} ...\n", "exited with 2"),
    (0, "", "", "exited with 0 and printed ''"),
    (0, SIZE + SIZE, "", "exited with 0"),
    (0, SIZE, "warning: slow\n", "exited with 0"),
    (0, "spandiff: cml_to_cmos_1 17.28 by 11.34 um\n", "", "line does not parse"),
    (0, "spandiff: cml_to_cmos_1 17.28 x 11.34 um, 632 shapes, 0.05 s, 3 warnings\n", "", "line does not parse"),
    (0, "spandiff: cml_buf_1 17.28 x 11.34 um, 632 shapes, 0.05 s\n", "", "drew cml_buf_1, not cml_to_cmos_1"),
])
def test_bad_build_output_fails(tmp_path, status, stdout, stderr, message):
    write_lef(tmp_path)
    with pytest.raises(StudyError, match=message):
        run_to_cmos_op.parse_build("copy.spice", tmp_path, status, stdout, stderr)


@pytest.mark.parametrize("width, height, message", [("17.290", "11.340", "printed 17.28 x 11.34 um and its LEF gives "
                                                     "17.29 x 11.34 um"),
                                                    ("17.280", "11.350", "its LEF gives 17.28 x 11.35 um"),
                                                    ("17.28O", "11.340", "not a SIZE line")])
def test_build_whose_lef_disagrees_fails(tmp_path, width, height, message):
    write_lef(tmp_path, width, height)
    with pytest.raises(StudyError, match=message):
        run_to_cmos_op.parse_build("copy.spice", tmp_path, 0, SIZE, "")


def test_build_without_its_lef_fails(tmp_path):
    with pytest.raises(StudyError, match="cml_to_cmos_1.lef: no such file"):
        run_to_cmos_op.parse_build("copy.spice", tmp_path, 0, SIZE, "")


@pytest.mark.parametrize("area, over", [(200.0, False), (200.01, True)])
def test_area_over_the_budget_is_marked(area, over):
    drawing = {"width": area / 11.34, "height": 11.34, "area": area}
    assert run_to_cmos_op.over_budget(drawing, 200.0) is over
    assert run_to_cmos_op.layout_text(drawing, 200.0).endswith(", over 200 um²" if over else f"{area:.2f} um²")


def test_refusal_reads_in_the_table():
    assert run_to_cmos_op.layout_text({"refusal": "net D | O"}, 200.0) == "refused: net D \\| O"
    assert run_to_cmos_op.over_budget({"refusal": "net D"}, 200.0) is False


def test_drawn_cell_and_a_refused_mirror_with_the_layout_command(tmp_path, monkeypatch):
    monkeypatch.setattr(run_to_cmos_op, "BUILDER", BUILDER)
    drawn = run_to_cmos_op.draw(run_to_cmos_op.CELL, tmp_path / "drawn")
    assert (drawn["width"], drawn["height"]) == (17.28, 11.34)
    assert (tmp_path / "drawn" / "gds" / "cml_to_cmos_1.gds").is_file()

    copy = tmp_path / "mirror" / "cml_to_cmos_1.spice"
    copy.parent.mkdir()
    copy.write_text(run_to_cmos_op.sizing_copy("mirror 5/2", run_to_cmos_op.SIZINGS["mirror 5/2"]))
    refused = run_to_cmos_op.draw(copy, tmp_path / "mirror" / "layout")
    assert refused["refusal"].startswith("net D: ") and "Via1 cuts" in refused["refusal"]
    assert not (tmp_path / "mirror" / "layout" / "lef").exists()


def test_missing_layout_command_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run_to_cmos_op, "BUILDER", (str(tmp_path / "absent"),))
    with pytest.raises(StudyError, match="spandiff build did not start"):
        run_to_cmos_op.draw(run_to_cmos_op.CELL, tmp_path / "drawn")


# Copies of the drawn row

def results_of(bench):
    results = {}
    for name in bench:
        results[("op", name)] = op_figures(name)
        results[("bench", name)] = bench[name]
        for sizing in run_to_cmos_op.SIZINGS:
            results[("sizing", sizing, name)] = dict(bench[name])
        for form in run_to_cmos_op.FORMS:
            results[("form", form, name)] = dict(bench[name])
    return results


def test_copy_of_the_drawn_row_must_give_the_cell_figures():
    corners, _ = run_to_cmos_op.load_limits(measured=opstudy.MEASURED)
    results = results_of(every_corner())
    op, bench, sizing, forms = run_to_cmos_op.gather(results, corners)
    assert list(sizing) == list(run_to_cmos_op.SIZINGS) and list(forms) == list(run_to_cmos_op.FORMS)
    assert list(sizing["XM7 2.0"]) == list(CORNERS)
    results[("sizing", "drawn", FAST)]["duty_pct"] = 47.2
    with pytest.raises(StudyError, match=f"{FAST}: the copy of the drawn row gives duty_pct 47.2"):
        run_to_cmos_op.gather(results, corners)


# Driver

class TestDriver(DriverChecks):
    runner = run_to_cmos_op
    cases = CASES


def study(tmp_path, *extra):
    return run_study(run_to_cmos_op, CASES, tmp_path, *extra)


def row_line(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


def test_driver_runs_every_run_and_writes_the_report(tmp_path, fake, capsys):
    status, report = study(tmp_path, "--jobs", "3")
    out = capsys.readouterr().out
    assert status == 0, out
    runs = 3 * (2 + len(run_to_cmos_op.SIZINGS) + len(run_to_cmos_op.FORMS))
    assert f"to_cmos_op: ngspice-0, 3 corners ({TYPICAL}, {SLOW}, {FAST} (measured only)), {runs} runs on 3 jobs" in out
    assert f"({runs} of {runs})" in out
    assert "to_cmos_op: layout of sizing drawn: 17.28 x 11.34 um, 195.96 um²" in out
    assert f"to_cmos_op: layout of sizing mirror 5/2 refused: {REFUSAL}" in out
    assert f"to_cmos_op: form feedback: worst slew ratio 0.997 at {FAST}, duty cycle 47.13 to 50.88 %" in out
    assert f"to_cmos_op: TRIODE {SLOW}: the tail is in triode with A high" in out
    assert f"to_cmos_op: MISS (measured only) {FAST}: duty_pct 47.1272 is outside the study target 48 to 52 %" in out
    assert "to_cmos_op: PASS, 0 targets missed, 1 missed at corners measured only, 1 tails in triode" in out

    text = report.read_text()
    assert text.startswith("# cml_to_cmos_1 operating-point study\n\n`study/run_to_cmos_op.py` writes this file. "
                           "This run is `study/run_to_cmos_op.py --ngspice ")
    assert "with ngspice-0 and" in text
    assert f"| {FAST} | mos_ff | res_bcs | 1.32 | -40 | measured only |" in text
    assert f"{TYPICAL} and {SLOW} are the corners of the locked specification, and {FAST} is measured beside " \
           "them only." in text
    assert "| Converter, A high | 146.7 | 0.207 | 0.144 | saturation | 126.2 | 0.103 | 0.167 | triode | " \
           "173.0 | 0.326 | 0.129 | saturation |" in text
    assert "| O swing (V) | 0.969 | 0.944 | 0.969 |" in text
    assert "| Slew ratio, falling | 0.807 | 0.648 | 0.997 |" in text
    assert "| Duty cycle of the drawn converter | 48 to 52 % | 48.60 | 50.88 | 47.13 | met at the locked corners, " \
           f"missed at {FAST} (measured only) |" in text
    assert "| to_cmos_drive (to_cmos.slew_ratio) | at most 1 | 0.807 | 0.648 | 0.997 | met |" in text
    assert f"| Row | Edits | Layout | {TYPICAL} duty (%) |" in text
    assert f"| {FAST} supply (uA) | 48 to 52 % at every corner | to_cmos_drive (at most 1) at every corner |" in text
    assert row_line(text, "| drawn |") == (
        "| drawn | none | 17.28 um wide, 195.96 um² | 48.60 | 114.4 | 99.1 | 0.654 | 0.807 | 188.5 | 50.88 | 123.9 | "
        f"131.6 | 0.465 | 0.648 | 171.4 | 47.13 | 105.1 | 75.1 | 0.877 | 0.997 | 217.4 | no, at {FAST} | yes |")
    assert row_line(text, "| mirror 5/2 |").startswith(
        f"| mirror 5/2 | XM4 5/2, XM5 5/2, XM7 2.2/1 | refused: {REFUSAL} |")
    assert row_line(text, "| large inverter |").startswith("| large inverter | XM6 7.995/3, XM7 2.72/1 | 17.28 um")
    assert "No row keeps the duty cycle within 48 to 52 % at every corner. No row does both." in text
    assert 'The build refuses the layout of "mirror 5/2", "pair 2.72 mirror 5/2" and "pair 2.72 mirror 4/2".' in text
    assert "| feedback | `study/cml_to_cmos_feedback_form.spice` | the drawn cell with XM8" in text
    assert row_line(text, "| two inverters | 17.28 um wide").endswith(f"| no, at {FAST} | yes |")
    assert f'- The form "feedback" gives a worst slew ratio of 0.997 at {FAST} (the drawn converter 0.997 at ' \
           f"{FAST}), a worst delay of 131.6 ps at {SLOW} and a worst supply current of 217.4 uA at {FAST}, leaves " \
           f"the duty window at {FAST} (47.13 %) and meets every binding spec row in the schematic, and it draws " \
           "17.28 um wide, 195.96 um², within the budget of 200 um²." in text
    assert not Path(f"{report}.part").exists()

    # Copies beside their runs and layouts
    copy = tmp_path / "scratch" / "sizing" / "xm7_2.72" / "cml_to_cmos_1.spice"
    assert "XM7 Y O VSS VSS sg13_lv_nmos w=2.72u l=0.13u ng=1 m=1" in copy.read_text()
    assert (copy.parent / FAST / "run.log").is_file()
    assert (copy.parent / "layout" / "lef" / "cml_to_cmos_1.lef").is_file()
    form = tmp_path / "scratch" / "forms" / "two_inverters" / "cml_to_cmos_1.spice"
    assert form.read_text() == run_to_cmos_op.FORMS["two inverters"].read_text()
    assert (form.parent / SLOW / "run.log").is_file()
    assert "XM3 tail VBN xm3_s VSS" in (tmp_path / "scratch" / "cells" / "cml_to_cmos_1_sense.spice").read_text()


def test_driver_reports_a_fast_corner_miss_without_failing(tmp_path, fake, capsys):
    path = fake / f"to_cmos_{FAST}.out"
    text = path.read_text().replace("slew_ratio = 0.997213", "slew_ratio = 1.02").replace("slew_fall_ps = 60.117",
                                                                                         "slew_fall_ps = 61.4907")
    path.write_text(text)
    status, report = study(tmp_path)
    out = capsys.readouterr().out
    assert status == 0, out
    assert f"to_cmos_op: MISS (measured only) {FAST}: to_cmos_drive to_cmos.slew_ratio 1.02 is not at most 1" in out
    assert "to_cmos_op: PASS, 0 targets missed, 2 missed at corners measured only" in out
    text = report.read_text()
    assert "| to_cmos_drive (to_cmos.slew_ratio) | at most 1 | 0.807 | 0.648 | 1.020 | met at the locked corners, " \
           f"missed at {FAST} (measured only) |" in text
    assert "No row keeps to_cmos_drive (at most 1) at every corner in the schematic." in text


def test_driver_names_the_one_row_that_keeps_the_drive_row(tmp_path, fake, capsys):
    path = fake / f"to_cmos_{FAST}.out"
    path.write_text(path.read_text().replace("slew_ratio = 0.997213", "slew_ratio = 1.02")
                    .replace("slew_fall_ps = 60.117", "slew_fall_ps = 61.4907"))
    (fake / f"to_cmos_xm7_2.0_{FAST}.out").write_text(case(f"to_cmos_{FAST}.out"))
    status, report = study(tmp_path)
    assert status == 0, capsys.readouterr().out
    text = report.read_text()
    assert 'Only the row "XM7 2.0" keeps to_cmos_drive (at most 1) at every corner in the schematic.' in text
    assert f'The least worst slew ratio is that of "XM7 2.0", 0.997 at {FAST}.' in text
    assert row_line(text, "| XM7 2.0 |").endswith(f"| no, at {FAST} | yes |")


def test_driver_reports_a_missed_duty_target(tmp_path, fake, capsys):
    path = fake / f"to_cmos_{TYPICAL}.out"
    path.write_text(path.read_text().replace("duty_pct = 48.6042", "duty_pct = 47.99"))
    status, report = study(tmp_path)
    out = capsys.readouterr().out
    assert status == 1
    assert f"to_cmos_op: MISS {TYPICAL}: duty_pct 47.99 is outside the study target 48 to 52 %" in out
    assert "to_cmos_op: FAIL, 1 targets missed, 1 missed at corners measured only" in out
    assert "| Duty cycle of the drawn converter | 48 to 52 % | 47.99 | 50.88 | 47.13 | missed |" in report.read_text()


def test_driver_without_measured_corners_runs_the_locked_ones(tmp_path, fake, capsys):
    status, report = study(tmp_path, "--measured", "")
    out = capsys.readouterr().out
    assert status == 0, out
    runs = 2 * (2 + len(run_to_cmos_op.SIZINGS) + len(run_to_cmos_op.FORMS))
    assert f"to_cmos_op: ngspice-0, 2 corners ({TYPICAL}, {SLOW}), {runs} runs" in out
    assert "to_cmos_op: PASS, 0 targets missed, 1 tails in triode" in out
    text = report.read_text()
    assert FAST not in text and "| measured only |" not in text


def test_driver_with_a_missing_measured_file_stops(tmp_path, fake, capsys):
    status, report = study(tmp_path, "--measured", str(tmp_path / "absent.toml"))
    assert status == 1
    assert "absent.toml" in capsys.readouterr().out
    assert not report.exists()


@pytest.mark.parametrize("name, old, new, message", [
    (f"to_cmos_{SLOW}.out", "duty_pct = 50.8841", "duty_pct = 5O.88", "figure duty_pct has no number"),
    (f"to_cmos_{FAST}.out", "duty_pct = 47.1272", "", "missing from the ngspice output: duty_pct"),
    (f"to_cmos_op_{TYPICAL}.out", "vbn_v = ", "vbn_v : ", "line does not parse"),
])
def test_bad_run_output_stops_the_driver_without_a_report(tmp_path, fake, capsys, name, old, new, message):
    bad_output_stops(study, fake, tmp_path, capsys, name, old, new, message)


@pytest.mark.parametrize("output, message", [
    ("spandiff: cml_to_cmos_1 17.28 x 11.34", "line does not parse"),
    ("spandiff: cml_to_cmos_1 17.29 x 11.34 um, 632 shapes, 0.05 s", "its LEF gives 17.28 x 11.34 um"),
])
def test_garbled_build_output_stops_the_driver_without_a_report(tmp_path, fake, monkeypatch, capsys, output,
                                                                message):
    monkeypatch.setenv("FAKE_BUILD_OUTPUT", output)
    status, report = study(tmp_path)
    out = capsys.readouterr().out
    assert status == 1
    assert f"to_cmos_op: FAIL spandiff build of {tmp_path / 'scratch' / 'sizing' / 'drawn'}" in out and message in out
    assert "finished in" not in out
    assert not report.exists() and not Path(f"{report}.part").exists()


def test_missing_deck_stops_the_driver(tmp_path, fake, monkeypatch, capsys):
    monkeypatch.setattr(run_to_cmos_op, "DECK", tmp_path / "to_cmos_op.sp")
    status, report = study(tmp_path)
    assert status == 1
    assert "to_cmos_op.sp: no such file" in capsys.readouterr().out
    assert not report.exists()


@pytest.mark.parametrize("path, message", [("absent.spice", "absent.spice: no such file"),
                                           ("form_wrong_name.spice", "is not cml_to_cmos_1")])
def test_bad_form_stops_the_driver(tmp_path, fake, monkeypatch, capsys, path, message):
    monkeypatch.setitem(run_to_cmos_op.FORMS, "feedback", CASES / path)
    status, report = study(tmp_path)
    assert status == 1
    assert message in capsys.readouterr().out
    assert not report.exists()


def test_bad_sizing_row_stops_the_driver(tmp_path, fake, monkeypatch, capsys):
    monkeypatch.setitem(run_to_cmos_op.SIZINGS, "large inverter", {"XM6": (8.0, 3), "XM7": (2.72, 1)})
    status, report = study(tmp_path)
    out = capsys.readouterr().out
    assert status == 1
    assert "to_cmos_op: FAIL sizing row 'large inverter': XM6 at w=8 l=0.13 ng=3" in out
    assert "off the 0.005 um grid" in out
    assert not report.exists()
