# Termination and row characterisation

import time
from pathlib import Path

from spandiff.char import checks
from spandiff.char.spice import CharError, require, run_deck

ROOT = Path(__file__).resolve().parents[2]
TERM_DECK = ROOT / "benches" / "term.sp"
ROW_DECK = ROOT / "benches" / "row.sp"
TERM_CELL = "cml_term_50"
ROW_CELL = "cml_row"
ROW_FIGURES = ("load_ohm", "lone_tail_ua", "near_tail_ua", "far_tail_ua", "tail_drop_pct",
               "far_tail_at_limit_ua", "tail_drop_at_limit_pct")

# rppd model of the kit (cornerRES.lib and resistors_mod.lib): sheet resistance for each
# resistor corner, end resistance times width, the width added once by the subcircuit and
# once more by the model card, and the temperature coefficients of body and ends
RSH_OHM = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
END_OHM_M = 35e-6
WIDTH_ADDED_M = 2 * 0.006e-6
TC1, TC2, TC1_END = 170e-6, 0.4e-6, -950e-6
TNOM_C = 27.0
TERM_TOLERANCE = 0.005
ROW_TOLERANCE = 0.005


def hand_ohm(width_m, length_m, corner):
    """Return the resistance of one rppd line, body and both heads, from the kit's model values."""
    if corner["res"] not in RSH_OHM:
        raise CharError(f"corner {corner['name']}: no rppd sheet resistance for res {corner['res']!r}")
    if width_m <= 0 or length_m <= 0:
        raise CharError(f"rppd of w {width_m:g} m and l {length_m:g} m has no resistance")
    rise = corner["temp"] - TNOM_C
    body = RSH_OHM[corner["res"]] * length_m / (width_m + WIDTH_ADDED_M) * (1 + TC1 * rise + TC2 * rise ** 2)
    ends = 2 * END_OHM_M / width_m * (1 + TC1_END * rise)
    return body + ends


def line_resistors(path):
    """Return the width and length (m) of the rppd on A and A_N, which must be one size."""
    return checks.load_resistor(path, TERM_CELL, ("A", "A_N"))


def summarise_term(figures, centre):
    """Return each line's resistance, the worse of the two (farther from centre) and the mismatch
    from one term run."""
    require(figures, ("line_ohm", "mismatch_pct"), "term run")
    lines = figures["line_ohm"]
    if len(lines) != 2:
        raise CharError(f"term run printed {len(lines)} line resistances, not 2")
    worse = max(lines, key=lambda ohm: abs(ohm - centre))
    return {"line_ohm": lines, "worse_ohm": worse, "mismatch_pct": figures["mismatch_pct"][-1]}


def term_check(term, width_m, length_m, corner):
    """Compare each measured line resistance with the closed form from the kit's model values."""
    expected = hand_ohm(width_m, length_m, corner)
    size = f"rppd {width_m * 1e6:g} x {length_m * 1e6:g} um"
    return [checks.compare("line_ohm", f"line {line}, {size} from the model values", expected, measured,
                           TERM_TOLERANCE)
            for line, measured in zip(("A", "A_N"), term["line_ohm"])]


def characterise_term(kind, netlists, corner, base, pdk_root, ngspice, context):
    """context["centre"] is the middle of the term_ohm window, which picks the worse line."""
    start = time.monotonic()
    figures = run_deck(base / "term", TERM_DECK, corner, netlists, pdk_root, ngspice=ngspice)
    term = summarise_term(figures, context["centre"])
    width, length = line_resistors(netlists[0])
    return {"term": term, "checks": term_check(term, width, length, corner), "seconds": time.monotonic() - start}


def row_check(kind, row):
    """Without rail resistance every buffer of the row carries the lone buffer's tail, so the tail
    taken as swing over load resistance must equal the lone buffer's ground current there."""
    if kind != "schematic":
        return []
    return [checks.compare("tail_ua", f"{name} buffer of cml_row, swing over load, against a lone buffer's "
                           f"ground current", row["lone_tail_ua"], row[f"{name}_tail_ua"], ROW_TOLERANCE)
            for name in ("near", "far")]


def characterise_row(kind, netlists, corner, base, pdk_root, ngspice, context=None):
    start = time.monotonic()
    figures = run_deck(base / "row", ROW_DECK, corner, netlists, pdk_root, ngspice=ngspice)
    require(figures, ROW_FIGURES, "row run")
    row = {name: figures[name][-1] for name in ROW_FIGURES}
    return {"row": row, "checks": row_check(kind, row), "seconds": time.monotonic() - start}
