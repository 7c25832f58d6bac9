# Characteriser of cml_buf_1 and cml_bias_1

import dataclasses
import json
import math
import os
from pathlib import Path

import pytest

from spandiff.char import checks, compare, datasheet, measure, picture, spice, toggle
from spandiff.char import __main__ as char
from spandiff.char.spice import CharError, deck_body, header, load_corners, parse_figures, require, run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
NETCAP_CASES = ROOT / "tests" / "cases" / "netcap"
TO_CML_CASES = ROOT / "tests" / "cases" / "to_cml"
LIMITS_CASES = ROOT / "tests" / "cases" / "buf_op"
LIMITS = ROOT / "signoff" / "spandiff.limits.toml"
FAKE = ROOT / "tests" / "cases" / "fake_ngspice"
BUF = ROOT / "cells" / "cml_buf_1.spice"
BIAS = ROOT / "cells" / "cml_bias_1.spice"
TYPICAL = {"name": "typ", "process": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "vdd": 1.2, "temp": 25.0}


def figures_of(name):
    return parse_figures((CASES / name).read_text())


def buf_figures(rise=20.0, fall=22.0, swings=(0.38, 0.38), tails=(420.0, 420.0), drops=(0.001, 0.001)):
    return {"swing_v": list(swings), "high_drop_v": list(drops), "tail_ua": list(tails),
            "supply_ua": list(tails), "delay_rise_ps": [rise], "delay_fall_ps": [fall]}


# Corners and header

def test_limits_file_gives_both_corners():
    corners = {corner["name"]: corner for corner in load_corners(LIMITS)}
    assert corners["typ_1p20V_25C"]["process"] == "tt" and corners["typ_1p20V_25C"]["res"] == "typ"
    assert corners["slow_1p08V_125C"]["process"] == "ss" and corners["slow_1p08V_125C"]["res"] == "wcs"
    assert corners["slow_1p08V_125C"]["vdd"] == 1.08 and corners["slow_1p08V_125C"]["temp"] == 125


@pytest.mark.parametrize("name, message", [
    ("absent.toml", "no such file"),
    ("garbled.toml", "garbled.toml"),
    ("no_corner.toml", r"no \[\[corner\]\]"),
    ("corner_without_vdd.toml", "no number vdd"),
    ("text_vdd.toml", "no number vdd"),
])
def test_bad_limits_file_fails(name, message):
    with pytest.raises(CharError, match=message):
        load_corners(LIMITS_CASES / name)


CORNER_CASES = ROOT / "tests" / "cases" / "corners"


def test_measured_corner_follows_the_locked_ones():
    corners = load_corners(LIMITS, CORNER_CASES / "fast.toml")
    assert [corner["name"] for corner in corners] == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    assert [corner["locked"] for corner in corners] == [True, True, False]
    fast = corners[2]
    assert (fast["process"], fast["res"], fast["vdd"], fast["temp"]) == ("ff", "bcs", 1.32, -40.0)


def test_measured_corner_equal_to_a_locked_one_is_taken_once():
    corners = load_corners(LIMITS, CORNER_CASES / "typical_again.toml")
    assert [(corner["name"], corner["locked"]) for corner in corners] == [
        ("typ_1p20V_25C", True), ("slow_1p08V_125C", True), ("fast_1p32V_m40C", False)]


def test_project_measured_corners_file_reads():
    corners = load_corners(LIMITS, ROOT / "signoff" / "measured_corners.toml")
    assert [corner["name"] for corner in corners if not corner["locked"]] in ([], ["fast_1p32V_m40C"])


@pytest.mark.parametrize("name, message", [
    ("absent.toml", "no such file"),
    ("garbled.toml", "garbled.toml"),
    ("typical_hotter.toml", "differs from the one in .* in temp"),
    ("fast_twice.toml", "fast_1p32V_m40C is given twice"),
])
def test_bad_measured_corners_fail(name, message):
    with pytest.raises(CharError, match=message):
        load_corners(LIMITS, CORNER_CASES / name)


def test_header_names_the_corner_sections():
    slow = {"name": "slow", "process": "ss", "res": "wcs", "cap": "typ", "hbt": "typ", "vdd": 1.08, "temp": 125.0}
    text = header(slow, "/pdk")
    assert "cornerMOSlv.lib mos_ss" in text and "cornerRES.lib res_wcs" in text
    assert "cornerDIO.lib dio_ss" in text and ".temp 125" in text and ".param vdd=1.08" in text
    assert "/pdk/ihp-sg13g2/libs.tech/ngspice/models" in text


# ngspice output

def test_values_under_one_name_are_all_kept():
    figures = parse_figures("swing_v = 0.37\nother text\nswing_v = 0.38\nrise_s = 2e-11 targ= 3e-10\n")
    assert figures == {"swing_v": [0.37, 0.38]}


@pytest.mark.parametrize("name, message", [
    ("error_line.out", "ngspice reported"),
    ("toggle_no_amplitude.out", "amp_y has no number"),
    ("nan_figure.out", "not finite"),
    ("unit_figure.out", "delay_ps has no number"),
])
def test_garbled_output_fails(name, message):
    with pytest.raises(CharError, match=message):
        figures_of(name)


def test_missing_figure_fails():
    with pytest.raises(CharError, match="no value for amp_y_n"):
        require({"amp_y": [0.3]}, ("amp_y", "amp_y_n"), "run")


def test_deck_needs_a_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("VDD vdd 0 1\n.end\n")
    with pytest.raises(CharError, match="not a title"):
        deck_body(deck)
    deck.write_text("* title\nVDD vdd 0 1\n.end\n")
    assert deck_body(deck) == "VDD vdd 0 1\n"


# Runs

def fake_run(tmp_path, pdk, monkeypatch, output, status=0, netlists=(BUF, BIAS)):
    monkeypatch.setenv("FAKE_OUTPUT", str(CASES / output) if output else "")
    monkeypatch.setenv("FAKE_STATUS", str(status))
    return run_deck(tmp_path / "run", toggle.DECK, TYPICAL, netlists, pdk, {"freq": 5e9, "periods": 52}, str(FAKE))


def test_run_writes_its_deck_and_returns_figures(tmp_path, pdk, monkeypatch):
    figures = fake_run(tmp_path, pdk, monkeypatch, "toggle_y_worse.out")
    assert figures["amp_y"] == [0.32]
    deck = (tmp_path / "run" / "run.sp").read_text()
    assert deck.startswith("* buf_toggle at typ\n")
    assert ".param freq=5e+09 periods=52" in deck and deck.rstrip().endswith(".end")
    assert (tmp_path / "run" / ".spiceinit").is_file()


def test_run_includes_both_netlists_in_order(tmp_path, pdk, monkeypatch):
    fake_run(tmp_path, pdk, monkeypatch, "toggle_y_worse.out")
    includes = [line for line in (tmp_path / "run" / "run.sp").read_text().splitlines()
                if line.startswith(".include") and line.endswith(".spice")]
    assert includes == [f".include {BUF}", f".include {BIAS}"]


def test_run_takes_both_cells_from_one_file(tmp_path, pdk, monkeypatch):
    both = tmp_path / "cells.spice"
    both.write_text(BUF.read_text() + BIAS.read_text())
    assert fake_run(tmp_path, pdk, monkeypatch, "toggle_y_worse.out", netlists=both)["amp_y"] == [0.32]


@pytest.mark.parametrize("netlists, message", [
    ((BUF,), "instantiates cml_bias_1, which no netlist defines"),
    ((BIAS,), "instantiates cml_buf_1, which no netlist defines"),
    ((BUF, CASES / "absent.spice"), "absent.spice: no such file"),
    ((BUF, BIAS, CASES / "extracted_style.spice"), "cml_buf_1 is defined twice"),
    ((BUF, CASES / "values_good.csv"), "values_good.csv: no subcircuit"),
])
def test_run_needs_each_cell_once(tmp_path, pdk, monkeypatch, netlists, message):
    with pytest.raises(CharError, match=message):
        fake_run(tmp_path, pdk, monkeypatch, "toggle_y_worse.out", netlists=netlists)
    assert not (tmp_path / "run").exists()


def test_failed_ngspice_run_fails(tmp_path, pdk, monkeypatch):
    with pytest.raises(CharError, match="exited with 1"):
        fake_run(tmp_path, pdk, monkeypatch, "toggle_y_worse.out", status=1)


def test_garbled_run_output_fails(tmp_path, pdk, monkeypatch):
    with pytest.raises(CharError, match="ngspice reported"):
        fake_run(tmp_path, pdk, monkeypatch, "error_line.out")


def test_run_with_no_output_gives_no_figures(tmp_path, pdk, monkeypatch):
    figures = fake_run(tmp_path, pdk, monkeypatch, None)
    with pytest.raises(CharError, match="no value"):
        toggle.share_of_swing(figures)


def test_missing_netlist_fails(tmp_path, pdk, monkeypatch):
    with pytest.raises(CharError, match="no such file"):
        fake_run(tmp_path, pdk, monkeypatch, "toggle_y_worse.out", netlists=(tmp_path / "absent.spice", BIAS))


def test_missing_ngspice_fails(tmp_path, pdk):
    with pytest.raises(CharError, match="did not start"):
        run_deck(tmp_path / "run", toggle.DECK, TYPICAL, (BUF, BIAS), pdk,
                 {"freq": 5e9, "periods": 52}, str(tmp_path / "absent_ngspice"))


