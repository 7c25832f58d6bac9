# cml_bias_1 operating-point driver

import datetime
import importlib.util
import os
import shutil
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bias_op"
LIMITS_CASES = ROOT / "tests" / "cases" / "buf_op"

spec = importlib.util.spec_from_file_location("run_bias_op", ROOT / "study" / "run_bias_op.py")
run_bias_op = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_bias_op)
StudyError = run_bias_op.StudyError
opstudy = run_bias_op.opstudy

WINDOWS = {"swing_v": (0.34, 0.46), "tail_ua": (340.0, 460.0)}
STARTUP_MAX = 1000.0
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"


def case(name):
    return (CASES / name).read_text()


def slow_figures():
    return run_bias_op.parse_output(case("slow.out"), "")


def typical_figures():
    return run_bias_op.parse_output(case("typ.out"), "")


@pytest.fixture(autouse=True)
def run_folders(tmp_path, monkeypatch):
    # Keep the run folders of failing runs inside the test's own folder.
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))


# Limits file

def test_limits_file_gives_corners_windows_and_start_up():
    corners, windows, startup_max = run_bias_op.load_limits()
    assert [corner["name"] for corner in corners] == [TYPICAL, SLOW]
    assert windows == WINDOWS
    assert startup_max == STARTUP_MAX
    assert run_bias_op.corner_pair(corners) == (TYPICAL, SLOW)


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


def test_two_typical_corners_fail():
    corners, _, _ = run_bias_op.load_limits(CASES / "two_typical.toml")
    with pytest.raises(StudyError, match="2 corners with mos_tt"):
        run_bias_op.corner_pair(corners)


def test_missing_slow_corner_fails():
    corners, _, _ = run_bias_op.load_limits()
    with pytest.raises(StudyError, match="0 corners with mos_ss"):
        run_bias_op.corner_pair(corners[:1])


# Sense copy

def test_sense_copy_puts_each_source_on_a_port():
    original = run_bias_op.BIAS.read_text().splitlines()
    text, ports = opstudy.sense_copy(run_bias_op.BIAS, ("XMN1", "XMNT"))
    assert ports == ["xmn1_s", "xmnt_s"]
    lines = text.splitlines()
    assert "\n.subckt cml_bias_1 VBN VDD VSS xmn1_s xmnt_s\n" in text
    assert "\nXMN1 nb nb xmn1_s VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1\n" in text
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


# Simulator output

def test_good_output_gives_every_figure():
    figures = slow_figures()
    assert set(figures) == set(run_bias_op.FIGURES)
    assert figures["tail_ua"] == pytest.approx(385.546)
    assert figures["t_offset_mv"] == pytest.approx(-0.831437)
    assert figures["startup_ns"] == pytest.approx(112.901)


