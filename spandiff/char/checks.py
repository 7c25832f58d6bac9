# Second methods for the measured figures

import math
import re
from decimal import Decimal, InvalidOperation
from pathlib import Path

from spandiff.char import measure, toggle
from spandiff.char.spice import DEVICES, CharError, require, run_deck
from spandiff.char.toggle import SHARE

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)

SWING_TOLERANCE = 0.01
BIAS_TAIL_TOLERANCE = 0.02
SUPPLY_TOLERANCE = 0.005
DELAY_TOLERANCE_PS = 0.2
FREQUENCY_TOLERANCE = 0.01
SHARE_TOLERANCE = 0.002
ABOVE = 1.2
DELAY_OVER_TAU = (0.6, 1.1)
STARTUP_TOLERANCE_NS = 0.5
STARTUP_TOLERANCE = 0.005
WIRING_TOLERANCE = 0.01

# Layout budgets of cml_buf_1
TOGGLE_KEPT_BUDGET = 0.85
DELAY_GROWTH_BUDGET = 1.15
AREA_BUDGET_UM2 = 300


def si(text):
    """Return the value of a SPICE number such as 3.255u or 740.00n."""
    match = NUMBER.match(text.strip())
    if not match:
        raise CharError(f"not a number: {text!r}")
    value, suffix = match.groups()
    return float(value) * SCALE.get((suffix or "").lower(), 1.0)


# Netlists

def instances(path, cell):
    """Return (name, nodes, model, parameters) for each device of a subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, inside = [], False
    for line in lines:
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm":
            models = [k for k, token in enumerate(tokens) if token in DEVICES]
            if not models:
                continue
            at = models[0]
            parameters = {}
            for token in tokens[at + 1:]:
                if "=" not in token:
                    raise CharError(f"{path}: instance {tokens[0]} has a parameter without a value: {token}")
                key, value = token.split("=", 1)
                parameters[key.lower()] = value
            found.append((tokens[0], tokens[1:at], tokens[at], parameters))
    if not found:
        raise CharError(f"{path}: no devices of subcircuit {cell}")
    return found


def load_resistor(path, cell, outputs=("Y", "Y_N")):
    """Return the width and length (m) of the rppd loads on the outputs, which must all be equal."""
    sizes = set()
    for name, nodes, model, parameters in instances(path, cell):
        if model == "rppd" and any(node in outputs for node in nodes[:2]):
            sizes.add((si(parameters["w"]), si(parameters["l"])))
    if len(sizes) != 1:
        raise CharError(f"{path}: the loads of {', '.join(outputs)} are not one size ({len(sizes)} sizes)")
    return sizes.pop()


# Comparisons

def compare(figure, method, expected, measured, tolerance, relative=True, unit=""):
    if relative and expected == 0:
        raise CharError(f"{figure}: the expected value of '{method}' is zero")
    error = (measured / expected - 1) if relative else (measured - expected)
    rule = f"within {100 * tolerance:g} %" if relative else f"within {tolerance:g} {unit}".rstrip()
    return {
        "figure": figure, "method": method, "expected": expected, "measured": measured,
        "rule": rule, "passed": abs(error) <= tolerance,
    }


def swing_check(buf, load_ohm):
    """Swing against the tail current through the load, less the off side's current twice.

    The off side's current shows as the drop below VDD of the high output.
    """
    tail = (buf["tail_low_ua"] + buf["tail_high_ua"]) / 2 * 1e-6
    drop = (buf["high_drop_low_v"] + buf["high_drop_high_v"]) / 2
    expected = tail * load_ohm - 2 * drop
    return [compare("swing_v", f"{which} swing against tail current x load of {load_ohm:.1f} Ohm, less twice "
                    f"the high level's drop of {1000 * drop:.1f} mV", expected, measured, SWING_TOLERANCE)
            for which, measured in (("lower", buf["swing_low_v"]), ("higher", buf["swing_high_v"]))]


def bias_tail_check(buf, bias):
    """Tail current at each input state against the farthest of the bias bench's tails."""
    rows = []
    for which, measured in (("lower", buf["tail_low_ua"]), ("higher", buf["tail_high_ua"])):
        expected = max(bias["tails_ua"], key=lambda tail: abs(measured / tail - 1))
        rows.append(compare("tail_ua", f"{which} tail current against the bias bench's tail of "
                            f"{expected:.1f} uA, the farthest of {len(bias['tails_ua'])}",
                            expected, measured, BIAS_TAIL_TOLERANCE))
    return rows


