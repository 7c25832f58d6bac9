# cml_to_cmos_1 operating-point driver

from pathlib import Path

import pytest

from tests.study_driver import NAMES, ROOT, SLOW, TYPICAL, DriverChecks, bad_output_stops, load_runner, run_study
from tests.study_driver import spec_row, with_garbled_figure, without_figure, write_limits

CASES = ROOT / "tests" / "cases" / "to_cmos_op"

run_to_cmos_op = load_runner("run_to_cmos_op")
# runners that take the stand-in extracted sg13g2_buf_1 of the fake fixture
RUNNERS = (run_to_cmos_op,)
StudyError = run_to_cmos_op.StudyError
opstudy = run_to_cmos_op.opstudy


def case(name):
    return (CASES / name).read_text()


def op_figures(corner=SLOW):
    return run_to_cmos_op.parse_op(case(f"to_cmos_op_{corner}.out"))


def bench_figures(corner=SLOW):
    return run_to_cmos_op.parse_bench(case(f"to_cmos_{corner}.out"))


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


# Operating-point output

def test_operating_point_gives_every_figure():
    figures = op_figures()
    assert set(figures) == set(run_to_cmos_op.OP_FIGURES)
    assert figures["high_tail_ua"] == pytest.approx(126.192)
    assert figures["high_tail_vds_v"] == pytest.approx(0.102904)
    assert figures["low_y_v"] == pytest.approx(1.80274e-06)
    assert figures["xm6_vds_v"] == pytest.approx(0.0114857)
    assert figures["buf_tail_ua"] == pytest.approx(377.17)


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

@pytest.mark.parametrize("corner", [0, 1])
@pytest.mark.parametrize("duty, missed", [(47.99, True), (48.0, False), (52.0, False), (52.01, True)])
def test_duty_target_bounds(corner, duty, missed):
    bench = {name: bench_figures(name) for name in NAMES}
    bench[NAMES[corner]]["duty_pct"] = duty
    misses = run_to_cmos_op.duty_misses(bench)
    if missed:
        assert misses == [f"{NAMES[corner]}: duty_pct {duty:g} is outside the study target 48 to 52 %"]
    else:
        assert misses == []


@pytest.mark.parametrize("duty, keeps", [(47.99, False), (48.0, True), (52.0, True), (52.01, False)])
@pytest.mark.parametrize("corner", [0, 1])
def test_sizing_row_keeps_the_target_only_at_every_corner(corner, duty, keeps):
    inverter = run_to_cmos_op.INVERTERS[0]
    results = {name: bench_figures(name) for name in NAMES}
    results[NAMES[corner]]["duty_pct"] = duty
    assert run_to_cmos_op.balanced({inverter: results}) == ([inverter] if keeps else [])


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
    op = {name: op_figures(name) for name in NAMES}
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


@pytest.mark.parametrize("name, key, inside, past", [
    ("to_cmos_delay", "delay_ps", 180.0, 180.01),
    ("to_cmos_duty", "duty_pct", 45.0, 44.99),
    ("to_cmos_duty", "duty_pct", 55.0, 55.01),
    ("to_cmos_supply", "supply_ua", 250.0, 250.01),
    ("to_cmos_drive", "slew_ratio", 1.0, 1.001),
])
@pytest.mark.parametrize("corner", [0, 1])
def test_spec_row_bounds(corner, name, key, inside, past):
    rows = limits_rows()
    for value, missed in ((inside, False), (past, True)):
        bench = {item: bench_figures(item) for item in NAMES}
        figures = bench[NAMES[corner]]
        figures[key] = (0.5, value) if isinstance(figures[key], tuple) else value
        misses = run_to_cmos_op.row_misses(rows, bench)
        if missed:
            assert len(misses) == 1 and misses[0].startswith(f"{NAMES[corner]}: {name} ")
        else:
            assert misses == []


def test_stretch_row_sets_no_miss():
    bench = {name: bench_figures(name) for name in NAMES}
    assert bench[SLOW]["delay_ps"][1] > row("to_cmos_delay_stretch")["max"]
    assert run_to_cmos_op.row_misses(limits_rows(), bench) == []


# Inverter copies

def changed_lines(before, after):
    return [pair for pair in zip(before.splitlines(), after.splitlines()) if pair[0] != pair[1]]


def test_copy_changes_only_the_inverter():
    cell = run_to_cmos_op.CELL.read_text()
    copy = run_to_cmos_op.inverter_copy((5.04, 2, 1.3))
    assert changed_lines(cell, copy) == [
        ("XM6 Y O VDD VDD sg13_lv_pmos w=5.61u l=0.13u ng=3 m=1", "XM6 Y O VDD VDD sg13_lv_pmos w=5.04u l=0.13u ng=2 m=1"),
        ("XM7 Y O VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1", "XM7 Y O VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1"),
    ]
    assert run_to_cmos_op.CELL.read_text() == cell


def test_every_inverter_can_be_copied_and_the_drawn_one_is_listed():
    for inverter in run_to_cmos_op.INVERTERS:
        run_to_cmos_op.inverter_copy(inverter)
    assert run_to_cmos_op.drawn_inverter() in run_to_cmos_op.INVERTERS
    assert run_to_cmos_op.REVIEW_INVERTER in run_to_cmos_op.INVERTERS


