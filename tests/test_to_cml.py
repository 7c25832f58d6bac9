# Characterisation of cmos_to_cml_1

from pathlib import Path

import pytest

from spandiff.char import __main__ as char
from spandiff.char import checks, datasheet, spice, to_cml, toggle
from spandiff.char.spice import CharError, parse_figures, run_deck

from tests.test_char import render

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "to_cml"
FAKE = ROOT / "tests" / "cases" / "fake_ngspice"
KIT_BUF = ROOT / "tests" / "cases" / "toggle" / "sg13g2_buf_1.spice"
CELLS = [ROOT / "cells" / f"{name}.spice" for name in ("cmos_to_cml_1", "cml_buf_1", "cml_bias_1")]
TYPICAL = {"name": "typ", "process": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "vdd": 1.2, "temp": 25.0}
VDD = 1.2
NS = 1e-9
PS = 1e-12


def bench_figures(**change):
    """Figures of a to_cml run; the judged delay, skew and tail dip follow the edge figures unless given."""
    figures = {"swing_v": [0.382109, 0.382109], "high_drop_v": [0.0266778, 0.0266778], "cm_v": [0.982268, 0.982268],
               "tail_low_ua": [200.596], "tail_high_ua": [200.596], "delay_rise_ps": [102.475],
               "delay_fall_ps": [110.063], "skew_rise_ps": [2.75], "skew_fall_ps": [4.201], "tail_dip_rise": [0.950402],
               "tail_dip_fall": [0.94372], "supply_ua": [308.701], "kit_supply_ua": [19.017],
               "kit_delay_rise_ps": [69.049], "kit_delay_fall_ps": [67.962], "cin_ff": [3.29977],
               "kit_cin_ff": [2.63864], "cin_ratio": [1.25056]}
    figures.update(change)
    for name, (rise, fall) in to_cml.EDGES.items():
        if name not in change and figures[rise] and figures[fall]:
            figures[name] = [figures[rise][0], figures[fall][0]]
    return figures


def summary(**change):
    return to_cml.summarise(bench_figures(**change))


def cap_figures(**change):
    figures = {"vdd_v": [1.2], "ac_cin_ff": [2.0, 4.0, 3.0], "ac_kit_cin_ff": [1.5, 3.0, 1.5]}
    figures.update(change)
    return figures


# Bench output

def test_summary_of_a_real_run():
    found = to_cml.summarise(parse_figures((CASES / "to_cml_typ.out").read_text()))
    assert (found["delay_ps"], found["delay_edge"]) == (110.063, "fall")
    assert (found["skew_ps"], found["skew_edge"]) == (4.201, "fall")
    assert (found["tail_dip"], found["tail_dip_edge"]) == (0.94372, "fall")
    assert found["swings_v"] == [0.382109, 0.382109] and found["cm_y_v"] == 0.982268
    assert found["cin_ratio"] == 1.25056 and found["kit_delay_ps"] == 69.049


@pytest.mark.parametrize("rise, fall, edge", [(120.0, 121.0, "fall"), (121.0, 120.0, "rise")])
def test_slower_delay_in_either_order(rise, fall, edge):
    found = summary(delay_rise_ps=[rise], delay_fall_ps=[fall])
    assert (found["delay_ps"], found["delay_edge"]) == (121.0, edge)


@pytest.mark.parametrize("rise, fall, edge", [(3.0, 3.5, "fall"), (3.5, 3.0, "rise")])
def test_greater_skew_in_either_order(rise, fall, edge):
    found = summary(skew_rise_ps=[rise], skew_fall_ps=[fall])
    assert (found["skew_ps"], found["skew_edge"]) == (3.5, edge)


@pytest.mark.parametrize("rise, fall, edge", [(0.93, 0.95, "rise"), (0.95, 0.93, "fall")])
def test_least_tail_dip_in_either_order(rise, fall, edge):
    found = summary(tail_dip_rise=[rise], tail_dip_fall=[fall])
    assert (found["tail_dip"], found["tail_dip_edge"]) == (0.93, edge)


@pytest.mark.parametrize("rise, fall, edge", [(68.0, 69.0, "fall"), (69.0, 68.0, "rise")])
def test_slower_kit_delay_in_either_order(rise, fall, edge):
    found = summary(kit_delay_rise_ps=[rise], kit_delay_fall_ps=[fall])
    assert (found["kit_delay_ps"], found["kit_delay_edge"]) == (69.0, edge)


@pytest.mark.parametrize("swings", [(0.37, 0.39), (0.39, 0.37)])
def test_swing_range_in_either_order(swings):
    found = summary(swing_v=list(swings))
    assert (found["swing_low_v"], found["swing_high_v"]) == (0.37, 0.39)


