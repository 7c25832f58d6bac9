# cml_buf_1 operating-point driver

import importlib.util
import os
import shutil
import sys
import tempfile
from pathlib import Path

import pytest

from spandiff.netlist import Instance

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "buf_op"
SIGNOFF_CASES = ROOT / "tests" / "cases" / "bias_op" / "signoff"
FIRST_TAILS = SIGNOFF_CASES / "first.toml"

spec = importlib.util.spec_from_file_location("run_buf_op", ROOT / "study" / "run_buf_op.py")
run_buf_op = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_buf_op)
StudyError = run_buf_op.StudyError

WINDOWS = {"swing_v": (0.34, 0.46), "tail_ua": (340.0, 460.0)}
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
FAST = "fast_1p32V_m40C"


def case(name):
    return (CASES / name).read_text()


def good_figures():
    return run_buf_op.parse_output(case("slow.out"), "")


@pytest.fixture(autouse=True)
def run_folders(tmp_path, monkeypatch):
    # Keep the run folders of failing runs inside the test's own folder.
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))


# Limits file

def test_limits_file_gives_both_corners():
    corners, windows = run_buf_op.load_limits()
    by_name = {corner["name"]: corner for corner in corners}
    assert by_name[TYPICAL] == {"name": TYPICAL, "mos": "mos_tt", "res": "res_typ", "vdd": 1.2, "temp": 25.0,
                                "locked": True}
    assert by_name[SLOW] == {"name": SLOW, "mos": "mos_ss", "res": "res_wcs", "vdd": 1.08, "temp": 125.0,
                             "locked": True}
    assert windows == WINDOWS


def test_measured_corners_follow_the_locked_ones():
    corners, windows = run_buf_op.load_limits(measured=run_buf_op.MEASURED)
    assert [(corner["name"], corner["locked"]) for corner in corners] == [(TYPICAL, True), (SLOW, True), (FAST, False)]
    assert corners[2]["mos"] == "mos_ff" and corners[2]["res"] == "res_bcs"
    assert windows == WINDOWS


def test_missing_measured_file_fails(tmp_path):
    with pytest.raises(StudyError, match="absent.toml: no such file"):
        run_buf_op.load_limits(measured=tmp_path / "absent.toml")


@pytest.mark.parametrize("name, message", [
    ("absent.toml", "no such file"),
    ("garbled.toml", "garbled.toml"),
    ("no_corner.toml", "no [[corner]]"),
    ("corner_without_vdd.toml", "no number vdd"),
    ("text_vdd.toml", "no number vdd"),
    ("no_tail_row.toml", "buf_tail is missing"),
])
def test_bad_limits_file_fails(name, message):
    with pytest.raises(StudyError, match=message.replace("[", r"\[").replace("]", r"\]")):
        run_buf_op.load_limits(CASES / name)


def test_corner_include_names_the_sections():
    text = run_buf_op.corner_include({"name": "slow_1p08V_125C", "mos": "mos_ss", "res": "res_wcs", "vdd": 1.08, "temp": 125.0})
    assert ".lib cornerMOSlv.lib mos_ss" in text
    assert ".lib cornerRES.lib res_wcs" in text
    assert ".param vdd=1.08" in text
    assert ".temp 125" in text


# Simulator output

def test_good_output_gives_every_figure():
    figures = good_figures()
    assert set(figures) == set(run_buf_op.FIGURES + run_buf_op.DERIVED)
    assert figures["tail_ua"] == pytest.approx(385.546)
    assert figures["cross_tail_vds_v"] == pytest.approx(0.247986)
    assert figures["replica_ratio"] == pytest.approx(385.546 / (4 * 96.3049))


@pytest.mark.parametrize("value", ["0", "-96.3049"])
def test_replica_without_current_fails(value):
    with pytest.raises(StudyError, match="replica tail carries"):
        run_buf_op.parse_output(case("slow.out").replace("replica_ua 96.3049", f"replica_ua {value}"), "")


