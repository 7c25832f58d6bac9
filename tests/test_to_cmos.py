# Characterisation of cml_to_cmos_1

import pytest

from spandiff.char import __main__ as char
from spandiff.char import checks, datasheet, to_cmos, toggle
from spandiff.char.spice import CharError

from tests.test_char import LIMITS, fake_layout, fake_results
from tests.test_toggle import rails, write_rails

VDD = 1.2
PERIOD = 1e-9


def bench_figures(**change):
    figures = {"delay_rise_ps": [129.34], "delay_fall_ps": [110.03], "duty_pct": [48.19], "supply_ua": [191.55],
               "slew_rise_ps": [88.13], "slew_fall_ps": [80.51], "ref_rise_ps": [119.5], "ref_fall_ps": [85.22],
               "kit_delay_rise_ps": [69.51], "kit_delay_fall_ps": [68.25], "kit_supply_ua": [18.97],
               "slew_ratio": [0.7375, 0.9448]}
    figures.update(change)
    return figures


def cap_figures(**change):
    figures = {"vdd_v": [1.2], "static_ua": [187.48, 146.74], "out_cap_ff": [13.70, 14.68],
               "ac_cin_ff": [6.0, 12.0, 12.0], "ac_kit_cin_ff": [1.8, 3.6, 1.8], "cin_ff": [10.5],
               "kit_cin_ff": [2.7]}
    figures.update(change)
    return figures


# Bench output

def test_summary_names_the_slower_delay_and_the_worse_slew_ratio():
    found = to_cmos.summarise(bench_figures())
    assert found["delay_ps"] == 129.34 and found["delay_edge"] == "rise"
    assert found["slew_ratio_edge"] == "fall" and found["slew_ratio"] == pytest.approx(80.51 / 85.22)
    assert found["kit_delay_ps"] == 69.51


@pytest.mark.parametrize("rise, fall, edge", [(120.0, 121.0, "fall"), (121.0, 120.0, "rise")])
def test_slower_delay_in_either_order(rise, fall, edge):
    found = to_cmos.summarise(bench_figures(delay_rise_ps=[rise], delay_fall_ps=[fall]))
    assert found["delay_ps"] == 121.0 and found["delay_edge"] == edge


@pytest.mark.parametrize("rise, fall, edge", [(90.0, 80.0, "rise"), (80.0, 90.0, "fall")])
def test_worse_slew_ratio_in_either_order(rise, fall, edge):
    found = to_cmos.summarise(bench_figures(slew_rise_ps=[rise], slew_fall_ps=[fall],
                                            ref_rise_ps=[100.0], ref_fall_ps=[100.0]))
    assert found["slew_ratio"] == 0.9 and found["slew_ratio_edge"] == edge


@pytest.mark.parametrize("change, message", [
    ({"duty_pct": []}, "no value for duty_pct"),
    ({"supply_ua": [1.0, 2.0]}, "printed 2 values for supply_ua"),
    ({"delay_fall_ps": [-3.0]}, "delay_fall_ps is -3, not positive"),
    ({"ref_rise_ps": [0.0]}, "ref_rise_ps is 0, not positive"),
])
def test_summary_fails_on_a_bad_run(change, message):
    with pytest.raises(CharError, match=message):
        to_cmos.summarise(bench_figures(**change))


def test_cap_summary_takes_the_mean_over_the_swing():
    cap = to_cmos.summarise_cap(cap_figures())
    assert cap["ac_cin_ff"] == pytest.approx(10.5) and cap["ac_kit_cin_ff"] == pytest.approx(2.7)
    assert cap["static_ua"] == [187.48, 146.74]


@pytest.mark.parametrize("change, message", [
    ({"static_ua": [187.0]}, "printed 1 values for static_ua, not 2"),
    ({"ac_cin_ff": [6.0, 12.0]}, "too few or unequal AC points"),
    ({"out_cap_ff": [13.7, -1.0]}, "out_cap_ff is -1, not positive"),
    ({"cin_ff": []}, "no value for cin_ff"),
])
def test_cap_summary_fails_on_a_bad_run(change, message):
    with pytest.raises(CharError, match=message):
        to_cmos.summarise_cap(cap_figures(**change))


# Waveform

def edge_wave(times, start, rise_at, fall_at, low, high, edge, fall_edge=None):
    """Return a square wave that rises at rise_at + n T over edge seconds and falls at fall_at + n T over
    fall_edge seconds (edge where not given)."""
    fall_edge = fall_edge or edge
    values = []
    for time in times:
        phase = (time - start) % PERIOD
        if time < start:
            level = 0.0
        elif phase < rise_at:
            level = 0.0
        elif phase < rise_at + edge:
            level = (phase - rise_at) / edge
        elif phase < fall_at:
            level = 1.0
        elif phase < fall_at + fall_edge:
            level = 1 - (phase - fall_at) / fall_edge
        else:
            level = 0.0
        values.append(low + (high - low) * level)
    return values


