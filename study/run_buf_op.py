#!/usr/bin/env python3
# cml_buf_1 operating-point study

import functools
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from spandiff.char.spice import ngspice_version  # noqa: E402
from spandiff.netlist import NetlistError, read_netlist  # noqa: E402
from study import opstudy  # noqa: E402
from study.opstudy import BIAS, LIMITS, MEASURED, StudyError  # noqa: E402
from study.opstudy import corner_include, listing, microns  # noqa: E402, F401
from study.opstudy import resize, size_rows  # noqa: E402, F401

DECK = ROOT / "study" / "buf_op.sp"
CELL = ROOT / "cells" / "cml_buf_1.spice"
REPORT = ROOT / "study" / "buf_op.md"
SENSE = ("XMNT",)

STATIC = ("tail_ua", "swing_v", "high_drop_v", "out_cm_v", "tail_vds_v", "tail_vdsat_v", "pair_vgs_v", "vbn_v", "load_ohm")
CROSSING = ("cross_tail_ua", "cross_out_cm_v", "cross_tail_vds_v", "cross_tail_vdsat_v", "cross_pair_vgs_v")
REPLICA = ("replica_ua", "replica_vds_v", "width_ratio", "finger_ratio", "length_ratio")
FIGURES = STATIC + CROSSING + REPLICA
DERIVED = ("replica_ratio",)

# Study targets
VDSAT_MAX = 0.17
REPLICA_WIDTH = 4
RATIO_TOLERANCE = 1e-4
REPLICA_TOLERANCE = 0.01

# Tail sizes, as length and fingers
FINGER_W = 2.72
TAIL_SIZES = ((0.13, 16), (0.13, 20), (0.13, 24), (0.13, 28), (0.13, 32), (0.13, 36), (0.3, 32), (0.3, 48))

_print_lock = threading.Lock()


def say(text):
    with _print_lock:
        print(f"buf_op: {text}", flush=True)


# Corners and limits

def load_limits(path=LIMITS, measured=None):
    """Return the corners and the swing and tail windows of the limits file.

    measured names a file of corners measured beside the locked ones, which follow them.
    """
    corners, specs = opstudy.load_limits(path, ("buf_swing", "buf_tail"), measured)
    windows = {"swing_v": opstudy.window(specs, "buf_swing", path),
               "tail_ua": opstudy.window(specs, "buf_tail", path)}
    return corners, windows


# Simulator output

def parse_output(stdout, stderr):
    """Return the figures echoed by the deck and the replica ratio, or raise on any error or missing figure."""
    figures = opstudy.parse_output(stdout, stderr, FIGURES)
    if figures["replica_ua"] <= 0:
        raise StudyError(f"the replica tail carries {figures['replica_ua']:g} uA")
    figures["replica_ratio"] = figures["tail_ua"] / (REPLICA_WIDTH * figures["replica_ua"])
    return figures


# Targets

def rule_misses(figures, windows):
    """Return one message for each target of the tail-size rule that the figures of one corner miss."""
    misses = []
    for name, (low, high) in windows.items():
        value = figures[name]
        if not low <= value <= high:
            misses.append(f"{name} {value:g} is outside {low:g} to {high:g}")

    for prefix in ("", "cross_"):
        vds, vdsat = figures[f"{prefix}tail_vds_v"], figures[f"{prefix}tail_vdsat_v"]
        if vdsat > VDSAT_MAX:
            misses.append(f"{prefix}tail_vdsat_v {vdsat:g} is above {VDSAT_MAX:g}")
        if vds <= vdsat:
            misses.append(f"{prefix}tail_vds_v {vds:g} is not above its Vdsat {vdsat:g}")
    return misses


def ratio_misses(figures):
    """Return one message for each size ratio of XM3 to XMNT that is not that of a quarter tail."""
    misses = []
    expected = {"width_ratio": REPLICA_WIDTH, "finger_ratio": 1.0, "length_ratio": 1.0}
    for name, target in expected.items():
        if abs(figures[name] - target) > RATIO_TOLERANCE * target:
            misses.append(f"{name} {figures[name]:g} is not {target:g}")
    return misses


