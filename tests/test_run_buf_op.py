# cml_buf_1 operating-point driver

import datetime
import importlib.util
import os
import shutil
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "buf_op"

spec = importlib.util.spec_from_file_location("run_buf_op", ROOT / "study" / "run_buf_op.py")
run_buf_op = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_buf_op)
StudyError = run_buf_op.StudyError

WINDOWS = {"swing_v": (0.34, 0.46), "tail_ua": (340.0, 460.0)}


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
    assert by_name["typ_1p20V_25C"] == {"name": "typ_1p20V_25C", "mos": "mos_tt", "res": "res_typ", "vdd": 1.2, "temp": 25.0}
    assert by_name["slow_1p08V_125C"] == {"name": "slow_1p08V_125C", "mos": "mos_ss", "res": "res_wcs", "vdd": 1.08, "temp": 125.0}
    assert windows == WINDOWS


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

def test_report_gives_the_run_and_the_figures(tmp_path):
    corners, windows = run_buf_op.load_limits()
    results = {corner["name"]: good_figures() for corner in corners}
    today = datetime.date.today().isoformat()
    run_buf_op.write_report(tmp_path / "buf_op.md", corners, results, windows, [], "ngspice-45", today)
    text = (tmp_path / "buf_op.md").read_text()
    assert text.startswith("# cml_buf_1 operating-point study\n")
    assert f"Run on {today} with ngspice-45" in text
    assert "| XM3 | sg13_lv_nmos | tail VBN VSS VSS | 130.56 | 0.3 | 48 | 2.72 |" in text
    assert "| Tail current (uA) | 385.5 | 360.6 | 385.5 | 360.6 |" in text
    assert "| replica_ratio | 1.0008 | 1.0008 |" in text
    assert "Both corners meet every target." in text


def test_report_lists_the_misses(tmp_path):
    corners, windows = run_buf_op.load_limits()
    results = {corner["name"]: good_figures() for corner in corners}
    misses = ["slow_1p08V_125C: replica_ratio 1.02 is more than 1 % from 1"]
    run_buf_op.write_report(tmp_path / "buf_op.md", corners, results, windows, misses, "ngspice-45",
                            datetime.date.today().isoformat())
    text = (tmp_path / "buf_op.md").read_text()
    assert "- slow_1p08V_125C: replica_ratio 1.02 is more than 1 % from 1" in text
    assert "Both corners meet every target." not in text


def test_driver_names_a_missed_target(tmp_path, monkeypatch, capsys):
    figures = good_figures()
    figures["replica_ratio"] = 1.02
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(run_buf_op, "ngspice_version", lambda ngspice: "ngspice-45")
    monkeypatch.setattr(run_buf_op, "run_corner", lambda corner, ngspice, pdk_root: dict(figures))
    assert run_buf_op.main(["--report", str(tmp_path / "buf_op.md")]) == 1
    out = capsys.readouterr().out
    assert "buf_op: MISS slow_1p08V_125C: replica_ratio 1.02 is more than 1 % from 1" in out
    assert "buf_op: FAIL, 2 targets missed" in out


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


def test_missing_spiceinit_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, 0, case("slow.out"))
    with pytest.raises(StudyError, match=r"\.spiceinit: no such file"):
        run_buf_op.run_corner(CORNER, ngspice, tmp_path / "nokit")


def test_absent_ngspice_fails(tmp_path, pdk, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    assert run_buf_op.main(["--ngspice", str(tmp_path / "absent"), "--report", str(tmp_path / "buf_op.md")]) == 1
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


def test_study_meets_its_targets_at_both_corners(tmp_path, capsys):
    kit_root()
    report = tmp_path / "buf_op.md"
    status = run_buf_op.main(["--report", str(report)])
    out = capsys.readouterr().out
    print(out)
    assert status == 0, out
    assert "running typ_1p20V_25C" in out and "running slow_1p08V_125C" in out
    assert "buf_op: PASS" in out
    assert "Both corners meet every target." in report.read_text()
