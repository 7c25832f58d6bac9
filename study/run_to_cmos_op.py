#!/usr/bin/env python3
# cml_to_cmos_1 operating-point study

import functools
import math
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from spandiff.char.spice import ngspice_version  # noqa: E402
from spandiff.netlist import NetlistError, read_netlist  # noqa: E402
from study import opstudy  # noqa: E402
from study.opstudy import BIAS, BUFFER, EXTRACT, LIMITS, REFERENCE  # noqa: E402
from study.opstudy import StudyError, listing, microns, parse_log, region, resize, row_misses  # noqa: E402

DECK = ROOT / "study" / "to_cmos_op.sp"
BENCH = ROOT / "benches" / "to_cmos.sp"
CELL = ROOT / "cells" / "cml_to_cmos_1.spice"
REPORT = ROOT / "study" / "to_cmos_op.md"
SCRATCH = ROOT / "build" / "study" / "to_cmos_op"
SENSE = ("XM3",)

# Operating-point figures
STATES = ("high", "low", "cm")
STATE_FIGURES = ("tail_ua", "supply_ua", "tail_vds_v", "tail_vdsat_v", "xm1_ua", "xm2_ua", "o_v", "d_v", "y_v")
DEVICES = ("XM1", "XM2", "XM3", "XM4", "XM5", "XM6", "XM7")
BUFFER_FIGURES = ("buf_tail_ua", "buf_tail_vds_v", "buf_tail_vdsat_v", "vbn_v")
OP_FIGURES = (tuple(f"{state}_{name}" for state in STATES for name in STATE_FIGURES)
              + tuple(f"{device.lower()}_{name}" for device in DEVICES for name in ("vds_v", "vdsat_v"))
              + BUFFER_FIGURES)

# Bench figures, with the number of values that each is printed with
BENCH_FIGURES = {"delay_ps": 2, "duty_pct": 1, "supply_ua": 1, "slew_ratio": 2, "delay_rise_ps": 1,
                 "delay_fall_ps": 1, "slew_rise_ps": 1, "slew_fall_ps": 1, "ref_rise_ps": 1, "ref_fall_ps": 1}
RATIO_TOLERANCE = 5e-5
COPY_TOLERANCE = 1e-6

# Spec rows of the to_cmos bench, with the limits that each must give
ROWS = {"to_cmos_delay": ("max",), "to_cmos_duty": ("min", "max"), "to_cmos_supply": ("max",),
        "to_cmos_drive": ("max",)}

# Study targets
DUTY_TARGET = (48.0, 52.0)

# Output inverters: XM6 width (um) and fingers, XM7 width (um)
INVERTERS = ((4.48, 2, 1.48), (5.04, 2, 1.48), (5.04, 2, 1.3), (4.48, 2, 1.1), (5.61, 3, 1.48))
REVIEW_INVERTER = (4.48, 2, 1.48)

_print_lock = threading.Lock()


def say(text):
    with _print_lock:
        print(f"to_cmos_op: {text}", flush=True)


# Inputs

def check_inputs():
    """Fail unless every file that the runs include is there."""
    opstudy.check_files(REFERENCE, EXTRACT, (DECK, BENCH, CELL, BUFFER, BIAS))


def load_limits(path=None):
    """Return the corners of a limits file and its spec rows on the to_cmos bench, the rows of ROWS first."""
    return opstudy.bench_rows(path or LIMITS, ROWS, "to_cmos", BENCH_FIGURES)


def tail_fingers():
    """Return the tail fingers of the converter and of the buffer, which must share finger width and length."""
    converter, buffer = opstudy.instance(CELL, "XM3"), opstudy.instance(BUFFER, "XM3")
    if (converter.finger_w, converter.l) != (buffer.finger_w, buffer.l):
        raise StudyError(f"the tail fingers of {CELL.name} ({converter.finger_w:g}/{converter.l:g}) and "
                         f"{BUFFER.name} ({buffer.finger_w:g}/{buffer.l:g}) differ, so fingers do not scale")
    return converter.ng, buffer.ng


# Output inverter copies

def drawn_inverter():
    pmos, nmos = opstudy.instance(CELL, "XM6"), opstudy.instance(CELL, "XM7")
    return (pmos.w, pmos.ng, nmos.w)