def judge(figures, windows):
    """Return one message for each target that the figures miss."""
    misses = rule_misses(figures, windows) + ratio_misses(figures)
    ratio = figures["replica_ratio"]
    if abs(ratio - 1) > REPLICA_TOLERANCE:
        misses.append(f"replica_ratio {ratio:.4g} is more than {100 * REPLICA_TOLERANCE:g} % from 1")
    return misses


# Tail sizes

def tail_width(size):
    return size[1] * FINGER_W


def gate_area(size):
    return tail_width(size) * size[0]


def size_name(size):
    return f"{microns(tail_width(size))}/{microns(size[0])} in {size[1]} fingers"



def size_copies(size, cell=CELL, bias=BIAS):
    """Return the buffer with XM3 at size and the sense copy of the bias cell with XMNT at a quarter of it."""
    length, fingers = size
    if fingers % REPLICA_WIDTH:
        raise StudyError(f"XMNT takes a quarter of the tail fingers, and {fingers} is not a multiple of "
                         f"{REPLICA_WIDTH}")
    try:
        text = Path(cell).read_text()
    except OSError as error:
        raise StudyError(f"{cell}: cannot read the file ({error.strerror})")
    buffer = resize(text, cell, "XM3", tail_width(size), length, fingers)
    sense, _ = opstudy.sense_copy(bias, SENSE)
    replica = fingers // REPLICA_WIDTH
    return buffer, resize(sense, bias, "XMNT", replica * FINGER_W, length, replica)


def size_misses(results, windows, names=None):
    """Return the tail-size rule misses of one size at the corners of names (every corner when None), each after
    the name of its corner."""
    return [f"{name}: {miss}" for name, figures in results.items() if names is None or name in names
            for miss in rule_misses(figures, windows)]


def worst_vdsat(results):
    """Return the greatest tail Vdsat of XDUT and XCROSS over the corners, and its corner."""
    candidates = [(figures[f"{prefix}tail_vdsat_v"], name)
                  for name, figures in results.items() for prefix in ("", "cross_")]
    return max(candidates, key=lambda item: item[0])


def smallest_passing(sweep, windows, names=None):
    """Return the size of least gate area among those that meet the rule at the corners of names, or None."""
    passing = [size for size, results in sweep if not size_misses(results, windows, names)]
    if not passing:
        return None
    return min(passing, key=lambda size: (gate_area(size), size[1], size[0]))


# Runs

def run_corner(corner, ngspice, pdk_root):
    """Run the deck at one corner in a fresh folder and return its figures."""
    if not CELL.is_file():
        raise StudyError(f"{CELL}: no such file")
    sense, _ = opstudy.sense_copy(BIAS, SENSE)
    files = {CELL.name: CELL.read_text(), "cml_bias_1_sense.spice": sense}
    return opstudy.run_corner("buf_op", DECK, files, corner, ngspice, pdk_root, parse_output)


def run_size(size, corner, ngspice, pdk_root):
    """Run the deck at one corner with the tail at size and XMNT at a quarter of it, and return its figures."""
    buffer, sense = size_copies(size)
    files = {CELL.name: buffer, "cml_bias_1_sense.spice": sense}
    study = f"buf_op_{size[1]}x{microns(size[0])}"
    figures = opstudy.run_corner(study, DECK, files, corner, ngspice, pdk_root, parse_output)
    wrong = ratio_misses(figures)
    if wrong:
        raise StudyError(f"{corner['name']}: the copy of {size_name(size)} is not as written: " + "; ".join(wrong))
    return figures


def study_runs(corners, ngspice, pdk_root):
    """Return each run of the study as (key, call): the cells as drawn, then each tail size, at every corner."""
    runs = [(("drawn", corner["name"]), functools.partial(run_corner, corner, ngspice, pdk_root))
            for corner in corners]
    for size in TAIL_SIZES:
        runs += [(("size", size, corner["name"]), functools.partial(run_size, size, corner, ngspice, pdk_root))
                 for corner in corners]
    return runs


def run_label(key):
    if key[0] == "size":
        return f"tail {size_name(key[1])} at {key[2]}"
    return f"drawn at {key[1]}"