def write_waveform(path, delay=100e-12, high_share=0.48, slews=(80e-12, 70e-12)):
    """Write a to_cmos waveform with a known delay, duty cycle and slews; return the figures that it holds."""
    step = 1e-12
    times = [k * step for k in range(5000)]
    c = edge_wave(times, 0.0, 0.0, PERIOD / 2, VDD - 0.38, VDD, 2e-11)
    c_n = edge_wave(times, 0.0, 0.0, PERIOD / 2, VDD, VDD - 0.38, 2e-11)
    y = edge_wave(times, 0.0, 1e-11 + delay - 5e-12, 1e-11 + delay - 5e-12 + high_share * PERIOD, 0.0, VDD, 1e-11)
    z = edge_wave(times, 0.0, 1e-10, 6e-10, 0.0, VDD, slews[0] / 0.8, slews[1] / 0.8)
    r = edge_wave(times, 0.0, 1e-10, 6e-10, 0.0, VDD, 100e-12 / 0.8)
    supply = [1.9e-4] * len(times)
    r1 = edge_wave(times, 0.0, 2e-10, 7e-10, 0.0, VDD, 1e-11)
    k = edge_wave(times, 0.0, 2.6e-10, 7.6e-10, 0.0, VDD, 1e-11)
    columns = (c, c_n, y, z, r, supply, r1, k)
    lines = ["  ".join(f"{time:.6e} {column[n]:.6e}" for column in columns) for n, time in enumerate(times)]
    path.write_text("\n".join(lines) + "\n")


def test_waveform_gives_the_delay_duty_cycle_and_slews(tmp_path):
    write_waveform(tmp_path / "waveform.txt")
    again = to_cmos.waveform_figures(tmp_path / "waveform.txt", VDD)
    assert again["delay_rise_ps"] == pytest.approx(100.0, abs=0.01)
    # a 48 % duty cycle ends the high level 20 ps before half the period
    assert again["delay_fall_ps"] == pytest.approx(80.0, abs=0.01)
    assert again["duty_pct"] == pytest.approx(48.0, abs=0.01)
    assert again["slew_rise_ps"] == pytest.approx(80.0, abs=0.01)
    assert again["slew_fall_ps"] == pytest.approx(70.0, abs=0.01)
    assert again["ref_fall_ps"] == pytest.approx(100.0, abs=0.01)
    assert again["kit_delay_rise_ps"] == pytest.approx(60.0, abs=0.01)


def test_waveform_of_too_few_periods_fails(tmp_path):
    path = tmp_path / "waveform.txt"
    write_waveform(path)
    path.write_text("\n".join(path.read_text().splitlines()[:2500]) + "\n")
    with pytest.raises(CharError, match="fewer than 4"):
        to_cmos.waveform_figures(path, VDD)