def inverter_name(inverter):
    return f"XM6 {microns(inverter[0])}/ng{inverter[1]} with XM7 {microns(inverter[2])}"


def inverter_folder(inverter):
    return f"xm6_{microns(inverter[0])}_ng{inverter[1]}_xm7_{microns(inverter[2])}"


def inverter_copy(inverter):
    """Return the text of the converter with XM6 and XM7 at the given sizes, at their drawn lengths."""
    pmos, nmos = opstudy.instance(CELL, "XM6"), opstudy.instance(CELL, "XM7")
    text = resize(CELL.read_text(), CELL, "XM6", inverter[0], pmos.l, inverter[1])
    return resize(text, CELL, "XM7", inverter[2], nmos.l, nmos.ng)


# Simulator output

def parse_op(text):
    return parse_log(text, dict.fromkeys(OP_FIGURES, 1))


def parse_bench(text):
    """Return the figures of the to_cmos bench, with each edge's delay and slew ratio checked against its parts."""
    figures = parse_log(text, BENCH_FIGURES)
    if figures["delay_ps"] != (figures["delay_rise_ps"], figures["delay_fall_ps"]):
        raise StudyError(f"delay_ps {figures['delay_ps']} is not delay_rise_ps and delay_fall_ps")
    for edge, ratio in zip(("rise", "fall"), figures["slew_ratio"]):
        reference = figures[f"ref_{edge}_ps"]
        if reference <= 0:
            raise StudyError(f"ref_{edge}_ps is {reference:g}")
        if not math.isclose(ratio, figures[f"slew_{edge}_ps"] / reference, rel_tol=RATIO_TOLERANCE):
            raise StudyError(f"slew_ratio {ratio:g} is not slew_{edge}_ps over ref_{edge}_ps")
    return figures


# Runs

def run_op(corner, folder, sense, ngspice, pdk_root):
    return opstudy.run_in_folder(folder, DECK, corner, [sense, BUFFER, BIAS], pdk_root, ngspice, parse_op)


def run_bench(corner, folder, cell, ngspice, pdk_root):
    return opstudy.run_in_folder(folder, BENCH, corner, [cell, BUFFER, BIAS, REFERENCE], pdk_root, ngspice,
                                 parse_bench)


def study_runs(corners, scratch, ngspice, pdk_root):
    """Write the copies of the converter into the scratch folder and return each run as (key, call)."""
    scratch = Path(scratch)
    sense = scratch / "cells" / "cml_to_cmos_1_sense.spice"
    sense.parent.mkdir(parents=True, exist_ok=True)
    sense.write_text(opstudy.sense_copy(CELL, SENSE)[0])

    runs = []
    for corner in corners:
        name = corner["name"]
        runs.append((("op", name), functools.partial(run_op, corner, scratch / "op" / name, sense, ngspice, pdk_root)))
        runs.append((("bench", name), functools.partial(run_bench, corner, scratch / "bench" / name, CELL,
                                                        ngspice, pdk_root)))

    # One copy for each inverter, beside its runs
    for inverter in INVERTERS:
        folder = scratch / "sizing" / inverter_folder(inverter)
        folder.mkdir(parents=True, exist_ok=True)
        copy = folder / CELL.name
        copy.write_text(inverter_copy(inverter))
        for corner in corners:
            runs.append((("sizing", inverter, corner["name"]),
                         functools.partial(run_bench, corner, folder / corner["name"], copy, ngspice, pdk_root)))
    return runs


def run_label(key):
    if key[0] == "sizing":
        return f"sizing {inverter_name(key[1])} at {key[2]}"
    return f"{key[0]} at {key[1]}"


def gather(results, corners):
    """Return the operating points, bench figures and sizing figures by corner, with the drawn copy checked."""
    names = [corner["name"] for corner in corners]
    op = {name: results[("op", name)] for name in names}
    bench = {name: results[("bench", name)] for name in names}
    sizing = {inverter: {name: results[("sizing", inverter, name)] for name in names} for inverter in INVERTERS}

    drawn = drawn_inverter()
    for name in names:
        for figure, value in bench[name].items():
            copied = sizing[drawn][name][figure]
            pairs = zip(value, copied) if isinstance(value, tuple) else [(value, copied)]
            if not all(math.isclose(a, b, rel_tol=COPY_TOLERANCE) for a, b in pairs):
                raise StudyError(f"{name}: the copy of the drawn inverter gives {figure} {copied}, "
                                 f"and the cell {value}")
    return op, bench, sizing


