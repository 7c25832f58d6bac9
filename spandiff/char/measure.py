# Figures from bench output and waveforms

import math
from pathlib import Path

from spandiff.char.spice import CharError, require

BUF_NAMES = ("swing_v", "high_drop_v", "tail_ua", "supply_ua", "delay_rise_ps", "delay_fall_ps")
BIAS_NAMES = ("tail_ua", "bias_supply_ua", "vbn_v", "startup_ns")
SETTLED_SHARE = 0.9
START_LEVEL_V = 1e-3


# Worst values

def slower(rise, fall):
    """Return the slower of two delays and the edge it belongs to."""
    return (rise, "rise") if rise >= fall else (fall, "fall")


def span(values, name):
    """Return the least and greatest of the values printed under one name."""
    if not values:
        raise CharError(f"no value for {name}")
    return min(values), max(values)


def summarise_buf(figures):
    """Return the datasheet figures of one run of the buf bench."""
    require(figures, BUF_NAMES, "buf run")
    for name in ("delay_rise_ps", "delay_fall_ps"):
        if len(figures[name]) != 1:
            raise CharError(f"buf run printed {len(figures[name])} values for {name}")
    swing = span(figures["swing_v"], "swing_v")
    tail = span(figures["tail_ua"], "tail_ua")
    supply = span(figures["supply_ua"], "supply_ua")
    drop = span(figures["high_drop_v"], "high_drop_v")
    rise, fall = figures["delay_rise_ps"][0], figures["delay_fall_ps"][0]
    delay, edge = slower(rise, fall)
    for name, (low, _) in (("swing_v", swing), ("tail_ua", tail), ("supply_ua", supply)):
        if low <= 0:
            raise CharError(f"buf run: {name} is {low:g}, not positive")
    if min(rise, fall) <= 0:
        raise CharError(f"buf run: a delay is not positive (rise {rise:g} ps, fall {fall:g} ps)")
    return {
        "swing_low_v": swing[0], "swing_high_v": swing[1],
        "tail_low_ua": tail[0], "tail_high_ua": tail[1],
        "supply_low_ua": supply[0], "supply_high_ua": supply[1],
        "high_drop_low_v": drop[0], "high_drop_high_v": drop[1],
        "delay_rise_ps": rise, "delay_fall_ps": fall,
        "delay_ps": delay, "delay_edge": edge,
    }


# Waveforms