@pytest.mark.parametrize("name, message", [
    ("missing_figure.out", "missing.*tail_vdsat_v"),
    ("empty_figure.out", "does not parse"),
    ("nan_figure.out", "not finite"),
    ("unit_figure.out", "no number"),
    ("duplicate_figure.out", "twice"),
    ("fatal.out", "ngspice reported"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(StudyError, match=message):
        run_buf_op.parse_output(case(name), "")


def test_error_on_stderr_fails_with_every_figure_present():
    with pytest.raises(StudyError, match="no such device"):
        run_buf_op.parse_output(case("slow.out"), case("device_error.err"))


def test_empty_output_fails():
    with pytest.raises(StudyError, match="missing"):
        run_buf_op.parse_output("", "")


# Targets

def test_good_figures_meet_every_target():
    assert run_buf_op.judge(good_figures(), WINDOWS) == []


@pytest.mark.parametrize("name, value", [
    ("swing_v", 0.34), ("swing_v", 0.46), ("tail_ua", 340.0), ("tail_ua", 460.0),
    ("tail_vdsat_v", 0.17), ("cross_tail_vdsat_v", 0.17),
    ("replica_ratio", 0.9901), ("replica_ratio", 1.0099),
    ("width_ratio", 4.0003), ("finger_ratio", 0.99995), ("length_ratio", 1.00005),
])
def test_figure_on_its_limit_passes(name, value):
    figures = good_figures()
    figures[name] = value
    assert run_buf_op.judge(figures, WINDOWS) == []


@pytest.mark.parametrize("name, value", [
    ("swing_v", 0.3399), ("swing_v", 0.4601), ("tail_ua", 339.9), ("tail_ua", 460.1),
    ("tail_vdsat_v", 0.1701), ("cross_tail_vdsat_v", 0.1701),
    ("replica_ratio", 0.9899), ("replica_ratio", 1.0101),
    ("width_ratio", 3.999), ("width_ratio", 4.001),
    ("finger_ratio", 0.9998), ("finger_ratio", 1.0002),
    ("length_ratio", 0.9998), ("length_ratio", 1.0002),
])
def test_figure_past_its_limit_fails(name, value):
    figures = good_figures()
    figures[name] = value
    misses = run_buf_op.judge(figures, WINDOWS)
    assert len(misses) == 1 and misses[0].startswith(name)


@pytest.mark.parametrize("prefix", ["", "cross_"])
def test_tail_at_its_knee_fails(prefix):
    figures = good_figures()
    figures[f"{prefix}tail_vdsat_v"] = 0.15
    figures[f"{prefix}tail_vds_v"] = 0.15
    assert run_buf_op.judge(figures, WINDOWS) == [f"{prefix}tail_vds_v 0.15 is not above its Vdsat 0.15"]
    figures[f"{prefix}tail_vds_v"] = 0.1501
    assert run_buf_op.judge(figures, WINDOWS) == []


# Report

def good_sweep(corners):
    return [(size, {corner["name"]: good_figures() for corner in corners}) for size in run_buf_op.TAIL_SIZES]


RUN = {"script": "study/run_buf_op.py", "command": "study/run_buf_op.py --jobs 3", "date": "today",
       "version": "ngspice-45", "runs": 27, "jobs": 3, "seconds": 5.0}


def report_text(tmp_path, sweep=None, misses=(), measured=(), signoff=None):
    """Write the report from good figures at every corner, the measured one included, and return its text.

    The signoff tails are those of the first drawing unless signoff gives others.
    """
    corners, windows = run_buf_op.load_limits(measured=run_buf_op.MEASURED)
    results = {corner["name"]: good_figures() for corner in corners}
    run_buf_op.write_report(tmp_path / "buf_op.md", corners, results, sweep or good_sweep(corners), windows,
                            list(misses), list(measured), RUN, signoff or run_buf_op.opstudy.load_signoff(FIRST_TAILS))
    return (tmp_path / "buf_op.md").read_text()


def test_report_gives_the_run_and_the_figures(tmp_path):
    text = report_text(tmp_path)
    assert text.startswith("# cml_buf_1 operating-point study\n\n`study/run_buf_op.py` writes this file. This run is "
                           "`study/run_buf_op.py --jobs 3` on today with ngspice-45")
    assert "| XM3 | sg13_lv_nmos | tail VBN VSS VSS | 76.16 | 0.13 | 28 | 2.72 |" in text
    assert "| Tail current (uA) | 385.5 | 360.6 | 385.5 | 360.6 | 385.5 | 360.6 |" in text
    assert "| replica_ratio | 1.0008 | 1.0008 | 1.0008 |" in text
    assert f"| {FAST} | mos_ff | res_bcs | 1.32 | -40 | measured only |" in text
    assert "Every corner meets every target." in text


def test_report_gives_the_tail_margins(tmp_path):
    text = report_text(tmp_path)
    assert f"| {TYPICAL} | locked | 385.5 | 340 | 45.5 | 13.4 |" in text
    assert f"| {FAST} | measured only | 385.5 | 340 | 45.5 | 13.4 |" in text
    assert f"| buf_tail | {FAST} | 455.8 | 460 | 4.2 | 0.9 |" in text
    assert f"| buf_tail | {SLOW} | 375.5 | 340 | 35.5 | 10.4 |" in text
    assert "bias_tail" not in text
    assert text.index("## Results") < text.index("## Tail margins") < text.index("## Tail size")


def test_report_says_the_signoff_tails_are_of_an_earlier_drawing(tmp_path):
    text = report_text(tmp_path)
    assert ("Signoff measured the buf_tail row on the extracted netlists at these values, in the signoff run at the "
            "measured corners before commit 320ce87. They are quoted here and not run by this study, and are of an "
            "earlier drawing of cml_bias_1 (XMN1 l 0.5 um; XMN2 l 0.5 um; XMNS l 0.5 um; XR1 l 13.5 um), not of "
            "the cell as drawn.") in text
    assert "re-centre them, with each tail scaled to the cell as drawn." in text


def test_report_with_the_signoff_tails_of_the_drawn_cell(tmp_path):
    text = report_text(tmp_path, signoff=run_buf_op.opstudy.load_signoff(SIGNOFF_CASES / "drawn.toml"))
    assert ("Signoff measured the buf_tail row on the extracted netlists at these values, in a signoff run. They "
            "are quoted here and not run by this study, and are of the cells as drawn.") in text
    assert f"| buf_tail | {SLOW} | 375.5 | 340 | 35.5 | 10.4 |" in text
    assert f"| buf_tail | {FAST} |" not in text
    assert "earlier drawing" not in text and "re-centre them." in text


def test_report_with_signoff_sizes_of_an_instance_not_in_the_cell_fails(tmp_path):
    signoff = run_buf_op.opstudy.load_signoff(SIGNOFF_CASES / "extracted_no_instance.toml")
    with pytest.raises(StudyError, match="cml_bias_1 has no instance XMNZ"):
        report_text(tmp_path, signoff=signoff)
    assert not (tmp_path / "buf_op.md").exists()


def test_report_without_the_fast_corner_fails(tmp_path):
    corners, windows = run_buf_op.load_limits()
    results = {corner["name"]: good_figures() for corner in corners}
    with pytest.raises(StudyError, match=f"quoted at {FAST} need that corner"):
        run_buf_op.write_report(tmp_path / "buf_op.md", corners, results, good_sweep(corners), windows, [], [], RUN,
                                run_buf_op.opstudy.load_signoff(FIRST_TAILS))
    assert not (tmp_path / "buf_op.md").exists()


def test_report_gives_the_tail_sizes_before_the_first_sizing(tmp_path):
    text = report_text(tmp_path)
    assert text.index("## Results") < text.index("## Tail size") < text.index("## First sizing, with a stand-in bias")
    assert ("| 43.52 | 0.13 | 16 | 10.88 | 4 | 385.5 | 0.310 | 0.1668 | 0.381 "
            "| 385.5 | 0.310 | 0.1668 | 0.381 | 385.5 | 0.310 | 0.1668 | 0.381 | meets |") in text
    assert "| 130.56 | 0.3 | 48 | 32.64 | 12 |" in text
    assert "is 43.52/0.13 in 16 fingers, with a greatest tail Vdsat of 0.1668 V" in text
    assert "| 120 | 48 | 2.5 | 15, 6 | 419.3 | 378.8 |" in text


def test_report_names_the_rule_targets_a_size_misses(tmp_path):
    corners, _ = run_buf_op.load_limits(measured=run_buf_op.MEASURED)
    sweep = good_sweep(corners)
    sweep[0][1][TYPICAL]["swing_v"] = 0.33
    sweep[0][1][SLOW].update(tail_vdsat_v=0.18, cross_tail_vdsat_v=0.18)
    sweep[1][1][FAST]["tail_ua"] = 460.1
    text = report_text(tmp_path, sweep=sweep)
    assert (f"| swing_v at {TYPICAL} and tail_vdsat_v, cross_tail_vdsat_v at {SLOW} |\n"
            "| 54.4 | 0.13 | 20 |") in text
    assert f"| tail_ua at {FAST} (measured only) |\n| 65.28 | 0.13 | 24 |" in text
    assert "is 54.4/0.13 in 20 fingers" in text


def test_report_lists_the_misses(tmp_path):
    text = report_text(tmp_path, misses=[f"{SLOW}: replica_ratio 1.02 is more than 1 % from 1"],
                       measured=[f"{FAST}: tail_ua 461 is outside 340 to 460"])
    assert f"at locked corners:\n\n- {SLOW}: replica_ratio 1.02 is more than 1 % from 1\n" in text
    assert f"at corners measured only:\n\n- {FAST}: tail_ua 461 is outside 340 to 460\n" in text
    assert "meets every target." not in text


def test_report_with_a_miss_at_the_measured_corner_alone(tmp_path):
    text = report_text(tmp_path, measured=[f"{FAST}: tail_ua 461 is outside 340 to 460"])
    assert "Every locked corner meets every target." in text


def run_main(tmp_path, *extra, signoff=FIRST_TAILS):
    return run_buf_op.main(["--report", str(tmp_path / "buf_op.md"), "--signoff", str(signoff), *extra])


def fake_study(monkeypatch, tmp_path, figures):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(run_buf_op, "ngspice_version", lambda ngspice: "ngspice-45")
    monkeypatch.setattr(run_buf_op, "run_corner", lambda corner, ngspice, pdk_root: dict(figures))
    monkeypatch.setattr(run_buf_op, "run_size", lambda size, corner, ngspice, pdk_root: dict(figures))


def test_driver_names_a_missed_target(tmp_path, monkeypatch, capsys):
    figures = good_figures()
    figures["replica_ratio"] = 1.02
    fake_study(monkeypatch, tmp_path, figures)
    assert run_main(tmp_path) == 1
    out = capsys.readouterr().out
    assert f"buf_op: MISS {SLOW}: replica_ratio 1.02 is more than 1 % from 1" in out
    assert f"buf_op: MISS (measured only) {FAST}: replica_ratio 1.02 is more than 1 % from 1" in out
    assert "buf_op: FAIL, 2 targets missed, 1 missed at corners measured only" in out


def test_driver_runs_every_tail_size(tmp_path, monkeypatch, capsys):
    fake_study(monkeypatch, tmp_path, good_figures())
    assert run_main(tmp_path, "--jobs", "3") == 0
    out = capsys.readouterr().out
    runs = 3 * (1 + len(run_buf_op.TAIL_SIZES))
    assert f"buf_op: ngspice-45, 3 corners ({TYPICAL}, {SLOW}, {FAST} (measured only)), {runs} runs on 3 jobs" in out
    assert f"({runs} of {runs})" in out
    for size in run_buf_op.TAIL_SIZES:
        assert f"buf_op: tail {run_buf_op.size_name(size)} meets the rule\n" in out
        assert f"buf_op: tail {run_buf_op.size_name(size)} at {FAST}: tail 385.5 uA" in out
    assert "buf_op: The smallest size in the table that meets the rule" in out
    assert "buf_op: PASS, 0 targets missed" in out


def test_driver_without_the_fast_corner_cannot_place_the_signoff_tails(tmp_path, monkeypatch, capsys):
    fake_study(monkeypatch, tmp_path, good_figures())
    assert run_main(tmp_path, "--measured", "") == 1
    assert f"buf_op: FAIL the signoff tails quoted at {FAST} need that corner" in capsys.readouterr().out
    assert not (tmp_path / "buf_op.md").exists()


@pytest.mark.parametrize("name, message", [
    ("absent.toml", "absent.toml: no such file"),
    ("garbled.toml", "garbled.toml"),
    ("tail_zero_ua.toml", "tail 1 has ua 0, which is not positive"),
    ("extracted_no_instance.toml", "cml_bias_1 has no instance XMNZ"),
])
def test_driver_stops_on_a_bad_signoff_tails_file(tmp_path, monkeypatch, capsys, name, message):
    fake_study(monkeypatch, tmp_path, good_figures())
    assert run_main(tmp_path, signoff=SIGNOFF_CASES / name) == 1
    out = capsys.readouterr().out
    assert message in out and "runs on" not in out
    assert not (tmp_path / "buf_op.md").exists()


def test_driver_reads_the_signoff_tails_file_named_at_the_call(tmp_path, monkeypatch):
    fake_study(monkeypatch, tmp_path, good_figures())
    tails = tmp_path / "tails.toml"
    shutil.copy(SIGNOFF_CASES / "drawn.toml", tails)
    monkeypatch.setattr(run_buf_op.opstudy, "SIGNOFF", tails)
    assert run_buf_op.main(["--report", str(tmp_path / "buf_op.md")]) == 0
    text = (tmp_path / "buf_op.md").read_text()
    assert "are quoted here and not run by this study, and are of the cells as drawn." in text
    assert f"| buf_tail | {SLOW} | 375.5 | 340 | 35.5 | 10.4 |" in text


def test_driver_stops_on_a_size_without_a_replica(tmp_path, monkeypatch, capsys):
    fake_study(monkeypatch, tmp_path, good_figures())
    monkeypatch.setattr(run_buf_op, "TAIL_SIZES", ((0.13, 28), (0.13, 30)))
    assert run_main(tmp_path) == 1
    assert "30 is not a multiple of 4" in capsys.readouterr().out
    assert not (tmp_path / "buf_op.md").exists()


# Tail-size copies

def changed_lines(before, after):
    return [pair for pair in zip(before.splitlines(), after.splitlines()) if pair[0] != pair[1]]


@pytest.mark.parametrize("size, tail, replica", [
    ((0.13, 24), "w=65.28u l=0.13u ng=24", "w=16.32u l=0.13u ng=6"),
    ((0.3, 48), "w=130.56u l=0.3u ng=48", "w=32.64u l=0.3u ng=12"),
])
def test_copies_replace_the_tail_and_the_replica(size, tail, replica):
    cell, bias = run_buf_op.CELL.read_text(), run_buf_op.BIAS.read_text()
    buffer, sense = run_buf_op.size_copies(size)
    assert changed_lines(cell, buffer) == [(next(line for line in cell.splitlines() if line.startswith("XM3 ")),
                                            f"XM3 tail VBN VSS VSS sg13_lv_nmos {tail} m=1")]
    drawn, _ = run_buf_op.opstudy.sense_copy(run_buf_op.BIAS, run_buf_op.SENSE)
    assert changed_lines(drawn, sense) == [(next(line for line in drawn.splitlines() if line.startswith("XMNT ")),
                                            f"XMNT T VBN xmnt_s VSS sg13_lv_nmos {replica} m=1")]
    assert (run_buf_op.CELL.read_text(), run_buf_op.BIAS.read_text()) == (cell, bias)


def test_every_listed_size_can_be_copied():
    for size in run_buf_op.TAIL_SIZES:
        run_buf_op.size_copies(size)


@pytest.mark.parametrize("fingers", [26, 30])
def test_tail_without_a_quarter_of_its_fingers_fails(fingers):
    with pytest.raises(StudyError, match=f"{fingers} is not a multiple of 4"):
        run_buf_op.size_copies((0.13, fingers))


def test_buffer_without_its_tail_fails(tmp_path):
    cell = tmp_path / "cml_buf_1.spice"
    cell.write_text(run_buf_op.CELL.read_text().replace("XM3 tail", "XM4 tail"))
    with pytest.raises(StudyError, match="cml_buf_1 has no instance XM3"):
        run_buf_op.size_copies((0.13, 28), cell=cell)


def test_bias_cell_without_its_replica_fails(tmp_path):
    bias = tmp_path / "cml_bias_1.spice"
    bias.write_text(run_buf_op.BIAS.read_text().replace("XMNT T", "XMNU T"))
    with pytest.raises(StudyError, match="cml_bias_1 has no instance XMNT"):
        run_buf_op.size_copies((0.13, 28), bias=bias)


def test_tail_with_sizes_on_a_continuation_line_fails(tmp_path):
    cell = tmp_path / "cml_buf_1.spice"
    cell.write_text(run_buf_op.CELL.read_text().replace("l=0.13u ng=28 m=1", "l=0.13u\n+ ng=28 m=1"))
    with pytest.raises(StudyError, match="XM3 does not give ng on its first line"):
        run_buf_op.size_copies((0.13, 28), cell=cell)


# Tail-size rule

NAMES = ("typ_1p20V_25C", "slow_1p08V_125C")


def size_results(changes=None):
    """Return good figures at both corners, with changes given as {(corner index, figure): value}."""
    results = {name: good_figures() for name in NAMES}
    for (corner, name), value in (changes or {}).items():
        results[NAMES[corner]][name] = value
    return results


@pytest.mark.parametrize("corner", [0, 1])
@pytest.mark.parametrize("name, inside, past", [
    ("tail_ua", 340.0, 339.9), ("tail_ua", 460.0, 460.1), ("swing_v", 0.34, 0.3399), ("swing_v", 0.46, 0.4601),
    ("tail_vdsat_v", 0.17, 0.1701), ("cross_tail_vdsat_v", 0.17, 0.1701),
])
def test_size_rule_bounds(corner, name, inside, past):
    assert run_buf_op.size_misses(size_results({(corner, name): inside}), WINDOWS) == []
    misses = run_buf_op.size_misses(size_results({(corner, name): past}), WINDOWS)
    assert len(misses) == 1 and misses[0].startswith(f"{NAMES[corner]}: {name} ")


@pytest.mark.parametrize("corner", [0, 1])
@pytest.mark.parametrize("prefix", ["", "cross_"])
def test_size_with_its_tail_at_the_knee_fails(corner, prefix):
    changes = {(corner, f"{prefix}tail_vdsat_v"): 0.15, (corner, f"{prefix}tail_vds_v"): 0.15}
    assert run_buf_op.size_misses(size_results(changes), WINDOWS) == [
        f"{NAMES[corner]}: {prefix}tail_vds_v 0.15 is not above its Vdsat 0.15"]
    changes[(corner, f"{prefix}tail_vds_v")] = 0.1501
    assert run_buf_op.size_misses(size_results(changes), WINDOWS) == []


def test_size_rule_leaves_out_the_replica_targets():
    results = size_results({(1, "replica_ratio"): 1.02})
    assert run_buf_op.size_misses(results, WINDOWS) == []
    assert run_buf_op.judge(results[NAMES[1]], WINDOWS) != []


def test_size_rule_at_the_locked_corners_leaves_out_the_measured_one():
    results = {name: good_figures() for name in (TYPICAL, SLOW, FAST)}
    results[FAST]["tail_ua"] = 460.1
    assert run_buf_op.size_misses(results, WINDOWS, (TYPICAL, SLOW)) == []
    assert run_buf_op.size_misses(results, WINDOWS) == [f"{FAST}: tail_ua 460.1 is outside 340 to 460"]
    sweep = [((0.13, 24), results), ((0.13, 28), {name: good_figures() for name in results})]
    assert run_buf_op.smallest_passing(sweep, WINDOWS, (TYPICAL, SLOW)) == (0.13, 24)
    assert run_buf_op.smallest_passing(sweep, WINDOWS) == (0.13, 28)


@pytest.mark.parametrize("first, second", [(0.161, 0.162), (0.162, 0.161)])
@pytest.mark.parametrize("prefix", ["", "cross_"])
def test_worst_vdsat_is_the_greatest(first, second, prefix):
    changes = {(corner, name): 0.15 for corner in (0, 1) for name in ("tail_vdsat_v", "cross_tail_vdsat_v")}
    changes.update({(0, f"{prefix}tail_vdsat_v"): first, (1, f"{prefix}tail_vdsat_v"): second})
    results = size_results(changes)
    assert run_buf_op.worst_vdsat(results) == (max(first, second), NAMES[0] if first > second else NAMES[1])


def sweep_of(sizes, failing=()):
    return [(size, size_results({(1, "tail_vdsat_v"): 0.18} if size in failing else None)) for size in sizes]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sizes, failing, smallest", [
    (((0.13, 20), (0.13, 24), (0.13, 28)), ((0.13, 20),), (0.13, 24)),
    (((0.13, 36), (0.3, 32)), (), (0.13, 36)),
    (((0.13, 24), (0.3, 48)), ((0.13, 24),), (0.3, 48)),
    (((0.13, 20), (0.13, 24)), ((0.13, 20), (0.13, 24)), None),
])
def test_smallest_passing_size_is_the_least_gate_area(order, sizes, failing, smallest):
    assert run_buf_op.smallest_passing(sweep_of(sizes[::order], failing), WINDOWS) == smallest


def tail(l, ng):
    return Instance("XM3", "sg13_lv_nmos", {}, round(ng * 2.72, 6), l, ng, 2.72, 1)


def test_verdict_places_the_drawn_tail_against_the_smallest_size_and_the_bound():
    sweep = sweep_of(((0.13, 20), (0.13, 24), (0.13, 28)), ((0.13, 20),))
    sweep[1][1][NAMES[1]]["tail_vdsat_v"] = 0.1699
    drawn = size_results({(1, "tail_vdsat_v"): 0.1669})
    text = run_buf_op.size_verdict(sweep, drawn, WINDOWS, tail(0.13, 28))
    assert "is 65.28/0.13 in 24 fingers, with a greatest tail Vdsat of 0.1699 V (slow_1p08V_125C), 0.1 mV under" in text
    assert "The drawn XM3 (76.16/0.13 in 28 fingers) has a greatest tail Vdsat of 0.1669 V (slow_1p08V_125C), " \
           "3.0 mV under that of the smallest passing size and 3.1 mV under the 0.17 V bound." in text


def test_verdict_on_a_drawn_tail_of_the_smallest_size():
    sweep = sweep_of(((0.13, 24), (0.13, 28)))
    text = run_buf_op.size_verdict(sweep, size_results(), WINDOWS, tail(0.13, 24))
    assert "The drawn XM3 is that size, and its run gives a greatest tail Vdsat of 0.1668 V" in text


def test_verdict_with_no_passing_size_gives_the_drawn_tail_over_the_bound():
    sweep = sweep_of(((0.13, 20),), ((0.13, 20),))
    drawn = size_results({(1, "cross_tail_vdsat_v"): 0.1712})
    text = run_buf_op.size_verdict(sweep, drawn, WINDOWS, tail(0.13, 20))
    assert text.startswith("No size in the table meets the rule.")
    assert "0.1712 V (slow_1p08V_125C), 1.2 mV over the 0.17 V bound." in text


# Runs

def fake_ngspice(tmp_path, code, text=""):
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!{sys.executable}\nimport sys\nprint({text!r})\nsys.exit({code})\n")
    script.chmod(0o755)
    return str(script)


CORNER = {"name": "typ_1p20V_25C", "mos": "mos_tt", "res": "res_typ", "vdd": 1.2, "temp": 25.0}


def test_ngspice_exit_status_fails(tmp_path, pdk):
    ngspice = fake_ngspice(tmp_path, 1, case("slow.out"))
    with pytest.raises(StudyError, match="exited with 1"):
        run_buf_op.run_corner(CORNER, ngspice, pdk)


def test_silent_ngspice_fails(tmp_path, pdk):
    ngspice = fake_ngspice(tmp_path, 0)
    with pytest.raises(StudyError, match="missing"):
        run_buf_op.run_corner(CORNER, ngspice, pdk)


FAKE = ROOT / "tests" / "cases" / "fake_ngspice"


def test_size_run_gives_its_figures(pdk, monkeypatch):
    monkeypatch.setenv("FAKE_OUTPUT", str(CASES / "slow.out"))
    figures = run_buf_op.run_size((0.13, 24), CORNER, str(FAKE), pdk)
    assert figures["tail_ua"] == pytest.approx(385.546)


def test_failed_size_run_keeps_its_copies(pdk, monkeypatch):
    cell, bias = run_buf_op.CELL.read_text(), run_buf_op.BIAS.read_text()
    monkeypatch.setenv("FAKE_OUTPUT", str(CASES / "slow.out"))
    monkeypatch.setenv("FAKE_STATUS", "1")
    with pytest.raises(StudyError, match="exited with 1") as error:
        run_buf_op.run_size((0.13, 24), CORNER, str(FAKE), pdk)
    folder = Path(str(error.value).rsplit("run folder ", 1)[1].rstrip(")"))
    assert "\nXM3 tail VBN VSS VSS sg13_lv_nmos w=65.28u l=0.13u ng=24 m=1\n" in \
        (folder / "cml_buf_1.spice").read_text()
    assert "\nXMNT T VBN xmnt_s VSS sg13_lv_nmos w=16.32u l=0.13u ng=6 m=1\n" in \
        (folder / "cml_bias_1_sense.spice").read_text()
    assert (run_buf_op.CELL.read_text(), run_buf_op.BIAS.read_text()) == (cell, bias)


def test_size_run_on_a_wrong_copy_fails(tmp_path, pdk, monkeypatch):
    output = tmp_path / "wide.out"
    output.write_text(case("slow.out").replace("width_ratio 4", "width_ratio 4.5"))
    monkeypatch.setenv("FAKE_OUTPUT", str(output))
    message = "copy of 65.28/0.13 in 24 fingers is not as written: width_ratio 4.5 is not 4"
    with pytest.raises(StudyError, match=message):
        run_buf_op.run_size((0.13, 24), CORNER, str(FAKE), pdk)


def test_missing_spiceinit_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, 0, case("slow.out"))
    with pytest.raises(StudyError, match=r"\.spiceinit: no such file"):
        run_buf_op.run_corner(CORNER, ngspice, tmp_path / "nokit")