# Targets

def in_window(value, window):
    return window[0] <= value <= window[1]


def duty_misses(bench):
    """Return one message for each corner at which the drawn converter misses the duty-cycle target."""
    low, high = DUTY_TARGET
    return [f"{name}: duty_pct {figures['duty_pct']:g} is outside the study target {low:g} to {high:g} %"
            for name, figures in bench.items() if not in_window(figures["duty_pct"], DUTY_TARGET)]


def triode_flags(op):
    """Return one message for each output state in which the tail's Vds is below its Vdsat."""
    flags = []
    for name, figures in op.items():
        for state, label in (("high", "A high"), ("low", "A low")):
            vds, vdsat = figures[f"{state}_tail_vds_v"], figures[f"{state}_tail_vdsat_v"]
            if region(vds, vdsat) == "triode":
                flags.append(f"{name}: the tail is in triode with {label} (Vds {vds:.4f} V, Vdsat {vdsat:.4f} V)")
    return flags


def balanced(sizing):
    """Return the inverters whose duty cycle keeps the study target at every corner."""
    return [inverter for inverter, results in sizing.items()
            if all(in_window(figures["duty_pct"], DUTY_TARGET) for figures in results.values())]


# Report

DESIGN = """\
cml_to_cmos_1 turns a CML input into a CMOS output. An NMOS pair (XM1 and XM2) on an NMOS tail (XM3), \
whose gate is VBN from cml_bias_1, works into a PMOS current mirror, with XM4 as the diode on D and XM5 \
driving O. O follows A_N, and an inverter (XM6 and XM7) turns O into Y, so Y follows A. This study gives \
the DC operating point of the converter at the two corners of the specification, with cml_bias_1 feeding \
VBN, on the schematic `cells/cml_to_cmos_1.spice`. It also runs the bench `benches/to_cmos.sp` on the \
schematic netlists, for the drawn converter and for each output inverter of the sizing table. \
`study/buf_op.md` covers cml_buf_1 and `study/bias_op.md` the bias cell."""

TESTBENCH = """\
`study/to_cmos_op.sp` holds one cml_bias_1 (XBIAS), three copies of the converter and one cml_buf_1 on its \
VBN net, with no load on the outputs. Each converter has a supply of its own and the source of its XM3 on a \
ground of its own, whose 0 V source carries the tail current alone. The deck includes a copy of the \
converter in which the source of XM3 is on a port of its own. The copy is written into the scratch folder \
and the cell file is not changed. The buffer has a ground of its own, as in `study/buf_op.sp`.

| Instance | Inputs | Purpose |
|---|---|---|
| XHIGH | A at VDD, A_N at VDD minus 0.38 V | output state with A high (Y high, O low) |
| XLOW | A at VDD minus 0.38 V, A_N at VDD | output state with A low (Y low, O high) |
| XCM | A and A_N at VDD minus 0.19 V | input common mode, the crossing point of an input edge |
| XBUF | A at VDD, A_N at VDD minus 0.38 V | tail current of cml_buf_1 on the same VBN at static levels |

`benches/to_cmos.sp` drives the converter at 1 GHz through two cml_buf_1 stages. It measures the delay of \
each edge and the duty cycle of the converter that drives one sg13g2_buf_1 input plus 5 fF, and the supply \
current of that converter. A second converter drives four sg13g2_buf_1 inputs plus 5 fF, and its 10 to \
90 % slew is divided by that of sg13g2_buf_1 driving the same load (slew ratio). The bench runs unchanged \
on `cells/cml_to_cmos_1.spice`, `cells/cml_buf_1.spice`, `cells/cml_bias_1.spice` and \
`build/extracted/sg13g2_buf_1.spice`, which `{extract}` writes.

Each run includes the model sections, VDD, the temperature and the fixed seed of one corner, in the header \
that `spandiff/char/spice.py` writes for the benches."""

