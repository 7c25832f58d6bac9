# Scratch configuration for the measured corners

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from spandiff.char import measured
from spandiff.char.spice import load_corners

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measured"
CORNERS = ROOT / "tests" / "cases" / "corners"
LIMITS = "signoff/spandiff.limits.toml"
MEASURED = "signoff/measured_corners.toml"
CONFIG = "signoff/spandiff.toml"


def write(tmp_path, monkeypatch, capsys, limits=LIMITS, measured_file=CORNERS / "fast.toml", config=CONFIG):
    """Run the writer from the project's root into tmp_path/out; return its status and what it printed."""
    monkeypatch.chdir(ROOT)
    status = measured.main(["--limits", str(limits), "--measured", str(measured_file), "--config", str(config),
                            "--out", str(tmp_path / "out")])
    out = capsys.readouterr().out
    print(out)
    return status, out


# Written files

def test_limits_file_is_the_locked_text_followed_by_the_corner(tmp_path, monkeypatch, capsys):
    status, out = write(tmp_path, monkeypatch, capsys)
    assert status == 0 and "with fast_1p32V_m40C beyond the lock" in out
    locked = (ROOT / LIMITS).read_text()
    written = (tmp_path / "out" / "spandiff.limits.toml").read_text()
    assert written.startswith(locked)
    added = tomllib.loads(written[len(locked):])
    assert added == {"corner": [{"name": "fast_1p32V_m40C", "process": "ff", "vdd": 1.32, "temp": -40,
                                 "res": "bcs"}]}
    corners = load_corners(tmp_path / "out" / "spandiff.limits.toml")
    assert [corner["name"] for corner in corners] == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]


def test_configuration_points_at_the_scratch_limits_and_names_itself(tmp_path, monkeypatch, capsys):
    status, _ = write(tmp_path, monkeypatch, capsys)
    assert status == 0
    original = (ROOT / CONFIG).read_text().splitlines()
    written = (tmp_path / "out" / "spandiff-measured.toml").read_text().splitlines()
    include = f'include = "{(tmp_path / "out" / "spandiff.limits.toml").as_posix()}"'
    assert written == [include, 'name = "spandiff-measured"'] + original[1:]
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["spandiff-measured.toml",
                                                                           "spandiff.limits.toml"]


def test_defaults_read_signoff_and_write_build_measured(tmp_path, monkeypatch, capsys):
    for name in (LIMITS, CONFIG):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    shutil.copy(CORNERS / "fast.toml", tmp_path / MEASURED)
    monkeypatch.chdir(tmp_path)
    assert measured.main([]) == 0
    assert capsys.readouterr().out == ("measured: wrote build/measured/spandiff.limits.toml with fast_1p32V_m40C "
                                       "beyond the lock, and build/measured/spandiff-measured.toml\n")
    written = (tmp_path / "build" / "measured" / "spandiff-measured.toml").read_text()
    assert written.startswith('include = "build/measured/spandiff.limits.toml"\nname = "spandiff-measured"\n')


def test_signoff_reads_the_scratch_configuration(tmp_path, monkeypatch, capsys):
    assert shutil.which("signoff"), "signoff must be installed to read the scratch configuration"
    status, _ = write(tmp_path, monkeypatch, capsys)
    assert status == 0
    result = subprocess.run(["signoff", "validate", str(tmp_path / "out" / "spandiff-measured.toml")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr


# Refusals

@pytest.mark.parametrize("files, message", [
    ({"config": CASES / "no_include.toml"}, f'the line include = "{LIMITS}" is there 0 times, not once'),
    ({"config": CASES / "include_twice.toml"}, f'the line include = "{LIMITS}" is there 2 times, not once'),
    ({"config": CASES / "include_in_table.toml"}, f'the line include = "{LIMITS}" is not at the top level'),
    ({"config": CASES / "named.toml"}, "sets name = 'spandiff' already"),
    ({"config": CASES / "absent.toml"}, "absent.toml: no such file"),
    ({"measured_file": CASES / "absent.toml"}, "absent.toml: no such file"),
    ({"measured_file": CORNERS / "garbled.toml"}, "garbled.toml: "),
    ({"limits": CASES / "absent.toml"}, "absent.toml: no such file"),
    ({"limits": CORNERS / "garbled.toml"}, "garbled.toml: "),
    ({"measured_file": CORNERS / "typical_hotter.toml"}, "corner typ_1p20V_25C differs from the one in "
                                                         f"{LIMITS} in temp"),
    ({"measured_file": CASES / "all_locked.toml"}, f"every corner of {CASES / 'all_locked.toml'} is locked in "
                                                   f"{LIMITS}, and {CASES / 'all_locked.toml'} can go"),
])
def test_refusal_writes_nothing(tmp_path, monkeypatch, capsys, files, message):
    status, out = write(tmp_path, monkeypatch, capsys, **files)
    assert status == 1
    lines = out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("measured: FAIL ") and message in lines[0]
    assert not (tmp_path / "out").exists()


def test_refusal_leaves_earlier_files_as_they_were(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "out"
    folder.mkdir()
    for name in ("spandiff.limits.toml", "spandiff-measured.toml"):
        (folder / name).write_text("earlier\n")
    status, _ = write(tmp_path, monkeypatch, capsys, config=CASES / "no_include.toml")
    assert status == 1
    assert sorted(path.name for path in folder.iterdir()) == ["spandiff-measured.toml", "spandiff.limits.toml"]
    assert all((folder / name).read_text() == "earlier\n" for name in ("spandiff.limits.toml",
                                                                      "spandiff-measured.toml"))