def report(name, figures):
    say(f"{name}:")
    print(f"  {'figure':<20} {'value':>10}")
    for figure in FIGURES + DERIVED:
        print(f"  {figure:<20} {figures[figure]:>10.4g}")


# Report

DESIGN = """\
cml_buf_1 is an NMOS differential pair (XM1 and XM2) with rppd loads to VDD and an NMOS tail (XM3) whose \
gate is VBN, which cml_bias_1 sets. This study gives the DC operating point of the buffer at every corner, \
with the bias cell feeding VBN, on the schematic `cells/cml_buf_1.spice`, which is also the LVS reference. \
The logic is Y = A, so when A is high XM1 conducts and pulls Y_N low. The cml_bias_1 operating-point \
study covers the bias cell, and what moves the tail current between the corners."""

LOAD_WIDTH = """\
The load width stays at 1.0 um, whose heads need two contacts for the 460 uA tail limit and hold three as \
drawn at 0.3 mA a contact. The current density in the load is then at most 0.46 mA/um against 1.2 mA/um \
(SG13G2 Process Specification, Rev. 1.2, 2.8 for rppd and 2.15 for Cont)."""

TESTBENCH = """\
`study/buf_op.sp` holds one cml_bias_1 (XBIAS) and two copies of the buffer on its VBN net, with no load \
on the outputs. Each buffer has a ground of its own, whose 0 V source carries its tail current.

| Instance | Inputs | Purpose |
|---|---|---|
| XDUT | A at VDD, A_N at VDD minus 0.38 V | static CML levels of a previous stage |
| XCROSS | A and A_N at VDD minus 0.19 V | the crossing point of an input edge, where the tail node sits lowest |

The replica in cml_bias_1 copies one pair half with XMNT, a tail of a quarter of the width of XM3 with the \
same finger width and length. The deck includes a copy of cml_bias_1 in which the source of XMNT is on a port \
of its own, so a 0 V source carries the current of XMNT without a device-current probe. The copy is written \
into the run folder and the cell file is not changed. The replica is held at the drain voltage of XDUT, so \
XCROSS, whose tail node sits lower, draws less.

The deck includes a file `corner.inc`, which holds the model sections, VDD and the temperature of one \
corner."""

RUNNING = """\
You run the study from the top of the work tree, with `PDK_ROOT` set to the folder that holds `ihp-sg13g2`.

```
study/run_buf_op.py --jobs 3
```

The driver reads the corners and the windows from `signoff/spandiff.limits.toml` and the corners measured \
beside them from `signoff/measured_corners.toml` (`--measured`, or an empty name for none). It runs the \
cells as drawn at each corner, and each size of the tail-size table at each corner, up to `--jobs` ngspice \
at a time. Each run uses ngspice in batch mode and one thread, in a new folder under the system temporary \
directory, which receives the kit's `.spiceinit`, the deck, the buffer and the copy of the bias cell. The \
folder is removed after a good run and kept after a failed one, and its path is printed. The driver prints \
the figures of the cells as drawn and exits with status 1 when ngspice fails, reports an error or leaves \
out a figure, and when the cells as drawn miss a target at a locked corner. It writes this file only when \
every run has finished. The unit tests of the driver are in `tests/test_run_buf_op.py`.

The buf_tail that signoff measured after extraction is read from `study/signoff_tails.toml` (`--signoff`), \
with the sizes of cml_bias_1 in the netlists that signoff extracted, and the report says whether those are \
the sizes of the cell as drawn. The driver stops before any run when the file is missing or does not parse, \
and when a corner at which buf_tail is quoted is not run, so it needs the measured file."""

DEFINITIONS = [
    ("tail_ua", "current in the ground of XDUT, which is the drain current of XM3"),
    ("swing_v", "single-ended swing, VDD minus the low output V(Y_N)"),
    ("high_drop_v", "VDD minus the high output V(Y)"),
    ("out_cm_v", "output common mode, the mean of V(Y) and V(Y_N)"),
    ("tail_vds_v", "tail Vds, the voltage of node tail"),
    ("tail_vdsat_v", "drain saturation voltage of XM3 (vdss of the PSP model at the operating point)"),
    ("pair_vgs_v", "Vgs of XM1"),
    ("vbn_v", "voltage of VBN"),
    ("load_ohm", "DC resistance of XR1 (r_dc of the model)"),
    ("replica_ua", "current in the source of XMNT"),
    ("replica_vds_v", "Vds of XMNT, the voltage of node T of the bias cell"),
    ("replica_ratio", "tail_ua divided by four times replica_ua"),
    ("width_ratio", "w of XM3 divided by w of XMNT"),
    ("finger_ratio", "finger width of XM3 divided by that of XMNT"),
    ("length_ratio", "l of XM3 divided by l of XMNT"),
]

