# Start-up check

import os
import shutil
from pathlib import Path

import pytest

from spandiff.char import startup
from spandiff.char.spice import CharError, load_corners
from spandiff.netlist import read_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "startup"
BIAS = ROOT / "cells" / "cml_bias_1.spice"
FAKE = ROOT / "tests" / "cases" / "fake_ngspice"
CORNERS = ROOT / "tests" / "cases" / "corners"
SMALL = CASES / "no_dead_lines.spice"
DEAD = {"nb": "VSS", "pg": "VDD"}
TYPICAL = {"name": "typ", "process": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "vdd": 1.2, "temp": 25.0}


# Kick against the supply current

@pytest.mark.parametrize("kick", [2.0, 2.02])
def test_kick_of_at_least_one_percent_passes(kick):
    assert startup.judge(200.0, kick) is None


def test_kick_just_below_one_percent_fails():
    reason = startup.judge(200.0, 1.98)
    assert reason.startswith("no start-up") and "1.98 uA" in reason and "200 uA" in reason


@pytest.mark.parametrize("supply", [0.0, -3.0])
def test_cell_without_supply_current_fails(supply):
    assert "no operating point" in startup.judge(supply, 50.0)


# Held copy and decks

def test_held_copy_writes_the_instances_of_the_cell():
    cell = read_netlist(BIAS)
    name, ports, text = startup.held_copy(cell, DEAD)
    assert name == "cml_bias_1_held" and ports == ["VBN", "VDD", "VSS", "nb", "pg"]
    lines = text.splitlines()
    assert lines[1] == ".subckt cml_bias_1_held VBN VDD VSS nb pg" and lines[-1] == ".ends cml_bias_1_held"
    original = [line for line in BIAS.read_text().splitlines() if line.startswith("X")]
    assert lines[2:-1] == original


def test_held_deck_counts_each_kick_away_from_its_level():
    deck = startup.held_deck("cml_bias_1_held", ["VBN", "VDD", "VSS", "nb", "pg"], DEAD)
    assert "\nVDEAD1 dead_1 0 0\n" in deck and "\nVDEAD2 dead_2 0 {vdd}\n" in deck
    assert "\nXCELL open_1 vdd vss dead_1 dead_2 cml_bias_1_held\n" in deck
    assert "\nlet kick_1_ua = i(vdead1) * 1e6\n" in deck
    assert "\nlet kick_2_ua = -i(vdead2) * 1e6\n" in deck


def test_alone_deck_leaves_the_other_ports_open():
    deck = startup.alone_deck(read_netlist(BIAS), DEAD)
    assert "\nXCELL open_1 vdd vss cml_bias_1\n" in deck and "\nlet supply_ua = -i(vdd) * 1e6\n" in deck


def test_alone_deck_measures_each_dead_net_away_from_its_level():
    deck = startup.alone_deck(read_netlist(BIAS), DEAD)
    assert "\nlet clear_1_v = v(xcell.nb)\n" in deck
    assert "\nlet clear_2_v = v(vdd) - v(xcell.pg)\n" in deck


@pytest.mark.parametrize("dead, message", [
    ({"nb": "VSS", "floating_pg": "VDD"}, "dead net floating_pg is not in small_ref"),
    ({"VBN": "VSS"}, "dead net VBN is a port of small_ref"),
    ({"VDD": "VSS"}, "dead net VDD is a port of small_ref"),
    ({"nb": "GND"}, "held at GND, not at VDD or VSS"),
])
def test_bad_dead_net_fails(dead, message):
    with pytest.raises(CharError, match=message):
        startup.check_dead(read_netlist(SMALL), dead, SMALL)


# Runs with a stand-in for ngspice

def fake_check(tmp_path, pdk, monkeypatch, output, status=0, netlist=SMALL):
    monkeypatch.setenv("FAKE_OUTPUT", str(CASES / output))
    monkeypatch.setenv("FAKE_STATUS", str(status))
    cell = read_netlist(SMALL)
    return startup.check_corner(netlist, cell, DEAD, TYPICAL, tmp_path / "run", pdk, str(FAKE))


def test_run_gives_the_supply_current_and_each_kick(tmp_path, pdk, monkeypatch):
    supply, kicks = fake_check(tmp_path, pdk, monkeypatch, "kick_above.out")
    assert supply == 200.0 and kicks == {"nb": 0.5, "pg": 1.52}
    assert startup.judge(supply, sum(kicks.values())) is None
    for name in ("alone.sp", "held.sp", "small_ref_held.spice", "alone/run.sp", "held/run.sp"):
        assert (tmp_path / "run" / name).is_file()


@pytest.mark.parametrize("output, net", [("alone_nb_dead.out", "nb"), ("alone_pg_dead.out", "pg")])
def test_alone_run_in_its_dead_state_fails(tmp_path, pdk, monkeypatch, output, net):
    with pytest.raises(CharError, match=f"leaves {net} 0.119 V from .*not the working state"):
        fake_check(tmp_path, pdk, monkeypatch, output)


def test_alone_run_just_clear_of_its_dead_state_passes(tmp_path, pdk, monkeypatch):
    supply, kicks = fake_check(tmp_path, pdk, monkeypatch, "alone_just_clear.out")
    assert supply == 200.0 and startup.judge(supply, sum(kicks.values())) is None


def test_run_with_a_kick_just_below_one_percent_fails(tmp_path, pdk, monkeypatch):
    supply, kicks = fake_check(tmp_path, pdk, monkeypatch, "kick_below.out")
    assert startup.judge(supply, sum(kicks.values())).startswith("no start-up")


