# Toggle-rate search

import dataclasses
import math
import os
import sys
from pathlib import Path
from typing import Callable

from spandiff.char.measure import read_waveform
from spandiff.char.spice import CharError, require, run_deck

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "buf_toggle.sp"

SHARE = 0.8
RESOLUTION_GHZ = 0.01
PROBE_LIMIT = 20
WIDEN_LIMIT = 3
WIDEN_FACTOR = 1.5
SETTLE_NS = 10.0
MEASURED_PERIODS = 2
NAMES = ("dc_swing_y", "dc_swing_y_n", "amp_y", "amp_y_n")
RAIL_NAMES = ("vdd_v", "y_max", "y_min")


# Benches

@dataclasses.dataclass(frozen=True)
class ToggleBench:
    """A toggle deck, the figures it prints, and the share of the output's swing that it must reach.

    The words are completed with {high} and {low}, the threshold and its complement in percent.
    """
    name: str
    deck: Path
    names: tuple
    share: Callable
    threshold: float
    low_ghz: float
    high_ghz: float
    measured: str
    goal: str
    goal_met: str

    def words(self, text):
        return text.format(high=f"{100 * self.threshold:g}", low=f"{100 * (1 - self.threshold):g}")


# Shares

def share_of_swing(figures):
    """Return the smaller of the two outputs' amplitude as a share of its DC swing."""
    require(figures, NAMES, "toggle run")
    shares = []
    for side in ("y", "y_n"):
        swing, amplitude = figures[f"dc_swing_{side}"][-1], figures[f"amp_{side}"][-1]
        if swing <= 0:
            raise CharError(f"the DC swing of {side} is {swing:g} V")
        shares.append(amplitude / swing)
    return min(shares)


def rail_share(high, low, vdd):
    """Return the smaller of the output's reach towards VDD and towards VSS, each as a share of VDD."""
    if vdd <= 0:
        raise CharError(f"the supply is {vdd:g} V")
    return min(high / vdd, (vdd - low) / vdd)


def share_of_rails(figures):
    """Return the share of the way to each rail from the figures of a run, the smaller of the two."""
    require(figures, RAIL_NAMES, "toggle run")
    return rail_share(figures["y_max"][-1], figures["y_min"][-1], figures["vdd_v"][-1])


BENCHES = {
    "buf_toggle": ToggleBench(
        name="buf_toggle", deck=DECK, names=NAMES, share=share_of_swing, threshold=SHARE,
        low_ghz=3.0, high_ghz=8.0, measured="of the DC swing",
        goal="reach {high} % of its DC swing", goal_met="reaches {high} % of its DC swing"),
    "to_cmos_toggle": ToggleBench(
        name="to_cmos_toggle", deck=ROOT / "benches" / "to_cmos_toggle.sp", names=RAIL_NAMES,
        share=share_of_rails, threshold=0.9, low_ghz=2.5, high_ghz=6.0, measured="of the way to each rail",
        goal="cross {low} % and {high} % of VDD", goal_met="crosses {low} % and {high} % of VDD"),
    "to_cml_toggle": ToggleBench(
        name="to_cml_toggle", deck=ROOT / "benches" / "to_cml_toggle.sp", names=NAMES, share=share_of_swing,
        threshold=SHARE, low_ghz=1.5, high_ghz=5.0, measured="of the DC swing",
        goal="reach {high} % of its DC swing", goal_met="reaches {high} % of its DC swing"),
}
BUF_TOGGLE = BENCHES["buf_toggle"]


def reaches(share, threshold=SHARE):
    return share >= threshold


def periods(freq_ghz):
    """Return the periods to simulate: the bias settles, then two are measured."""
    return math.ceil(SETTLE_NS * freq_ghz) + MEASURED_PERIODS


# Search