RUNNING = """\
You run the study from the top of the work tree, with `PDK_ROOT` set to the folder that holds `ihp-sg13g2`.

```
study/run_to_cmos_op.py --jobs 4
```

The driver reads the corners and the spec rows of the to_cmos bench from `signoff/spandiff.limits.toml`. \
It runs the operating-point deck and the bench at each corner, and the bench once more for each output \
inverter of the sizing table at each corner, up to `--jobs` ngspice at a time, each in batch mode with one \
thread. Each run has a folder of its own under the scratch folder (`build/study/to_cmos_op`, or \
`--scratch`), which keeps its deck and log. The copy of the converter for each inverter is written into the \
folder that holds its runs. The driver stops with status 1 when a file is missing, when ngspice fails, \
reports an error, leaves out a figure or prints a line that does not parse, and when the copy of the drawn \
inverter does not give the figures of the cell. It writes this file only when every run has finished, and \
exits with status 1 when the drawn converter misses the duty-cycle target or a binding spec row. The unit \
tests of the driver are in `tests/test_run_to_cmos_op.py`."""

DEFINITIONS = [
    ("tail current", "current in the source of XM3, carried by its own 0 V source"),
    ("tail Vds", "voltage of node tail"),
    ("tail Vdsat", "drain saturation voltage of XM3 (vdss of the PSP model at the operating point)"),
    ("region", "triode where the tail Vds is below its Vdsat, saturation otherwise"),
    ("O swing", "O with A low minus O with A high"),
    ("supply current", "current in the supply of one converter, which includes its inverter"),
    ("delay", "time from the input differential crossing to the half-supply crossing of Y, each edge"),
    ("duty cycle", "time from a rising to the next falling half-supply crossing of Y, over the period"),
    ("slew ratio", "10 to 90 % slew of the converter into four sg13g2_buf_1 inputs plus 5 fF, over that of "
                   "sg13g2_buf_1 into the same load, each edge"),
]


def by_corner(texts, names):
    return listing([f"{text} at {name}" for text, name in zip(texts, names)])


def percent(part, whole):
    return f"{100 * part / whole:.1f} %"


def tail_section(op, names, fingers):
    ours, theirs = fingers
    head = ["Copy"]
    for name in names:
        head += [f"{name} tail (uA)", f"{name} Vds (V)", f"{name} Vdsat (V)", f"{name} region"]
    rows = []
    for state, label in (("high", "Converter, A high"), ("low", "Converter, A low"),
                         ("cm", "Converter, inputs at common mode")):
        row = [label]
        for name in names:
            figures = op[name]
            vds, vdsat = figures[f"{state}_tail_vds_v"], figures[f"{state}_tail_vdsat_v"]
            row += [f"{figures[f'{state}_tail_ua']:.1f}", f"{vds:.3f}", f"{vdsat:.3f}", region(vds, vdsat)]
        rows.append(row)
    row = ["cml_buf_1, static, as measured"]
    for name in names:
        figures = op[name]
        row += [f"{figures['buf_tail_ua']:.1f}", f"{figures['buf_tail_vds_v']:.3f}",
                f"{figures['buf_tail_vdsat_v']:.3f}", region(figures["buf_tail_vds_v"], figures["buf_tail_vdsat_v"])]
    rows.append(row)
    row = [f"cml_buf_1 scaled by {ours}/{theirs} fingers"]
    for name in names:
        row += [f"{op[name]['buf_tail_ua'] * ours / theirs:.1f}", "", "", ""]
    rows.append(row)

    lines = ["### Tail current", "",
             f"The tail of the converter has {ours} fingers and that of cml_buf_1 {theirs}, of the same finger "
             "width and length. The table gives the tail of each converter in the operating-point deck and of "
             "the buffer beside it.", ""]
    lines += opstudy.table(head, rows)

    sentences = []
    for state, label in (("low", "A low"), ("high", "A high")):
        shares = [percent(op[name][f"{state}_tail_ua"], op[name]["buf_tail_ua"] * ours / theirs) for name in names]
        shares[0] += " of the scaled buffer tail"
        sentences.append(f"With {label} the converter tail is {by_corner(shares, names)}.")
    vbn = by_corner([f"{op[name]['vbn_v']:.3f} V" for name in names], names)
    lines += ["", " ".join(sentences) + f" VBN is {vbn}.", ""]

    pair = []
    for state, label in (("high", "A high"), ("low", "A low")):
        row = [label]
        for name in names:
            figures = op[name]
            row += [f"{figures[f'{state}_xm1_ua']:.1f}", f"{figures[f'{state}_xm2_ua']:.1f}"]
        pair.append(row)
    head = ["State"]
    for name in names:
        head += [f"{name} XM1 (uA)", f"{name} XM2 (uA)"]
    lines += ["The pair shares the tail current as below. With no DC load on O, XM1 carries only the current that "
              "XM5 mirrors from XM2. With A high both halves therefore conduct, and the tail node falls.", ""]
    lines += opstudy.table(head, pair)
    return lines


