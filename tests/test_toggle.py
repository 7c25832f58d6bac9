# Toggle benches and their search

import math
import re
from pathlib import Path

import pytest

from spandiff.char import spice, toggle
from spandiff.char.spice import CharError, parse_figures, run_deck

from tests.test_char import signoff_environment, signoff_files

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "toggle"
FAKE = ROOT / "tests" / "cases" / "fake_ngspice"
CELLS = [ROOT / "cells" / f"{name}.spice" for name in ("cml_to_cmos_1", "cml_buf_1", "cml_bias_1")]
KIT_BUF = CASES / "sg13g2_buf_1.spice"
TO_CMOS = toggle.BENCHES["to_cmos_toggle"]
TO_CML = toggle.BENCHES["to_cml_toggle"]
TO_CML_CELLS = [ROOT / "cells" / f"{name}.spice" for name in ("cmos_to_cml_1", "cml_buf_1", "cml_bias_1")]
BUF = toggle.BENCHES["buf_toggle"]
TYPICAL = {"name": "typ", "process": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "vdd": 1.2, "temp": 25.0}


def rails(high, low, vdd=1.2):
    return {"vdd_v": [vdd], "y_max": [high], "y_min": [low]}


# Table

@pytest.mark.parametrize("name", sorted(toggle.BENCHES))
def test_each_entry_is_a_bench_of_its_own_name(name):
    bench = toggle.BENCHES[name]
    assert bench.name == name and bench.deck.is_file()
    assert 0 < bench.low_ghz < bench.high_ghz and 0 < bench.threshold < 1


@pytest.mark.parametrize("name", sorted(toggle.BENCHES))
def test_each_deck_prints_the_figures_of_its_entry(name):
    bench = toggle.BENCHES[name]
    printed = set(re.findall(r"(?m)^echo (\w+) = ", bench.deck.read_text()))
    assert set(bench.names) <= printed


def test_buf_toggle_keeps_its_settings():
    assert BUF.deck == toggle.DECK and BUF.names == toggle.NAMES and BUF.threshold == toggle.SHARE
    assert (BUF.low_ghz, BUF.high_ghz) == (3.0, 8.0)


def test_to_cmos_deck_instantiates_its_cells():
    assert spice.instantiated_subcircuits(TO_CMOS.deck.read_text()) == {
        "cml_to_cmos_1", "cml_buf_1", "cml_bias_1", "sg13g2_buf_1"}


def test_to_cmos_bracket_holds_the_extracted_rates():
    assert TO_CMOS.low_ghz < 3.1 and 4.5 < TO_CMOS.high_ghz


def test_to_cml_deck_instantiates_its_cells():
    assert spice.instantiated_subcircuits(TO_CML.deck.read_text()) == {
        "cmos_to_cml_1", "cml_buf_1", "cml_bias_1", "sg13g2_buf_1"}


def test_to_cml_bracket_holds_the_rates_and_the_limit():
    # the limit of to_cml_toggle, and the schematic rate at the typical corner
    assert TO_CML.low_ghz <= 1.5 and 3.8 < TO_CML.high_ghz


def test_to_cml_keeps_the_share_of_the_swing():
    assert TO_CML.names == toggle.NAMES and TO_CML.share is toggle.share_of_swing and TO_CML.threshold == toggle.SHARE
    assert TO_CML.words(TO_CML.goal) == "reach 80 % of its DC swing"


def test_goal_words_follow_the_threshold():
    assert TO_CMOS.words(TO_CMOS.goal) == "cross 10 % and 90 % of VDD"
    assert BUF.words(BUF.goal_met) == "reaches 80 % of its DC swing"


# Share of the rails

@pytest.mark.parametrize("high, low, expected", [
    (1.0801, 0.0, True),
    (1.0799, 0.0, False),
    (1.2, 0.1199, True),
    (1.2, 0.1201, False),
])
def test_rail_share_just_inside_and_past_each_rail(high, low, expected):
    assert toggle.reaches(toggle.share_of_rails(rails(high, low)), TO_CMOS.threshold) is expected


@pytest.mark.parametrize("name, share", [
    ("rails_high_worse.out", 1.1 / 1.2),
    ("rails_low_worse.out", 1.1 / 1.2),
])
def test_rail_share_is_the_nearer_missed_rail(name, share):
    figures = parse_figures((CASES / name).read_text())
    assert toggle.share_of_rails(figures) == pytest.approx(share)


