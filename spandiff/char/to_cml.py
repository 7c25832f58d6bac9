# cmos_to_cml_1 characterisation

import bisect
import math
import time
from pathlib import Path

from spandiff.char import checks, measure, toggle
from spandiff.char.spice import CharError, require, run_deck
from spandiff.char.to_cmos import mean_over_swing, nth, single

ROOT = Path(__file__).resolve().parents[2]
DECKS = Path(__file__).resolve().parent / "decks"
DECK = ROOT / "benches" / "to_cml.sp"
CAP_DECK = DECKS / "to_cml_cap.sp"
TAIL_DECK = DECKS / "tail_sweep.sp"
LOAD_DECK = DECKS / "load_ohm.sp"
CELL = "cmos_to_cml_1"
KIT_CELL = "sg13g2_buf_1"
TAIL_NET = "tail"
BIAS_NET = "VBN"
GROUND_NET = "VSS"
TAIL_MODEL = "sg13_lv_nmos"

# Figures printed once, and figures printed for Y then Y_N or for the rising then the falling edge
SINGLE = ("tail_low_ua", "tail_high_ua", "delay_rise_ps", "delay_fall_ps", "skew_rise_ps", "skew_fall_ps",
          "tail_dip_rise", "tail_dip_fall", "supply_ua", "kit_supply_ua", "kit_delay_rise_ps", "kit_delay_fall_ps",
          "cin_ff", "kit_cin_ff", "cin_ratio")
PAIRED = ("swing_v", "high_drop_v", "cm_v", "delay_ps", "skew_ps", "tail_dip")
EDGES = {"delay_ps": ("delay_rise_ps", "delay_fall_ps"), "skew_ps": ("skew_rise_ps", "skew_fall_ps"),
         "tail_dip": ("tail_dip_rise", "tail_dip_fall")}
NOT_NEGATIVE = ("high_drop_v", "skew_ps", "skew_rise_ps", "skew_fall_ps")
CAP_NAMES = ("vdd_v", "ac_cin_ff", "ac_kit_cin_ff")
WAVEFORM = ("a", "y", "y_n", "tail_a", "tail_v", "vbn", "ak", "k", "supply", "kit_supply")

# The bench measures its third rising and falling input edges, and the supply over the two periods before its ramps
EDGE = 3
MID_SHARE = 0.5
SUPPLY_WINDOW_S = (2e-9, 4e-9)

DIP_TOLERANCE = 0.001
SWEEP_DIP_TOLERANCE = 0.005
TAIL_TOLERANCE = 0.001
SWEEP_STEP_V = 0.001
SWEEP_MARGIN_V = 0.005
SUPPLY_TOLERANCE = 0.001
CIN_TOLERANCE = 0.05


# Bench output

def least(rise, fall):
    """Return the lesser of two figures and the edge it belongs to."""
    return (rise, "rise") if rise <= fall else (fall, "fall")


def summarise(figures):
    """Return the datasheet figures of one run of the to_cml bench."""
    where = "to_cml run"
    require(figures, SINGLE + PAIRED, where)
    for name in PAIRED:
        if len(figures[name]) != 2:
            raise CharError(f"{where} printed {len(figures[name])} values for {name}, not 2")
    found = {name: single(figures, name, where) for name in SINGLE}
    for name in SINGLE + PAIRED:
        lowest = min(figures[name])
        if name in NOT_NEGATIVE and lowest < 0:
            raise CharError(f"{where}: {name} is {lowest:g}, below zero")
        if name not in NOT_NEGATIVE and lowest <= 0:
            raise CharError(f"{where}: {name} is {lowest:g}, not positive")
    for name, (rise, fall) in EDGES.items():
        if figures[name] != [found[rise], found[fall]]:
            raise CharError(f"{where}: {name} is {figures[name]}, not the {rise} and {fall} that it printed")

    found["swings_v"] = list(figures["swing_v"])
    found["swing_low_v"], found["swing_high_v"] = min(found["swings_v"]), max(found["swings_v"])
    found["high_drops_v"] = list(figures["high_drop_v"])
    found["cm_y_v"], found["cm_y_n_v"] = figures["cm_v"]
    found["delay_ps"], found["delay_edge"] = measure.slower(found["delay_rise_ps"], found["delay_fall_ps"])
    found["skew_ps"], found["skew_edge"] = measure.slower(found["skew_rise_ps"], found["skew_fall_ps"])
    found["tail_dip"], found["tail_dip_edge"] = least(found["tail_dip_rise"], found["tail_dip_fall"])
    found["kit_delay_ps"], found["kit_delay_edge"] = measure.slower(found["kit_delay_rise_ps"],
                                                                    found["kit_delay_fall_ps"])
    return found