# Toggle share and search

@pytest.mark.parametrize("name", ["toggle_y_worse.out", "toggle_y_n_worse.out"])
def test_share_is_the_worse_output(name):
    assert toggle.share_of_swing(figures_of(name)) == pytest.approx(0.8)


def test_share_needs_a_dc_swing():
    with pytest.raises(CharError, match="DC swing"):
        toggle.share_of_swing({"dc_swing_y": [0.0], "dc_swing_y_n": [0.38], "amp_y": [0.3], "amp_y_n": [0.3]})


@pytest.mark.parametrize("share, expected", [(0.79, False), (0.7999, False), (0.8, True), (0.81, True)])
def test_share_just_past_the_limit(share, expected):
    assert toggle.reaches(share) is expected


def test_periods_cover_the_settling():
    assert toggle.periods(5.0) == 52
    assert toggle.periods(5.01) == 53


def edge_probe(edge):
    """A probe that reaches 81 % up to edge and 79 % above it."""
    calls = []

    def probe(freq):
        calls.append(freq)
        return 0.81 if freq <= edge else 0.79
    probe.calls = calls
    return probe


@pytest.mark.parametrize("edge", [5.0, 3.2, 7.99, 4.0001])
def test_search_finds_the_edge(edge):
    probe = edge_probe(edge)
    found = toggle.search(probe)
    assert edge - toggle.RESOLUTION_GHZ < found <= edge
    assert len(probe.calls) <= toggle.PROBE_LIMIT


@pytest.mark.parametrize("root", [2.5, 4.4, 5.4, 6.9, 11.0])
def test_search_on_a_smooth_share(root):
    probe = lambda freq: 0.8 * math.exp(-(freq - root) / 3)
    found = toggle.search(probe)
    assert root - toggle.RESOLUTION_GHZ < found <= root


def test_search_widens_downwards_and_upwards():
    assert 2.0 - toggle.RESOLUTION_GHZ < toggle.search(edge_probe(2.0)) <= 2.0
    assert 12.0 - toggle.RESOLUTION_GHZ < toggle.search(edge_probe(12.0)) <= 12.0


def test_search_fails_when_nothing_passes():
    with pytest.raises(CharError, match="does not reach 80 %"):
        toggle.search(lambda freq: 0.5)


def test_search_fails_when_everything_passes():
    with pytest.raises(CharError, match="still reaches 80 %"):
        toggle.search(lambda freq: 0.9)


def test_search_fails_past_its_probe_count():
    with pytest.raises(CharError, match="did not close within 4 probes"):
        toggle.search(edge_probe(5.0), limit=4)


def test_search_logs_each_probe():
    lines = []
    toggle.search(edge_probe(5.0), log=lines.append)
    assert lines[0] == "probe 1 at 3.0000 GHz reaches 81.00 % of the DC swing"


# Command for signoff

def signoff_environment(tmp_path):
    return {"SIGNOFF_CORNER": "typ", "SIGNOFF_PROCESS": "tt", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ",
            "SIGNOFF_HBT": "typ", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
            "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path), "PDK_ROOT": str(tmp_path / "pdk")}


def signoff_files(tmp_path, cells):
    """Write the kit's .spiceinit, the header and the netlist of the cells where signoff_environment
    points, and return that environment."""
    spiceinit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* empty\n")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("".join(cell.read_text() for cell in cells))
    return signoff_environment(tmp_path)


def test_corner_from_signoff(tmp_path):
    corner = toggle.corner_from_environment(signoff_environment(tmp_path))
    assert corner["process"] == "tt" and corner["vdd"] == 1.2 and corner["header"].endswith("header.spice")


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_VDD": "1.2V"}, "does not parse"),
    ({"SIGNOFF_PROCESS": None}, "SIGNOFF_PROCESS is not set"),
    ({"SIGNOFF_NETLIST": ""}, "SIGNOFF_NETLIST is not set"),
])
def test_command_fails_on_a_bad_environment(tmp_path, capsys, change, message):
    environment = signoff_environment(tmp_path)
    for key, value in change.items():
        if value is None:
            del environment[key]
        else:
            environment[key] = value
    assert toggle.main(["buf_toggle"], environment) == 1
    assert message in capsys.readouterr().err


def test_command_fails_without_the_header(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text("* cells\n")
    assert toggle.main(["buf_toggle"], signoff_environment(tmp_path)) == 1
    assert "no such file" in capsys.readouterr().err


def signoff_run(tmp_path, monkeypatch, cells):
    """Run the command on fake ngspice runs whose amplitude falls with frequency past 5.4 GHz."""
    environment = signoff_files(tmp_path, cells)
    monkeypatch.setenv("FAKE_OUTPUT", str(CASES / "toggle_y_worse.out"))
    monkeypatch.setenv("FAKE_STATUS", "0")

    def run(folder, deck, corner, netlists, pdk_root, params, ngspice):
        figures = run_deck(folder, deck, corner, netlists, pdk_root, params, str(FAKE))
        share = 0.8 * math.exp(-(params["freq"] / 1e9 - 5.4) / 3)
        return dict(figures, amp_y=[share * 0.4], amp_y_n=[share * 0.4], dc_swing_y=[0.4], dc_swing_y_n=[0.4])

    monkeypatch.setattr(toggle, "run_deck", run)
    return toggle.main(["buf_toggle"], environment)


def test_command_runs_on_both_cells_in_one_netlist(tmp_path, monkeypatch, capsys):
    assert signoff_run(tmp_path, monkeypatch, (BUF, BIAS)) == 0
    assert "toggle_ghz = 5.39" in capsys.readouterr().out
    deck = (tmp_path / "probe_01" / "run.sp").read_text()
    assert deck.count(f".include {tmp_path / 'cells.spice'}") == 1


def test_command_fails_without_the_bias_cell(tmp_path, monkeypatch, capsys):
    assert signoff_run(tmp_path, monkeypatch, (BUF,)) == 1
    assert "instantiates cml_bias_1, which no netlist defines" in capsys.readouterr().err


# Buffer figures

@pytest.mark.parametrize("rise, fall, delay, edge", [(20.0, 22.0, 22.0, "fall"), (22.0, 20.0, 22.0, "rise")])
def test_slower_edge_is_reported(rise, fall, delay, edge):
    summary = measure.summarise_buf(buf_figures(rise=rise, fall=fall))
    assert (summary["delay_ps"], summary["delay_edge"]) == (delay, edge)


@pytest.mark.parametrize("swings", [(0.37, 0.39), (0.39, 0.37)])
def test_swing_range_in_both_orders(swings):
    summary = measure.summarise_buf(buf_figures(swings=swings))
    assert (summary["swing_low_v"], summary["swing_high_v"]) == (0.37, 0.39)


@pytest.mark.parametrize("change, message", [
    ({"delay_fall_ps": []}, "no value for delay_fall_ps"),
    ({"delay_rise_ps": [20.0, 21.0]}, "2 values for delay_rise_ps"),
    ({"swing_v": [0.38, -0.38]}, "swing_v is -0.38"),
    ({"delay_rise_ps": [-1.0]}, "not positive"),
])
def test_bad_buf_figures_fail(change, message):
    figures = buf_figures()
    figures.update(change)
    with pytest.raises(CharError, match=message):
        measure.summarise_buf(figures)


def test_buf_output_of_a_real_run():
    summary = measure.summarise_buf(figures_of("buf_typ.out"))
    assert 0.34 < summary["swing_low_v"] < 0.46 and 340 < summary["tail_low_ua"] < 460
    assert summary["delay_ps"] == max(summary["delay_rise_ps"], summary["delay_fall_ps"])


# Bias figures

def bias_figures(tails=(411.95,) * 4, startups=(136.2,) * 4, vbn=0.3707, supply=193.8):
    return {"tail_ua": list(tails), "startup_ns": list(startups), "vbn_v": [vbn], "bias_supply_ua": [supply]}


def bias_summary(**change):
    return measure.summarise_bias(bias_figures(**change))


@pytest.mark.parametrize("startups, buffer", [((130.0, 150.0, 140.0, 120.0), 2), ((120.0, 140.0, 150.0, 130.0), 3)])
def test_slowest_startup_is_reported(startups, buffer):
    bias = bias_summary(startups=startups)
    assert (bias["startup_ns"], bias["startup_buffer"]) == (150.0, buffer)
    assert bias["startups_ns"] == list(startups)


@pytest.mark.parametrize("tails", [(410.0, 413.0, 409.5, 412.0), (412.0, 409.5, 413.0, 410.0)])
def test_bias_tail_range_in_both_orders(tails):
    bias = bias_summary(tails=tails)
    assert (bias["tail_low_ua"], bias["tail_high_ua"]) == (409.5, 413.0)


@pytest.mark.parametrize("change, message", [
    ({"startup_ns": [136.2] * 3}, "4 tail currents and 3 start-up times"),
    ({"vbn_v": [0.37, 0.38]}, "2 values for vbn_v"),
    ({"bias_supply_ua": []}, "no value for bias_supply_ua"),
    ({"startup_ns": [136.2, 136.2, -1.0, 136.2]}, "startup_ns is -1, not positive"),
    ({"tail_ua": [411.9, 0.0, 411.9, 411.9]}, "tail_ua is 0, not positive"),
])
def test_bad_bias_figures_fail(change, message):
    figures = bias_figures()
    figures.update(change)
    with pytest.raises(CharError, match=message):
        measure.summarise_bias(figures)


def test_bias_output_of_a_real_run():
    bias = measure.summarise_bias(figures_of("bias_typ.out"))
    assert bias["tails_ua"] == [406.585] * 4 and bias["startup_ns"] == 141.966
    assert bias["vbn_v"] == 0.369777 and bias["supply_ua"] == 185.874


# Waveforms

def write_waveform(path, times, *vectors):
    path.write_text("".join(" ".join(f"{t:.9e} {v[k]:.9e}" for v in vectors) + "\n"
                            for k, t in enumerate(times)))
    return path


def square(times, freq, delay=0.0, rise=10e-12):
    """A trapezoid wave of unit amplitude about zero, rising first at delay."""
    period, values = 1 / freq, []
    for t in times:
        phase = ((t - delay) % period)
        if phase < rise:
            values.append(-1 + 2 * phase / rise)
        elif phase < period / 2:
            values.append(1.0)
        elif phase < period / 2 + rise:
            values.append(1 - 2 * (phase - period / 2) / rise)
        else:
            values.append(-1.0)
    return values


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("waveform_garbled.txt", "not a row of numbers"),
    ("waveform_columns.txt", "3 columns, not 4"),
    ("waveform_backwards.txt", "time runs backwards"),
    ("waveform_times.txt", "do not share a time"),
])
def test_bad_waveform_fails(name, message):
    with pytest.raises(CharError, match=message):
        measure.read_waveform(CASES / name, 2)