def test_rail_share_above_the_rails():
    assert toggle.share_of_rails(rails(1.23, -0.03)) == pytest.approx(1.025)


def test_rail_share_needs_each_figure():
    with pytest.raises(CharError, match="no value for y_min"):
        toggle.share_of_rails(parse_figures((CASES / "rails_no_low.out").read_text()))


def test_garbled_rail_figure_fails():
    with pytest.raises(CharError, match="y_max has no number"):
        parse_figures((CASES / "rails_garbled.out").read_text())


@pytest.mark.parametrize("vdd", [0.0, -1.2])
def test_rail_share_needs_a_positive_supply(vdd):
    with pytest.raises(CharError, match="the supply is"):
        toggle.share_of_rails(rails(1.1, 0.1, vdd))


# Search

def edge_probe(edge, above, below):
    """A probe that reaches above up to edge and below past it."""
    calls = []

    def probe(freq):
        calls.append(freq)
        return above if freq <= edge else below
    probe.calls = calls
    return probe


@pytest.mark.parametrize("root", [2.1, 3.2, 4.5, 5.9, 8.0])
def test_to_cmos_search_on_a_smooth_share(root):
    probe = lambda freq: 1.0 - 0.1 * math.exp((freq - root) / 0.8)
    found = toggle.search(probe, bench=TO_CMOS)
    assert root - toggle.RESOLUTION_GHZ < found <= root


@pytest.mark.parametrize("root", [3.5, 5.2, 7.0])
def test_buf_search_on_a_smooth_share(root):
    probe = lambda freq: 0.8 * math.exp(-(freq - root) / 3)
    found = toggle.search(probe, bench=BUF)
    assert root - toggle.RESOLUTION_GHZ < found <= root


@pytest.mark.parametrize("root", [1.2, 1.66, 2.31, 3.75, 6.0])
def test_to_cml_search_on_a_smooth_share(root):
    probe = lambda freq: 0.8 * math.exp(-(freq - root) / 2)
    found = toggle.search(probe, bench=TO_CML)
    assert root - toggle.RESOLUTION_GHZ < found <= root


@pytest.mark.parametrize("edge", [1.66, 3.75])
def test_to_cml_search_starts_at_its_bracket(edge):
    probe = edge_probe(edge, 0.81, 0.79)
    found = toggle.search(probe, bench=TO_CML)
    assert edge - toggle.RESOLUTION_GHZ < found <= edge
    assert probe.calls[:2] == [TO_CML.low_ghz, TO_CML.high_ghz]


def test_to_cml_search_fails_when_nothing_passes():
    with pytest.raises(CharError, match="does not reach 80 % of its DC swing at 0.444444 GHz"):
        toggle.search(lambda freq: 0.79, bench=TO_CML)


@pytest.mark.parametrize("edge", [3.18, 4.48])
def test_to_cmos_search_uses_its_threshold(edge):
    probe = edge_probe(edge, 0.91, 0.89)
    found = toggle.search(probe, bench=TO_CMOS)
    assert edge - toggle.RESOLUTION_GHZ < found <= edge
    assert probe.calls[:2] == [TO_CMOS.low_ghz, TO_CMOS.high_ghz]


def test_to_cmos_search_fails_when_nothing_passes():
    with pytest.raises(CharError, match="does not cross 10 % and 90 % of VDD"):
        toggle.search(lambda freq: 0.85, bench=TO_CMOS)


def test_to_cmos_search_fails_when_everything_passes():
    with pytest.raises(CharError, match="still crosses 10 % and 90 % of VDD"):
        toggle.search(lambda freq: 0.95, bench=TO_CMOS)


def test_to_cmos_search_logs_each_probe():
    lines = []
    toggle.search(edge_probe(4.0, 0.91, 0.89), log=lines.append, bench=TO_CMOS)
    assert lines[0] == "probe 1 at 2.5000 GHz reaches 91.00 % of the way to each rail"


# Probe runs

