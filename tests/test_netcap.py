# Wiring capacitance of extracted nets

import os
import shutil
from pathlib import Path

import pytest

from spandiff.char import checks, netcap
from spandiff.char.spice import CharError, instantiated_subcircuits

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netcap"
FAKE = ROOT / "tests" / "cases" / "fake_ngspice"
TYPICAL = {"name": "typ", "process": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "vdd": 1.2, "temp": 25.0}


# Sum over the capacitors

def test_suffixes_and_continuation_lines_add_up():
    found = netcap.wiring(CASES / "suffixes.spice", "sums", "Y")
    print(f"Y: {found}")
    assert found["net"] == "Y"
    assert found["total_ff"] == pytest.approx(28.5)
    assert found["split_ff"] == pytest.approx({"VDD": 8.5, "VBN": 6.0, "A_N": 5.0, "A": 4.0, "tail": 3.0, "VSS": 2.0})
    assert list(found["split_ff"]) == ["VDD", "VBN", "A_N", "A", "tail", "VSS"]


def test_self_capacitor_counts_zero_and_is_reported():
    found = netcap.wiring(CASES / "suffixes.spice", "sums", "Y")
    assert found["shorted"] == ["C8"] and "Y" not in found["split_ff"]


def test_net_is_found_in_any_case():
    assert netcap.wiring(CASES / "suffixes.spice", "sums", "y")["total_ff"] == pytest.approx(28.5)


def test_other_net_sees_the_capacitor_from_its_side():
    found = netcap.wiring(CASES / "suffixes.spice", "sums", "tail")
    assert found["total_ff"] == pytest.approx(3.0) and found["split_ff"] == pytest.approx({"Y": 3.0})


@pytest.mark.parametrize("name", ["two_caps.spice", "two_caps_swapped.spice"])
def test_larger_capacitor_comes_first_in_either_order(name):
    found = netcap.wiring(CASES / name, "pair", "Y")
    assert found["total_ff"] == pytest.approx(5.0)
    assert list(found["split_ff"].items()) == [("VSS", pytest.approx(3.0)), ("VDD", pytest.approx(2.0))]


def test_schematic_has_no_wiring():
    for net in ("Y", "Y_N"):
        found = netcap.wiring(ROOT / "cells" / "cml_buf_1.spice", "cml_buf_1", net)
        assert (found["total_ff"], found["split_ff"], found["shorted"]) == (0.0, {}, [])


@pytest.mark.parametrize("name, cell, net, message", [
    ("absent.spice", "pair", "Y", "absent.spice: no such file"),
    ("two_caps.spice", "other", "Y", "no subcircuit other"),
    ("two_caps.spice", "pair", "Z", "subcircuit pair has no net Z"),
    ("bad_value.spice", "pair", "Y", r"bad_value.spice:4: capacitor C2 has the value '3x', which does not parse"),
    ("missing_terminal.spice", "pair", "Y", r"missing_terminal.spice:4: capacitor C2 has 2 fields after its name"),
    ("negative.spice", "pair", "Y", r"negative.spice:4: capacitor C2 has the negative value -3f"),
    ("twice.spice", "pair", "Y", r"twice.spice:5: subcircuit pair is defined twice"),
])
def test_bad_netlist_fails(name, cell, net, message):
    with pytest.raises(CharError, match=message):
        netcap.wiring(CASES / name, cell, net)


# Capacitor netlist for the AC run

def test_capacitor_netlist_grounds_every_other_net():
    text = netcap.wiring_netlist(CASES / "suffixes.spice", "sums", "Y")
    lines = text.splitlines()
    assert lines[1] == ".subckt wiring Y" and lines[-1] == ".ends wiring"
    assert sum(line.startswith("C") for line in lines) == 9
    assert "C7 Y  VDD 7e-15" in lines and "C8 Y Y 8f" in lines
    ties = sorted(line.split()[1] for line in lines if line.startswith("VTIE"))
    assert ties == sorted(["VDD", "VSS", "tail", "A", "A_N", "VBN"])
    assert all(line.split()[2:] == ["0", "0"] for line in lines if line.startswith("VTIE"))
    assert not any(line.startswith("XM1") for line in lines)