def test_a_skew_of_zero_is_kept():
    assert summary(skew_rise_ps=[0.0])["skew_ps"] == 4.201


@pytest.mark.parametrize("change, message", [
    ({"skew_fall_ps": []}, "no value for skew_fall_ps"),
    ({"cm_v": [0.98]}, "printed 1 values for cm_v, not 2"),
    ({"supply_ua": [308.7, 308.8]}, "printed 2 values for supply_ua, not 1"),
    ({"delay_rise_ps": [0.0]}, "delay_rise_ps is 0, not positive"),
    ({"skew_fall_ps": [-0.5]}, "skew_fall_ps is -0.5, below zero"),
    ({"high_drop_v": [0.02, -0.001]}, "high_drop_v is -0.001, below zero"),
    ({"cin_ratio": [-1.25]}, "cin_ratio is -1.25, not positive"),
    ({"delay_ps": [110.063, 102.475]}, "delay_ps is .*, not the delay_rise_ps and delay_fall_ps"),
    ({"tail_dip": [0.94, 0.95]}, "tail_dip is .*, not the tail_dip_rise and tail_dip_fall"),
])
def test_summary_fails_on_a_bad_run(change, message):
    with pytest.raises(CharError, match=message):
        summary(**change)


def test_summary_of_a_run_without_a_figure_fails():
    with pytest.raises(CharError, match="no value for skew_fall_ps"):
        to_cml.summarise(parse_figures((CASES / "to_cml_no_skew.out").read_text()))


def test_garbled_run_output_fails():
    with pytest.raises(CharError, match="cin_ratio has no number"):
        parse_figures((CASES / "to_cml_garbled.out").read_text())


def test_cap_summary_of_a_real_run():
    cap = to_cml.summarise_cap(parse_figures((CASES / "cap_typ.out").read_text()))
    assert cap["ac_points"] == 21 and cap["vdd_v"] == 1.2
    assert cap["ac_cin_ff"] == pytest.approx(3.3610738) and cap["ac_kit_cin_ff"] == pytest.approx(2.7012935)


def test_cap_summary_takes_the_mean_over_the_ramp():
    cap = to_cml.summarise_cap(cap_figures())
    assert cap["ac_cin_ff"] == pytest.approx(3.25) and cap["ac_kit_cin_ff"] == pytest.approx(2.25)


@pytest.mark.parametrize("change, message", [
    ({"ac_cin_ff": [2.0, 4.0]}, "too few or unequal AC points"),
    ({"ac_kit_cin_ff": [1.5, 3.0]}, "too few or unequal AC points"),
    ({"ac_kit_cin_ff": [1.5, -3.0, 1.5]}, "ac_kit_cin_ff is -3, not positive"),
    ({"vdd_v": []}, "no value for vdd_v"),
])
def test_cap_summary_fails_on_a_bad_run(change, message):
    with pytest.raises(CharError, match=message):
        to_cml.summarise_cap(cap_figures(**change))


# Bench deck

BENCH_TEXT = to_cml.DECK.read_text()