def summarise_cap(figures):
    """Return the mean input capacitances of one run of the cap deck."""
    where = "to_cml_cap run"
    require(figures, CAP_NAMES, where)
    if len(figures["ac_cin_ff"]) != len(figures["ac_kit_cin_ff"]) or len(figures["ac_cin_ff"]) < 3:
        raise CharError(f"{where} printed too few or unequal AC points")
    for name in CAP_NAMES:
        if min(figures[name]) <= 0:
            raise CharError(f"{where}: {name} is {min(figures[name]):g}, not positive")
    return {"vdd_v": single(figures, "vdd_v", where), "ac_points": len(figures["ac_cin_ff"]),
            "ac_cin_ff": mean_over_swing(figures["ac_cin_ff"]),
            "ac_kit_cin_ff": mean_over_swing(figures["ac_kit_cin_ff"])}


# Second measurement from the written waveform

def bench_waveform(path):
    """Return the time and each vector of the to_cml bench's waveform, by name."""
    times, columns = measure.read_waveform(path, len(WAVEFORM))
    return times, dict(zip(WAVEFORM, columns))


def first_after(times, values, level, direction, start, what):
    found = [time for time in measure.crossings(times, values, level, direction, start) if time >= start]
    if not found:
        raise CharError(f"{what} has no {'rising' if direction > 0 else 'falling'} crossing of {level:.4f} "
                        f"after {start * 1e9:.4f} ns")
    return found[0]


def windows(times, wave, vdd, what="the waveform"):
    """Return the window of each measured input edge, from its half-supply crossing of A to the next edge's."""
    mid = MID_SHARE * vdd
    k = EDGE - 1
    ups = measure.crossings(times, wave["a"], mid, 1)
    downs = measure.crossings(times, wave["a"], mid, -1)
    up, down, following = nth(ups, k, f"{what}: A"), nth(downs, k, f"{what}: A"), nth(ups, k + 1, f"{what}: A")
    if not up < down < following:
        raise CharError(f"{what}: the edges of A are out of order ({up:g}, {down:g}, {following:g} s)")
    return {"rise": (up, down), "fall": (down, following)}


def least_in(times, values, start, end, what):
    picked = [value for time, value in zip(times, values) if start <= time <= end]
    if len(picked) < 3:
        raise CharError(f"{what}: fewer than three points from {start * 1e9:.4f} to {end * 1e9:.4f} ns")
    return min(picked)


def mean_over(times, values, start, end, what):
    """Return the mean of a piecewise-linear waveform from start to end."""
    if times[0] > start or times[-1] < end:
        raise CharError(f"{what}: the waveform does not cover {start * 1e9:g} to {end * 1e9:g} ns")
    area = 0.0
    for k in range(1, len(times)):
        before, after = max(times[k - 1], start), min(times[k], end)
        if after <= before:
            continue
        slope = (values[k] - values[k - 1]) / (times[k] - times[k - 1])
        first = values[k - 1] + slope * (before - times[k - 1])
        last = values[k - 1] + slope * (after - times[k - 1])
        area += (first + last) / 2 * (after - before)
    return area / (end - start)