def test_to_cmos_probe_runs_its_deck(tmp_path, pdk, monkeypatch):
    monkeypatch.setenv("FAKE_OUTPUT", str(CASES / "rails_low_worse.out"))
    monkeypatch.setenv("FAKE_STATUS", "0")
    probe = toggle.make_probe(tmp_path, TYPICAL, [*CELLS, KIT_BUF], pdk, str(FAKE), bench=TO_CMOS)
    assert probe(4.0) == pytest.approx(1.1 / 1.2)
    deck = (tmp_path / "probe_01" / "run.sp").read_text()
    assert deck.startswith("* to_cmos_toggle at typ\n") and ".param freq=4e+09 periods=42" in deck
    assert probe.runs[0][0] == 4.0 and probe.runs[0][2]["y_min"] == [0.1]


def test_to_cmos_probe_needs_the_kit_buffer(tmp_path, pdk, monkeypatch):
    monkeypatch.setenv("FAKE_OUTPUT", str(CASES / "rails_low_worse.out"))
    probe = toggle.make_probe(tmp_path, TYPICAL, CELLS, pdk, str(FAKE), bench=TO_CMOS)
    with pytest.raises(CharError, match="instantiates sg13g2_buf_1, which no netlist defines"):
        probe(4.0)


# Waveform

def write_rails(path, freq, periods, high, low, early=None):
    """A square output between low and high; the first period swings to early, rail to rail, where given."""
    period, step = 1 / freq, 1 / freq / 40
    lines = []
    for k in range(40 * periods + 1):
        time = k * step
        phase = (time % period) / period
        top, bottom = early if early and time < period else (high, low)
        lines.append(f"{time:.9e} {top if phase < 0.5 else bottom:.9e}\n")
    path.write_text("".join(lines))


def test_waveform_share_over_the_last_periods(tmp_path):
    write_rails(tmp_path / "waveform.txt", 4e9, 6, 1.1, 0.09, early=(1.2, 0.0))
    assert toggle.rail_share_waveform(tmp_path, 4.0, 1.2) == pytest.approx(1.1 / 1.2)


@pytest.mark.parametrize("high, low, share", [(1.1, 0.06, 1.1 / 1.2), (1.14, 0.1, 1.1 / 1.2)])
def test_waveform_share_in_both_orders(tmp_path, high, low, share):
    write_rails(tmp_path / "waveform.txt", 4e9, 4, high, low)
    assert toggle.rail_share_waveform(tmp_path, 4.0, 1.2) == pytest.approx(share)


def test_waveform_share_agrees_with_the_printed_one(tmp_path):
    write_rails(tmp_path / "waveform.txt", 3.0e9, 4, 1.0801, 0.05)
    share = toggle.rail_share_waveform(tmp_path, 3.0, 1.2)
    assert share == toggle.share_of_rails(rails(1.0801, 0.05)) and toggle.reaches(share, TO_CMOS.threshold)


def test_waveform_needs_its_file(tmp_path):
    with pytest.raises(CharError, match="no such file"):
        toggle.rail_share_waveform(tmp_path, 4.0, 1.2)


def test_garbled_waveform_fails():
    with pytest.raises(CharError, match="not a row of numbers"):
        toggle.rail_share_waveform(CASES / "garbled", 4.0, 1.2)


def test_waveform_of_two_vectors_fails(tmp_path):
    (tmp_path / "waveform.txt").write_text("".join(f"{k}e-11 1.1 {k}e-11 0.9\n" for k in range(10)))
    with pytest.raises(CharError, match="4 columns, not 2"):
        toggle.rail_share_waveform(tmp_path, 4.0, 1.2)


def test_waveform_needs_points_in_the_last_periods(tmp_path):
    (tmp_path / "waveform.txt").write_text("".join(f"{k}e-09 1.1\n" for k in range(4)))
    with pytest.raises(CharError, match="fewer than three points in the last 2 periods"):
        toggle.rail_share_waveform(tmp_path, 4.0, 1.2)


def test_waveform_needs_a_positive_supply(tmp_path):
    write_rails(tmp_path / "waveform.txt", 4e9, 4, 1.1, 0.1)
    with pytest.raises(CharError, match="the supply is 0 V"):
        toggle.rail_share_waveform(tmp_path, 4.0, 0.0)


# Command for signoff

