# Characteriser of cml_buf_1

import json
import math
import os
from pathlib import Path

import pytest

from spandiff.char import checks, compare, datasheet, measure, picture, toggle
from spandiff.char import __main__ as char
from spandiff.char.spice import CharError, deck_body, header, load_corners, parse_figures, require, run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
LIMITS_CASES = ROOT / "tests" / "cases" / "buf_op"
LIMITS = ROOT / "signoff" / "spandiff.limits.toml"
FAKE = CASES / "fake_ngspice"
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

@pytest.fixture
def pdk(tmp_path):
    root = tmp_path / "pdk"
    spiceinit = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* empty\n")
    return root


def fake_run(tmp_path, pdk, monkeypatch, output, status=0, netlist=ROOT / "cells" / "cml_buf_1.spice"):
    monkeypatch.setenv("FAKE_OUTPUT", str(CASES / output) if output else "")
    monkeypatch.setenv("FAKE_STATUS", str(status))
    return run_deck(tmp_path / "run", toggle.DECK, TYPICAL, netlist, pdk, {"freq": 5e9, "periods": 52}, str(FAKE))


def test_run_writes_its_deck_and_returns_figures(tmp_path, pdk, monkeypatch):
    figures = fake_run(tmp_path, pdk, monkeypatch, "toggle_y_worse.out")
    assert figures["amp_y"] == [0.32]
    deck = (tmp_path / "run" / "run.sp").read_text()
    assert deck.startswith("* buf_toggle at typ\n")
    assert ".param freq=5e+09 periods=52" in deck and deck.rstrip().endswith(".end")
    assert (tmp_path / "run" / ".spiceinit").is_file()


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
        fake_run(tmp_path, pdk, monkeypatch, "toggle_y_worse.out", netlist=tmp_path / "absent.spice")