def waveform_figures(times, wave, vdd, levels, tails_ua, what="the waveform"):
    """Return the delays, skews, kit delays, tail dips and supply currents measured again from the to_cml bench's
    waveform.

    levels holds the common mode of Y and of Y_N, and tails_ua the DC tail current with A low and high.
    Each output crossing is the first after the input's crossing.
    """
    spans = windows(times, wave, vdd, what)
    mid = MID_SHARE * vdd
    k = EDGE - 1
    difference = [a - b for a, b in zip(wave["y"], wave["y_n"])]
    cm_y, cm_y_n = levels
    again = {"windows": spans}
    for edge, direction in (("rise", 1), ("fall", -1)):
        start = spans[edge][0]
        out = first_after(times, difference, 0.0, direction, start, f"{what}: Y - Y_N")
        y = first_after(times, wave["y"], cm_y, direction, start, f"{what}: Y")
        y_n = first_after(times, wave["y_n"], cm_y_n, -direction, start, f"{what}: Y_N")
        kit_in = nth(measure.crossings(times, wave["ak"], mid, direction), k, f"{what}: the kit buffer's input")
        kit_out = first_after(times, wave["k"], mid, direction, kit_in, f"{what}: the kit buffer's output")
        again[f"delay_{edge}_ps"] = (out - start) * 1e12
        again[f"skew_{edge}_ps"] = abs(y - y_n) * 1e12
        again[f"kit_delay_{edge}_ps"] = (kit_out - kit_in) * 1e12
    for (edge, (start, end)), tail in zip(spans.items(), tails_ua):
        lowest = least_in(times, wave["tail_a"], start, end, f"{what}: the tail current")
        again[f"tail_dip_{edge}"] = lowest / (tail * 1e-6)
    for name, label in (("supply", "the supply current"), ("kit_supply", "the kit buffer's supply current")):
        again[f"{name}_ua"] = -mean_over(times, wave[name], *SUPPLY_WINDOW_S, f"{what}: {label}") * 1e6
    return again


# Tail alone

def tail_device(path, cell=CELL):
    """Return the width and length (m) and the fingers of the output stage's tail.

    The tail is every NMOS between the tail net and VSS with its gate on VBN: one device of many fingers
    in the schematic, one device for each finger in an extracted netlist.
    """
    width, lengths, fingers = 0.0, set(), 0
    for name, nodes, model, parameters in checks.instances(path, cell):
        if model != TAIL_MODEL or len(nodes) != 4 or nodes[1] != BIAS_NET:
            continue
        if {nodes[0], nodes[2]} != {TAIL_NET, GROUND_NET}:
            continue
        for key in ("w", "l"):
            if key not in parameters:
                raise CharError(f"{path}: tail device {name} has no {key}")
        count = checks.si(parameters.get("ng", "1")) * checks.si(parameters.get("m", "1"))
        if count != round(count) or count < 1:
            raise CharError(f"{path}: tail device {name} has {count:g} fingers")
        width += checks.si(parameters["w"]) * checks.si(parameters.get("m", "1"))
        lengths.add(checks.si(parameters["l"]))
        fingers += round(count)
    if not fingers:
        raise CharError(f"{path}: no {TAIL_MODEL} of {cell} between {TAIL_NET} and {GROUND_NET} with its gate on "
                        f"{BIAS_NET}")
    if len(lengths) != 1:
        raise CharError(f"{path}: the tail fingers of {cell} have {len(lengths)} lengths")
    return width, lengths.pop(), fingers


def sweep_ranges(times, wave, end, step=SWEEP_STEP_V, margin=SWEEP_MARGIN_V):
    """Return the drain and gate ranges of the tail sweep, on a grid of step, that hold the tail node and VBN
    from the start of the waveform to end, with margin on each side."""
    picked = [k for k, time in enumerate(times) if time <= end]
    ranges = {}
    for key, name in (("d", "tail_v"), ("g", "vbn")):
        values = [wave[name][k] for k in picked]
        ranges[f"{key}_low"] = math.floor((min(values) - margin) / step) * step
        ranges[f"{key}_high"] = math.ceil((max(values) + margin) / step) * step
    ranges["step"] = step
    return ranges