@pytest.mark.parametrize("text, message", [("", "fewer than three"), ("1 2 3\n", "columns")])
def test_garbled_or_empty_waveform_fails(tmp_path, text, message):
    (tmp_path / "waveform.txt").write_text(text)
    with pytest.raises(CharError, match=message):
        to_cmos.waveform_figures(tmp_path / "waveform.txt", VDD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(CharError, match="no such file"):
        to_cmos.waveform_figures(tmp_path / "waveform.txt", VDD)


# Second methods

def test_like_edges_fail_the_duty_cycle_check(tmp_path):
    write_waveform(tmp_path / "waveform.txt")
    again = to_cmos.waveform_figures(tmp_path / "waveform.txt", VDD)
    found = to_cmos.summarise(bench_figures(duty_pct=[100.0], delay_rise_ps=[again["delay_rise_ps"]],
                                            delay_fall_ps=[again["delay_fall_ps"]]))
    rows = {row["method"].split(" against")[0]: row["passed"] for row in to_cmos.waveform_checks(found, again)}
    assert rows["duty cycle"] is False and rows["rising delay"] and rows["falling delay"]


@pytest.mark.parametrize("delay, passed", [(100.19, True), (100.21, False), (99.81, True), (99.79, False)])
def test_delay_check_just_past_its_tolerance(tmp_path, delay, passed):
    write_waveform(tmp_path / "waveform.txt")
    again = to_cmos.waveform_figures(tmp_path / "waveform.txt", VDD)
    found = to_cmos.summarise(bench_figures(delay_rise_ps=[delay]))
    assert to_cmos.waveform_checks(found, again)[0]["passed"] is passed


def test_swapped_slews_fail_the_slew_check(tmp_path):
    write_waveform(tmp_path / "waveform.txt", slews=(80e-12, 70e-12))
    again = to_cmos.waveform_figures(tmp_path / "waveform.txt", VDD)
    found = to_cmos.summarise(bench_figures(slew_rise_ps=[again["slew_fall_ps"]], slew_fall_ps=[again["slew_rise_ps"]],
                                            ref_rise_ps=[again["ref_rise_ps"]], ref_fall_ps=[again["ref_fall_ps"]]))
    rows = [row for row in to_cmos.waveform_checks(found, again) if row["figure"] == "slew_ratio"]
    assert [row["passed"] for row in rows] == [False, False]


@pytest.mark.parametrize("factor, passed", [(1.099, True), (1.101, False), (0.901, True), (0.899, False), (2.0, False),
                                            (0.5, False)])
def test_supply_check_just_past_its_tolerance(factor, passed):
    cap = to_cmos.summarise_cap(cap_figures(static_ua=[180.0, 140.0], out_cap_ff=[10.0, 10.0]))
    # 160 uA of static current plus 10 fF x 1.2 V x 1 GHz
    expected = 172.0
    found = to_cmos.summarise(bench_figures(supply_ua=[expected * factor]))
    row = to_cmos.supply_check(found, cap)[0]
    assert row["expected"] == pytest.approx(expected) and row["passed"] is passed


@pytest.mark.parametrize("charge, passed", [(10.5 * 1.049, True), (10.5 * 1.051, False), (10.5 * 0.951, True),
                                            (10.5 * 0.949, False)])
def test_input_capacitance_check_just_past_its_tolerance(charge, passed):
    cap = to_cmos.summarise_cap(cap_figures(cin_ff=[charge]))
    rows = to_cmos.cin_checks(cap)
    assert rows[0]["passed"] is passed and rows[1]["passed"]


@pytest.mark.parametrize("at_found, above, passed", [
    (0.9, 0.6, [True, True]),
    (0.8979, 0.6, [False, True]),
    (0.8981, 0.6, [True, True]),
    (0.95, 0.9, [True, False]),
    (0.95, 0.8999, [True, True]),
])
def test_toggle_checks_at_and_above_the_found_rate(at_found, above, passed):
    assert [row["passed"] for row in to_cmos.toggle_checks(at_found, above)] == passed


def test_toggle_waveforms_read_the_rails_of_both_runs(tmp_path, monkeypatch):
    def probe(freq_ghz):
        raise AssertionError("the search is over")

    found = tmp_path / "probe_01"
    found.mkdir()
    write_rails(found / "waveform.txt", 4e9, 6, 1.1, 0.09)
    probe.runs = [(4.0, found, rails(1.1, 0.09))]

    def run(folder, deck, corner, netlists, pdk_root, params=None, ngspice="ngspice"):
        assert deck == toggle.BENCHES["to_cmos_toggle"].deck
        folder.mkdir()
        write_rails(folder / "waveform.txt", params["freq"], params["periods"], 1.0, 0.3)
        return rails(1.0, 0.3)

    monkeypatch.setattr(checks, "run_deck", run)
    at_found, above = checks.toggle_waveforms(probe, 4.0, tmp_path / "above", {"name": "typ", "vdd": 1.2},
                                              ["cell.spice"], "pdk", "ngspice", "extracted typ",
                                              toggle.BENCHES["to_cmos_toggle"], to_cmos.rail_waveform)
    assert at_found == pytest.approx(1.1 / 1.2) and above == pytest.approx(0.9 / 1.2)
    assert [row["passed"] for row in to_cmos.toggle_checks(at_found, above)] == [True, True]


# Bench table and datasheet

def test_every_bench_takes_the_kit_cell_from_its_extracted_layout(tmp_path):
    bench = next(bench for bench in char.BENCHES if bench.name == "to_cmos")
    folders = {"schematic": tmp_path / "cells", "extracted": tmp_path / "extracted"}
    assert bench.netlists("schematic", folders) == (
        tmp_path / "cells" / "cml_to_cmos_1.spice", tmp_path / "cells" / "cml_buf_1.spice",
        tmp_path / "cells" / "cml_bias_1.spice", tmp_path / "extracted" / "sg13g2_buf_1.spice")


def test_a_bench_that_gives_a_figure_twice_fails():
    benches = (char.Bench("one", None, ()), char.Bench("two", None, ()))
    outputs = {"one": {"to_cmos": {}, "checks": [], "seconds": 1.0},
               "two": {"to_cmos": {}, "checks": [], "seconds": 1.0}}
    with pytest.raises(CharError, match="bench two gives to_cmos again"):
        char.merge("typ", outputs, benches)


def test_datasheet_sets_the_converter_beside_the_kit_buffer():
    run = {"command": "python -m spandiff.char", "date": "D", "built": {"cml_buf_1": "B"}, "ngspice": "ngspice-45",
           "seconds": 12.0, "jobs": 2}
    text = datasheet.render(["typ", "slow"], char.load_specs(LIMITS), fake_results(), run, fake_layout())
    assert "| Delay into one sg13g2_buf_1 input plus 5 fF, slower edge | ps | at most 180 | 129.34 (rise) |" in text
    assert "| Toggle rate | GHz | at least 2 (at least 2.5 at typ_1p20V_25C) | 3.61 |" in text
    assert "| Supply current at DC, A low and A high | uA |  | 146.7 to 187.5 |" in text
    assert "| Area | um² | 195.96 | 14.52 | 195.96 | 14.52 |" in text
    assert "| Input capacitance of A | fF | 13.49 | 2.64 | 13.49 | 2.64 |" in text
    assert "| cml_to_cmos_1 | extracted | slow | 7 | 3.6100 |" in text