def number_rows(path, columns):
    """Yield the line number and the values of each line of an ngspice wrdata file, which must hold
    columns finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: no such file")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(token) for token in line.split()]
        except ValueError:
            raise CharError(f"{path}:{number}: not a row of numbers")
        if len(values) != columns:
            raise CharError(f"{path}:{number}: {len(values)} columns, not {columns}")
        if any(not math.isfinite(value) for value in values):
            raise CharError(f"{path}:{number}: a value is not finite")
        yield number, values


def read_waveform(path, count):
    """Read an ngspice wrdata file of count vectors; return the time and each vector."""
    times, columns = [], [[] for _ in range(count)]
    for number, values in number_rows(path, 2 * count):
        if any(values[2 * k] != values[0] for k in range(count)):
            raise CharError(f"{path}:{number}: the vectors do not share a time")
        if times and values[0] < times[-1]:
            raise CharError(f"{path}:{number}: time runs backwards")
        times.append(values[0])
        for k in range(count):
            columns[k].append(values[2 * k + 1])
    if len(times) < 3:
        raise CharError(f"{path}: fewer than three time points")
    return times, columns


def crossings(times, values, level=0.0, direction=1, start=0.0):
    """Return the times at which values cross level upwards (1) or downwards (-1) after start."""
    found = []
    for k in range(1, len(times)):
        if times[k] < start:
            continue
        before, after = values[k - 1] - level, values[k] - level
        if direction > 0 and before < 0 <= after or direction < 0 and before > 0 >= after:
            found.append(times[k - 1] + (times[k] - times[k - 1]) * before / (before - after))
    return found


def edge_delays(times, inputs, outputs):
    """Return the rise and fall delays from the first input crossing to the next output crossing."""
    delays = []
    for direction, edge in ((1, "rise"), (-1, "fall")):
        triggers = crossings(times, inputs, 0.0, direction)
        if not triggers:
            raise CharError(f"the input has no {edge} crossing")
        targets = crossings(times, outputs, 0.0, direction, triggers[0])
        if not targets:
            raise CharError(f"the output has no {edge} crossing after the input's")
        delays.append(targets[0] - triggers[0])
    return tuple(delays)


def amplitude(times, values, start):
    picked = [value for time, value in zip(times, values) if time >= start]
    if len(picked) < 3:
        raise CharError(f"fewer than three points after {start:g} s")
    return max(picked) - min(picked)


def output_frequency(times, difference, start):
    """Return the mean frequency of the upward crossings of a differential output after start."""
    found = crossings(times, difference, 0.0, 1, start)
    if len(found) < 3:
        raise CharError(f"fewer than three output periods after {start:g} s")
    return (len(found) - 1) / (found[-1] - found[0])


def toggle_waveform(folder, freq_ghz, swings, measured_periods):
    """Return the output frequency (GHz) and the smaller share of the DC swing from a toggle run's waveform."""
    times, (y, y_n) = read_waveform(Path(folder) / "waveform.txt", 2)
    period = 1 / (freq_ghz * 1e9)
    start = times[-1] - measured_periods * period
    difference = [a - b for a, b in zip(y, y_n)]
    frequency = output_frequency(times, difference, times[-1] / 2) / 1e9
    shares = []
    for values, swing in zip((y, y_n), swings):
        if swing <= 0:
            raise CharError(f"{folder}: a DC swing of {swing:g} V")
        shares.append(amplitude(times, values, start) / swing)
    return frequency, min(shares)


# Bias bench

def summarise_bias(figures):
    """Return the datasheet figures of one run of the bias bench."""
    require(figures, BIAS_NAMES, "bias run")
    for name in ("bias_supply_ua", "vbn_v"):
        if len(figures[name]) != 1:
            raise CharError(f"bias run printed {len(figures[name])} values for {name}")
    tails, startups = figures["tail_ua"], figures["startup_ns"]
    if len(tails) != len(startups):
        raise CharError(f"bias run printed {len(tails)} tail currents and {len(startups)} start-up times")
    for name in BIAS_NAMES:
        if min(figures[name]) <= 0:
            raise CharError(f"bias run: {name} is {min(figures[name]):g}, not positive")
    tail = span(tails, "tail_ua")
    slowest = max(range(len(startups)), key=lambda k: startups[k])
    return {
        "tails_ua": list(tails), "tail_low_ua": tail[0], "tail_high_ua": tail[1],
        "startups_ns": list(startups), "startup_ns": startups[slowest], "startup_buffer": slowest + 1,
        "vbn_v": figures["vbn_v"][0], "supply_ua": figures["bias_supply_ua"][0],
    }


def startup_times(path, tails_ua):
    """Return each buffer's start-up time (ns) measured again from the bias bench's waveform.

    The waveform holds v(vdd), v(vbn) and the tail current (uA) of each buffer. The time runs from the
    start of the supply ramp at t = 0 to the first rising crossing of 90 % of the settled tail.
    """
    times, (vdd, _, *currents) = read_waveform(path, 2 + len(tails_ua))
    if times[0] != 0:
        raise CharError(f"{path}: the waveform starts at {times[0]:g} s, not at the start of the ramp (t = 0)")
    if abs(vdd[0]) > START_LEVEL_V or vdd[1] <= vdd[0]:
        raise CharError(f"{path}: the supply does not ramp up from 0 V at t = 0 "
                        f"({vdd[0]:g} V, then {vdd[1]:g} V)")
    found = []
    for k, (current, tail) in enumerate(zip(currents, tails_ua), 1):
        level = SETTLED_SHARE * tail
        rising = crossings(times, current, level, 1)
        if not rising:
            raise CharError(f"{path}: the tail of buffer {k} never rises through {level:.1f} uA")
        found.append(rising[0] * 1e9)
    return found