class Sweep:
    """Tail current (A) on a grid of drain and gate voltages, with bilinear interpolation between them."""

    def __init__(self, drains, gates, currents):
        self.drains, self.gates, self.currents = drains, gates, currents

    def current(self, drain, gate):
        i, j = bisect.bisect_right(self.drains, drain) - 1, bisect.bisect_right(self.gates, gate) - 1
        if not (0 <= i < len(self.drains) and 0 <= j < len(self.gates)):
            raise CharError(f"the tail node at {drain:.4f} V and VBN at {gate:.4f} V lie outside the sweep "
                            f"({self.drains[0]:.4f} to {self.drains[-1]:.4f} V and {self.gates[0]:.4f} to "
                            f"{self.gates[-1]:.4f} V)")
        i, j = min(i, len(self.drains) - 2), min(j, len(self.gates) - 2)
        x = (drain - self.drains[i]) / (self.drains[i + 1] - self.drains[i])
        y = (gate - self.gates[j]) / (self.gates[j + 1] - self.gates[j])
        if x > 1 or y > 1:
            raise CharError(f"the tail node at {drain:.4f} V and VBN at {gate:.4f} V lie outside the sweep "
                            f"({self.drains[0]:.4f} to {self.drains[-1]:.4f} V and {self.gates[0]:.4f} to "
                            f"{self.gates[-1]:.4f} V)")
        c = self.currents
        return ((1 - x) * (1 - y) * c[j][i] + x * (1 - y) * c[j][i + 1]
                + (1 - x) * y * c[j + 1][i] + x * y * c[j + 1][i + 1])


def read_sweep(path, printed_points):
    """Read the sweep that the tail deck writes: drain voltage, source current, drain voltage and gate voltage
    on each line, every drain voltage at each gate voltage."""
    points = {}
    for number, (drain, current, _, gate) in measure.number_rows(path, 4):
        key = (round(gate, 9), round(drain, 9))
        if key in points:
            raise CharError(f"{path}:{number}: the drain at {drain:g} V and the gate at {gate:g} V come twice")
        points[key] = current
    if len(points) != printed_points:
        raise CharError(f"{path}: {len(points)} points, but the run printed {printed_points:g}")
    gates = sorted({gate for gate, _ in points})
    drains = sorted({drain for _, drain in points})
    if len(gates) < 2 or len(drains) < 2 or len(points) != len(gates) * len(drains):
        raise CharError(f"{path}: {len(points)} points do not fill a grid of {len(drains)} drain and "
                        f"{len(gates)} gate voltages")
    return Sweep(drains, gates, [[points[gate, drain] for drain in drains] for gate in gates])


def swept_figures(sweep, times, wave, spans, tails_ua):
    """Return the tail dips and the DC tail current with A low from the sweep at the waveform's tail-node
    voltages and VBN.

    The waveform starts at the DC operating point with A low.
    """
    if times[0] != 0:
        raise CharError(f"the waveform starts at {times[0]:g} s, not at the operating point (t = 0)")
    last = max(window[1] for window in spans.values())
    static = [sweep.current(drain, gate) for time, drain, gate in zip(times, wave["tail_v"], wave["vbn"])
              if time <= last]
    swept = {"tail_low_ua": static[0] * 1e6}
    for (edge, (start, end)), tail in zip(spans.items(), tails_ua):
        swept[f"tail_dip_{edge}"] = least_in(times[:len(static)], static, start, end,
                                             "the swept tail current") / (tail * 1e-6)
    return swept


# Second methods