def test_tail_fingers_scale_from_the_netlists():
    assert run_to_cmos_op.tail_fingers() == (14, 28)


def results_of(bench):
    results = {}
    for name in NAMES:
        results[("op", name)] = op_figures(name)
        results[("bench", name)] = bench[name]
        for inverter in run_to_cmos_op.INVERTERS:
            results[("sizing", inverter, name)] = dict(bench[name])
    return results


def test_copy_of_the_drawn_inverter_must_give_the_cell_figures():
    corners, _ = run_to_cmos_op.load_limits()
    bench = {name: bench_figures(name) for name in NAMES}
    results = results_of(bench)
    run_to_cmos_op.gather(results, corners)
    results[("sizing", run_to_cmos_op.drawn_inverter(), SLOW)]["duty_pct"] = 50.9
    with pytest.raises(StudyError, match="copy of the drawn inverter gives duty_pct 50.9"):
        run_to_cmos_op.gather(results, corners)


# Driver

class TestDriver(DriverChecks):
    runner = run_to_cmos_op
    cases = CASES


def study(tmp_path, *extra):
    return run_study(run_to_cmos_op, CASES, tmp_path, *extra)


def test_driver_runs_every_run_and_writes_the_report(tmp_path, fake, capsys):
    status, report = study(tmp_path, "--jobs", "3")
    out = capsys.readouterr().out
    assert status == 0, out
    assert "to_cmos_op: ngspice-0, 2 corners, 14 runs on 3 jobs" in out
    assert "(14 of 14)" in out
    assert f"to_cmos_op: TRIODE {SLOW}: the tail is in triode with A high" in out
    assert "to_cmos_op: PASS, 0 targets missed, 1 tails in triode" in out

    text = report.read_text()
    assert text.startswith("# cml_to_cmos_1 operating-point study\n\n`study/run_to_cmos_op.py` writes this file. "
                           "This run is `study/run_to_cmos_op.py --ngspice ")
    assert "with ngspice-0 and" in text
    assert "| Converter, A high | 146.7 | 0.207 | 0.144 | saturation | 126.2 | 0.103 | 0.167 | triode |" in text
    assert "| cml_buf_1 scaled by 14/28 fingers | 200.0 |" in text
    assert "| O swing (V) | 0.969 | 0.944 |" in text
    assert "| XM6 | 0.062 | 0.210 | 0.29 | 0.011 | 0.239 | 0.05 |" in text
    assert "| Tail Vds/Vdsat, A high | at least 1 | 1.44 | 0.62 | missed, triode at slow_1p08V_125C |" in text
    assert "| to_cmos_delay (to_cmos.delay_ps) | at most 180 ps | 114.4 ps | 131.6 ps | met |" in text
    assert "| to_cmos_delay_stretch (to_cmos.delay_ps) | at most 120 ps | 114.4 ps | 131.6 ps | " \
           "missed (stretch row, gates nothing) |" in text
    assert "| 5.61 | 3 | 1.48 | drawn | 48.60 |" in text
    assert "| 4.48 | 2 | 1.48 | review sizing | 48.60 |" in text
    assert not Path(f"{report}.part").exists()

    # Copies beside their runs
    copy = tmp_path / "scratch" / "sizing" / "xm6_4.48_ng2_xm7_1.1" / "cml_to_cmos_1.spice"
    assert "XM7 Y O VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1" in copy.read_text()
    assert (copy.parent / SLOW / "run.log").is_file()
    assert "XM3 tail VBN xm3_s VSS" in (tmp_path / "scratch" / "cells" / "cml_to_cmos_1_sense.spice").read_text()


def test_driver_reports_a_missed_duty_target(tmp_path, fake, capsys):
    path = fake / f"to_cmos_{TYPICAL}.out"
    path.write_text(path.read_text().replace("duty_pct = 48.6042", "duty_pct = 47.99"))
    status, report = study(tmp_path)
    out = capsys.readouterr().out
    assert status == 1
    assert f"to_cmos_op: MISS {TYPICAL}: duty_pct 47.99 is outside the study target 48 to 52 %" in out
    assert "| Duty cycle of the drawn converter | 48 to 52 % | 47.99 | 50.88 | missed |" in report.read_text()


@pytest.mark.parametrize("name, old, new, message", [
    (f"to_cmos_{SLOW}.out", "duty_pct = 50.8841", "duty_pct = 5O.88", "figure duty_pct has no number"),
    (f"to_cmos_{SLOW}.out", "duty_pct = 50.8841", "", "missing from the ngspice output: duty_pct"),
    (f"to_cmos_op_{TYPICAL}.out", "vbn_v = ", "vbn_v : ", "line does not parse"),
])
def test_bad_run_output_stops_the_driver_without_a_report(tmp_path, fake, capsys, name, old, new, message):
    bad_output_stops(study, fake, tmp_path, capsys, name, old, new, message)


def test_missing_deck_stops_the_driver(tmp_path, fake, monkeypatch, capsys):
    monkeypatch.setattr(run_to_cmos_op, "DECK", tmp_path / "to_cmos_op.sp")
    status, report = study(tmp_path)
    assert status == 1
    assert "to_cmos_op.sp: no such file" in capsys.readouterr().out
    assert not report.exists()