@pytest.mark.parametrize("rise, fall", [(10e-12, 20e-12), (20e-12, 10e-12)])
def test_edge_delays_keep_their_edges(rise, fall):
    times = [k * 0.5e-12 for k in range(4000)]
    inputs = [1.0 if 300e-12 <= t < 1300e-12 else -1.0 for t in times]
    inputs = [-1.0 + 2 * min(max((t - 300e-12) / 1e-12, 0), 1) if t < 1300e-12 else
              1.0 - 2 * min((t - 1300e-12) / 1e-12, 1) for t in times]
    outputs = [-1.0 + 2 * min(max((t - 300e-12 - rise) / 1e-12, 0), 1) if t < 1300e-12 + fall else
               1.0 - 2 * min((t - 1300e-12 - fall) / 1e-12, 1) for t in times]
    got_rise, got_fall = measure.edge_delays(times, inputs, outputs)
    assert got_rise == pytest.approx(rise, abs=0.05e-12)
    assert got_fall == pytest.approx(fall, abs=0.05e-12)


def test_edge_delays_need_an_output_edge():
    times = [k * 1e-12 for k in range(100)]
    with pytest.raises(CharError, match="output has no rise crossing"):
        measure.edge_delays(times, [t - 50e-12 for t in times], [-1.0] * 100)


def test_toggle_waveform_measures_frequency_and_share(tmp_path):
    freq = 5e9
    times = [k * 1e-12 for k in range(10401)]
    y = [0.85 + 0.15 * v for v in square(times, freq)]
    y_n = [0.85 - 0.16 * v for v in square(times, freq)]
    write_waveform(tmp_path / "waveform.txt", times, y, y_n)
    frequency, share = measure.toggle_waveform(tmp_path, 5.0, (0.375, 0.4), 2)
    assert frequency == pytest.approx(5.0, rel=1e-3)
    assert share == pytest.approx(0.3 / 0.375)


def test_toggle_waveform_sees_a_factor_of_two(tmp_path):
    times = [k * 1e-12 for k in range(10401)]
    y = [0.85 + 0.15 * v for v in square(times, 2.5e9)]
    y_n = [0.85 - 0.15 * v for v in square(times, 2.5e9)]
    write_waveform(tmp_path / "waveform.txt", times, y, y_n)
    frequency, _ = measure.toggle_waveform(tmp_path, 5.0, (0.375, 0.375), 2)
    assert frequency == pytest.approx(2.5, rel=1e-3)


def startup_waveform(path, crossings_ns, tails=(400.0,) * 4, ramp_ns=100.0, vdd=1.2):
    """A bias bench waveform: each tail rises linearly to its settled value, through 90 % at its crossing."""
    times = [k * 1e-9 for k in range(401)]
    supply = [vdd * min(t / (ramp_ns * 1e-9), 1.0) for t in times]
    vbn = [0.37 * value / vdd for value in supply]
    currents = [[tail * min(t / (crossing * 1e-9 / 0.9), 1.0) for t in times]
                for crossing, tail in zip(crossings_ns, tails)]
    return write_waveform(path, times, supply, vbn, *currents)


def test_startup_is_measured_again_from_the_ramp(tmp_path):
    path = startup_waveform(tmp_path / "waveform.txt", (136.2, 40.0, 90.0, 200.0), (411.95, 400.0, 390.0, 420.0))
    found = measure.startup_times(path, (411.95, 400.0, 390.0, 420.0))
    assert found == pytest.approx([136.2, 40.0, 90.0, 200.0], rel=1e-6)


@pytest.mark.parametrize("crossing, printed, passed", [
    # 0.5 % of a printed 136.9 ns is 0.684 ns, and of 135.5 ns 0.678 ns, both more than 0.5 ns
    (136.2, 136.2 + 0.684, True), (136.2, 136.2 + 0.685, False), (136.2, 136.2 - 0.677, True),
    (136.2, 136.2 - 0.678, False),
    # 0.5 % of 40 ns is 0.2 ns, so 0.5 ns holds
    (40.0, 40.499, True), (40.0, 40.501, False), (40.0, 39.501, True), (40.0, 39.499, False),
    # a factor of 2, and a time taken from the end of the ramp
    (136.2, 272.4, False), (136.2, 36.2, False),
])
def test_startup_check_just_past_its_tolerance(tmp_path, crossing, printed, passed):
    path = startup_waveform(tmp_path / "waveform.txt", (crossing,) * 4)
    remeasured = measure.startup_times(path, (400.0,) * 4)
    rows = checks.startup_check(bias_summary(tails=(400.0,) * 4, startups=(crossing, printed, crossing, crossing)),
                                remeasured)
    assert [row["passed"] for row in rows] == [True, passed, True, True]


def test_startup_check_catches_a_falling_crossing():
    # the tail rises through 360 uA at 94.74 ns, falls through it at 116.67 ns and rises again at 175 ns
    remeasured = measure.startup_times(CASES / "bias_waveform_dip.txt", (400.0,) * 4)
    assert remeasured == pytest.approx([360 / 380 * 100] * 4)
    rows = checks.startup_check(bias_summary(tails=(400.0,) * 4, startups=(94.737, 116.667, 94.737, 94.737)),
                                remeasured)
    assert [row["passed"] for row in rows] == [True, False, True, True]


def test_startup_skips_a_falling_crossing(tmp_path):
    times = [0.0, 10e-9, 50e-9, 100e-9, 150e-9]
    supply = [0.0, 0.12, 0.6, 1.2, 1.2]
    tail = [400.0, 300.0, 300.0, 380.0, 400.0]
    write_waveform(tmp_path / "waveform.txt", times, supply, supply, tail, tail, tail, tail)
    assert measure.startup_times(tmp_path / "waveform.txt", (400.0,) * 4) == pytest.approx([87.5] * 4)


def test_startup_check_needs_every_buffer():
    with pytest.raises(CharError, match="3 start-up times measured again for 4 printed"):
        checks.startup_check(bias_summary(), [136.2] * 3)


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("bias_waveform_garbled.txt", "not a row of numbers"),
    ("bias_waveform_columns.txt", "10 columns, not 12"),
    ("bias_waveform_backwards.txt", "time runs backwards"),
    ("bias_waveform_before_ramp.txt", "starts at -5e-08 s, not at the start of the ramp"),
    ("bias_waveform_late_ramp.txt", "does not ramp up from 0 V at t = 0"),
    ("bias_waveform_no_rise.txt", "buffer 3 never rises through 360.0 uA"),
])
def test_bad_startup_waveform_fails(name, message):
    with pytest.raises(CharError, match=message):
        measure.startup_times(CASES / name, (400.0,) * 4)


# Netlists

@pytest.mark.parametrize("text, value", [("3.255u", 3.255e-6), ("740.00n", 740e-9), ("5f", 5e-15),
                                         ("1meg", 1e6), ("2.72U", 2.72e-6), ("1e-15", 1e-15), ("50u", 50e-6)])
