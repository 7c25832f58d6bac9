# Study driver test helpers

import importlib.util
import shutil
from pathlib import Path

import pytest

from spandiff.char.spice import CharError

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
FAST = "fast_1p32V_m40C"
NAMES = (TYPICAL, SLOW)


def load_runner(name):
    """Return the study runner study/<name>.py as a module."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "study" / f"{name}.py")
    runner = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(runner)
    return runner


def replace_line(text, start, line):
    """Return text with each line that starts with start replaced by line, or removed when line is None."""
    lines = [line if old.startswith(start) else old for old in text.splitlines()]
    return "\n".join(item for item in lines if item is not None) + "\n"


def write_limits(tmp_path, old, new):
    text = (ROOT / "signoff" / "spandiff.limits.toml").read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def spec_row(rows, name):
    return next(item for item in rows if item["name"] == name)


# Simulator output

def without_figure(parse, text, name):
    """Check that parse fails on text with the line of figure name removed."""
    with pytest.raises(CharError, match=f"missing from the ngspice output: {name}$"):
        parse(replace_line(text, f"{name} = ", None))


def with_garbled_figure(parse, text, name, value, message):
    """Check that parse fails with message on text in which figure name is given as value."""
    with pytest.raises(CharError, match=message):
        parse(replace_line(text, f"{name} = ", f"{name} = {value}"))


# Stand-in ngspice

def copy_cases(cases, tmp_path, pdk, monkeypatch):
    """Copy the output cases to a folder of their own and point the stand-in ngspice at it."""
    copy = tmp_path / "cases"
    shutil.copytree(cases, copy)
    monkeypatch.setenv("FAKE_CASES", str(copy))
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    monkeypatch.delenv("FAKE_STATUS", raising=False)
    return copy


def run_study(runner, cases, tmp_path, *extra):
    """Run a driver on the stand-in ngspice of its cases and return its status and the path of its report."""
    report = tmp_path / Path(runner.REPORT).name
    arguments = ["--ngspice", str(cases / "fake_ngspice"), "--report", str(report), "--scratch",
                 str(tmp_path / "scratch"), *extra]
    return runner.main(arguments), report


def bad_output_stops(study, cases, tmp_path, capsys, name, old, new, message):
    """Check that the driver stops without a report when the output case name has old replaced by new."""
    path = cases / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    status, report = study(tmp_path, "--jobs", "2")
    out = capsys.readouterr().out
    assert status == 1
    assert message in out and "run folder" in out
    assert not report.exists() and not Path(f"{report}.part").exists()


# Checks of every driver

class DriverChecks:
    """Tests that every study driver passes. A test class derived from it gives runner and cases."""

    def study(self, tmp_path, *extra):
        return run_study(self.runner, self.cases, tmp_path, *extra)

    @pytest.mark.parametrize("vds, expected", [(0.1669, "triode"), (0.167, "saturation"), (0.1671, "saturation")])
    def test_region_against_vdsat(self, vds, expected):
        assert self.runner.region(vds, 0.167) == expected

    def test_absent_limits_file_fails(self, tmp_path):
        with pytest.raises(self.runner.StudyError, match="no such file"):
            self.runner.load_limits(tmp_path / "absent.toml")

    def test_missing_reference_netlist_names_the_extract_command(self, tmp_path, fake, monkeypatch, capsys):
        monkeypatch.setattr(self.runner, "REFERENCE", tmp_path / "sg13g2_buf_1.spice")
        status, report = self.study(tmp_path)
        out = capsys.readouterr().out
        assert status == 1
        assert "sg13g2_buf_1.spice: no such file (run `signoff extract signoff/spandiff.toml sg13g2_buf_1` " \
               "to write it)" in out
        assert not report.exists()

    def test_ngspice_exit_status_stops_the_driver(self, tmp_path, fake, monkeypatch, capsys):
        monkeypatch.setenv("FAKE_STATUS", "1")
        status, report = self.study(tmp_path)
        assert status == 1
        assert "ngspice exited with 1" in capsys.readouterr().out
        assert not report.exists()

    def test_unset_pdk_root_fails(self, tmp_path, monkeypatch, capsys):
        monkeypatch.delenv("PDK_ROOT", raising=False)
        status, report = self.study(tmp_path)
        assert status == 1
        assert "PDK_ROOT is not set" in capsys.readouterr().out

    @pytest.mark.parametrize("jobs", ["0", "-1", "two"])
    def test_jobs_must_be_a_positive_count(self, tmp_path, jobs):
        with pytest.raises(SystemExit):
            self.study(tmp_path, "--jobs", jobs)