def test_missing_ngspice_fails(tmp_path, pdk):
    with pytest.raises(CharError, match="did not start"):
        run_deck(tmp_path / "run", toggle.DECK, TYPICAL, ROOT / "cells" / "cml_buf_1.spice", pdk,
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
    assert toggle.main(environment) == 1
    assert message in capsys.readouterr().err


def test_command_fails_without_the_header(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text("* cells\n")
    assert toggle.main(signoff_environment(tmp_path)) == 1
    assert "no such file" in capsys.readouterr().err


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


# Netlists

@pytest.mark.parametrize("text, value", [("3.255u", 3.255e-6), ("740.00n", 740e-9), ("5f", 5e-15),
                                         ("1meg", 1e6), ("2.72U", 2.72e-6), ("1e-15", 1e-15), ("50u", 50e-6)])
def test_spice_numbers(text, value):
    assert checks.si(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "3.2.1u", "abc"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(CharError, match="not a number"):
        checks.si(text)


def test_loads_and_tail_of_the_schematic():
    netlist = ROOT / "cells" / "cml_buf_1.spice"
    assert checks.load_resistor(netlist, "cml_buf_1") == pytest.approx((1e-6, 3.255e-6))
    width, length = checks.gate_width(netlist, "cml_buf_1", "VBN")
    assert (width, length) == (pytest.approx(130.56e-6), pytest.approx(0.3e-6))


def test_loads_and_tail_of_an_extracted_netlist():
    netlist = CASES / "extracted_style.spice"
    assert checks.load_resistor(netlist, "cml_buf_1") == pytest.approx((1e-6, 3.255e-6))
    assert checks.gate_width(netlist, "cml_buf_1", "VBN")[0] == pytest.approx(5.44e-6)


@pytest.mark.parametrize("name, call, message", [
    ("unequal_loads.spice", "load", "not one size"),
    ("two_tail_lengths.spice", "tail", "single-length"),
    ("bad_parameter.spice", "load", "without a value"),
    ("absent.spice", "load", "no such file"),
    ("extracted_style.spice", "other", "no devices of subcircuit other"),
])
def test_bad_netlist_fails(name, call, message):
    with pytest.raises(CharError, match=message):
        if call == "load":
            checks.load_resistor(CASES / name, "cml_buf_1")
        elif call == "tail":
            checks.gate_width(CASES / name, "cml_buf_1", "VBN")
        else:
            checks.load_resistor(CASES / name, "other")


def test_stand_in_of_the_bench():
    assert checks.stand_in(ROOT / "benches" / "buf.sp") == (pytest.approx(50e-6), pytest.approx(16.32e-6),
                                                            pytest.approx(0.3e-6))
    assert checks.stand_in(ROOT / "benches" / "buf_toggle.sp") == checks.stand_in(ROOT / "benches" / "buf.sp")


def test_stand_in_must_be_there(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\nVDD vdd 0 1\n")
    with pytest.raises(CharError, match="no VBN stand-in"):
        checks.stand_in(tmp_path / "deck.sp")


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


@pytest.mark.parametrize("tail, passed", [(400 * 1.099, True), (400 * 1.101, False), (400 * 0.901, True),
                                          (400 * 0.899, False), (800.0, False)])
def test_tail_check_just_past_its_tolerance(tail, passed):
    rows = checks.tail_check(summary(tails=(tail, tail)), 50e-6, 16.32e-6, 130.56e-6, 0.3e-6, 0.3e-6)
    assert all(row["passed"] is passed for row in rows)


def test_tail_check_needs_equal_lengths():
    with pytest.raises(CharError, match="is not the tail"):
        checks.tail_check(summary(), 50e-6, 16.32e-6, 130.56e-6, 0.3e-6, 0.13e-6)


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


# Datasheet and command line

def fake_results():
    result = {"buf": summary(), "toggle_ghz": 5.4, "probes": 6,
              "checks": checks.supply_check(summary()), "seconds": 1.0}
    return {kind: {"typ": result, "slow": result} for kind in ("schematic", "extracted")}


def test_datasheet_lists_every_figure_and_the_run():
    specs = char.load_specs(LIMITS)
    run = {"command": "python -m spandiff.char", "date": "D", "built": "B", "ngspice": "ngspice-45",
           "seconds": 12.0, "jobs": 2}
    text = datasheet.render("cml_buf_1", ["typ", "slow"], specs, fake_results(), run)
    assert text.startswith("# cml_buf_1 datasheet\n")
    assert "made on D from the extracted netlist that `signoff extract` wrote on B" in text
    for label in ("Single-ended swing", "Tail current", "Delay, slower edge", "Toggle rate", "Supply current"):
        assert f"| {label} |" in text
    assert "| 0.34 to 0.46 |" in text and "at least 4 (at least 5 at typ_1p20V_25C)" in text
    assert "22.00 (fall)" in text and "| +0.0 % |" in text


@pytest.mark.parametrize("arguments, message", [
    (["--schematic", "absent.spice"], "absent.spice: no such file"),
    (["--jobs", "0"], "not a count of runs"),
    (["--limits", str(LIMITS_CASES / "no_corner.toml")], "no [[corner]]"),
])
def test_command_line_fails_and_writes_nothing(tmp_path, capsys, monkeypatch, arguments, message):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "extracted.spice").write_text("* cells\n")
    out = tmp_path / "datasheet.md"
    status = char.main(["--extracted", str(tmp_path / "extracted.spice"), "--out", str(out),
                        "--runs", str(tmp_path / "runs"), *arguments])
    assert status == 1
    assert message in capsys.readouterr().out
    assert not out.exists() and not (tmp_path / "runs" / "results.json").exists()


def test_command_line_needs_the_kit(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert char.main(["--out", str(tmp_path / "datasheet.md")]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().out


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
    return {"extracted": {"typ": {"buf": buf, "toggle_ghz": change.get("toggle", 5.4194)}}}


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
    assert "PASS, 4 of 4 row and corner pairs agree" in capsys.readouterr().out


def test_failed_run_removes_the_old_results(tmp_path, pdk, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    monkeypatch.setenv("FAKE_OUTPUT", "")
    monkeypatch.setenv("FAKE_STATUS", "1")
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "results.json").write_text("{}")
    out = tmp_path / "datasheet.md"
    status = char.main(["--extracted", str(CASES / "extracted_style.spice"), "--out", str(out),
                        "--runs", str(runs), "--ngspice", str(FAKE), "--jobs", "2"])
    assert status == 1
    assert "exited with 1" in capsys.readouterr().out
    assert not (runs / "results.json").exists() and not out.exists()
