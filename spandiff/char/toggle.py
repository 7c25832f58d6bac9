# Toggle-rate search

import math
import os
import sys
from pathlib import Path

from spandiff.char.spice import CharError, require, run_deck

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "buf_toggle.sp"

SHARE = 0.8
LOW_GHZ = 3.0
HIGH_GHZ = 8.0
RESOLUTION_GHZ = 0.01
PROBE_LIMIT = 20
WIDEN_LIMIT = 3
WIDEN_FACTOR = 1.5
SETTLE_NS = 10.0
MEASURED_PERIODS = 2
NAMES = ("dc_swing_y", "dc_swing_y_n", "amp_y", "amp_y_n")


# Amplitude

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


def reaches(share):
    return share >= SHARE


def periods(freq_ghz):
    """Return the periods to simulate: the bias settles, then two are measured."""
    return math.ceil(SETTLE_NS * freq_ghz) + MEASURED_PERIODS


# Search

def search(probe, low=LOW_GHZ, high=HIGH_GHZ, resolution=RESOLUTION_GHZ, limit=PROBE_LIMIT, log=None):
    """Return the highest frequency (GHz) found to reach the share, within resolution.

    probe(freq_ghz) returns the share of the DC swing reached at that frequency.
    The bracket is closed by false position with the Illinois rule.
    """
    say = log or (lambda text: None)
    count = 0

    def measure(freq):
        nonlocal count
        count += 1
        if count > limit:
            raise CharError(f"the search did not close within {limit} probes")
        share = probe(freq)
        say(f"probe {count} at {freq:.4f} GHz reaches {100 * share:.2f} % of the DC swing")
        return share

    # Bracket
    share_low, share_high = measure(low), None
    widened = 0
    while not reaches(share_low):
        if widened == WIDEN_LIMIT:
            raise CharError(f"the output does not reach {100 * SHARE:g} % of its DC swing at {low:g} GHz")
        high, share_high = low, share_low
        low /= WIDEN_FACTOR
        share_low = measure(low)
        widened += 1
    if share_high is None:
        share_high = measure(high)
    while reaches(share_high):
        if widened == WIDEN_LIMIT:
            raise CharError(f"the output still reaches {100 * SHARE:g} % of its DC swing at {high:g} GHz")
        low, share_low = high, share_high
        high *= WIDEN_FACTOR
        share_high = measure(high)
        widened += 1

    # False position on the distance from the share, held inside the bracket
    g_low, g_high = share_low - SHARE, share_high - SHARE
    side = 0
    while high - low > resolution:
        freq = high - g_high * (high - low) / (g_high - g_low)
        freq = min(max(freq, low + resolution / 2), high - resolution / 2)
        share = measure(freq)
        if reaches(share):
            low, g_low = freq, share - SHARE
            if side == 1:
                g_high /= 2
            side = 1
        else:
            high, g_high = freq, share - SHARE
            if side == -1:
                g_low /= 2
            side = -1
    return low


# Runs

def probe_folder(base, count):
    return Path(base) / f"probe_{count:02d}"


def make_probe(base, corner, netlists, pdk_root, ngspice="ngspice", deck=DECK):
    """Return a probe that runs the toggle deck once per frequency, each in a folder of its own."""
    runs = []

    def probe(freq_ghz):
        folder = probe_folder(base, len(runs) + 1)
        params = {"freq": freq_ghz * 1e9, "periods": periods(freq_ghz)}
        figures = run_deck(folder, deck, corner, netlists, pdk_root, params, ngspice)
        runs.append((freq_ghz, folder, figures))
        return share_of_swing(figures)

    probe.runs = runs
    return probe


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


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        corner = corner_from_environment(environment)
        for key in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"):
            if not environment.get(key):
                raise CharError(f"{key} is not set")
        # SIGNOFF_NETLIST holds every cell that the bench lists, in one file
        probe = make_probe(environment["SIGNOFF_DIR"], corner, [environment["SIGNOFF_NETLIST"]],
                           environment["PDK_ROOT"])
        found = search(probe, log=lambda text: print(f"buf_toggle: {text}", flush=True))
    except CharError as error:
        print(f"buf_toggle: FAIL {error}", file=sys.stderr)
        return 1
    print(f"toggle_ghz = {found:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