def mirror_section(op, names):
    rows = [
        ["O with A high (V)"] + [f"{op[name]['high_o_v']:.3f}" for name in names],
        ["O with A low (V)"] + [f"{op[name]['low_o_v']:.3f}" for name in names],
        ["O swing (V)"] + [f"{op[name]['low_o_v'] - op[name]['high_o_v']:.3f}" for name in names],
        ["D with A high (V)"] + [f"{op[name]['high_d_v']:.3f}" for name in names],
        ["D with A low (V)"] + [f"{op[name]['low_d_v']:.3f}" for name in names],
        ["Y with A high (V)"] + [f"{op[name]['high_y_v']:.3f}" for name in names],
        ["Y with A low (V)"] + [f"{op[name]['low_y_v']:.3f}" for name in names],
        ["Supply with A high (uA)"] + [f"{op[name]['high_supply_ua']:.1f}" for name in names],
        ["Supply with A low (uA)"] + [f"{op[name]['low_supply_ua']:.1f}" for name in names],
    ]
    lines = ["### Mirror output", "",
             "The mirror output O, the diode node D, the output Y and the supply current of each converter in "
             "each output state:", ""]
    return lines + opstudy.table(["Figure"] + names, rows)


def device_section(op, names, corners):
    head = ["Device"]
    for name in names:
        head += [f"{name} Vds (V)", f"{name} Vdsat (V)", f"{name} Vds/Vdsat"]
    rows = []
    for device in DEVICES:
        row = [device]
        for name in names:
            vds, vdsat = op[name][f"{device.lower()}_vds_v"], op[name][f"{device.lower()}_vdsat_v"]
            row += [f"{vds:.3f}", f"{vdsat:.3f}", f"{vds / vdsat:.2f}" if vdsat > 0 else "n/a"]
        rows.append(row)
    levels = [
        ["O (V)"] + [f"{op[name]['cm_o_v']:.3f}" for name in names],
        ["D (V)"] + [f"{op[name]['cm_d_v']:.3f}" for name in names],
        ["Y (V)"] + [f"{op[name]['cm_y_v']:.3f}" for name in names],
        ["Y in percent of VDD"] + [f"{100 * op[name]['cm_y_v'] / corner['vdd']:.1f}"
                                   for name, corner in zip(names, corners)],
        ["Tail current (uA)"] + [f"{op[name]['cm_tail_ua']:.1f}" for name in names],
        ["Supply current (uA)"] + [f"{op[name]['cm_supply_ua']:.1f}" for name in names],
    ]
    lines = ["### Devices at the input common mode", "",
             "With A and A_N at VDD minus 0.19 V each device of XCM works as below. The Vds of a PMOS is a "
             "magnitude. The inverter sits at its switching point only if O does, and the second table gives "
             "where O and Y sit.", ""]
    lines += opstudy.table(head, rows) + [""] + opstudy.table(["Figure"] + names, levels)
    return lines


BENCH_ROWS = (
    ("Delay, rising edge (ps)", "delay_rise_ps", ".1f"), ("Delay, falling edge (ps)", "delay_fall_ps", ".1f"),
    ("Duty cycle (%)", "duty_pct", ".2f"), ("Supply current (uA)", "supply_ua", ".1f"),
    ("Converter slew, rising (ps)", "slew_rise_ps", ".1f"), ("Converter slew, falling (ps)", "slew_fall_ps", ".1f"),
    ("sg13g2_buf_1 slew, rising (ps)", "ref_rise_ps", ".1f"),
    ("sg13g2_buf_1 slew, falling (ps)", "ref_fall_ps", ".1f"),
)


