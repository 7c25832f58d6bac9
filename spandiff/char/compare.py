# Characterisation against signoff's own runs

import argparse
import csv
import json
import math
import sys
from pathlib import Path

from spandiff.char.spice import CharError

TOLERANCE = 1e-3
VALUES = ("build/signoff/spandiff/spec/values.csv", "build/signoff/spandiff-measured/spec/values.csv")
ROWS = {
    "buf_swing": ("buf", "swing_low_v", "swing_high_v"),
    "buf_tail": ("buf", "tail_low_ua", "tail_high_ua"),
    "buf_delay": ("buf", "delay_fall_ps", "delay_rise_ps"),
    "buf_toggle": (None, "toggle_ghz"),
    "to_cmos_delay": ("to_cmos", "delay_rise_ps", "delay_fall_ps"),
    "to_cmos_duty": ("to_cmos", "duty_pct"),
    "to_cmos_supply": ("to_cmos", "supply_ua"),
    "to_cmos_drive": ("to_cmos", "slew_ratio_rise", "slew_ratio_fall"),
    "to_cmos_toggle": ("to_cmos", "toggle_ghz"),
    "to_cml_delay": ("to_cml", "delay_rise_ps", "delay_fall_ps"),
    "to_cml_skew": ("to_cml", "skew_rise_ps", "skew_fall_ps"),
    "to_cml_swing": ("to_cml", "swings_v"),
    "to_cml_tail_dip": ("to_cml", "tail_dip_rise", "tail_dip_fall"),
    "to_cml_load": ("to_cml", "cin_ratio"),
    "to_cml_toggle": ("to_cml", "toggle_ghz"),
    "bias_tail": ("bias", "tails_ua"),
    "bias_startup": ("bias", "startups_ns"),
}


def read_values(path):
    """Return signoff's extracted-netlist values as (row, corner) -> list of numbers."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise CharError(f"{path}: not a table of row, where, value and netlist")
        for number, entry in enumerate(reader, 2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise CharError(f"{path}:{number}: value {entry['value']!r} is not a number")
            if not math.isfinite(value):
                raise CharError(f"{path}:{number}: value {entry['value']!r} is not finite")
            if entry["netlist"] == "layout":
                values.setdefault((entry["row"], entry["where"]), []).append(value)
    return values


def char_values(result, row):
    """Return the characteriser's values of one row; a list kept under one key gives all its values."""
    bench, *keys = ROWS[row]
    try:
        source = result[bench] if bench else result
        found = [source[key] for key in keys]
    except (KeyError, TypeError):
        raise CharError(f"the results file has no {bench or 'toggle'} figures for {row}")
    values = []
    for value in found:
        values += value if isinstance(value, list) else [value]
    return values


def compare(results, values):
    """Return one message for each row and corner where the two runs disagree or one is missing."""
    misses = []
    for corner, result in results["extracted"].items():
        for row in ROWS:
            theirs = values.get((row, corner))
            if not theirs:
                misses.append(f"{row} at {corner}: signoff has no value")
                continue
            ours = char_values(result, row)
            for label, mine, other in (("least", min(ours), min(theirs)), ("greatest", max(ours), max(theirs))):
                if abs(mine - other) > TOLERANCE * abs(other):
                    misses.append(f"{row} at {corner}: the {label} value is {mine:.6g} here and {other:.6g} "
                                  f"in signoff's run")
    return misses


def compare_files(results, sources):
    """Compare each corner with the first values file that holds any value at it.

    sources holds (path, values) in the order given. Return the misses, with one for each corner that
    no file holds, and the file taken for each corner, None where there is none.
    """
    misses, origin = [], {}
    for corner, result in results["extracted"].items():
        origin[corner] = None
        for path, values in sources:
            held = {key: found for key, found in values.items() if key[1] == corner}
            if held:
                origin[corner] = path
                misses += compare({"extracted": {corner: result}}, held)
                break
        else:
            misses.append(f"{corner}: no values file holds it ({', '.join(str(path) for path, _ in sources)})")
    return misses, origin


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spandiff.char.compare",
                                     description="Compare the characterisation with signoff's spec values.")
    parser.add_argument("--results", default="build/char/results.json")
    parser.add_argument("--values", action="append",
                        help="signoff's spec/values.csv, once for each run; each corner is taken from the first "
                             "that holds it (default: " + " and ".join(VALUES) + ")")
    options = parser.parse_args(argv)
    try:
        try:
            results = json.loads(Path(options.results).read_text())["results"]
        except FileNotFoundError:
            raise CharError(f"{options.results}: no such file")
        except (json.JSONDecodeError, KeyError, TypeError):
            raise CharError(f"{options.results}: not a results file of spandiff.char")
        sources = [(path, read_values(path)) for path in options.values or VALUES]
        misses, origin = compare_files(results, sources)
    except CharError as error:
        print(f"compare: FAIL {error}")
        return 1
    for corner, path in origin.items():
        if path:
            print(f"compare: {corner} from {path}")
    for miss in misses:
        print(f"compare: MISS {miss}")
    absent = {corner for corner, path in origin.items() if path is None}
    checked = len(origin) * len(ROWS)
    disagreeing = len({miss.split(":")[0] for miss in misses} - absent) + len(absent) * len(ROWS)
    print(f"compare: {'FAIL' if misses else 'PASS'}, {checked - disagreeing} of {checked} row and corner "
          f"pairs agree within {100 * TOLERANCE:g} %")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