def waveform_checks(found, again):
    """Compare each delay, skew and tail dip with its second measurement."""
    rows = []
    for figure, name, label in (("delay_ps", "delay_rise_ps", "rising delay"),
                                ("delay_ps", "delay_fall_ps", "falling delay"),
                                ("delay_ps", "kit_delay_rise_ps", f"{KIT_CELL} rising delay"),
                                ("delay_ps", "kit_delay_fall_ps", f"{KIT_CELL} falling delay"),
                                ("skew_ps", "skew_rise_ps", "skew at the rising edge"),
                                ("skew_ps", "skew_fall_ps", "skew at the falling edge")):
        rows.append(checks.compare(figure, f"{label} against the written waveform", again[name], found[name],
                                   checks.DELAY_TOLERANCE_PS, relative=False, unit="ps"))
    for edge, label in (("rise", "rising"), ("fall", "falling")):
        rows.append(checks.compare("tail_dip", f"tail dip at the {label} edge against the written waveform",
                                   again[f"tail_dip_{edge}"], found[f"tail_dip_{edge}"], DIP_TOLERANCE,
                                   relative=False))
    return rows


def sweep_checks(found, swept):
    """Compare the DC tail current and each tail dip with the tail alone, swept at the waveform's voltages."""
    rows = [checks.compare("tail_ua", "tail current with A low against the tail alone at the DC tail-node "
                           "voltage and VBN", swept["tail_low_ua"], found["tail_low_ua"], TAIL_TOLERANCE)]
    for edge, label in (("rise", "rising"), ("fall", "falling")):
        rows.append(checks.compare("tail_dip", f"tail dip at the {label} edge against the tail alone, swept "
                                   f"and read at the waveform's tail-node voltage and VBN",
                                   swept[f"tail_dip_{edge}"], found[f"tail_dip_{edge}"], SWEEP_DIP_TOLERANCE))
    return rows


def low_drops(found):
    """Return the drop across the load of Y and of Y_N when each is low: its swing plus its drop when high."""
    return [swing + drop for swing, drop in zip(found["swings_v"], found["high_drops_v"])]


def swing_checks(found, loads_ohm):
    """Swing of Y and of Y_N against the tail current of the state that pulls it low times its load, less the
    drops of both high levels.

    loads_ohm holds the load resistance of Y and of Y_N at the drop across it when low. Y is low with A low,
    when Y_N is high and its load carries the drop of Y_N, and Y_N is low with A high.
    """
    drops = sum(found["high_drops_v"])
    rows = []
    for output, swing, load, state in zip(("Y", "Y_N"), found["swings_v"], loads_ohm, ("low", "high")):
        tail = found[f"tail_{state}_ua"]
        rows.append(checks.compare("swing_v", f"{output} swing against the tail current of {tail:.1f} uA with A "
                                   f"{state} x its load of {load:.1f} Ohm, less the high levels' drops of "
                                   f"{1000 * drops:.1f} mV", tail * 1e-6 * load - drops, swing,
                                   checks.SWING_TOLERANCE))
    return rows


def supply_checks(found, again):
    """Supply currents of the converter and the kit buffer against their means over the written waveform."""
    return [checks.compare("supply_ua", f"{label} supply current against its mean over the written waveform",
                           again[name], found[name], SUPPLY_TOLERANCE)
            for label, name in ((CELL, "supply_ua"), (KIT_CELL, "kit_supply_ua"))]


def cin_checks(found, cap):
    """Input capacitances as charge over swing, and their ratio, against the mean of AC runs over the ramp."""
    points = cap["ac_points"]
    rows = [checks.compare("cin_ff", f"{label} charge over swing against AC runs at {points} points of the ramp",
                           cap[f"ac_{key}"], found[key], CIN_TOLERANCE)
            for label, key in (("A of " + CELL, "cin_ff"), ("A of " + KIT_CELL, "kit_cin_ff"))]
    rows.append(checks.compare("cin_ratio", f"input capacitance over that of {KIT_CELL} against the ratio of the "
                               f"AC means", cap["ac_cin_ff"] / cap["ac_kit_cin_ff"], found["cin_ratio"],
                               CIN_TOLERANCE))
    return rows