TAIL_WIDTH = """\
The tail was sized before cml_bias_1 existed, with a stand-in on VBN (an ideal 50 uA into a diode-connected \
sg13_lv_nmos with the length and finger width of the tail and one eighth of its fingers). It was widened in \
steps of eight fingers, with the diode following at one eighth, and the table gives the figures of XDUT with \
the loads at 3.255 um.

| Tail w (um) | Tail ng | Finger (um) | Diode w (um), ng | Tail typ (uA) | Tail slow (uA) | Vdsat typ (V) | Vdsat slow (V) | Swing typ (V) | Swing slow (V) |
|---|---|---|---|---|---|---|---|---|---|
| 60 | 24 | 2.5 | 7.5, 3 | 403.7 | 369.5 | 0.1514 | 0.1890 | 0.364 | 0.366 |
| 65.28 | 24 | 2.72 | 8.16, 3 | 405.7 | 370.8 | 0.1487 | 0.1859 | 0.366 | 0.367 |
| 87.04 | 32 | 2.72 | 10.88, 4 | 412.0 | 374.5 | 0.1410 | 0.1766 | 0.371 | 0.371 |
| 108.8 | 40 | 2.72 | 13.6, 5 | 417.3 | 377.7 | 0.1360 | 0.1706 | 0.376 | 0.374 |
| 120 | 48 | 2.5 | 15, 6 | 419.3 | 378.8 | 0.1341 | 0.1683 | 0.378 | 0.375 |
| 130.56 | 48 | 2.72 | 16.32, 6 | 422.0 | 380.6 | 0.1325 | 0.1664 | 0.380 | 0.377 |

A tail of 60/0.3 reaches a Vdsat of 0.189 V at the slow corner. At 125 C the tail works in moderate \
inversion, where the saturation voltage of the model tends to a few kT/q rather than to zero, and widening \
lowers it slowly. Forty fingers stop 0.6 mV above the 0.17 V bound, and the first schematic took 48 fingers at \
the full row width. The loads were trimmed to 3.255 um with the stand-in, which drew 422.0 uA for a typical \
swing of 0.380 V."""


TAIL_SIZE = """\
The tail is sized as the smallest that keeps tail_ua and swing_v in their windows at the locked corners, \
with a tail Vdsat of at most {vdsat:g} V and a tail Vds above it in XDUT and XCROSS, at the current that \
cml_bias_1 delivers. The driver runs each size below at every corner with the same deck. The buffer is a \
copy with XM3 at that size, and the bias cell is the sense copy with XMNT at a quarter of the tail fingers, \
of the same finger width and length. Both copies are written into the run folder. The table gives the \
figures of XDUT, and its last column names the rule targets that a size misses at each corner, in XDUT or \
XCROSS. A miss at a corner that is measured only is named and does not count against the size. The \
greatest tail Vdsat of a size is taken over every corner and both copies."""


def drawn_tail():
    try:
        cell = read_netlist(CELL)
    except NetlistError as error:
        raise StudyError(str(error))
    tail = next((item for item in cell.instances if item.name == "XM3"), None)
    if tail is None:
        raise StudyError(f"{CELL}: {cell.name} has no instance XM3")
    return tail


def distance(value, reference):
    gap = 1000 * (reference - value)
    return f"{abs(gap):.1f} mV {'under' if gap >= 0 else 'over'}"