def search(probe, low=None, high=None, resolution=RESOLUTION_GHZ, limit=PROBE_LIMIT, log=None, bench=BUF_TOGGLE):
    """Return the highest frequency (GHz) found to reach the bench's share, within resolution.

    probe(freq_ghz) returns the share reached at that frequency. The first bracket is the bench's
    unless low or high are given, and it is closed by false position with the Illinois rule.
    """
    say = log or (lambda text: None)
    low = bench.low_ghz if low is None else low
    high = bench.high_ghz if high is None else high
    threshold = bench.threshold
    count = 0

    def measure(freq):
        nonlocal count
        count += 1
        if count > limit:
            raise CharError(f"the search did not close within {limit} probes")
        share = probe(freq)
        say(f"probe {count} at {freq:.4f} GHz reaches {100 * share:.2f} % {bench.measured}")
        return share

    # Bracket
    share_low, share_high = measure(low), None
    widened = 0
    while not reaches(share_low, threshold):
        if widened == WIDEN_LIMIT:
            raise CharError(f"the output does not {bench.words(bench.goal)} at {low:g} GHz")
        high, share_high = low, share_low
        low /= WIDEN_FACTOR
        share_low = measure(low)
        widened += 1
    if share_high is None:
        share_high = measure(high)
    while reaches(share_high, threshold):
        if widened == WIDEN_LIMIT:
            raise CharError(f"the output still {bench.words(bench.goal_met)} at {high:g} GHz")
        low, share_low = high, share_high
        high *= WIDEN_FACTOR
        share_high = measure(high)
        widened += 1

    # False position on the distance from the threshold, held inside the bracket
    g_low, g_high = share_low - threshold, share_high - threshold
    side = 0
    while high - low > resolution:
        freq = high - g_high * (high - low) / (g_high - g_low)
        freq = min(max(freq, low + resolution / 2), high - resolution / 2)
        share = measure(freq)
        if reaches(share, threshold):
            low, g_low = freq, share - threshold
            if side == 1:
                g_high /= 2
            side = 1
        else:
            high, g_high = freq, share - threshold
            if side == -1:
                g_low /= 2
            side = -1
    return low


# Runs

def found_run(probe, found_ghz):
    """Return the probe's run (frequency, folder, figures) at the found rate, the fastest not above it."""
    return max((run for run in probe.runs if run[0] <= found_ghz), key=lambda run: run[0])


def probe_folder(base, count):
    return Path(base) / f"probe_{count:02d}"


def make_probe(base, corner, netlists, pdk_root, ngspice="ngspice", bench=BUF_TOGGLE):
    """Return a probe that runs the bench's deck once per frequency, each in a folder of its own."""
    runs = []

    def probe(freq_ghz):
        folder = probe_folder(base, len(runs) + 1)
        params = {"freq": freq_ghz * 1e9, "periods": periods(freq_ghz)}
        figures = run_deck(folder, bench.deck, corner, netlists, pdk_root, params, ngspice)
        runs.append((freq_ghz, folder, figures))
        return bench.share(figures)

    probe.runs = runs
    return probe


# Waveforms

def rail_share_waveform(folder, freq_ghz, vdd, measured_periods=MEASURED_PERIODS):
    """Return the share of the way to each rail over the last periods of a run's waveform.txt."""
    path = Path(folder) / "waveform.txt"
    times, (y,) = read_waveform(path, 1)
    start = times[-1] - measured_periods / (freq_ghz * 1e9)
    picked = [value for time, value in zip(times, y) if time >= start]
    if len(picked) < 3:
        raise CharError(f"{path}: fewer than three points in the last {measured_periods} periods")
    return rail_share(max(picked), min(picked), vdd)


# Command for signoff

def corner_from_environment(environment):
    """Return the corner that signoff describes in SIGNOFF_* variables."""
    try:
        return {
            "name": environment["SIGNOFF_CORNER"],
            "process": environment["SIGNOFF_PROCESS"],
            "res": environment.get("SIGNOFF_RES") or "typ",
            "cap": environment.get("SIGNOFF_CAP") or "typ",
            "hbt": environment.get("SIGNOFF_HBT") or "typ",
            "vdd": float(environment["SIGNOFF_VDD"]),
            "temp": float(environment["SIGNOFF_TEMP"]),
            "header": environment["SIGNOFF_HEADER"],
        }
    except KeyError as error:
        raise CharError(f"{error.args[0]} is not set")
    except ValueError as error:
        raise CharError(f"a SIGNOFF_* number does not parse: {error}")


def main(argv=None, environment=None):
    argv = sys.argv[1:] if argv is None else argv
    environment = os.environ if environment is None else environment
    if len(argv) != 1 or argv[0] not in BENCHES:
        given = f"bench {argv[0]!r} is unknown" if len(argv) == 1 else "name one bench"
        print(f"toggle: FAIL {given} (the benches are {', '.join(BENCHES)})", file=sys.stderr)
        return 1
    bench = BENCHES[argv[0]]
    try:
        corner = corner_from_environment(environment)
        for key in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"):
            if not environment.get(key):
                raise CharError(f"{key} is not set")
        # SIGNOFF_NETLIST holds every cell that the bench lists, in one file
        probe = make_probe(environment["SIGNOFF_DIR"], corner, [environment["SIGNOFF_NETLIST"]],
                           environment["PDK_ROOT"], bench=bench)
        found = search(probe, log=lambda text: print(f"{bench.name}: {text}", flush=True), bench=bench)
    except CharError as error:
        print(f"{bench.name}: FAIL {error}", file=sys.stderr)
        return 1
    print(f"{bench.name}: toggle rate {found:.4f} GHz after {len(probe.runs)} probes", flush=True)
    print(f"toggle_ghz = {found:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