# One corner

def characterise(kind, netlists, corner, base, pdk_root, ngspice, context=None):
    """Run the to_cml bench, the toggle search, the cap deck and the second methods; return the figures."""
    start = time.monotonic()
    where = f"{kind} {corner['name']}"
    say = (context or {}).get("say") or (lambda text: None)

    found = summarise(run_deck(base / "to_cml", DECK, corner, netlists, pdk_root, ngspice=ngspice))
    say(f"{where}: {CELL} delay {found['delay_ps']:.2f} ps ({found['delay_edge']}), skew {found['skew_ps']:.2f} ps "
        f"({found['skew_edge']}), swing {found['swing_low_v']:.4f} V, tail dip {found['tail_dip']:.4f} "
        f"({found['tail_dip_edge']}), input load {found['cin_ratio']:.3f} of {KIT_CELL}")
    cap = summarise_cap(run_deck(base / "to_cml_cap", CAP_DECK, corner, netlists, pdk_root, ngspice=ngspice))

    bench = toggle.BENCHES["to_cml_toggle"]
    probe = toggle.make_probe(base / "to_cml_toggle", corner, netlists, pdk_root, ngspice, bench=bench)
    rate = toggle.search(probe, bench=bench, log=lambda text: say(f"{where}: to_cml_toggle {text}"))
    say(f"{where}: {CELL} toggle rate {rate:.4f} GHz after {len(probe.runs)} probes")

    # Second methods
    times, wave = bench_waveform(base / "to_cml" / "waveform.txt")
    tails = (found["tail_low_ua"], found["tail_high_ua"])
    again = waveform_figures(times, wave, corner["vdd"], (found["cm_y_v"], found["cm_y_n_v"]), tails)
    rows = waveform_checks(found, again)

    width, length, fingers = tail_device(netlists[0])
    spans = again["windows"]
    params = dict(w=width, l=length, ng=fingers, **sweep_ranges(times, wave, spans["fall"][1]))
    figures = run_deck(base / "tail_sweep", TAIL_DECK, corner, netlists, pdk_root, params, ngspice)
    require(figures, ["sweep_points"], f"{where} tail sweep")
    sweep = read_sweep(base / "tail_sweep" / "sweep.txt", figures["sweep_points"][-1])
    swept = swept_figures(sweep, times, wave, spans, tails)
    say(f"{where}: tail alone {swept['tail_low_ua']:.2f} uA at DC, dips {swept['tail_dip_rise']:.4f} and "
        f"{swept['tail_dip_fall']:.4f} from the sweep")
    rows += sweep_checks(found, swept)

    width, length = checks.load_resistor(netlists[0], CELL)
    loads = []
    for output, drop in zip(("Y", "Y_N"), low_drops(found)):
        load = run_deck(base / f"load_ohm_{output}", LOAD_DECK, corner, netlists, pdk_root,
                        {"w": width, "l": length, "drop": drop}, ngspice)
        require(load, ["load_ohm"], f"{where} load run of {output}")
        loads.append(load["load_ohm"][0])
    rows += swing_checks(found, loads)
    rows += supply_checks(found, again) + cin_checks(found, cap)

    rows += checks.toggle_check(rate, *checks.toggle_waveforms(probe, rate, base / "to_cml_toggle_above", corner,
                                                               netlists, pdk_root, ngspice, where, bench))

    return {"to_cml": dict(found, ac_cin_ff=cap["ac_cin_ff"],
                           ac_kit_cin_ff=cap["ac_kit_cin_ff"], swept=swept, loads_ohm=loads,
                           toggle_ghz=rate, probes=len(probe.runs)),
            "checks": rows, "seconds": time.monotonic() - start}