def tail_size_rows(sweep, names, windows, measured=()):
    rows = []
    for size, results in sweep:
        replica = size[1] // REPLICA_WIDTH
        row = [microns(tail_width(size)), microns(size[0]), str(size[1]), microns(replica * FINGER_W), str(replica)]
        for name in names:
            figures = results[name]
            row += [f"{figures['tail_ua']:.1f}", f"{figures['tail_vds_v']:.3f}", f"{figures['tail_vdsat_v']:.4f}",
                    f"{figures['swing_v']:.3f}"]
        missed = []
        for name in names:
            targets = [miss.split()[0] for miss in rule_misses(results[name], windows)]
            if targets:
                missed.append(f"{', '.join(targets)} at {name}" + (" (measured only)" if name in measured else ""))
        row.append(" and ".join(missed) if missed else "meets")
        rows.append(row)
    return rows


def size_verdict(sweep, results, windows, tail, names=None):
    """Return the sentences that name the smallest passing size and place the drawn tail against it and the bound.

    names holds the corners at which a size must meet the rule, every corner when None.
    """
    drawn_vdsat, drawn_corner = worst_vdsat(results)
    bound = f"the {VDSAT_MAX:g} V bound"
    best = smallest_passing(sweep, windows, names)
    if best is None:
        sentences = ["No size in the table meets the rule."]
    else:
        best_vdsat, best_corner = worst_vdsat(dict(sweep)[best])
        sentences = [f"The smallest size in the table that meets the rule, by gate area, is {size_name(best)}, "
                     f"with a greatest tail Vdsat of {best_vdsat:.4f} V ({best_corner}), "
                     f"{distance(best_vdsat, VDSAT_MAX)} {bound}."]

    name = f"{microns(tail.w)}/{microns(tail.l)} in {tail.ng} fingers"
    same = best == (tail.l, tail.ng) and abs(tail.finger_w - FINGER_W) < RATIO_TOLERANCE
    if same:
        sentences.append(f"The drawn XM3 is that size, and its run gives a greatest tail Vdsat of {drawn_vdsat:.4f} V "
                         f"({drawn_corner}), {distance(drawn_vdsat, VDSAT_MAX)} {bound}.")
    elif best is None:
        sentences.append(f"The drawn XM3 ({name}) has a greatest tail Vdsat of {drawn_vdsat:.4f} V "
                         f"({drawn_corner}), {distance(drawn_vdsat, VDSAT_MAX)} {bound}.")
    else:
        sentences.append(f"The drawn XM3 ({name}) has a greatest tail Vdsat of {drawn_vdsat:.4f} V "
                         f"({drawn_corner}), {distance(drawn_vdsat, best_vdsat)} that of the smallest passing "
                         f"size and {distance(drawn_vdsat, VDSAT_MAX)} {bound}.")
    return " ".join(sentences)


def margins_section(results, corners, windows, quoted, signoff):
    """Return the lines of the tail margins section: the schematic tail of XDUT and the quoted signoff buf_tail."""
    low, high = windows["tail_ua"]
    rows = [[corner["name"], "locked" if corner["locked"] else "measured only"]
            + opstudy.margin_cells(results[corner["name"]]["tail_ua"], windows["tail_ua"]) for corner in corners]
    lines = ["## Tail margins", "",
             f"The table gives the schematic tail of XDUT at each corner against the window of the buf_tail row "
             f"({low:g} to {high:g} uA), with its margin to the nearer limit in uA and in percent of that limit.", ""]
    lines += opstudy.table(["Corner", "Specification", "Tail (uA)", "Nearer limit (uA)", "Margin (uA)",
                            "Margin (% of the limit)"], rows)
    changes = opstudy.signoff_drawing(signoff, BIAS)
    drawing = ("the cells as drawn" if not changes else
               f"an earlier drawing of cml_bias_1 ({changes}), not of the cell as drawn")
    lines += ["", f"Signoff measured the buf_tail row on the extracted netlists at these values, in {signoff['run']}. "
              f"They are quoted here and not run by this study, and are of {drawing}. The cml_bias_1 operating-point "
              "study (Tail margins) gives the tails of the other rows, what moves them, and the candidates that "
              "re-centre them" + ("." if not changes else ", with each tail scaled to the cell as drawn."), ""]
    return lines + opstudy.signoff_table(quoted, {"buf_tail": windows["tail_ua"]})