def instance_line(text, name):
    lines = [line.split() for line in spice.logical_lines(text) if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{name} is not one line"
    return lines[0]


def test_tail_copy_has_the_size_of_the_cell_tail():
    tokens = instance_line(BENCH_TEXT, "XTAIL")
    parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
    width, length, fingers = to_cml.tail_device(ROOT / "cells" / "cmos_to_cml_1.spice")
    print(f"copy w={parameters['w']} l={parameters['l']} ng={parameters['ng']}; XM10 {width * 1e6:g}/"
          f"{length * 1e6:g} um in {fingers} fingers")
    assert checks.si(parameters["w"]) == pytest.approx(width, rel=1e-9)
    assert checks.si(parameters["l"]) == pytest.approx(length, rel=1e-9)
    assert int(parameters["ng"]) == fingers and parameters.get("m", "1") == "1"


def test_tail_copy_follows_the_tail_node_and_vbn():
    assert instance_line(BENCH_TEXT, "XTAIL")[1:6] == ["td", "tg", "ts", "tb", to_cml.TAIL_MODEL]
    assert " ".join(instance_line(BENCH_TEXT, "BTD")) == "BTD td 0 v = v(xdut.tail)"
    assert " ".join(instance_line(BENCH_TEXT, "BTG")) == "BTG tg 0 v = v(vbn)"
    assert instance_line(BENCH_TEXT, "XDUT")[4] == "vbn"


def test_bench_prints_every_figure_that_the_summary_reads():
    printed = {line.split()[1] for line in BENCH_TEXT.splitlines() if line.startswith("echo ")}
    assert set(to_cml.SINGLE + to_cml.PAIRED) <= printed


def test_bench_writes_the_vectors_of_the_waveform():
    line = next(line for line in BENCH_TEXT.splitlines() if line.startswith("wrdata waveform.txt"))
    assert len(line.split()) - 2 == len(to_cml.WAVEFORM)


def test_bench_supply_window_and_ramps():
    start, end = to_cml.SUPPLY_WINDOW_S
    assert f"meas tran i_avg avg i(vddt) from={start * 1e9:g}n to={end * 1e9:g}n" in BENCH_TEXT
    assert f"meas tran k_avg avg i(vddk) from={start * 1e9:g}n to={end * 1e9:g}n" in BENCH_TEXT
    # the ramps of the input capacitance start once the supply window is over
    for name in ("VRC", "VRK"):
        pwl = " ".join(instance_line(BENCH_TEXT, name)[3:])
        assert pwl.startswith(f"pwl(0 0 {end * 1e9:g}n 0 "), pwl


def test_bench_instantiates_its_cells():
    assert spice.instantiated_subcircuits(BENCH_TEXT) == {
        "cmos_to_cml_1", "cml_buf_1", "cml_bias_1", "sg13g2_buf_1", to_cml.TAIL_MODEL}


def test_cap_deck_instantiates_its_cells():
    assert spice.instantiated_subcircuits(to_cml.CAP_DECK.read_text()) == {
        "cmos_to_cml_1", "cml_buf_1", "cml_bias_1", "sg13g2_buf_1"}


def test_tail_deck_instantiates_only_the_kit_transistor():
    assert spice.instantiated_subcircuits(to_cml.TAIL_DECK.read_text()) == {to_cml.TAIL_MODEL}


def test_bench_runs_on_its_cells(tmp_path, pdk, monkeypatch):
    monkeypatch.setenv("FAKE_OUTPUT", str(CASES / "to_cml_typ.out"))
    monkeypatch.setenv("FAKE_STATUS", "0")
    found = to_cml.summarise(run_deck(tmp_path / "run", to_cml.DECK, TYPICAL, [*CELLS, KIT_BUF], pdk,
                                      ngspice=str(FAKE)))
    assert found["delay_ps"] == 110.063
    assert (tmp_path / "run" / "run.sp").read_text().startswith("* to_cml at typ\n")


def test_bench_needs_the_kit_buffer(tmp_path, pdk, monkeypatch):
    monkeypatch.setenv("FAKE_OUTPUT", str(CASES / "to_cml_typ.out"))
    with pytest.raises(CharError, match="instantiates sg13g2_buf_1, which no netlist defines"):
        run_deck(tmp_path / "run", to_cml.DECK, TYPICAL, CELLS, pdk, ngspice=str(FAKE))


# Waveform

A_UP = [k * NS + 110 * PS for k in range(5)]
A_DOWN = [k * NS + 610 * PS for k in range(5)]


def steps(times, initial, transitions, low, high, width):
    """A wave that starts at initial and crosses half-way between low and high at each (time, direction) of
    transitions, linearly over width seconds."""
    values = []
    for time in times:
        value = initial
        for centre, direction in transitions:
            value += direction * (high - low) * min(max((time - centre + width / 2) / width, 0.0), 1.0)
        values.append(value)
    return values


def write_bench_waveform(path, delays=(100, 110), skews=(4, 6), dips=(0.95, 0.93), kit_delays=(70, 68),
                         tail_ua=200.0):
    """Write a to_cml waveform with the given delays, skews and kit delays (ps) and tail dips at every edge.

    Y and Y_N swing from 0.82 V to 1.18 V about a common mode of 1.0 V, the supply current falls from
    -300 uA by 10 uA each ns and that of the kit buffer from -19 uA by 1 uA each ns.
    """
    times = [k * PS for k in range(4201)]
    a = steps(times, 0.0, sorted([(t, 1) for t in A_UP] + [(t, -1) for t in A_DOWN]), 0.0, VDD, 20 * PS)
    ak = steps(times, 0.0, sorted([(t - 2 * PS, 1) for t in A_UP] + [(t - 2 * PS, -1) for t in A_DOWN]), 0.0, VDD,
               20 * PS)
    k = steps(times, 0.0, sorted([(t - 2 * PS + kit_delays[0] * PS, 1) for t in A_UP]
                                 + [(t - 2 * PS + kit_delays[1] * PS, -1) for t in A_DOWN]), 0.0, VDD, 20 * PS)
    y_edges, y_n_edges, dip_at = [], [], []
    for starts, delay, skew, direction, dip in ((A_UP, delays[0], skews[0], 1, dips[0]),
                                                (A_DOWN, delays[1], skews[1], -1, dips[1])):
        for start in starts:
            centre = start + delay * PS
            y_edges.append((centre - skew / 2 * PS, direction))
            y_n_edges.append((centre + skew / 2 * PS, -direction))
            dip_at.append((centre, dip))
    y = steps(times, 0.82, sorted(y_edges), 0.82, 1.18, 40 * PS)
    y_n = steps(times, 1.18, sorted(y_n_edges), 0.82, 1.18, 40 * PS)
    tail = []
    for time in times:
        value = tail_ua * 1e-6
        for centre, dip in dip_at:
            value -= (1 - dip) * tail_ua * 1e-6 * max(0.0, 1 - abs(time - centre) / (30 * PS))
        tail.append(value)
    tail_v = [0.44] * len(times)
    vbn = [0.494] * len(times)
    supply = [-(300 + 10 * time / NS) * 1e-6 for time in times]
    kit_supply = [-(19 + time / NS) * 1e-6 for time in times]
    columns = (a, y, y_n, tail, tail_v, vbn, ak, k, supply, kit_supply)
    path.write_text("".join(" ".join(f"{time:.9e} {column[n]:.9e}" for column in columns) + "\n"
                            for n, time in enumerate(times)))
    return path


@pytest.fixture(scope="module")
def waveform(tmp_path_factory):
    return write_bench_waveform(tmp_path_factory.mktemp("to_cml") / "waveform.txt")


def measured_again(path, levels=(1.0, 1.0), tails=(200.0, 200.0)):
    times, wave = to_cml.bench_waveform(path)
    return to_cml.waveform_figures(times, wave, VDD, levels, tails)


def test_waveform_gives_each_figure(waveform):
    again = measured_again(waveform)
    assert again["windows"]["rise"] == pytest.approx((2.11e-9, 2.61e-9))
    assert again["windows"]["fall"] == pytest.approx((2.61e-9, 3.11e-9))
    for name, value in (("delay_rise_ps", 100.0), ("delay_fall_ps", 110.0), ("skew_rise_ps", 4.0),
                        ("skew_fall_ps", 6.0), ("kit_delay_rise_ps", 70.0), ("kit_delay_fall_ps", 68.0),
                        ("tail_dip_rise", 0.95), ("tail_dip_fall", 0.93), ("supply_ua", 330.0),
                        ("kit_supply_ua", 22.0)):
        assert again[name] == pytest.approx(value, abs=1e-6), name


def test_waveform_dip_is_over_the_tail_of_the_state_before_the_edge(waveform):
    again = measured_again(waveform, tails=(250.0, 200.0))
    assert again["tail_dip_rise"] == pytest.approx(0.95 * 200 / 250) and again["tail_dip_fall"] == pytest.approx(0.93)


def test_waveform_skew_follows_the_common_modes(tmp_path):
    # Y_N 10 ps later than Y at the rising edge, which a common mode of Y 18 mV high moves 2 ps later
    path = write_bench_waveform(tmp_path / "waveform.txt", skews=(10, 6))
    again = measured_again(path, levels=(1.018, 1.0))
    assert again["skew_rise_ps"] == pytest.approx(8.0, abs=1e-6)


@pytest.mark.parametrize("rows, message", [(2000, "fewer than 3"), (3000, "fewer than 4"), (3500, "cover 2 to 4 ns")])
def test_waveform_of_too_few_periods_fails(tmp_path, rows, message):
    path = write_bench_waveform(tmp_path / "waveform.txt")
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:rows]))
    with pytest.raises(CharError, match=message):
        measured_again(path)