def supply_check(buf):
    """Supply current against the tail current, with nothing else drawn from VDD."""
    return [compare("supply_ua", "lower supply current against the lower tail current", buf["tail_low_ua"],
                    buf["supply_low_ua"], SUPPLY_TOLERANCE),
            compare("supply_ua", "higher supply current against the higher tail current", buf["tail_high_ua"],
                    buf["supply_high_ua"], SUPPLY_TOLERANCE)]


def delay_check(buf, rise_s, fall_s):
    """Delays against those recomputed from the written waveform."""
    return [compare("delay_ps", "rising edge against the written waveform", rise_s * 1e12, buf["delay_rise_ps"],
                    DELAY_TOLERANCE_PS, relative=False, unit="ps"),
            compare("delay_ps", "falling edge against the written waveform", fall_s * 1e12, buf["delay_fall_ps"],
                    DELAY_TOLERANCE_PS, relative=False, unit="ps")]


def bandwidth_check(buf, bandwidth_hz):
    """The slower delay against the time constant of the cell's own small-signal bandwidth.

    A single pole delays a step by ln 2 times its time constant and a slow ramp by the whole of it.
    """
    if bandwidth_hz <= 0:
        raise CharError(f"a bandwidth of {bandwidth_hz:g} Hz")
    tau_ps = 1e12 / (2 * math.pi * bandwidth_hz)
    low, high = DELAY_OVER_TAU
    share = buf["delay_ps"] / tau_ps
    return [{
        "figure": "delay_ps", "method": f"slower delay over the time constant {tau_ps:.1f} ps of the cell's "
                                        f"{bandwidth_hz / 1e9:.2f} GHz bandwidth",
        "expected": tau_ps, "measured": buf["delay_ps"], "rule": f"{low:g} to {high:g} times it",
        "passed": low <= share <= high,
    }]


def toggle_check(found_ghz, at_found, above):
    """The found rate against transients at it and at 1.2 times it, measured from the waveforms.

    at_found and above are (measured output frequency in GHz, share of the DC swing).
    """
    rows = []
    for label, nominal, (frequency, share), wanted in (
            ("at the found rate", found_ghz, at_found, True),
            (f"at {ABOVE:g} times the found rate", ABOVE * found_ghz, above, False)):
        rows.append(compare("toggle_ghz", f"output frequency {label}", nominal, frequency,
                            FREQUENCY_TOLERANCE))
        floor = SHARE - SHARE_TOLERANCE
        rows.append({
            "figure": "toggle_ghz", "method": f"share of the DC swing {label}", "expected": SHARE,
            "measured": share, "rule": f"at least {floor:g}" if wanted else f"below {SHARE:g}",
            "passed": share >= floor if wanted else share < SHARE,
        })
    return rows


def swing_waveform(folder, freq_ghz, figures, corner):
    """Return the output frequency (GHz) and the smaller share of the DC swing from a toggle run's waveform."""
    swings = (figures["dc_swing_y"][-1], figures["dc_swing_y_n"][-1])
    return measure.toggle_waveform(folder, freq_ghz, swings, toggle.MEASURED_PERIODS)