def write_report(path, corners, results, sweep, windows, misses, measured, run, signoff=None):
    """Write the Markdown report of one run through a .part file.

    signoff holds the signoff tails and the sizes that signoff extracted, those of the signoff tails file
    when None.
    """
    signoff = signoff or opstudy.load_signoff()
    cell = opstudy.read_cell(CELL)
    names = [corner["name"] for corner in corners]
    locked = [corner["name"] for corner in corners if corner["locked"]]
    quoted = opstudy.signoff_tails(names, ("buf_tail",), signoff["tails"])
    lines = ["# cml_buf_1 operating-point study", "", opstudy.run_sentence(run), "", DESIGN, "", "## Sizes", ""]
    lines += opstudy.table(["Instance", "Device", "Nets", "w (um)", "l (um)", "ng", "Finger (um)"], size_rows(cell))
    loads = listing([f"{results[name]['load_ohm']:.0f} Ohm at {name}" for name in names])
    lines += ["", f"At its operating point each load reads {loads}. {LOAD_WIDTH}", ""]

    lines += ["## Testbench", "", TESTBENCH, ""]
    lines += opstudy.corner_table(corners) + ["", opstudy.corner_sentence(corners), ""]
    lines += ["## Running the study", "", RUNNING, ""]

    # Figures and targets
    lines += ["## Figures and targets", ""]
    lines += opstudy.table(["Figure", "Definition"], DEFINITIONS)
    swing, tail = windows["swing_v"], windows["tail_ua"]
    lines += ["", "A figure prefixed `cross_` is taken at XCROSS. The driver holds the figures to the targets "
              "below at each corner.", ""]
    lines += opstudy.table(["Target", "Limit"], [
        ["swing_v", f"the buf_swing row of the limits file ({swing[0]:g} to {swing[1]:g} V)"],
        ["tail_ua", f"the buf_tail row of the limits file ({tail[0]:g} to {tail[1]:g} uA)"],
        ["tail_vdsat_v and cross_tail_vdsat_v", f"at most {VDSAT_MAX:g} V"],
        ["tail_vds_v and cross_tail_vds_v", "above the tail Vdsat of the same copy"],
        ["replica_ratio", f"1, within {100 * REPLICA_TOLERANCE:g} %"],
        ["width_ratio", f"{REPLICA_WIDTH:g}, within {RATIO_TOLERANCE:g}"],
        ["finger_ratio and length_ratio", f"1, within {RATIO_TOLERANCE:g}"],
    ])

    # Results
    rows = [
        ("Tail current (uA)", "tail_ua", ".1f"), ("Single-ended swing (V)", "swing_v", ".3f"),
        ("High-output droop (mV)", "high_drop_v", "mV"), ("Output common mode (V)", "out_cm_v", ".3f"),
        ("Tail Vds (V)", "tail_vds_v", ".3f"), ("Tail Vdsat (V)", "tail_vdsat_v", ".3f"),
        ("Pair Vgs (V)", "pair_vgs_v", ".3f"), ("VBN (V)", "vbn_v", ".3f"),
    ]
    head = ["Figure"]
    for name in names:
        head += [f"{name} static", f"{name} crossing"]
    table_rows = []
    for label, key, spec in rows:
        row = [label]
        for name in names:
            for prefix in ("", "cross_"):
                value = results[name].get(prefix + key)
                if value is None:
                    row.append("")
                elif spec == "mV":
                    row.append(f"{1000 * value:.1f}")
                else:
                    row.append(format(value, spec))
        table_rows.append(row)
    lines += ["", "## Results", ""]
    lines += opstudy.table(head, table_rows)

    replica = [[f"{label}"] + [format(results[name][key], spec) for name in names] for label, key, spec in (
        ("Replica tail current (uA)", "replica_ua", ".2f"), ("Replica Vds, node T (V)", "replica_vds_v", ".4f"),
        ("Tail Vds of XDUT (V)", "tail_vds_v", ".4f"), ("replica_ratio", "replica_ratio", ".4f"),
        ("width_ratio", "width_ratio", "g"), ("finger_ratio", "finger_ratio", "g"), ("length_ratio", "length_ratio", "g"),
    )]
    lines += ["", "The replica against the tail of XDUT:", ""]
    lines += opstudy.table(["Figure"] + names, replica)
    lines += [""]
    if misses:
        lines += ["The run misses these targets at locked corners:", ""] + [f"- {miss}" for miss in misses] + [""]
    if measured:
        lines += ["The run misses these targets at corners measured only:", ""] + [f"- {miss}" for miss in measured]
        lines += [""]
    if not misses and not measured:
        lines += ["Every corner meets every target.", ""]
    elif not misses:
        lines += ["Every locked corner meets every target.", ""]

    lines += margins_section(results, corners, windows, quoted, signoff)

    # Tail size
    head = ["Tail w (um)", "l (um)", "ng", "Replica w (um)", "Replica ng"]
    for name in names:
        head += [f"{name} tail (uA)", f"{name} Vds (V)", f"{name} Vdsat (V)", f"{name} swing (V)"]
    measured_corners = opstudy.measured_names(corners)
    lines += ["", "## Tail size", "", TAIL_SIZE.format(vdsat=VDSAT_MAX), ""]
    lines += opstudy.table(head + ["Rule"], tail_size_rows(sweep, names, windows, measured_corners))
    lines += ["", size_verdict(sweep, results, windows, drawn_tail(), locked)]

    lines += ["", "## First sizing, with a stand-in bias", "", TAIL_WIDTH]
    opstudy.write_through(path, lines)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    options = opstudy.study_options(arguments, "Operating point of cml_buf_1 at every corner.", LIMITS, REPORT,
                                    measured=MEASURED, signoff=opstudy.SIGNOFF)
    start = time.monotonic()

    try:
        pdk_root = opstudy.kit_root()
        corners, windows = load_limits(options.limits, options.measured or None)
        signoff = opstudy.load_signoff(options.signoff)
        opstudy.signoff_tails([corner["name"] for corner in corners], ("buf_tail",), signoff["tails"])
        opstudy.signoff_drawing(signoff, BIAS)
        locked = [corner["name"] for corner in corners if corner["locked"]]

        # Check the copies first
        for size in TAIL_SIZES:
            size_copies(size)
        version = ngspice_version(options.ngspice)

        runs = study_runs(corners, options.ngspice, pdk_root)
        names = ", ".join(corner["name"] + ("" if corner["locked"] else " (measured only)") for corner in corners)
        say(f"{version}, {len(corners)} corners ({names}), {len(runs)} runs on {options.jobs} jobs")
        done = opstudy.execute(runs, options.jobs, run_label, say)

        results = {}
        all_misses = []
        for corner in corners:
            figures = done[("drawn", corner["name"])]
            report(corner["name"], figures)
            results[corner["name"]] = figures
            all_misses += [f"{corner['name']}: {miss}" for miss in judge(figures, windows)]
        misses, measured = opstudy.split_misses(all_misses, corners)

        # Tail sizes
        sweep = []
        for size in TAIL_SIZES:
            size_results = {corner["name"]: done[("size", size, corner["name"])] for corner in corners}
            for name, figures in size_results.items():
                say(f"tail {size_name(size)} at {name}: tail {figures['tail_ua']:.1f} uA, Vds "
                    f"{figures['tail_vds_v']:.3f} V, Vdsat {figures['tail_vdsat_v']:.4f} V, swing "
                    f"{figures['swing_v']:.3f} V, replica_ratio {figures['replica_ratio']:.4f}")
            missed = size_misses(size_results, windows)
            say(f"tail {size_name(size)} {'meets the rule' if not missed else 'misses ' + '; '.join(missed)}")
            sweep.append((size, size_results))
        say(size_verdict(sweep, results, windows, drawn_tail(), locked))

        run = opstudy.run_facts("study/run_buf_op.py", arguments, version, len(runs), options.jobs, start)
        write_report(options.report, corners, results, sweep, windows, misses, measured, run, signoff)
        say(f"wrote {options.report}")
    except StudyError as error:
        say(f"FAIL {error}")
        return 1

    for miss in misses:
        say(f"MISS {miss}")
    for miss in measured:
        say(f"MISS (measured only) {miss}")
    apart = f", {len(measured)} missed at corners measured only" if measured else ""
    say(f"{'FAIL' if misses else 'PASS'}, {len(misses)} targets missed{apart}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