def test_deck_drives_the_wiring_subcircuit():
    assert instantiated_subcircuits(netcap.DECK.read_text()) == {"wiring"}


# AC runs with a stand-in for ngspice

def fake_simulate(tmp_path, pdk, monkeypatch, output, name="two_caps.spice"):
    monkeypatch.setenv("FAKE_OUTPUT", str(CASES / output) if output else "")
    monkeypatch.setenv("FAKE_STATUS", "0")
    return netcap.simulate(tmp_path / "net_cap_Y", CASES / name, "pair", "Y", TYPICAL, pdk, str(FAKE))


@pytest.mark.parametrize("name", ["two_caps.spice", "two_caps_swapped.spice"])
def test_stand_in_run_gives_its_figure(tmp_path, pdk, monkeypatch, name):
    assert fake_simulate(tmp_path, pdk, monkeypatch, "net_cap.out", name) == 5.02
    deck = (tmp_path / "net_cap_Y" / "run.sp").read_text()
    assert f".include {tmp_path / 'net_cap_Y.spice'}" in deck and "XWIRING probe wiring" in deck
    assert (tmp_path / "net_cap_Y" / ".spiceinit").is_file()
    netlist = (tmp_path / "net_cap_Y.spice").read_text()
    assert "C1 Y VDD 2f" in netlist and "C2 VSS Y 3f" in netlist


def test_stand_in_run_without_a_figure_fails(tmp_path, pdk, monkeypatch):
    with pytest.raises(CharError, match="Y capacitance run: no value for net_cap_ff"):
        fake_simulate(tmp_path, pdk, monkeypatch, None)


def test_stand_in_run_with_two_figures_fails(tmp_path, pdk, monkeypatch):
    with pytest.raises(CharError, match="2 values for net_cap_ff"):
        fake_simulate(tmp_path, pdk, monkeypatch, "net_cap_twice.out")


@pytest.mark.parametrize("name", ["two_caps.spice", "two_caps_swapped.spice"])
def test_stand_in_figure_is_judged_against_the_sum(tmp_path, pdk, monkeypatch, name):
    simulated = fake_simulate(tmp_path, pdk, monkeypatch, "net_cap.out", name)
    rows = checks.wiring_check("Y", simulated, netcap.wiring(CASES / name, "pair", "Y")["total_ff"])
    assert [row["passed"] for row in rows] == [True]
    assert rows[0]["figure"] == "wiring_ff" and rows[0]["rule"] == "within 1 %"


@pytest.mark.parametrize("summed, passed", [(5.0 * 1.0099, True), (5.0 * 1.0101, False), (5.0 * 0.9901, True),
                                            (5.0 * 0.9899, False)])
def test_wiring_check_just_past_its_tolerance(summed, passed):
    assert [row["passed"] for row in checks.wiring_check("Y", 5.0, summed)] == [passed]


def test_wiring_check_needs_a_capacitance():
    with pytest.raises(CharError, match="expected value .* is zero"):
        checks.wiring_check("Y", 0.0, 0.0)


# AC runs in ngspice with the kit

def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the kit for the ngspice runs"
    assert shutil.which("ngspice"), "ngspice must be installed for the ngspice runs"
    return root


@pytest.mark.parametrize("name, cell", [("two_caps.spice", "pair"), ("two_caps_swapped.spice", "pair"),
                                        ("suffixes.spice", "sums"), ("cml_buf_1_wiring.spice", "cml_buf_1")])
def test_ac_run_agrees_with_the_sum(tmp_path, name, cell):
    root = kit_root()
    summed = netcap.wiring(CASES / name, cell, "Y")["total_ff"]
    simulated = netcap.simulate(tmp_path / "net_cap_Y", CASES / name, cell, "Y", TYPICAL, root)
    print(f"{name}: {summed:.4f} fF summed, {simulated:.4f} fF from ngspice")
    assert [row["passed"] for row in checks.wiring_check("Y", simulated, summed)] == [True]