def toggle_waveforms(probe, found_ghz, folder, corner, netlists, pdk_root, ngspice, where,
                     bench=toggle.BUF_TOGGLE, waveform=swing_waveform):
    """Return what waveform reads from the probe run at the found rate and from a new run at ABOVE times it.

    The new run is made in folder on the bench's deck. waveform(folder, freq_ghz, figures, corner) reads one
    run, by default as swing_waveform does.
    """
    _, found_folder, found_figures = toggle.found_run(probe, found_ghz)
    at_found = waveform(found_folder, found_ghz, found_figures, corner)

    above_ghz = ABOVE * found_ghz
    above_figures = run_deck(folder, bench.deck, corner, netlists, pdk_root,
                             {"freq": above_ghz * 1e9, "periods": toggle.periods(above_ghz)}, ngspice)
    require(above_figures, bench.names, f"{where} run above the found rate")
    return at_found, waveform(folder, above_ghz, above_figures, corner)


def startup_check(bias, remeasured_ns):
    """Each printed start-up time against the one measured again from the written waveform."""
    printed = bias["startups_ns"]
    if len(remeasured_ns) != len(printed):
        raise CharError(f"{len(remeasured_ns)} start-up times measured again for {len(printed)} printed")
    rows = []
    for k, (expected, measured) in enumerate(zip(remeasured_ns, printed), 1):
        tolerance = max(STARTUP_TOLERANCE_NS, STARTUP_TOLERANCE * measured)
        rows.append({
            "figure": "startup_ns", "method": f"start-up of buffer {k} against the written waveform",
            "expected": expected, "measured": measured,
            "rule": f"within {STARTUP_TOLERANCE_NS:g} ns or {100 * STARTUP_TOLERANCE:g} %, the larger",
            "passed": abs(measured - expected) <= tolerance,
        })
    return rows


def wiring_check(net, simulated_ff, summed_ff):
    """A net's wiring capacitance summed from the netlist against an AC run of the capacitors alone."""
    return [compare("wiring_ff", f"{net} wiring capacitance summed from the netlist against the AC current "
                    f"into {net} from a run of the capacitors alone", simulated_ff, summed_ff, WIRING_TOLERANCE)]


# Layout budgets

def lef_area(path, cell):
    """Return the area in um2 of a LEF macro from its SIZE line, with its width and height."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: no such file")
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.split()
        if tokens[:2] == ["MACRO", cell]:
            inside = True
        elif tokens[:2] == ["END", cell]:
            inside = False
        elif inside and tokens[:1] == ["SIZE"]:
            if len(tokens) != 5 or tokens[2] != "BY" or tokens[4] != ";":
                raise CharError(f"{path}:{number}: not a SIZE line of width BY height: {line.strip()}")
            try:
                width, height = Decimal(tokens[1]), Decimal(tokens[3])
            except InvalidOperation:
                raise CharError(f"{path}:{number}: not a SIZE line of width BY height: {line.strip()}")
            if not (width.is_finite() and height.is_finite() and width > 0 and height > 0):
                raise CharError(f"{path}:{number}: the size {tokens[1]} by {tokens[3]} is not positive")
            return float(width * height), float(width), float(height)
    raise CharError(f"{path}: macro {cell} has no SIZE line")


def budget(figure, corner, value, limit, at_least):
    return {"figure": figure, "corner": corner, "value": value, "limit": limit, "at_least": at_least,
            "met": value >= limit if at_least else value <= limit}


def layout_budgets(area_um2, results, corners):
    """The cell area and, at each corner, the extracted toggle rate and slower delay over the schematic ones."""
    rows = [budget("area_um2", None, area_um2, AREA_BUDGET_UM2, at_least=False)]
    for corner in corners:
        schematic, extracted = results["schematic"][corner], results["extracted"][corner]
        rows.append(budget("toggle_kept", corner, extracted["toggle_ghz"] / schematic["toggle_ghz"],
                           TOGGLE_KEPT_BUDGET, at_least=True))
        rows.append(budget("delay_growth", corner, extracted["buf"]["delay_ps"] / schematic["buf"]["delay_ps"],
                           DELAY_GROWTH_BUDGET, at_least=False))
    return rows
