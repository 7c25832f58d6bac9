# cml_to_cmos_1 characterisation

import time
from pathlib import Path

from spandiff.char import checks, measure, toggle
from spandiff.char.spice import CharError, require, run_deck

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "to_cmos.sp"
CAP_DECK = Path(__file__).resolve().parent / "decks" / "to_cmos_cap.sp"
CELL = "cml_to_cmos_1"
KIT_CELL = "sg13g2_buf_1"

NAMES = ("delay_rise_ps", "delay_fall_ps", "duty_pct", "supply_ua", "slew_rise_ps", "slew_fall_ps",
         "ref_rise_ps", "ref_fall_ps", "kit_delay_rise_ps", "kit_delay_fall_ps", "kit_supply_ua")
CAP_NAMES = ("vdd_v", "static_ua", "out_cap_ff", "ac_cin_ff", "ac_kit_cin_ff", "cin_ff", "kit_cin_ff")
WAVEFORM = ("c", "c_n", "y", "z", "r", "supply", "r1", "k")

# The bench runs five periods of 1 GHz and measures its fourth rising and falling edges
FREQUENCY_HZ = 1e9
EDGE = 4
LOW_SHARE, MID_SHARE, HIGH_SHARE = 0.1, 0.5, 0.9

DUTY_TOLERANCE = 0.05
SLEW_TOLERANCE = 0.01
SUPPLY_TOLERANCE = 0.10
CIN_TOLERANCE = 0.05


# Bench output

def single(figures, name, where):
    values = figures.get(name) or []
    if len(values) != 1:
        raise CharError(f"{where} printed {len(values)} values for {name}, not 1")
    return values[0]


def summarise(figures):
    """Return the datasheet figures of one run of the to_cmos bench."""
    require(figures, NAMES, "to_cmos run")
    found = {name: single(figures, name, "to_cmos run") for name in NAMES}
    for name, number in found.items():
        if number <= 0:
            raise CharError(f"to_cmos run: {name} is {number:g}, not positive")
    found["delay_ps"], found["delay_edge"] = measure.slower(found["delay_rise_ps"], found["delay_fall_ps"])
    found["kit_delay_ps"], found["kit_delay_edge"] = measure.slower(found["kit_delay_rise_ps"],
                                                                    found["kit_delay_fall_ps"])
    found["slew_ratio_rise"] = found["slew_rise_ps"] / found["ref_rise_ps"]
    found["slew_ratio_fall"] = found["slew_fall_ps"] / found["ref_fall_ps"]
    found["slew_ratio"], found["slew_ratio_edge"] = measure.slower(found["slew_ratio_rise"],
                                                                   found["slew_ratio_fall"])
    found["slew_ps"], found["slew_edge"] = measure.slower(found["slew_rise_ps"], found["slew_fall_ps"])
    found["ref_slew_ps"], found["ref_slew_edge"] = measure.slower(found["ref_rise_ps"], found["ref_fall_ps"])
    return found


def summarise_cap(figures):
    """Return the static supply, output capacitance and input capacitances of one run of the cap deck."""
    require(figures, CAP_NAMES, "to_cmos_cap run")
    for name, count in (("static_ua", 2), ("out_cap_ff", 2)):
        if len(figures[name]) != count:
            raise CharError(f"to_cmos_cap run printed {len(figures[name])} values for {name}, not {count}")
    if len(figures["ac_cin_ff"]) != len(figures["ac_kit_cin_ff"]) or len(figures["ac_cin_ff"]) < 3:
        raise CharError("to_cmos_cap run printed too few or unequal AC points")
    for name in CAP_NAMES:
        if min(figures[name]) <= 0:
            raise CharError(f"to_cmos_cap run: {name} is {min(figures[name]):g}, not positive")
    return {
        "vdd_v": single(figures, "vdd_v", "to_cmos_cap run"),
        "static_ua": list(figures["static_ua"]), "out_cap_ff": list(figures["out_cap_ff"]),
        "cin_ff": single(figures, "cin_ff", "to_cmos_cap run"),
        "kit_cin_ff": single(figures, "kit_cin_ff", "to_cmos_cap run"),
        "ac_cin_ff": mean_over_swing(figures["ac_cin_ff"]),
        "ac_kit_cin_ff": mean_over_swing(figures["ac_kit_cin_ff"]),
    }