def bench_section(bench, names):
    rows = [[label] + [format(bench[name][key], spec) for name in names] for label, key, spec in BENCH_ROWS]
    rows += [[f"Slew ratio, {label}"] + [f"{bench[name]['slew_ratio'][i]:.3f}" for name in names]
             for i, label in enumerate(("rising", "falling"))]
    lines = ["### Timing at 1 GHz", "", "`benches/to_cmos.sp` on the schematic netlists, with the drawn "
             "inverter:", ""]
    return lines + opstudy.table(["Figure"] + names, rows)


FORMATS = {"delay_ps": ".1f", "duty_pct": ".2f", "supply_ua": ".1f", "slew_ratio": ".3f"}


def targets_section(rows, op, bench, names):
    low, high = DUTY_TARGET
    duty_met = all(in_window(bench[name]["duty_pct"], DUTY_TARGET) for name in names)
    table_rows = [["Duty cycle of the drawn converter", f"{low:g} to {high:g} %"]
                  + [f"{bench[name]['duty_pct']:.2f}" for name in names] + ["met" if duty_met else "missed"]]
    for state, label in (("high", "A high"), ("low", "A low")):
        ratios = [op[name][f"{state}_tail_vds_v"] / op[name][f"{state}_tail_vdsat_v"] for name in names]
        triode = [name for name in names
                  if region(op[name][f"{state}_tail_vds_v"], op[name][f"{state}_tail_vdsat_v"]) == "triode"]
        result = f"missed, triode at {listing(triode)}" if triode else "met"
        table_rows.append([f"Tail Vds/Vdsat, {label}", "at least 1"] + [f"{ratio:.2f}" for ratio in ratios] + [result])
    table_rows += opstudy.row_results(rows, bench, names, FORMATS)

    lines = ["### Targets", "",
             "The duty-cycle target comes from the Design review findings (First design review, R8). A tail in "
             "triode is reported and does not set the exit status. The spec rows are those of the to_cmos bench "
             "in `signoff/spandiff.limits.toml`, each with its worst value over the edges at each corner.", ""]
    lines += opstudy.table(["Target", "Limit"] + names + ["Result"], table_rows)
    return lines + ["", opstudy.worst_corners(rows, bench, FORMATS)]


def sizing_section(sizing, names, drawn):
    low, high = DUTY_TARGET
    window = f"{low:g} to {high:g} %"
    head = ["XM6 w (um)", "XM6 ng", "XM7 w (um)", "Note"]
    for name in names:
        head += [f"{name} duty (%)", f"{name} delay rise (ps)", f"{name} delay fall (ps)",
                 f"{name} slew ratio rise", f"{name} slew ratio fall", f"{name} supply (uA)"]
    head.append(f"{window} at every corner")
    keeping = balanced(sizing)
    rows = []
    for inverter, results in sizing.items():
        notes = [note for note, size in (("review sizing", REVIEW_INVERTER), ("drawn", drawn)) if inverter == size]
        row = [microns(inverter[0]), str(inverter[1]), microns(inverter[2]), ", ".join(notes)]
        for name in names:
            figures = results[name]
            row += [f"{figures['duty_pct']:.2f}", f"{figures['delay_rise_ps']:.1f}", f"{figures['delay_fall_ps']:.1f}",
                    f"{figures['slew_ratio'][0]:.3f}", f"{figures['slew_ratio'][1]:.3f}", f"{figures['supply_ua']:.1f}"]
        rows.append(row + ["yes" if inverter in keeping else "no"])

    if keeping:
        verdict = (f"Read from the table, the rows that keep the duty cycle within {window} at every corner are "
                   f"{listing([inverter_name(inverter) for inverter in keeping])}.")
    else:
        verdict = f"No row keeps the duty cycle within {window} at every corner."

    fingers = opstudy.instance(CELL, "XM7").ng
    lines = ["## Output inverter sizing", "",
             f"The edges of the converter are to be balanced to a duty cycle of {window} at both corners before "
             "layout (Design review findings, First design review, R8, and Review of the converters and the "
             "routing over the rows, T1). The table gives the output inverters that this study compares. Each "
             "row is a copy of the converter with XM6 and XM7 at the sizes given, at their drawn lengths and "
             f"with XM7 in {fingers} finger{'s' if fingers != 1 else ''}, run in `benches/to_cmos.sp` at every "
             "corner. The review sizing takes the PMOS width of sg13g2_inv_4 and the NMOS width of sg13g2_inv_2.",
             ""]
    lines += opstudy.table(head, rows)
    return lines + ["", verdict]