@pytest.mark.parametrize("argv, said", [
    (["nokit_toggle"], "bench 'nokit_toggle' is unknown"),
    ([], "name one bench"),
    (["buf_toggle", "to_cmos_toggle"], "name one bench"),
])
def test_command_needs_one_known_bench(tmp_path, capsys, argv, said):
    assert toggle.main(argv, signoff_environment(tmp_path)) == 1
    error = capsys.readouterr().err
    assert said in error and "(the benches are buf_toggle, to_cmos_toggle, to_cml_toggle)" in error


def test_command_names_its_bench_in_a_failure(tmp_path, capsys):
    environment = signoff_environment(tmp_path)
    del environment["SIGNOFF_PROCESS"]
    assert toggle.main(["to_cmos_toggle"], environment) == 1
    assert "to_cmos_toggle: FAIL SIGNOFF_PROCESS is not set" in capsys.readouterr().err


def signoff_run(tmp_path, monkeypatch, name, cells, root):
    """Run the command on fake ngspice runs whose share falls through the bench's threshold at root."""
    environment = signoff_files(tmp_path, cells)
    monkeypatch.setenv("FAKE_OUTPUT", str(CASES / "rails_low_worse.out"))
    monkeypatch.setenv("FAKE_STATUS", "0")

    def run(folder, deck, corner, netlists, pdk_root, params, ngspice):
        run_deck(folder, deck, corner, netlists, pdk_root, params, str(FAKE))
        rail = 1.0 - 0.1 * math.exp((params["freq"] / 1e9 - root) / 0.8)
        swing = rail * BUF.threshold / TO_CMOS.threshold
        return rails(1.2, 1.2 * (1 - rail)) | {"dc_swing_y": [0.4], "dc_swing_y_n": [0.4],
                                                "amp_y": [0.4 * swing], "amp_y_n": [0.4 * swing]}

    monkeypatch.setattr(toggle, "run_deck", run)
    return toggle.main([name], environment)


def found_rate(out):
    return float(re.search(r"(?m)^toggle_ghz = (\S+)$", out)[1])


def test_command_runs_the_converter_bench(tmp_path, monkeypatch, capsys):
    assert signoff_run(tmp_path, monkeypatch, "to_cmos_toggle", [*CELLS, KIT_BUF], 3.9) == 0
    out = capsys.readouterr().out
    assert 3.9 - toggle.RESOLUTION_GHZ < found_rate(out) <= 3.9
    assert "to_cmos_toggle: probe 1 at 2.5000 GHz" in out
    assert (tmp_path / "probe_01" / "run.sp").read_text().startswith("* to_cmos_toggle at typ\n")


def test_command_runs_the_buffer_bench(tmp_path, monkeypatch, capsys):
    assert signoff_run(tmp_path, monkeypatch, "buf_toggle", CELLS[1:], 5.4) == 0
    out = capsys.readouterr().out
    assert 5.4 - toggle.RESOLUTION_GHZ < found_rate(out) <= 5.4
    assert "buf_toggle: probe 1 at 3.0000 GHz" in out
    assert (tmp_path / "probe_01" / "run.sp").read_text().startswith("* buf_toggle at typ\n")


def test_command_fails_without_the_kit_buffer(tmp_path, monkeypatch, capsys):
    assert signoff_run(tmp_path, monkeypatch, "to_cmos_toggle", CELLS, 3.9) == 1
    assert "instantiates sg13g2_buf_1, which no netlist defines" in capsys.readouterr().err


def test_command_runs_the_cmos_to_cml_bench(tmp_path, monkeypatch, capsys):
    assert signoff_run(tmp_path, monkeypatch, "to_cml_toggle", [*TO_CML_CELLS, KIT_BUF], 2.3) == 0
    out = capsys.readouterr().out
    assert 2.3 - toggle.RESOLUTION_GHZ < found_rate(out) <= 2.3
    assert "to_cml_toggle: probe 1 at 1.5000 GHz reaches" in out
    assert (tmp_path / "probe_01" / "run.sp").read_text().startswith("* to_cml_toggle at typ\n")


def test_cmos_to_cml_command_fails_without_the_kit_buffer(tmp_path, monkeypatch, capsys):
    assert signoff_run(tmp_path, monkeypatch, "to_cml_toggle", TO_CML_CELLS, 2.3) == 1
    assert "instantiates sg13g2_buf_1, which no netlist defines" in capsys.readouterr().err