def test_waveform_with_the_input_upside_down_fails(tmp_path):
    path = write_bench_waveform(tmp_path / "waveform.txt")
    lines = []
    for line in path.read_text().splitlines():
        values = line.split()
        values[1] = f"{VDD - float(values[1]):.9e}"
        lines.append(" ".join(values) + "\n")
    path.write_text("".join(lines))
    with pytest.raises(CharError, match="the edges of A are out of order"):
        measured_again(path)


def test_waveform_without_an_output_edge_fails(tmp_path):
    path = write_bench_waveform(tmp_path / "waveform.txt")
    lines = []
    for line in path.read_text().splitlines():
        values = line.split()
        values[3], values[5] = "8.2e-01", "1.18e+00"
        lines.append(" ".join(values) + "\n")
    path.write_text("".join(lines))
    with pytest.raises(CharError, match="Y - Y_N has no rising crossing"):
        measured_again(path)


@pytest.mark.parametrize("text, message", [("", "fewer than three time points"), ("0 1.2 0 0.8\n", "4 columns, not 20"),
                                           ("0 1.2 0 x" + " 0 1" * 8 + "\n", "not a row of numbers")])
def test_garbled_or_empty_waveform_fails(tmp_path, text, message):
    (tmp_path / "waveform.txt").write_text(text)
    with pytest.raises(CharError, match=message):
        measured_again(tmp_path / "waveform.txt")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(CharError, match="no such file"):
        measured_again(tmp_path / "waveform.txt")