def write_report(path, corners, rows, op, bench, sizing, run):
    """Write the Markdown report of one run through a .part file."""
    try:
        cell = read_netlist(CELL)
    except NetlistError as error:
        raise StudyError(str(error))
    names = [corner["name"] for corner in corners]
    lines = ["# cml_to_cmos_1 operating-point study", "", opstudy.run_sentence(run), "", DESIGN, "", "## Sizes", ""]
    lines += opstudy.setup_sections(cell, corners, TESTBENCH.format(extract=EXTRACT), RUNNING, DEFINITIONS)
    lines += tail_section(op, names, tail_fingers()) + [""]
    lines += mirror_section(op, names) + [""]
    lines += device_section(op, names, corners) + [""]
    lines += bench_section(bench, names) + [""]
    lines += targets_section(rows, op, bench, names) + [""]
    lines += sizing_section(sizing, names, drawn_inverter())

    opstudy.write_through(path, lines)


# Driver

def summary(name, op, bench):
    say(f"{name}: tail {op['high_tail_ua']:.1f} uA with A high (Vds {op['high_tail_vds_v']:.3f} V, Vdsat "
        f"{op['high_tail_vdsat_v']:.3f} V), {op['low_tail_ua']:.1f} uA with A low (Vds {op['low_tail_vds_v']:.3f} V, "
        f"Vdsat {op['low_tail_vdsat_v']:.3f} V), buffer {op['buf_tail_ua']:.1f} uA")
    say(f"{name}: O {op['high_o_v']:.3f} V and {op['low_o_v']:.3f} V, at the common mode {op['cm_o_v']:.3f} V")
    say(f"{name}: delay {bench['delay_rise_ps']:.1f} and {bench['delay_fall_ps']:.1f} ps, duty "
        f"{bench['duty_pct']:.2f} %, supply {bench['supply_ua']:.1f} uA, slew ratio "
        f"{bench['slew_ratio'][0]:.3f} and {bench['slew_ratio'][1]:.3f}")


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    options = opstudy.study_options(arguments, "Operating point and sizing of cml_to_cmos_1 at every corner.",
                                    LIMITS, REPORT, SCRATCH)
    start = time.monotonic()

    try:
        pdk_root = opstudy.kit_root()
        check_inputs()
        corners, rows = load_limits(options.limits)
        drawn = drawn_inverter()
        if drawn not in INVERTERS:
            raise StudyError(f"the sizing table has no row for the drawn inverter {inverter_name(drawn)}")
        tail_fingers()
        version = ngspice_version(options.ngspice)

        runs = study_runs(corners, options.scratch, options.ngspice, pdk_root)
        say(f"{version}, {len(corners)} corners, {len(runs)} runs on {options.jobs} jobs in {options.scratch}")
        results = opstudy.execute(runs, options.jobs, run_label, say)
        op, bench, sizing = gather(results, corners)
        for corner in corners:
            summary(corner["name"], op[corner["name"]], bench[corner["name"]])
        for inverter in balanced(sizing):
            say(f"{inverter_name(inverter)} keeps the duty cycle within {DUTY_TARGET[0]:g} to "
                f"{DUTY_TARGET[1]:g} % at every corner")

        misses = duty_misses(bench) + row_misses(rows, bench)
        flags = triode_flags(op)
        run = opstudy.run_facts("study/run_to_cmos_op.py", arguments, version, len(runs), options.jobs, start)
        write_report(options.report, corners, rows, op, bench, sizing, run)
        say(f"wrote {options.report}")
    except StudyError as error:
        say(f"FAIL {error}")
        return 1
    return opstudy.verdict(flags, misses, "tails", start, say)


if __name__ == "__main__":
    sys.exit(main())