def test_spice_numbers(text, value):
    assert checks.si(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "3.2.1u", "abc"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(CharError, match="not a number"):
        checks.si(text)


def test_loads_of_the_schematic():
    assert checks.load_resistor(BUF, "cml_buf_1") == pytest.approx((1e-6, 3.255e-6))


def test_loads_of_an_extracted_netlist():
    assert checks.load_resistor(CASES / "extracted_style.spice", "cml_buf_1") == pytest.approx((1e-6, 3.255e-6))


def test_loads_of_the_buffer_beside_the_bias_cell(tmp_path):
    both = tmp_path / "cells.spice"
    both.write_text(BIAS.read_text() + BUF.read_text())
    assert checks.load_resistor(both, "cml_buf_1") == pytest.approx((1e-6, 3.255e-6))


@pytest.mark.parametrize("name, cell, message", [
    ("unequal_loads.spice", "cml_buf_1", "not one size"),
    ("bad_parameter.spice", "cml_buf_1", "without a value"),
    ("absent.spice", "cml_buf_1", "no such file"),
    ("extracted_style.spice", "other", "no devices of subcircuit other"),
])
def test_bad_netlist_fails(name, cell, message):
    with pytest.raises(CharError, match=message):
        checks.load_resistor(CASES / name, cell)


@pytest.mark.parametrize("deck, cells", [
    ("buf.sp", {"cml_buf_1", "cml_bias_1"}),
    ("buf_toggle.sp", {"cml_buf_1", "cml_bias_1"}),
    ("bias.sp", {"cml_buf_1", "cml_bias_1"}),
])
def test_benches_instantiate_both_cells(deck, cells):
    assert spice.instantiated_subcircuits((ROOT / "benches" / deck).read_text()) == cells


def test_load_deck_instantiates_only_the_kit_resistor():
    assert spice.instantiated_subcircuits(char.LOAD_DECK.read_text()) == {"rppd"}


# Second methods

def summary(**change):
    return measure.summarise_buf(buf_figures(**change))


@pytest.mark.parametrize("swing, passed", [(0.4158 * 0.989, False), (0.4158 * 0.991, True),
                                           (0.4158 * 1.009, True), (0.4158 * 1.011, False)])
def test_swing_check_just_past_its_tolerance(swing, passed):
    # 420 uA through 1000 Ohm, less twice a 2 mV drop, is 0.4158 V
    rows = checks.swing_check(summary(swings=(swing, swing), drops=(0.002, 0.002)), 1000.0)
    assert all(row["passed"] is passed for row in rows)


def test_swing_check_catches_a_swapped_sense():
    rows = checks.swing_check(summary(swings=(0.38, 0.38), drops=(0.38, 0.38)), 1000.0)
    assert not any(row["passed"] for row in rows)


@pytest.mark.parametrize("tail, passed", [(400 * 1.0199, True), (400 * 1.0201, False), (400 * 0.9801, True),
                                          (400 * 0.9799, False), (800.0, False)])
def test_bias_tail_check_just_past_its_tolerance(tail, passed):
    rows = checks.bias_tail_check(summary(tails=(tail, tail)), bias_summary(tails=(400.0,) * 4))
    assert [row["passed"] for row in rows] == [passed, passed]


@pytest.mark.parametrize("tails", [(396.0, 400.0, 402.0, 405.0), (405.0, 402.0, 400.0, 396.0)])
def test_bias_tail_check_takes_the_farthest_tail(tails):
    # 404 uA is within 2 % of 405 uA but 2.02 % above 396 uA
    rows = checks.bias_tail_check(summary(tails=(404.0, 404.0)), bias_summary(tails=tails))
    assert [row["expected"] for row in rows] == [396.0, 396.0]
    assert not any(row["passed"] for row in rows)


@pytest.mark.parametrize("tails, passed", [((398.0, 404.0), [True, False]), ((404.0, 398.0), [True, False])])
def test_bias_tail_check_judges_each_input_state(tails, passed):
    # 398 uA is within 2 % of 392 uA and 404 uA is not
    rows = checks.bias_tail_check(summary(tails=tails), bias_summary(tails=(392.0,) * 4))
    assert [row["passed"] for row in rows] == passed


@pytest.mark.parametrize("supply, passed", [(420 * 1.0049, True), (420 * 1.0051, False), (420 * 0.9949, False)])
def test_supply_check_just_past_its_tolerance(supply, passed):
    figures = buf_figures()
    figures["supply_ua"] = [supply, 420.0]
    rows = checks.supply_check(measure.summarise_buf(figures))
    assert [row["passed"] for row in rows] == [passed, True] or [row["passed"] for row in rows] == [True, passed]


@pytest.mark.parametrize("recomputed, passed", [(20.19e-12, True), (20.21e-12, False), (19.79e-12, False)])
def test_delay_check_just_past_its_tolerance(recomputed, passed):
    rows = checks.delay_check(summary(rise=20.0, fall=22.0), recomputed, 22e-12)
    assert rows[0]["passed"] is passed and rows[1]["passed"]


def test_delay_check_catches_swapped_edges():
    rows = checks.delay_check(summary(rise=20.0, fall=22.0), 22e-12, 20e-12)
    assert not any(row["passed"] for row in rows)


@pytest.mark.parametrize("delay, passed", [(11.98, False), (12.02, True), (21.98, True), (22.02, False),
                                           (36.0, False), (9.0, False)])
def test_bandwidth_check_just_past_its_window(delay, passed):
    # a 7.9577 GHz bandwidth is a time constant of 20 ps
    rows = checks.bandwidth_check(summary(rise=delay, fall=delay - 1), 1e12 / (2 * math.pi * 20))
    assert rows[0]["passed"] is passed


def test_bandwidth_check_needs_a_bandwidth():
    with pytest.raises(CharError, match="bandwidth of 0"):
        checks.bandwidth_check(summary(), 0.0)


@pytest.mark.parametrize("at_found, above, passed", [
    ((5.0, 0.8005), (6.0, 0.78), [True, True, True, True]),
    ((5.0, 0.7979), (6.0, 0.78), [True, False, True, True]),
    ((5.0, 0.7981), (6.0, 0.78), [True, True, True, True]),
    ((5.0, 0.81), (6.0, 0.8), [True, True, True, False]),
    ((5.0, 0.81), (6.0, 0.7999), [True, True, True, True]),
    ((5.051, 0.81), (6.0, 0.7), [False, True, True, True]),
    ((2.5, 0.81), (3.0, 0.7), [False, True, False, True]),
])
def test_toggle_check_at_and_above_the_found_rate(at_found, above, passed):
    rows = checks.toggle_check(5.0, at_found, above)
    assert [row["passed"] for row in rows] == passed


def toggle_run(folder, freq_ghz, amplitude, swing=0.375):
    """Write a toggle run's waveform into folder and return the figures that its deck prints."""
    folder.mkdir(parents=True, exist_ok=True)
    times = [k * 1e-12 for k in range(10401)]
    wave = square(times, freq_ghz * 1e9)
    write_waveform(folder / "waveform.txt", times, [0.85 + amplitude * v for v in wave],
                   [0.85 - amplitude * v for v in wave])
    return {"dc_swing_y": [swing], "dc_swing_y_n": [swing], "amp_y": [2 * amplitude], "amp_y_n": [2 * amplitude]}


def fake_probe(tmp_path, rates):
    def probe(freq_ghz):
        raise AssertionError("the search is over")

    probe.runs = [(rate, tmp_path / f"probe_{rate:g}", toggle_run(tmp_path / f"probe_{rate:g}", rate, 0.15))
                  for rate in rates]
    return probe


def test_toggle_waveforms_read_the_found_run_and_a_run_above_it(tmp_path, monkeypatch):
    calls = []

    def run(folder, deck, corner, netlists, pdk_root, params=None, ngspice="ngspice"):
        calls.append((folder, deck, params))
        return toggle_run(folder, params["freq"] / 1e9, 0.1)

    monkeypatch.setattr(checks, "run_deck", run)
    probe = fake_probe(tmp_path, (4.0, 5.0, 5.5))
    at_found, above = checks.toggle_waveforms(probe, 5.2, tmp_path / "above", {"name": "typ"}, ["cell.spice"],
                                              "pdk", "ngspice", "extracted typ")
    assert calls == [(tmp_path / "above", toggle.DECK, {"freq": pytest.approx(6.24e9), "periods": 65})]
    assert at_found[0] == pytest.approx(5.0, rel=2e-3) and at_found[1] == pytest.approx(0.3 / 0.375)
    assert above[0] == pytest.approx(6.24, rel=2e-3) and above[1] == pytest.approx(0.2 / 0.375)


def test_toggle_waveforms_run_above_without_a_figure_fails(tmp_path, monkeypatch):
    def run(folder, deck, corner, netlists, pdk_root, params=None, ngspice="ngspice"):
        figures = toggle_run(folder, params["freq"] / 1e9, 0.1)
        del figures["amp_y_n"]
        return figures

    monkeypatch.setattr(checks, "run_deck", run)
    with pytest.raises(CharError, match="extracted typ run above the found rate.*amp_y_n"):
        checks.toggle_waveforms(fake_probe(tmp_path, (5.0,)), 5.0, tmp_path / "above", {"name": "typ"},
                                ["cell.spice"], "pdk", "ngspice", "extracted typ")


# Datasheet and command line

def fake_results():
    bias = bias_summary(tails=(411.9, 412.0, 411.9, 411.9), startups=(136.2, 136.2, 140.3, 136.2))
    term = {"line_ohm": [47.962, 47.962], "worse_ohm": 47.962, "mismatch_pct": 0.0}
    row = {"load_ohm": 897.7, "lone_tail_ua": 397.5, "near_tail_ua": 390.2, "far_tail_ua": 384.1,
           "tail_drop_pct": 1.56, "far_tail_at_limit_ua": 452.2, "tail_drop_at_limit_pct": 1.70}
    converter = {"delay_ps": 129.34, "delay_edge": "rise", "kit_delay_ps": 69.51, "duty_pct": 48.19,
                 "supply_ua": 191.55, "kit_supply_ua": 18.97, "slew_ratio": 0.945, "slew_ratio_edge": "fall",
                 "slew_ps": 93.4, "ref_slew_ps": 119.8, "toggle_ghz": 3.61, "probes": 7,
                 "static_ua": [187.48, 146.74], "cin_ff": 13.49, "kit_cin_ff": 2.64}
    to_cml = {"delay_ps": 202.82, "delay_edge": "fall", "kit_delay_ps": 69.05, "skew_ps": 12.82, "skew_edge": "rise",
              "swing_low_v": 0.3821, "swing_high_v": 0.3834, "tail_dip": 0.941, "tail_dip_edge": "fall",
              "cin_ratio": 2.235, "toggle_ghz": 2.31, "probes": 6, "tail_low_ua": 200.6, "tail_high_ua": 200.6,
              "supply_ua": 326.49, "kit_supply_ua": 19.02, "cin_ff": 5.90, "kit_cin_ff": 2.64}
    result = {"buf": summary(), "toggle_ghz": 5.4, "probes": 6, "bias": bias, "term": term, "row": row,
              "to_cmos": converter, "to_cml": to_cml,
              "checks": checks.supply_check(summary()) + checks.startup_check(bias, [136.2, 136.2, 140.3, 136.2]),
              "seconds": 1.0}
    return {kind: {"typ": result, "slow": result} for kind in ("schematic", "extracted")}


def fake_layout(shorted=()):
    results = fake_results()
    wiring = {"Y": {"net": "Y", "total_ff": 4.6, "shorted": list(shorted),
                    "split_ff": {"tail": 2.468, "VDD": 0.817, "VSS": 0.709, "A_N": 0.318}},
              "Y_N": {"net": "Y_N", "total_ff": 4.5, "shorted": [],
                      "split_ff": {"VDD": 2.0, "tail": 1.5, "A": 0.6, "VSS": 0.4}}}
    empty = {net: {"net": net, "total_ff": 0.0, "split_ff": {}, "shorted": []} for net in char.OUTPUTS}
    return {"lef": "lef/cml_buf_1.lef", "area_um2": 468.1152, "width_um": 41.28, "height_um": 11.34,
            "wiring": {"schematic": empty, "extracted": wiring},
            "budgets": checks.layout_budgets(468.1152, results, ["typ", "slow"]),
            "kit": {"cml_to_cmos_1": 195.9552, "sg13g2_buf_1": 14.5152, "cmos_to_cml_1": 348.3648}}


def render(built=None, layout=None):
    run = {"command": "python -m spandiff.char", "date": "D", "built": built or {"cml_buf_1": "B", "cml_bias_1": "B"},
           "ngspice": "ngspice-45", "seconds": 12.0, "jobs": 2}
    return datasheet.render(["typ", "slow"], char.load_specs(LIMITS), fake_results(), run, layout or fake_layout())


def test_datasheet_lists_every_figure_and_the_run():
    text = render()
    assert text.startswith("# cml_buf_1, cml_to_cmos_1, cmos_to_cml_1, cml_bias_1 and cml_term_50 datasheet\n")
    assert "made on D from the extracted netlists that `signoff extract` wrote on B," in text
    for label in ("Single-ended swing", "Tail current", "Delay, slower edge", "Toggle rate", "Supply current"):
        assert f"| {label} |" in text
    assert "| 0.34 to 0.46 |" in text and "at least 4 (at least 5 at typ_1p20V_25C)" in text
    assert "22.00 (fall)" in text and "| +0.0 % |" in text


def test_datasheet_gives_the_bias_cell_and_which_bias_fed_the_buffer():
    text = render()
    assert "| Tail current of each buffer | uA | 340 to 460 | 411.9 to 412.0 | 411.9 to 412.0 | +0.0 % |" in text
    assert "| Start-up time, slowest buffer | ns | at most 1000 | 140.3 | 140.3 | +0.0 % |" in text
    assert "| VBN | V |  | 0.3707 |" in text and "| Bias cell supply current | uA |  | 193.8 |" in text
    assert "Every buffer figure is taken with VBN from one cml_bias_1" in text
    assert "The schematic columns use the schematics of both cells, and the extracted columns use the " \
           "extracted netlists of both." in text
    assert "| typ | startup_ns | start-up of buffer 3 against the written waveform |" in text


def test_datasheet_says_where_the_windows_hold():
    text = render()
    opening, conditions = text.split("## Conditions\n\n", 1)
    assert "The windows are met at the locked corners only." in opening
    assert "fast MOS at 1.32 V and 125 C" in opening and "more than to_cmos_supply allows." in opening
    assert conditions.startswith("Every figure is taken without device mismatch.")
    assert "differ by more than 1 % on some." in conditions.split("\n\n", 1)[0]
    assert "over their mean, which without device mismatch shows only what the drawing makes." in conditions


def test_datasheet_gives_both_extraction_dates_when_they_differ():
    text = render({"cml_buf_1": "A", "cml_bias_1": "B"})
    assert "wrote on A (cml_buf_1) and B (cml_bias_1)," in text


def netlist_folders(tmp_path, extracted=None):
    """Return a schematic and an extracted folder, each with a netlist named for every cell of the benches."""
    folders = {}
    for kind in ("schematic", "extracted"):
        folder = tmp_path / kind
        folder.mkdir(exist_ok=True)
        for bench in char.BENCHES:
            for cell in bench.cells:
                source = extracted if kind == "extracted" and extracted and cell == "cml_buf_1" else None
                (folder / f"{cell}.spice").write_text(Path(source).read_text() if source
                                                      else (ROOT / "cells" / f"{cell}.spice").read_text()
                                                      if (ROOT / "cells" / f"{cell}.spice").is_file() else "* cells\n")
        folders[kind] = folder
    return folders


def lef_folder(tmp_path, buf_lef=None):
    folder = tmp_path / "lef"
    folder.mkdir(exist_ok=True)
    for cell in ("cml_buf_1", "cml_to_cmos_1"):
        source = buf_lef if cell == "cml_buf_1" and buf_lef else ROOT / "lef" / f"{cell}.lef"
        (folder / f"{cell}.lef").write_text(Path(source).read_text())
    (folder / "cmos_to_cml_1.lef").write_text((TO_CML_CASES / "cmos_to_cml_1.lef").read_text())
    return folder


@pytest.mark.parametrize("arguments, message", [
    (["--schematics", "absent"], "absent/cml_buf_1.spice: no such file"),
    (["--extracted", "absent"], "absent/cml_buf_1.spice: no such file"),
    (["--jobs", "0"], "not a count of runs"),
    (["--limits", str(LIMITS_CASES / "no_corner.toml")], "no [[corner]]"),
    (["--lefs", "absent"], "absent/cml_buf_1.lef: no such file"),
])
def test_command_line_fails_and_writes_nothing(tmp_path, capsys, monkeypatch, arguments, message):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    folders = netlist_folders(tmp_path)
    out = tmp_path / "datasheet.md"
    status = char.main(["--schematics", str(folders["schematic"]), "--extracted", str(folders["extracted"]),
                        "--lefs", str(lef_folder(tmp_path)), "--out", str(out),
                        "--runs", str(tmp_path / "runs"), *arguments])
    assert status == 1
    assert message in capsys.readouterr().out
    assert not out.exists() and not (tmp_path / "runs" / "results.json").exists()


def kit_lef(pdk):
    """Give a stand-in kit root the LEF macro of sg13g2_buf_1, with its size only."""
    path = pdk.joinpath(*char.KIT_LEF)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("MACRO sg13g2_buf_1\n  SIZE 1.92 BY 3.78 ;\nEND sg13g2_buf_1\n")
    return path


def test_command_line_needs_the_lef_of_a_cell_beside_the_kit(tmp_path, pdk, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    kit_lef(pdk)
    folders = netlist_folders(tmp_path, extracted=CASES / "extracted_style.spice")
    lefs = lef_folder(tmp_path)
    (lefs / "cml_to_cmos_1.lef").unlink()
    status = char.main(["--schematics", str(folders["schematic"]), "--extracted", str(folders["extracted"]),
                        "--lefs", str(lefs), "--out", str(tmp_path / "datasheet.md"),
                        "--runs", str(tmp_path / "runs"), "--ngspice", str(FAKE)])
    assert status == 1
    assert "cml_to_cmos_1.lef: no such file" in capsys.readouterr().out


def test_command_line_needs_the_kit_lef(tmp_path, pdk, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    folders = netlist_folders(tmp_path, extracted=CASES / "extracted_style.spice")
    status = char.main(["--schematics", str(folders["schematic"]), "--extracted", str(folders["extracted"]),
                        "--lefs", str(lef_folder(tmp_path)), "--out", str(tmp_path / "datasheet.md"),
                        "--runs", str(tmp_path / "runs"), "--ngspice", str(FAKE)])
    assert status == 1
    assert "sg13g2_stdcell.lef: no such file" in capsys.readouterr().out


def test_command_line_names_a_missing_kit_cell(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    folders = netlist_folders(tmp_path)
    (folders["extracted"] / "sg13g2_buf_1.spice").unlink()
    status = char.main(["--schematics", str(folders["schematic"]), "--extracted", str(folders["extracted"]),
                        "--out", str(tmp_path / "datasheet.md"), "--runs", str(tmp_path / "runs")])
    assert status == 1
    assert f"{folders['extracted']}/sg13g2_buf_1.spice: no such file" in capsys.readouterr().out


@pytest.mark.parametrize("lef, message", [
    ("no_size.lef", "macro cml_buf_1 has no SIZE line"),
    ("size_300.lef", "no subcircuit cml_buf_1"),
])
def test_command_line_fails_on_a_bad_lef(tmp_path, capsys, monkeypatch, lef, message):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "empty.spice").write_text("* cells\n")
    folders = netlist_folders(tmp_path, extracted=tmp_path / "empty.spice")
    out = tmp_path / "datasheet.md"
    status = char.main(["--schematics", str(folders["schematic"]), "--extracted", str(folders["extracted"]),
                        "--lefs", str(lef_folder(tmp_path, CASES / lef)), "--out", str(out),
                        "--runs", str(tmp_path / "runs")])
    assert status == 1
    assert message in capsys.readouterr().out
    assert not out.exists()


def test_command_line_needs_the_kit(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert char.main(["--out", str(tmp_path / "datasheet.md")]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().out


# Command line with the measured corners

def fake_benches(calls):
    """Return the benches with stand-ins for their runs, each giving the figures of fake_results and noting
    its bench, kind and corner in calls."""
    figures = fake_results()["extracted"]["typ"]
    sections = {"buf": ("buf", "toggle_ghz", "probes"), "bias": ("bias",), "term": ("term",), "row": ("row",),
                "to_cmos": ("to_cmos",), "to_cml": ("to_cml",)}

    def stand_in(name):
        def work(kind, netlists, corner, base, pdk_root, ngspice, context=None):
            calls.append((name, kind, corner["name"]))
            output = {key: figures[key] for key in sections[name]}
            if name == "buf":
                toggle_run(base / "buf_toggle" / "probe_06", 5.4, 0.15)
                output["found_folder"] = str(base / "buf_toggle" / "probe_06")
            return dict(output, checks=figures["checks"] if name == "buf" else [], seconds=1.0)
        return work

    return tuple(dataclasses.replace(bench, work=stand_in(bench.name)) for bench in char.BENCHES)


def measured_command(tmp_path, pdk, monkeypatch, measured):
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    kit_lef(pdk)
    folders = netlist_folders(tmp_path, extracted=CASES / "extracted_style.spice")
    return char.main(["--schematics", str(folders["schematic"]), "--extracted", str(folders["extracted"]),
                      "--lefs", str(lef_folder(tmp_path)), "--out", str(tmp_path / "doc" / "datasheet.md"),
                      "--runs", str(tmp_path / "runs"), "--ngspice", str(FAKE), "--jobs", "2",
                      "--measured", str(measured)])


def test_command_line_runs_every_bench_at_the_measured_corner(tmp_path, pdk, capsys, monkeypatch):
    calls = []
    monkeypatch.setattr(char, "BENCHES", fake_benches(calls))
    assert measured_command(tmp_path, pdk, monkeypatch, CORNER_CASES / "fast.toml") == 0
    out = capsys.readouterr().out
    print(out)
    names = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    assert "3 corners (typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C (measured, not locked))" in out
    assert sorted(calls) == sorted((bench.name, kind, corner) for bench in char.BENCHES
                                   for kind in ("schematic", "extracted") for corner in names)

    saved = json.loads((tmp_path / "runs" / "results.json").read_text())
    assert [(corner["name"], corner["locked"]) for corner in saved["corners"]] == list(zip(names, [True, True, False]))
    assert all(list(saved["results"][kind]) == names for kind in ("schematic", "extracted"))
    assert [row["corner"] for row in saved["layout"]["budgets"]] == [None] + [name for name in names for _ in (0, 1)]

    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "The corner fast_1p32V_m40C is measured but is not yet in the locked specification." in text
    assert "| fast_1p32V_m40C schematic | fast_1p32V_m40C extracted | change |" in text
    assert "| cml_to_cmos_1 fast_1p32V_m40C | sg13g2_buf_1 fast_1p32V_m40C |" in text
    assert "| Extracted toggle rate over the schematic one | fast_1p32V_m40C | 100.00 % |" in text
    assert "| fast_1p32V_m40C | supply_ua |" in text
    assert "| cmos_to_cml_1 | extracted | fast_1p32V_m40C | 6 | 2.3100 |" in text
    assert (tmp_path / "doc" / "img" / "cml_buf_1_toggle.svg").is_file()


def test_command_line_without_measured_corners_runs_the_locked_ones(tmp_path, pdk, capsys, monkeypatch):
    calls = []
    monkeypatch.setattr(char, "BENCHES", fake_benches(calls))
    assert measured_command(tmp_path, pdk, monkeypatch, "") == 0
    assert {corner for _, _, corner in calls} == {"typ_1p20V_25C", "slow_1p08V_125C"}
    assert "measured but" not in (tmp_path / "doc" / "datasheet.md").read_text()


@pytest.mark.parametrize("name, message", [
    ("garbled.toml", "garbled.toml: "),
    ("absent.toml", "absent.toml: no such file"),
    ("typical_hotter.toml", "corner typ_1p20V_25C differs from the one in"),
])
def test_command_line_with_a_bad_measured_file_fails_and_writes_nothing(tmp_path, pdk, capsys, monkeypatch,
                                                                        name, message):
    calls = []
    monkeypatch.setattr(char, "BENCHES", fake_benches(calls))
    assert measured_command(tmp_path, pdk, monkeypatch, CORNER_CASES / name) == 1
    out = capsys.readouterr().out
    assert f"char: FAIL {CORNER_CASES / name}" in out and message in out
    assert calls == [] and not (tmp_path / "runs").exists() and not (tmp_path / "doc").exists()


# Layout budgets

def budget_results(schematic_toggle, extracted_toggle, schematic_delay, extracted_delay, corner="typ"):
    """Results at two corners, the given figures at one and the budgets just met at the other."""
    results = {"schematic": {}, "extracted": {}}
    for name in ("typ", "slow"):
        figures = ((schematic_toggle, extracted_toggle, schematic_delay, extracted_delay) if name == corner
                   else (5.0, 5.0, 20.0, 20.0))
        results["schematic"][name] = {"toggle_ghz": figures[0], "buf": {"delay_ps": figures[2]}}
        results["extracted"][name] = {"toggle_ghz": figures[1], "buf": {"delay_ps": figures[3]}}
    return results


def met(rows, figure, corner=None):
    return [row["met"] for row in rows if row["figure"] == figure and row["corner"] == corner]


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("extracted, passed", [(4.25, True), (4.2495, False), (5.5, True)])
def test_toggle_budget_just_past_its_limit(corner, extracted, passed):
    # 4.25 GHz of 5 GHz is 85 %, and 4.2495 GHz is 84.99 %
    rows = checks.layout_budgets(200.0, budget_results(5.0, extracted, 20.0, 20.0, corner), ["typ", "slow"])
    other = "slow" if corner == "typ" else "typ"
    assert met(rows, "toggle_kept", corner) == [passed] and met(rows, "toggle_kept", other) == [True]


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("extracted, passed", [(23.0, True), (23.002, False), (19.0, True)])
def test_delay_budget_just_past_its_limit(corner, extracted, passed):
    # 23 ps over 20 ps is 1.15 times, and 23.002 ps is 1.1501 times
    rows = checks.layout_budgets(200.0, budget_results(5.0, 5.0, 20.0, extracted, corner), ["typ", "slow"])
    other = "slow" if corner == "typ" else "typ"
    assert met(rows, "delay_growth", corner) == [passed] and met(rows, "delay_growth", other) == [True]


@pytest.mark.parametrize("area, passed", [(300.0, True), (300.01, False), (299.99, True)])
def test_area_budget_just_past_its_limit(area, passed):
    rows = checks.layout_budgets(area, budget_results(5.0, 5.0, 20.0, 20.0), ["typ", "slow"])
    assert met(rows, "area_um2") == [passed]


def test_budget_numbers():
    assert (checks.TOGGLE_KEPT_BUDGET, checks.DELAY_GROWTH_BUDGET, checks.AREA_BUDGET_UM2) == (0.85, 1.15, 300)


@pytest.mark.parametrize("name, area, passed", [("size_300.lef", 300.0, True), ("size_300p01.lef", 300.01, False)])
def test_area_from_the_lef_just_past_its_limit(name, area, passed):
    area_um2, width, height = checks.lef_area(CASES / name, "cml_buf_1")
    assert area_um2 == area and height == 10.0
    assert met(checks.layout_budgets(area_um2, budget_results(5.0, 5.0, 20.0, 20.0), ["typ"]), "area_um2") == [passed]


@pytest.mark.parametrize("name, message", [
    ("absent.lef", "absent.lef: no such file"),
    ("no_size.lef", "macro cml_buf_1 has no SIZE line"),
    ("size_of_another_macro.lef", "macro cml_buf_1 has no SIZE line"),
    ("garbled_size.lef", r"garbled_size.lef:4: not a SIZE line of width BY height"),
])
def test_bad_lef_fails(name, message):
    with pytest.raises(CharError, match=message):
        checks.lef_area(CASES / name, "cml_buf_1")


def test_committed_lef_gives_an_area():
    area_um2, width, height = checks.lef_area(ROOT / "lef" / "cml_buf_1.lef", "cml_buf_1")
    print(f"cml_buf_1 is {width:g} x {height:g} um, {area_um2:.2f} um2")
    assert area_um2 == pytest.approx(width * height) and area_um2 > 0


def test_datasheet_gives_the_layout_section():
    text = render()
    layout = text[text.index("## Layout"):text.index("## Second methods")]
    print(layout)
    assert "(41.28 x 11.34 um)" in layout
    assert "| Y | 0.000 | 4.600 | tail 2.468, VDD 0.817, VSS 0.709 |" in layout
    assert "| Y_N | 0.000 | 4.500 | VDD 2.000, tail 1.500, A 0.600 |" in layout
    assert "| Cell area | any | 468.12 um² | at most 300 um² | missed |" in layout
    assert "| Extracted toggle rate over the schematic one | typ | 100.00 % | at least 85 % | met |" in layout
    assert "| Extracted delay over the schematic one, slower edges | slow | 1.0000 times | at most 1.15 times | met |" \
        in layout
    assert "to itself" not in layout


def test_datasheet_lists_self_capacitors():
    text = render(layout=fake_layout(shorted=["Cw40"]))
    assert "capacitors from a net to itself (Cw40 on Y), which count zero" in text


def test_datasheet_gives_the_wiring_check():
    text = render()
    assert "The same comparisons, except that of the wiring capacitance, run on the schematics" in text


def test_missed_budgets_are_printed(capsys):
    rows = checks.layout_budgets(300.01, budget_results(5.0, 4.2495, 20.0, 23.0, "slow"), ["typ", "slow"])
    char.report_budgets(rows)
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["char: MISS Cell area: 300.01 um², budget at most 300 um²",
                     "char: MISS Extracted toggle rate over the schematic one at slow: 84.99 %, budget at least 85 %"]


def wiring_rows(tmp_path, pdk, monkeypatch, output):
    monkeypatch.setenv("FAKE_OUTPUT", str(NETCAP_CASES / output))
    monkeypatch.setenv("FAKE_STATUS", "0")
    return char.wiring_checks("extracted typ", NETCAP_CASES / "cml_buf_1_wiring.spice", TYPICAL, tmp_path / "runs",
                              pdk, str(FAKE))


def test_wiring_checks_of_both_outputs(tmp_path, pdk, monkeypatch, capsys):
    # each output has 6 fF (2 fF, 3 fF and 1 fF between the two), and the stand-in prints 6.05 fF
    rows = wiring_rows(tmp_path, pdk, monkeypatch, "net_cap_6p05.out")
    assert [(row["figure"], row["passed"]) for row in rows] == [("wiring_ff", True), ("wiring_ff", True)]
    assert [row["measured"] for row in rows] == pytest.approx([6.0, 6.0])
    assert rows[0]["method"].startswith("Y wiring") and rows[1]["method"].startswith("Y_N wiring")
    assert "char: extracted typ: Y_N wiring 6.000 fF summed, 6.050 fF from the AC run" in capsys.readouterr().out
    assert (tmp_path / "runs" / "net_cap_Y_N.spice").is_file()


def test_wiring_checks_fail_on_a_distant_run(tmp_path, pdk, monkeypatch):
    # 6 fF is 1.15 % below 6.07 fF
    assert [row["passed"] for row in wiring_rows(tmp_path, pdk, monkeypatch, "net_cap_6p07.out")] == [False, False]


def test_layout_figures_of_both_netlists():
    netlists = {"schematic": (BUF, BIAS), "extracted": (CASES / "extracted_style.spice", BIAS)}
    layout = char.layout_figures(CASES / "size_300.lef", netlists)
    assert layout["area_um2"] == 300.0
    assert layout["wiring"]["schematic"]["Y"]["total_ff"] == 0.0
    assert layout["wiring"]["extracted"]["Y"]["total_ff"] == 0.0 and set(layout["wiring"]["extracted"]) == {"Y", "Y_N"}


# Picture

def close(values, expected):
    return len(values) == len(expected) and all(abs(a - b) < 1e-9 for a, b in zip(values, expected))


@pytest.mark.parametrize("low, high, expected", [(0, 370, [0, 100, 200, 300]), (0.82, 1.2, [0.9, 1.0, 1.1, 1.2]),
                                                 (-1, 1, [-1, -0.5, 0, 0.5, 1])])
def test_ticks_are_round(low, high, expected):
    assert close(picture.ticks(low, high), expected)


def test_plot_draws_each_trace_and_level():
    svg = picture.plot("title", "x", "y", [("Y", [0, 1, 2], [0.9, 1.1, 0.9]), ("Y_N", [0, 1, 2], [1.1, 0.9, 1.1])],
                       [("DC high", 1.2)])
    assert svg.startswith("<svg ") and svg.rstrip().endswith("</svg>")
    assert svg.count("<polyline") == 2 and "DC high" in svg and ">Y_N<" in svg


def test_toggle_picture_needs_its_waveform(tmp_path):
    result = {"found_folder": str(tmp_path), "toggle_ghz": 5.0, "buf": summary()}
    with pytest.raises(CharError, match="no such file"):
        char.toggle_picture(result, TYPICAL)


# Against signoff's runs

def compared_results(**change):
    buf = measure.summarise_buf(buf_figures(rise=27.1057, fall=27.0967, swings=(0.377103, 0.377102),
                                            tails=(421.325, 421.324)))
    buf.update(change.get("buf", {}))
    bias = bias_summary(tails=change.get("bias_tails", (411.95, 411.96, 411.95, 411.94)),
                        startups=change.get("startups", (136.224, 136.3, 136.224, 136.1)))
    converter = {"delay_rise_ps": 129.34, "delay_fall_ps": 110.03, "duty_pct": 48.191, "supply_ua": 191.55,
                 "slew_ratio_rise": 0.73749, "slew_ratio_fall": 0.94479, "toggle_ghz": 3.6123}
    converter.update(change.get("to_cmos", {}))
    to_cml = {"delay_rise_ps": 186.615, "delay_fall_ps": 202.822, "skew_rise_ps": 12.815, "skew_fall_ps": 7.818,
              "swings_v": [0.382109, 0.382109], "tail_dip_rise": 0.966945, "tail_dip_fall": 0.941003,
              "cin_ratio": 2.23545, "toggle_ghz": 2.3143}
    to_cml.update(change.get("to_cml", {}))
    return {"extracted": {"typ": {"buf": buf, "toggle_ghz": change.get("toggle", 5.4194), "bias": bias,
                                  "to_cmos": converter, "to_cml": to_cml}}}


@pytest.mark.parametrize("rise, fall", [(0.74749, 0.94479), (0.73749, 0.95479)])
def test_converter_slew_ratio_disagreeing_at_either_edge(rise, fall):
    results = compared_results(to_cmos={"slew_ratio_rise": rise, "slew_ratio_fall": fall})
    misses = compare.compare(results, compare.read_values(CASES / "values_good.csv"))
    assert len(misses) == 1 and misses[0].startswith("to_cmos_drive at typ: the ")


@pytest.mark.parametrize("change, row", [
    ({"delay_rise_ps": 186.615 * 1.0011}, "to_cml_delay"), ({"delay_fall_ps": 202.822 * 0.9989}, "to_cml_delay"),
    ({"skew_rise_ps": 12.815 * 1.0011}, "to_cml_skew"), ({"skew_fall_ps": 7.818 * 0.9989}, "to_cml_skew"),
    ({"swings_v": [0.382109 * 1.0011, 0.382109]}, "to_cml_swing"),
    ({"swings_v": [0.382109, 0.382109 * 0.9989]}, "to_cml_swing"),
    ({"tail_dip_rise": 0.966945 * 1.0011}, "to_cml_tail_dip"),
    ({"tail_dip_fall": 0.941003 * 0.9989}, "to_cml_tail_dip"),
    ({"cin_ratio": 2.23545 * 1.0011}, "to_cml_load"), ({"toggle_ghz": 2.3143 * 0.9989}, "to_cml_toggle"),
])
def test_converter_to_cml_rows_just_past_the_tolerance(change, row):
    misses = compare.compare(compared_results(to_cml=change), compare.read_values(CASES / "values_good.csv"))
    assert misses and all(miss.startswith(f"{row} at typ: the ") for miss in misses)


@pytest.mark.parametrize("change", [
    {"delay_rise_ps": 186.615 * 1.0009}, {"skew_fall_ps": 7.818 * 0.9991}, {"swings_v": [0.382109 * 1.0009] * 2},
    {"tail_dip_fall": 0.941003 * 0.9991}, {"cin_ratio": 2.23545 * 1.0009}, {"toggle_ghz": 2.3143 * 1.0009},
])
def test_converter_to_cml_rows_just_inside_the_tolerance(change):
    assert compare.compare(compared_results(to_cml=change), compare.read_values(CASES / "values_good.csv")) == []


@pytest.mark.parametrize("rise, fall, label", [(186.615, 203.1, "greatest"), (203.1, 186.615, "greatest"),
                                               (186.3, 202.822, "least"), (202.822, 186.3, "least")])
def test_converter_to_cml_delays_in_either_order(rise, fall, label):
    misses = compare.compare(compared_results(to_cml={"delay_rise_ps": rise, "delay_fall_ps": fall}),
                             compare.read_values(CASES / "values_good.csv"))
    assert len(misses) == 1 and misses[0].startswith(f"to_cml_delay at typ: the {label} value")


def test_results_without_converter_to_cml_figures_fail():
    results = compared_results()
    del results["extracted"]["typ"]["to_cml"]
    with pytest.raises(CharError, match="no to_cml figures for to_cml_delay"):
        compare.compare(results, compare.read_values(CASES / "values_good.csv"))


def test_equal_runs_agree():
    assert compare.compare(compared_results(), compare.read_values(CASES / "values_good.csv")) == []


@pytest.mark.parametrize("factor, agrees", [(1.0009, True), (1.0011, False), (0.9991, True), (0.9989, False)])
def test_runs_just_past_the_tolerance(factor, agrees):
    results = compared_results(toggle=5.4194 * factor)
    misses = compare.compare(results, compare.read_values(CASES / "values_good.csv"))
    assert (misses == []) is agrees


@pytest.mark.parametrize("rise, fall", [(27.2057, 27.0967), (27.0967, 27.2057)])
def test_slower_delay_disagreeing_in_either_order(rise, fall):
    results = compared_results(buf={"delay_rise_ps": rise, "delay_fall_ps": fall})
    misses = compare.compare(results, compare.read_values(CASES / "values_good.csv"))
    assert misses == ["buf_delay at typ: the greatest value is 27.2057 here and 27.1057 in signoff's run"]


@pytest.mark.parametrize("change, miss", [
    ({"startups": (136.224, 136.3, 136.224, 136.1 * 0.9989)}, "bias_startup at typ: the least value"),
    ({"startups": (136.3 * 1.0011, 136.224, 136.224, 136.1)}, "bias_startup at typ: the greatest value"),
    ({"bias_tails": (411.95, 411.96, 411.94 * 0.9989, 411.95)}, "bias_tail at typ: the least value"),
    ({"bias_tails": (411.96 * 1.0011, 411.95, 411.94, 411.95)}, "bias_tail at typ: the greatest value"),
])
def test_bias_rows_just_past_the_tolerance(change, miss):
    misses = compare.compare(compared_results(**change), compare.read_values(CASES / "values_good.csv"))
    assert len(misses) == 1 and misses[0].startswith(miss)


@pytest.mark.parametrize("change", [
    {"startups": (136.224, 136.3, 136.224, 136.1 * 0.9991)}, {"startups": (136.3 * 1.0009, 136.224, 136.224, 136.1)},
    {"bias_tails": (411.95, 411.96, 411.94 * 0.9991, 411.95)}, {"bias_tails": (411.96 * 1.0009, 411.95, 411.94, 411.95)},
])
def test_bias_rows_just_inside_the_tolerance(change):
    assert compare.compare(compared_results(**change), compare.read_values(CASES / "values_good.csv")) == []


def test_results_without_bias_figures_fail():
    results = compared_results()
    del results["extracted"]["typ"]["bias"]
    with pytest.raises(CharError, match="no bias figures for bias_tail"):
        compare.compare(results, compare.read_values(CASES / "values_good.csv"))


def test_missing_row_fails():
    misses = compare.compare(compared_results(), compare.read_values(CASES / "values_missing_row.csv"))
    assert misses == ["buf_delay at typ: signoff has no value"]


@pytest.mark.parametrize("name, message", [
    ("values_garbled.csv", "'4x1.3' is not a number"),
    ("values_header.csv", "not a table"),
    ("absent.csv", "no such file"),
])
def test_bad_values_file_fails(name, message):
    with pytest.raises(CharError, match=message):
        compare.read_values(CASES / name)


def test_compare_command_fails_on_a_bad_results_file(tmp_path, capsys):
    (tmp_path / "results.json").write_text("{}")
    assert compare.main(["--results", str(tmp_path / "results.json"),
                         "--values", str(CASES / "values_good.csv")]) == 1
    assert "not a results file" in capsys.readouterr().out


def test_compare_command_passes_equal_runs(tmp_path, capsys):
    (tmp_path / "results.json").write_text(json.dumps({"results": compared_results()}))
    assert compare.main(["--results", str(tmp_path / "results.json"),
                         "--values", str(CASES / "values_good.csv")]) == 0
    assert "PASS, 17 of 17 row and corner pairs agree" in capsys.readouterr().out


# Against the main and the scratch run of signoff

def two_corner_results():
    results = compared_results()
    results["extracted"]["fast"] = results["extracted"]["typ"]
    return results


def values_file(path, corner="typ", toggle=5.4194):
    """Write the rows of values_good.csv at a corner, with another toggle rate of the buffer if given."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text((CASES / "values_good.csv").read_text().replace(",typ,", f",{corner},")
                    .replace(",5.4194,", f",{toggle:.6g},"))
    return path


def sources(*paths):
    return [(path, compare.read_values(path)) for path in paths]


def compare_command(tmp_path, results, *values):
    (tmp_path / "results.json").write_text(json.dumps({"results": results}))
    arguments = ["--results", str(tmp_path / "results.json")]
    for path in values:
        arguments += ["--values", str(path)]
    return compare.main(arguments)


def test_corner_found_only_in_the_second_file(tmp_path, capsys):
    good, fast = CASES / "values_good.csv", values_file(tmp_path / "fast.csv", "fast")
    misses, origin = compare.compare_files(two_corner_results(), sources(good, fast))
    assert misses == [] and origin == {"typ": good, "fast": fast}
    assert compare_command(tmp_path, two_corner_results(), good, fast) == 0
    out = capsys.readouterr().out
    assert f"compare: typ from {good}\n" in out and f"compare: fast from {fast}\n" in out
    assert "PASS, 34 of 34 row and corner pairs agree" in out


def test_corner_in_neither_file_is_a_miss(tmp_path, capsys):
    good, other = CASES / "values_good.csv", values_file(tmp_path / "other.csv", "other")
    misses, origin = compare.compare_files(two_corner_results(), sources(good, other))
    assert misses == [f"fast: no values file holds it ({good}, {other})"]
    assert origin == {"typ": good, "fast": None}
    assert compare_command(tmp_path, two_corner_results(), good, other) == 1
    out = capsys.readouterr().out
    assert "compare: MISS fast: no values file holds it" in out
    assert "compare: FAIL, 17 of 34 row and corner pairs agree" in out


@pytest.mark.parametrize("name, message", [
    ("values_garbled.csv", "values_garbled.csv:5: value '4x1.3' is not a number"),
    ("values_header.csv", "not a table"),
    ("absent.csv", "absent.csv: no such file"),
])
def test_bad_second_file_fails(tmp_path, capsys, name, message):
    fast = values_file(tmp_path / "fast.csv", "fast")
    assert compare_command(tmp_path, compared_results(), CASES / "values_good.csv", CASES / name) == 1
    assert compare_command(tmp_path, two_corner_results(), CASES / "values_good.csv", fast, CASES / name) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 and all(line.startswith("compare: FAIL ") and message in line for line in lines)


@pytest.mark.parametrize("first_good, agrees", [(True, True), (False, False)])
def test_first_file_holding_a_corner_is_taken(tmp_path, capsys, first_good, agrees):
    # the second file's buffer toggle rate is 1 % above the characteriser's
    good, off = CASES / "values_good.csv", values_file(tmp_path / "off.csv", toggle=5.4194 * 1.01)
    order = (good, off) if first_good else (off, good)
    misses, origin = compare.compare_files(compared_results(), sources(*order))
    assert origin == {"typ": order[0]}
    assert misses == ([] if agrees else
                      ["buf_toggle at typ: the least value is 5.4194 here and 5.47359 in signoff's run",
                       "buf_toggle at typ: the greatest value is 5.4194 here and 5.47359 in signoff's run"])
    assert compare_command(tmp_path, compared_results(), *order) == (0 if agrees else 1)
    assert f"compare: typ from {order[0]}\n" in capsys.readouterr().out


def test_command_reads_the_main_and_the_scratch_run_by_default(tmp_path, monkeypatch, capsys):
    main_run = values_file(tmp_path / compare.VALUES[0])
    scratch = tmp_path / compare.VALUES[1]
    values_file(tmp_path / "off.csv", toggle=5.4194 * 1.01)
    values_file(tmp_path / "fast.csv", "fast")
    scratch.parent.mkdir(parents=True)
    scratch.write_text((tmp_path / "off.csv").read_text()
                       + "".join((tmp_path / "fast.csv").read_text().splitlines(keepends=True)[1:]))
    (tmp_path / "build" / "char").mkdir(parents=True)
    (tmp_path / "build" / "char" / "results.json").write_text(json.dumps({"results": two_corner_results()}))
    monkeypatch.chdir(tmp_path)
    assert main_run.is_file() and compare.main([]) == 0
    out = capsys.readouterr().out
    assert "compare: typ from build/signoff/spandiff/spec/values.csv\n" in out
    assert "compare: fast from build/signoff/spandiff-measured/spec/values.csv\n" in out
    assert "PASS, 34 of 34 row and corner pairs agree" in out


def test_failed_run_removes_the_old_results(tmp_path, pdk, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    monkeypatch.setenv("FAKE_OUTPUT", "")
    monkeypatch.setenv("FAKE_STATUS", "1")
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "results.json").write_text("{}")
    out = tmp_path / "datasheet.md"
    kit_lef(pdk)
    folders = netlist_folders(tmp_path, extracted=CASES / "extracted_style.spice")
    status = char.main(["--schematics", str(folders["schematic"]), "--extracted", str(folders["extracted"]),
                        "--lefs", str(lef_folder(tmp_path)), "--out", str(out), "--runs", str(runs),
                        "--ngspice", str(FAKE), "--jobs", "2"])
    assert status == 1
    assert "exited with 1" in capsys.readouterr().out
    assert not (runs / "results.json").exists() and not out.exists()