@pytest.mark.parametrize("start, end, mean", [(0.0, 1.0, 0.5), (0.25, 0.75, 0.5), (0.0, 0.5, 0.25), (0.5, 1.0, 0.75)])
def test_mean_over_part_of_a_ramp(start, end, mean):
    assert to_cml.mean_over([0.0, 0.3, 1.0], [0.0, 0.3, 1.0], start, end, "ramp") == pytest.approx(mean)


def test_mean_over_needs_its_window():
    with pytest.raises(CharError, match="does not cover 0.5 to 2 ns"):
        to_cml.mean_over([0.0, 1e-9], [0.0, 1.0], 0.5e-9, 2e-9, "ramp")


# Second methods from the waveform

def rows_of(found, again):
    return {row["method"].split(" against")[0]: row["passed"] for row in to_cml.waveform_checks(found, again)}


def test_bench_figures_that_agree_with_the_waveform_pass(waveform):
    found = summary(delay_rise_ps=[100.0], delay_fall_ps=[110.0], skew_rise_ps=[4.0], skew_fall_ps=[6.0],
                    kit_delay_rise_ps=[70.0], kit_delay_fall_ps=[68.0], tail_dip_rise=[0.95], tail_dip_fall=[0.93])
    assert all(rows_of(found, measured_again(waveform)).values())


@pytest.mark.parametrize("name, label", [("delay_rise_ps", "rising delay"), ("delay_fall_ps", "falling delay"),
                                         ("skew_rise_ps", "skew at the rising edge"),
                                         ("skew_fall_ps", "skew at the falling edge"),
                                         ("kit_delay_rise_ps", "sg13g2_buf_1 rising delay"),
                                         ("kit_delay_fall_ps", "sg13g2_buf_1 falling delay")])
@pytest.mark.parametrize("offset, passed", [(0.19, True), (0.21, False), (-0.19, True), (-0.21, False)])
def test_delay_and_skew_checks_just_past_their_tolerance(waveform, name, label, offset, passed):
    again = measured_again(waveform)
    found = summary(**{key: [again[key]] for key in to_cml.SINGLE if key in again} | {name: [again[name] + offset]})
    rows = rows_of(found, again)
    assert rows[label] is passed
    assert all(value for key, value in rows.items() if key != label)


def test_swapped_edges_fail_the_delay_check(waveform):
    again = measured_again(waveform)
    found = summary(delay_rise_ps=[again["delay_fall_ps"]], delay_fall_ps=[again["delay_rise_ps"]])
    rows = rows_of(found, again)
    assert rows["rising delay"] is False and rows["falling delay"] is False


def test_skew_between_like_edges_fails_the_skew_check(waveform):
    # Y rises through its common mode 98 ps after A and Y_N 613 ps after A, at the falling edge; Y falls
    # 107 ps after A falls, 505 ps after Y_N fell at the rising edge
    again = measured_again(waveform)
    found = summary(skew_rise_ps=[515.0], skew_fall_ps=[505.0])
    rows = rows_of(found, again)
    assert rows["skew at the rising edge"] is False and rows["skew at the falling edge"] is False


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("offset, passed", [(0.00099, True), (0.00101, False), (-0.00099, True), (-0.00101, False)])
def test_dip_check_just_past_its_tolerance(waveform, edge, offset, passed):
    again = measured_again(waveform)
    found = summary(tail_dip_rise=[again["tail_dip_rise"]], tail_dip_fall=[again["tail_dip_fall"]])
    found[f"tail_dip_{edge}"] += offset
    label = f"tail dip at the {'rising' if edge == 'rise' else 'falling'} edge"
    assert rows_of(found, again)[label] is passed


def test_swapped_dips_fail_the_dip_check(waveform):
    again = measured_again(waveform)
    found = summary(tail_dip_rise=[again["tail_dip_fall"]], tail_dip_fall=[again["tail_dip_rise"]])
    rows = rows_of(found, again)
    assert rows["tail dip at the rising edge"] is False and rows["tail dip at the falling edge"] is False


@pytest.mark.parametrize("name", ["supply_ua", "kit_supply_ua"])
@pytest.mark.parametrize("factor, passed", [(1.00099, True), (1.00101, False), (0.99901, True), (0.99899, False),
                                            (2.0, False), (0.5, False)])
def test_supply_checks_just_past_their_tolerance(waveform, name, factor, passed):
    again = measured_again(waveform)
    found = summary(supply_ua=[again["supply_ua"]], kit_supply_ua=[again["kit_supply_ua"]])
    found[name] *= factor
    rows = to_cml.supply_checks(found, again)
    assert [row["passed"] for row in rows] == [passed if name == "supply_ua" else True,
                                               passed if name == "kit_supply_ua" else True]


# Tail alone