def mean_over_swing(values):
    """Return the mean of values at evenly spaced points of a swing, by the trapezoid rule."""
    if len(values) < 2:
        raise CharError("fewer than two points over the swing")
    return (sum(values) - (values[0] + values[-1]) / 2) / (len(values) - 1)


# Second measurement from the written waveform

def nth(found, index, what):
    if len(found) <= index:
        raise CharError(f"{what}: {len(found)} crossings, fewer than {index + 1}")
    return found[index]


def waveform_figures(path, vdd):
    """Return the delays, duty cycle and slews measured again from the to_cmos bench's waveform."""
    times, columns = measure.read_waveform(path, len(WAVEFORM))
    wave = dict(zip(WAVEFORM, columns))
    low, mid, high = LOW_SHARE * vdd, MID_SHARE * vdd, HIGH_SHARE * vdd
    k = EDGE - 1

    def at(name, level, direction, index=k):
        return nth(measure.crossings(times, wave[name], level, direction), index, f"{path}: {name}")

    difference = [a - b for a, b in zip(wave["c"], wave["c_n"])]
    input_up = nth(measure.crossings(times, difference, 0.0, 1), k, f"{path}: the input")
    input_down = nth(measure.crossings(times, difference, 0.0, -1), k, f"{path}: the input")
    up, down, following = at("y", mid, 1), at("y", mid, -1), at("y", mid, 1, k + 1)
    return {
        "delay_rise_ps": (up - input_up) * 1e12,
        "delay_fall_ps": (down - input_down) * 1e12,
        "duty_pct": 100 * (down - up) / (following - up),
        "slew_rise_ps": (at("z", high, 1) - at("z", low, 1)) * 1e12,
        "slew_fall_ps": (at("z", low, -1) - at("z", high, -1)) * 1e12,
        "ref_rise_ps": (at("r", high, 1) - at("r", low, 1)) * 1e12,
        "ref_fall_ps": (at("r", low, -1) - at("r", high, -1)) * 1e12,
        "kit_delay_rise_ps": (at("k", mid, 1) - at("r1", mid, 1)) * 1e12,
        "kit_delay_fall_ps": (at("k", mid, -1) - at("r1", mid, -1)) * 1e12,
    }


# Second methods

def waveform_checks(found, again):
    """Compare each delay, the duty cycle and the slew ratios with their second measurement."""
    rows = []
    for name, label in (("delay_rise_ps", "rising"), ("delay_fall_ps", "falling"),
                        ("kit_delay_rise_ps", f"{KIT_CELL} rising"), ("kit_delay_fall_ps", f"{KIT_CELL} falling")):
        rows.append(checks.compare("delay_ps", f"{label} delay against the written waveform", again[name],
                                   found[name], checks.DELAY_TOLERANCE_PS, relative=False, unit="ps"))
    rows.append(checks.compare("duty_pct", "duty cycle against the written waveform, rising to falling to "
                               "rising half-supply crossing", again["duty_pct"], found["duty_pct"],
                               DUTY_TOLERANCE, relative=False, unit="points"))
    for edge in ("rise", "fall"):
        expected = again[f"slew_{edge}_ps"] / again[f"ref_{edge}_ps"]
        rows.append(checks.compare("slew_ratio", f"{edge} slew over {KIT_CELL}'s against the written waveform",
                                   expected, found[f"slew_ratio_{edge}"], SLEW_TOLERANCE))
    return rows