@pytest.mark.parametrize("output, status, message", [
    ("garbled.out", 0, "supply_ua has no number"),
    ("error_line.out", 0, "ngspice reported"),
    ("kick_above.out", 1, "exited with 1"),
    ("missing_kick.out", 0, "0 values for kick_2_ua"),
    ("supply_twice.out", 0, "2 values for supply_ua"),
    ("missing_clearance.out", 0, "0 values for clear_2_v"),
])
def test_bad_run_fails(tmp_path, pdk, monkeypatch, output, status, message):
    with pytest.raises(CharError, match=message):
        fake_check(tmp_path, pdk, monkeypatch, output, status)


def test_missing_netlist_fails(tmp_path, pdk, monkeypatch):
    with pytest.raises(CharError, match="cannot read the file"):
        startup.load_cell(tmp_path / "absent.spice")
    with pytest.raises(CharError, match="no such file"):
        fake_check(tmp_path, pdk, monkeypatch, "kick_above.out", netlist=tmp_path / "absent.spice")


def test_command_with_a_missing_netlist_fails(tmp_path, pdk, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    assert startup.main([str(tmp_path / "absent.spice"), "--folder", str(tmp_path), "--ngspice", str(FAKE)]) == 1
    assert "startup: FAIL" in capsys.readouterr().out


def test_command_without_pdk_root_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert startup.main([str(SMALL)]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().out


# Dead nets from the netlist

def test_dead_lines_give_the_held_nets():
    cell, dead = startup.load_cell(CASES / "dead_lines.spice")
    assert cell.name == "small_ref" and dead == DEAD


def test_cell_without_dead_lines_fails():
    with pytest.raises(CharError, match=r"small_ref has no \*@ dead lines"):
        startup.load_cell(SMALL)


def test_dead_net_not_in_the_cell_fails():
    with pytest.raises(CharError, match="floating_pg"):
        startup.load_cell(CASES / "dead_not_in_cell.spice")


@pytest.mark.parametrize("output, status, word", [("kick_above.out", 0, "PASS"), ("kick_below.out", 1, "no start-up")])
def test_command_judges_the_kick(tmp_path, pdk, monkeypatch, capsys, output, status, word):
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    monkeypatch.setenv("FAKE_OUTPUT", str(CASES / output))
    monkeypatch.setenv("FAKE_STATUS", "0")
    assert startup.main([str(CASES / "dead_lines.spice"), "--folder", str(tmp_path), "--ngspice", str(FAKE)]) == status
    assert word in capsys.readouterr().out


def test_command_runs_at_the_measured_corners(tmp_path, pdk, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    monkeypatch.setenv("FAKE_OUTPUT", str(CASES / "kick_above.out"))
    monkeypatch.setenv("FAKE_STATUS", "0")
    assert startup.main([str(CASES / "dead_lines.spice"), "--folder", str(tmp_path), "--ngspice", str(FAKE),
                         "--measured", str(CORNERS / "fast.toml")]) == 0
    out = capsys.readouterr().out
    assert "3 corners (typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C (measured, not locked))" in out
    assert "startup: fast_1p32V_m40C: supply 200 uA" in out
    deck = (tmp_path / "small_ref" / "fast_1p32V_m40C" / "alone" / "run.sp").read_text()
    assert ".temp -40" in deck and ".param vdd=1.32" in deck and "res_bcs" in deck


def test_command_with_a_bad_measured_file_fails(tmp_path, pdk, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    status = startup.main([str(CASES / "dead_lines.spice"), "--folder", str(tmp_path / "runs"),
                           "--ngspice", str(FAKE), "--measured", str(CORNERS / "garbled.toml")])
    assert status == 1
    assert f"startup: FAIL {CORNERS / 'garbled.toml'}: " in capsys.readouterr().out
    assert not (tmp_path / "runs").exists()


def test_command_reads_the_project_measured_corners_by_default(tmp_path, pdk, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    monkeypatch.setenv("FAKE_OUTPUT", str(CASES / "kick_above.out"))
    monkeypatch.setenv("FAKE_STATUS", "0")
    assert startup.main([str(CASES / "dead_lines.spice"), "--folder", str(tmp_path), "--ngspice", str(FAKE)]) == 0
    names = sorted(corner["name"] for corner in load_corners(startup.LIMITS, startup.MEASURED))
    assert sorted(path.name for path in (tmp_path / "small_ref").iterdir()) == names


# Kit runs

def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the kit for the ngspice runs"
    assert shutil.which("ngspice"), "ngspice must be installed for the ngspice runs"
    return root


def test_bias_cell_starts_up(tmp_path, capsys):
    kit_root()
    status = startup.main([str(BIAS), "--folder", str(tmp_path)])
    out = capsys.readouterr().out
    print(out)
    assert status == 0, out
    assert "startup: PASS" in out


def test_bias_cell_without_its_start_up_fails(tmp_path, capsys):
    kit_root()
    copy = tmp_path / "cml_bias_1.spice"
    lines = BIAS.read_text().splitlines()
    copy.write_text("\n".join(line for line in lines if not line.startswith(("XMS1 ", "XMS2 ", "XMS3 "))) + "\n")
    status = startup.main([str(copy), "--folder", str(tmp_path / "runs")])
    out = capsys.readouterr().out
    print(out)
    assert status == 1, out
    corners = load_corners(startup.LIMITS, startup.MEASURED)
    for corner in corners:
        assert f"startup: FAIL {corner['name']}: no start-up" in out