@pytest.mark.parametrize("name, width, fingers", [("schematic_style.spice", 38.08e-6, 14),
                                                  ("extracted_style.spice", 4 * 2.72e-6, 4),
                                                  ("tail_two_of_m.spice", 38.08e-6, 14)])
def test_tail_of_several_devices(name, width, fingers):
    found = to_cml.tail_device(CASES / name)
    assert found[0] == pytest.approx(width) and found[1] == pytest.approx(0.13e-6) and found[2] == fingers


@pytest.mark.parametrize("name, message", [
    ("tail_lengths.spice", "the tail fingers of cmos_to_cml_1 have 2 lengths"),
    ("no_tail.spice", "no sg13_lv_nmos of cmos_to_cml_1 between tail and VSS with its gate on VBN"),
    ("tail_half_finger.spice", "tail device XM10 has 2.5 fingers"),
    ("tail_no_width.spice", "tail device XM10 has no w"),
    ("absent.spice", "no such file"),
])
def test_bad_tail_fails(name, message):
    with pytest.raises(CharError, match=message):
        to_cml.tail_device(CASES / name)


def test_sweep_ranges_hold_the_waveform_on_the_grid():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    wave = {"tail_v": [0.4402, 0.4213, 0.4567, 0.30], "vbn": [0.4941, 0.4917, 0.4951, 0.40]}
    ranges = to_cml.sweep_ranges(times, wave, 2e-9)
    assert ranges == pytest.approx({"d_low": 0.416, "d_high": 0.462, "g_low": 0.486, "g_high": 0.501, "step": 0.001})


def test_sweep_reads_every_grid_point():
    sweep = to_cml.read_sweep(CASES / "sweep_good.txt", 9)
    assert sweep.drains == pytest.approx([0.40, 0.41, 0.42]) and sweep.gates == pytest.approx([0.49, 0.50, 0.51])
    assert sweep.current(0.41, 0.50) == pytest.approx(1.125e-4)
    assert sweep.current(0.42, 0.51) == pytest.approx(1.26e-4)
    assert sweep.current(0.40, 0.49) == pytest.approx(1.0e-4)


@pytest.mark.parametrize("drain, gate", [(0.405, 0.495), (0.417, 0.503), (0.4, 0.51), (0.42, 0.4901)])
def test_sweep_interpolates_a_bilinear_current_exactly(drain, gate):
    sweep = to_cml.read_sweep(CASES / "sweep_good.txt", 9)
    expected = 1e-4 * (1 + 2 * (drain - 0.4) + 10 * (gate - 0.49) + 50 * (drain - 0.4) * (gate - 0.49))
    assert sweep.current(drain, gate) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("drain, gate", [(0.3999, 0.50), (0.4201, 0.50), (0.41, 0.4899), (0.41, 0.5101)])
def test_sweep_fails_just_outside_its_grid(drain, gate):
    sweep = to_cml.read_sweep(CASES / "sweep_good.txt", 9)
    with pytest.raises(CharError, match="lie outside the sweep"):
        sweep.current(drain, gate)


@pytest.mark.parametrize("name, points, message", [
    ("sweep_garbled.txt", 9, "sweep_garbled.txt:5: not a row of numbers"),
    ("sweep_columns.txt", 9, "sweep_columns.txt:3: 3 columns, not 4"),
    ("sweep_twice.txt", 9, "sweep_twice.txt:6: the drain at 0.41 V and the gate at 0.5 V come twice"),
    ("sweep_hole.txt", 9, "9 points do not fill a grid of 4 drain and 3 gate voltages"),
    ("sweep_nan.txt", 9, "sweep_nan.txt:4: a value is not finite"),
    ("sweep_good.txt", 12, "9 points, but the run printed 12"),
    ("absent.txt", 9, "no such file"),
])
def test_bad_sweep_fails(name, points, message):
    with pytest.raises(CharError, match=message):
        to_cml.read_sweep(CASES / name, points)


def swept_wave(dips=(0.405, 0.401)):
    """A waveform of the tail node at 0.42 V and VBN at 0.50 V that falls to each dip's voltage once in each
    window."""
    times = [k * 0.1e-9 for k in range(40)]
    tail_v = [0.42] * len(times)
    tail_v[23], tail_v[28] = dips
    return times, {"tail_v": tail_v, "vbn": [0.50] * len(times)}


def test_swept_figures_read_the_sweep_at_the_waveform():
    sweep = to_cml.read_sweep(CASES / "sweep_good.txt", 9)
    times, wave = swept_wave()
    spans = {"rise": (2.1e-9, 2.6e-9), "fall": (2.6e-9, 3.1e-9)}
    swept = to_cml.swept_figures(sweep, times, wave, spans, (115.0, 100.0))
    assert swept["tail_low_ua"] == pytest.approx(115.0)
    assert swept["tail_dip_rise"] == pytest.approx(1e-4 * (1.1 + 2.5 * 0.005) / 115e-6)
    assert swept["tail_dip_fall"] == pytest.approx(1e-4 * (1.1 + 2.5 * 0.001) / 100e-6)