def supply_check(found, cap):
    """Supply current at 1 GHz against the mean static current of both states plus C V f of the output."""
    static = sum(cap["static_ua"]) / len(cap["static_ua"])
    capacitance = sum(cap["out_cap_ff"]) / len(cap["out_cap_ff"])
    dynamic = capacitance * 1e-15 * cap["vdd_v"] * FREQUENCY_HZ * 1e6
    return [checks.compare("supply_ua", f"mean static current {static:.1f} uA plus C V f of {capacitance:.2f} fF "
                           f"on Y at {FREQUENCY_HZ / 1e9:g} GHz", static + dynamic, found["supply_ua"],
                           SUPPLY_TOLERANCE)]


def cin_checks(cap):
    """Input capacitance as charge over swing against the mean of AC runs over the swing."""
    return [checks.compare("cin_ff", f"{label} charge over swing against AC runs at 21 points of the swing",
                           cap[f"ac_{key}"], cap[key], CIN_TOLERANCE)
            for label, key in (("A of " + CELL, "cin_ff"), ("A of " + KIT_CELL, "kit_cin_ff"))]


def rail_waveform(folder, freq_ghz, figures, corner):
    """Return the share of the way to each rail from a toggle run's waveform."""
    return toggle.rail_share_waveform(folder, freq_ghz, corner["vdd"])


def toggle_checks(at_found, above):
    """The output still crosses 10 % and 90 % of VDD at the found rate and no longer does at ABOVE times it.

    at_found and above are the shares of the way to each rail measured from the two runs' waveforms.
    """
    threshold = toggle.BENCHES["to_cmos_toggle"].threshold
    floor = threshold - checks.SHARE_TOLERANCE
    rows = []
    for label, share, wanted in (("at the found rate", at_found, True),
                                 (f"at {checks.ABOVE:g} times the found rate", above, False)):
        rows.append({
            "figure": "toggle_ghz", "method": f"share of the way to each rail {label}, from its waveform",
            "expected": threshold, "measured": share,
            "rule": f"at least {floor:g}" if wanted else f"below {threshold:g}",
            "passed": share >= floor if wanted else share < threshold,
        })
    return rows


# One corner

def characterise(kind, netlists, corner, base, pdk_root, ngspice, context=None):
    """Run the to_cmos bench, the toggle search, the cap deck and the second methods; return the figures."""
    start = time.monotonic()
    where = f"{kind} {corner['name']}"
    say = (context or {}).get("say") or (lambda text: None)

    figures = run_deck(base / "to_cmos", DECK, corner, netlists, pdk_root, ngspice=ngspice)
    found = summarise(figures)
    say(f"{where}: {CELL} delay {found['delay_ps']:.2f} ps ({found['delay_edge']}), duty "
        f"{found['duty_pct']:.2f} %, supply {found['supply_ua']:.1f} uA, slew ratio {found['slew_ratio']:.3f} "
        f"({found['slew_ratio_edge']})")
    cap = summarise_cap(run_deck(base / "to_cmos_cap", CAP_DECK, corner, netlists, pdk_root, ngspice=ngspice))

    bench = toggle.BENCHES["to_cmos_toggle"]
    probe = toggle.make_probe(base / "to_cmos_toggle", corner, netlists, pdk_root, ngspice, bench=bench)
    rate = toggle.search(probe, bench=bench, log=lambda text: say(f"{where}: to_cmos_toggle {text}"))
    say(f"{where}: {CELL} toggle rate {rate:.4f} GHz after {len(probe.runs)} probes")

    again = waveform_figures(base / "to_cmos" / "waveform.txt", corner["vdd"])
    rows = waveform_checks(found, again) + supply_check(found, cap) + cin_checks(cap)
    rows += toggle_checks(*checks.toggle_waveforms(probe, rate, base / "to_cmos_toggle_above", corner, netlists,
                                                   pdk_root, ngspice, where, bench, rail_waveform))

    return {"to_cmos": dict(found, **{key: cap[key] for key in ("cin_ff", "kit_cin_ff", "static_ua", "out_cap_ff")},
                            toggle_ghz=rate, probes=len(probe.runs)),
            "checks": rows, "seconds": time.monotonic() - start}