@pytest.mark.parametrize("name, message", [
    ("missing_figure.out", "missing.*ref_ua"),
    ("unit_figure.out", "t_offset_mv has no number"),
    ("empty_figure.out", "does not parse"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(StudyError, match=message):
        run_bias_op.parse_output(case(name), "")


def test_empty_output_fails():
    with pytest.raises(StudyError, match="missing"):
        run_bias_op.parse_output("", "")


def test_error_on_stderr_fails():
    with pytest.raises(StudyError, match="ngspice reported"):
        run_bias_op.parse_output(case("slow.out"), (LIMITS_CASES / "device_error.err").read_text())


def test_start_up_that_never_reaches_the_goal_names_its_target():
    with pytest.raises(StudyError, match="startup_ns: the tail does not reach 90 %"):
        run_bias_op.parse_output(case("no_startup.out"), case("no_startup.err"))


# Targets

def test_good_figures_meet_every_target():
    assert run_bias_op.judge(typical_figures(), WINDOWS, STARTUP_MAX, True) == []
    assert run_bias_op.judge(slow_figures(), WINDOWS, STARTUP_MAX, False) == []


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


# Report

def write_report(path, results, misses=()):
    corners, windows, startup_max = run_bias_op.load_limits()
    run_bias_op.write_report(path, corners, results, (TYPICAL, SLOW), windows, startup_max, list(misses),
                             "ngspice-45", datetime.date.today().isoformat())
    return path.read_text()


def test_report_gives_the_run_and_the_figures(tmp_path):
    text = write_report(tmp_path / "bias_op.md", {TYPICAL: typical_figures(), SLOW: slow_figures()})
    assert text.startswith("# cml_bias_1 operating-point study\n")
    assert f"Run on {datetime.date.today().isoformat()} with ngspice-45" in text
    assert "| Tail current (uA) | 412.0 | 385.5 |" in text
    assert "| Start-up time (ns) | 98.3 | 112.9 |" in text
    assert "The slow-to-typical ratio of the tail current is 0.936." in text
    assert "the reference current changes by -0.6 %" in text
    assert "| XMNS against XMN1 (mirror of nb) | 2.587 | 2.421 | -6.4 % |" in text
    assert "| Buffer tail against XMNT | 3.999 | 4.003 | +0.1 % |" in text
    assert text.rstrip().endswith("Both corners meet every target.")


def test_report_gives_the_drawn_tail_and_replica(tmp_path):
    text = write_report(tmp_path / "bias_op.md", {TYPICAL: typical_figures(), SLOW: slow_figures()})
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
        write_report(tmp_path / "bias_op.md", {TYPICAL: typical_figures(), SLOW: slow_figures()})


def test_report_lists_the_misses(tmp_path):
    text = write_report(tmp_path / "bias_op.md", {TYPICAL: typical_figures(), SLOW: slow_figures()},
                        ["slow_1p08V_125C: startup_ns 1200 is above 1000"])
    assert "- slow_1p08V_125C: startup_ns 1200 is above 1000" in text
    assert "Both corners meet every target." not in text


# Driver

def fake_study(monkeypatch, tmp_path, change):
    figures = {TYPICAL: typical_figures(), SLOW: slow_figures()}
    change(figures)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(run_bias_op, "ngspice_version", lambda ngspice: "ngspice-45")
    monkeypatch.setattr(run_bias_op, "run_corner", lambda corner, ngspice, pdk_root: dict(figures[corner["name"]]))


def test_driver_names_a_missed_corner_target(tmp_path, monkeypatch, capsys):
    fake_study(monkeypatch, tmp_path, lambda figures: figures[SLOW].update(startup_ns=1200.0))
    assert run_bias_op.main(["--report", str(tmp_path / "bias_op.md")]) == 1
    out = capsys.readouterr().out
    assert "bias_op: MISS slow_1p08V_125C: startup_ns 1200 is above 1000" in out
    assert "bias_op: FAIL, 1 targets missed" in out
    assert "startup_ns 1200 is above 1000" in (tmp_path / "bias_op.md").read_text()


def test_driver_names_a_missed_ratio(tmp_path, monkeypatch, capsys):
    fake_study(monkeypatch, tmp_path, lambda figures: figures[SLOW].update(tail_ua=figures[TYPICAL]["tail_ua"] * 1.121))
    assert run_bias_op.main(["--report", str(tmp_path / "bias_op.md")]) == 1
    assert "bias_op: MISS tail_ratio 1.121 is above 1.12" in capsys.readouterr().out


def test_driver_passes_good_figures(tmp_path, monkeypatch, capsys):
    fake_study(monkeypatch, tmp_path, lambda figures: None)
    assert run_bias_op.main(["--report", str(tmp_path / "bias_op.md")]) == 0
    assert "bias_op: PASS, 0 targets missed" in capsys.readouterr().out


# Runs

def fake_ngspice(tmp_path, code, text=""):
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!{sys.executable}\nimport sys\nprint({text!r})\nsys.exit({code})\n")
    script.chmod(0o755)
    return str(script)


CORNER = {"name": TYPICAL, "mos": "mos_tt", "res": "res_typ", "vdd": 1.2, "temp": 25.0}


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


def test_missing_spiceinit_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, 0, case("typ.out"))
    with pytest.raises(StudyError, match=r"\.spiceinit: no such file"):
        run_bias_op.run_corner(CORNER, ngspice, tmp_path / "nokit")


def test_absent_ngspice_fails(tmp_path, pdk, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    assert run_bias_op.main(["--ngspice", str(tmp_path / "absent"), "--report", str(tmp_path / "bias_op.md")]) == 1
    assert "cannot start" in capsys.readouterr().out
    assert not (tmp_path / "bias_op.md").exists()


def test_unset_pdk_root_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert run_bias_op.main([]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().out


# Kit runs

def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the kit for the ngspice runs"
    assert shutil.which("ngspice"), "ngspice must be installed for the ngspice runs"
    return root


def test_study_meets_its_targets_at_both_corners(tmp_path, capsys):
    kit_root()
    report = tmp_path / "bias_op.md"
    status = run_bias_op.main(["--report", str(report)])
    out = capsys.readouterr().out
    print(out)
    assert status == 0, out
    assert "running typ_1p20V_25C" in out and "running slow_1p08V_125C" in out
    assert "bias_op: PASS" in out
    assert "Both corners meet every target." in report.read_text()