def test_swept_figures_need_the_operating_point():
    sweep = to_cml.read_sweep(CASES / "sweep_good.txt", 9)
    times, wave = swept_wave()
    with pytest.raises(CharError, match="starts at 1e-10 s, not at the operating point"):
        to_cml.swept_figures(sweep, times[1:], {key: values[1:] for key, values in wave.items()},
                             {"rise": (2.1e-9, 2.6e-9), "fall": (2.6e-9, 3.1e-9)}, (115.0, 100.0))


def test_swept_figures_fail_outside_the_sweep():
    sweep = to_cml.read_sweep(CASES / "sweep_good.txt", 9)
    times, wave = swept_wave(dips=(0.405, 0.395))
    with pytest.raises(CharError, match="the tail node at 0.3950 V and VBN at 0.5000 V lie outside the sweep"):
        to_cml.swept_figures(sweep, times, wave, {"rise": (2.1e-9, 2.6e-9), "fall": (2.6e-9, 3.1e-9)},
                             (115.0, 100.0))


def swept(rise=0.95, fall=0.94, tail=200.0):
    return {"tail_low_ua": tail, "tail_dip_rise": rise, "tail_dip_fall": fall}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor, passed", [(1.0049, True), (1.0051, False), (0.9951, True), (0.9949, False),
                                            (2.0, False), (0.5, False)])
def test_swept_dip_check_just_past_its_tolerance(edge, factor, passed):
    dips = {"rise": 0.95, "fall": 0.94}
    dips[edge] *= factor
    found = summary(tail_low_ua=[200.0], tail_dip_rise=[dips["rise"]], tail_dip_fall=[dips["fall"]])
    rows = {row["method"].split(" against")[0]: row["passed"] for row in to_cml.sweep_checks(found, swept())}
    label = f"tail dip at the {'rising' if edge == 'rise' else 'falling'} edge"
    assert rows[label] is passed and rows["tail current with A low"]


@pytest.mark.parametrize("tail, passed", [(200.0 * 1.00099, True), (200.0 * 1.00101, False), (200.0 * 0.99901, True),
                                          (200.0 * 0.99899, False), (400.0, False)])
def test_tail_current_check_just_past_its_tolerance(tail, passed):
    found = summary(tail_low_ua=[tail], tail_dip_rise=[0.95], tail_dip_fall=[0.94])
    assert to_cml.sweep_checks(found, swept())[0]["passed"] is passed


# Swing

def swing_summary(swings=(0.40, 0.39), drops=(0.025, 0.035), tails=(235.0, 230.0)):
    return summary(swing_v=list(swings), high_drop_v=list(drops), tail_low_ua=[tails[0]], tail_high_ua=[tails[1]])


def test_low_drops_add_each_output_its_own_high_drop():
    assert to_cml.low_drops(swing_summary()) == pytest.approx([0.425, 0.425])
    assert to_cml.low_drops(swing_summary(drops=(0.035, 0.025))) == pytest.approx([0.435, 0.415])


@pytest.mark.parametrize("output", [0, 1])
@pytest.mark.parametrize("factor, passed", [(0.989, False), (0.991, True), (1.009, True), (1.011, False)])
def test_swing_check_just_past_its_tolerance(output, factor, passed):
    # 235 uA and 230 uA through 2000 Ohm, less 25 mV and 35 mV of high drops, are 0.41 V and 0.40 V
    swings = [0.41, 0.40]
    swings[output] *= factor
    rows = to_cml.swing_checks(swing_summary(swings=swings), (2000.0, 2000.0))
    assert [row["expected"] for row in rows] == pytest.approx([0.41, 0.40])
    assert [row["passed"] for row in rows] == [passed if output == 0 else True, passed if output == 1 else True]


@pytest.mark.parametrize("tails, swings", [((235.0, 230.0), (0.41, 0.40)), ((230.0, 235.0), (0.40, 0.41))])
def test_swing_check_takes_the_tail_of_each_state_in_either_order(tails, swings):
    rows = to_cml.swing_checks(swing_summary(swings=swings, tails=tails), (2000.0, 2000.0))
    assert all(row["passed"] for row in rows)


def test_swing_check_catches_swapped_outputs():
    rows = to_cml.swing_checks(swing_summary(swings=(0.40, 0.41)), (2000.0, 2000.0))
    assert not any(row["passed"] for row in rows)