def test_absent_ngspice_fails(tmp_path, pdk, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    assert run_main(tmp_path, "--ngspice", str(tmp_path / "absent")) == 1
    assert "cannot start" in capsys.readouterr().out
    assert not (tmp_path / "buf_op.md").exists()


def test_unset_pdk_root_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert run_buf_op.main([]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().out


# Kit runs

def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the kit for the ngspice runs"
    assert shutil.which("ngspice"), "ngspice must be installed for the ngspice runs"
    return root


def test_unknown_corner_section_fails_in_ngspice():
    corners, _ = run_buf_op.load_limits(CASES / "nokit_corner.toml")
    with pytest.raises(StudyError, match="nokit_corner: ngspice exited"):
        run_buf_op.run_corner(corners[0], "ngspice", kit_root())


def test_study_meets_its_targets_at_every_corner(tmp_path, capsys):
    kit_root()
    report = tmp_path / "buf_op.md"
    status = run_main(tmp_path, "--jobs", "3")
    out = capsys.readouterr().out
    print(out)
    assert status == 0, out
    assert f"drawn at {TYPICAL} finished" in out and f"drawn at {FAST} finished" in out
    assert "buf_op: PASS" in out
    text = report.read_text()
    assert "Every corner meets every target." in text
    assert "| 76.16 | 0.13 | 28 | 19.04 | 7 |" in text
    assert next(line for line in text.splitlines() if line.startswith("| 76.16 | 0.13 | 28 |")).endswith("| meets |")
    assert "The smallest size in the table that meets the rule" in text