def test_swing_check_catches_a_swapped_sense():
    rows = to_cml.swing_checks(swing_summary(swings=(0.03, 0.03), drops=(0.40, 0.41)), (2000.0, 2000.0))
    assert not any(row["passed"] for row in rows)


def test_swing_check_catches_a_factor_of_two_in_the_load():
    rows = to_cml.swing_checks(swing_summary(swings=(0.41, 0.40)), (1000.0, 1000.0))
    assert not any(row["passed"] for row in rows)


# Input capacitance

def cin_rows(**change):
    cap = to_cml.summarise_cap(cap_figures())
    return [row["passed"] for row in to_cml.cin_checks(summary(**change), cap)]


@pytest.mark.parametrize("name, mean", [("cin_ff", 3.25), ("kit_cin_ff", 2.25)])
@pytest.mark.parametrize("factor, passed", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_input_capacitance_checks_just_past_their_tolerance(name, mean, factor, passed):
    rows = cin_rows(**({"cin_ff": [3.25], "kit_cin_ff": [2.25], "cin_ratio": [3.25 / 2.25]} | {name: [mean * factor]}))
    assert rows == [passed if name == "cin_ff" else True, passed if name == "kit_cin_ff" else True, True]


@pytest.mark.parametrize("factor, passed", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_input_capacitance_ratio_just_past_its_tolerance(factor, passed):
    assert cin_rows(cin_ff=[3.25], kit_cin_ff=[2.25], cin_ratio=[3.25 / 2.25 * factor])[2] is passed


def test_inverted_ratio_fails():
    assert cin_rows(cin_ff=[3.25], kit_cin_ff=[2.25], cin_ratio=[2.25 / 3.25]) == [True, True, False]


# Bench table

def test_bench_table_runs_the_converter_on_its_cells(tmp_path):
    bench = next(bench for bench in char.BENCHES if bench.name == "to_cml")
    assert bench.work is to_cml.characterise
    folders = {"schematic": tmp_path / "cells", "extracted": tmp_path / "extracted"}
    assert bench.netlists("extracted", folders) == (
        tmp_path / "extracted" / "cmos_to_cml_1.spice", tmp_path / "extracted" / "cml_buf_1.spice",
        tmp_path / "extracted" / "cml_bias_1.spice", tmp_path / "extracted" / "sg13g2_buf_1.spice")
    assert char.BESIDE_KIT["cmos_to_cml_1"] == "sg13g2_buf_1"


def test_toggle_search_of_the_converter_is_in_the_table():
    bench = toggle.BENCHES["to_cml_toggle"]
    assert bench.share is toggle.share_of_swing and bench.threshold == toggle.SHARE


# Datasheet

def test_datasheet_sets_the_converter_beside_the_kit_buffer():
    text = render()
    section = text[text.index("### cmos_to_cml_1\n"):text.index("### cml_bias_1")]
    print(section)
    assert ("| Delay into one cml_buf_1 plus 5 fF, slower edge | ps | at most 250 (at most 170 at typ_1p20V_25C) | "
            "202.82 (fall) |") in section
    assert "| Skew between Y and Y_N, worse edge | ps | at most 25 | 12.82 (rise) |" in section
    assert "| Single-ended swing | V | 0.34 to 0.46 | 0.382 to 0.383 |" in section
    assert "| Least tail current during an edge over the settled one, worse edge |  | at least 0.8 | 0.941 (fall) |" \
        in section
    assert "| Input capacitance of A over that of sg13g2_buf_1 |  | at most 1.5 | 2.235 |" in section
    assert "| Toggle rate | GHz | at least 1.5 (at least 2.5 at typ_1p20V_25C) | 2.31 |" in section
    assert "| Area | um² | 348.36 | 14.52 | 348.36 | 14.52 |" in section
    assert "| Delay, slower edge | ps | 202.82 | 69.05 |" in section
    assert "| Supply current at 1 GHz | uA | 326.5 | 19.0 |" in section
    assert "| Input capacitance of A | fF | 5.90 | 2.64 |" in section
    assert "| cmos_to_cml_1 | extracted | slow | 6 | 2.3100 |" in text


@pytest.mark.parametrize("key, low, high, text", [
    ("swing", 0.3821, 0.3821, "0.382"), ("swing", 0.3834, 0.3821, "0.382 to 0.383"),
    ("tail", 200.6, 199.1, "199.1 to 200.6"), ("tail", 199.1, 200.6, "199.1 to 200.6"),
])
def test_datasheet_range_in_either_order(key, low, high, text):
    figures = {"swing": {"swing_low_v": min(low, high), "swing_high_v": max(low, high)},
               "tail": {"tail_low_ua": low, "tail_high_ua": high}}[key]
    digits = 3 if key == "swing" else 1
    assert datasheet.to_cml_value({"to_cml": figures}, key, digits) == (text, min(low, high))
