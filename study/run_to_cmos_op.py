#!/usr/bin/env python3
# cml_to_cmos_1 operating-point study

import functools
import math
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from spandiff.char.checks import lef_area  # noqa: E402
from spandiff.char.spice import ngspice_version, read_toml  # noqa: E402
from spandiff.netlist import MOS, NetlistError, read_netlist  # noqa: E402
from study import opstudy  # noqa: E402
from study.opstudy import BIAS, BUFFER, CONFIG, EXTRACT, LIMITS, MEASURED, REFERENCE  # noqa: E402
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
DRIVE = "to_cmos_drive"

# Study targets
DUTY_TARGET = (48.0, 52.0)
AREA_FIGURE = "cml_to_cmos_1.area_um2"

# Sizing rows, each a set of device edits as device: (w in um, fingers), at the drawn lengths
DRAWN = "drawn"
SIZINGS = {
    DRAWN: {},
    "review": {"XM6": (4.48, 2), "XM7": (1.48, 1)},
    "XM6 5.04": {"XM6": (5.04, 2), "XM7": (1.48, 1)},
    "XM6 5.04 XM7 1.3": {"XM6": (5.04, 2), "XM7": (1.3, 1)},
    "review XM7 1.1": {"XM6": (4.48, 2), "XM7": (1.1, 1)},
    "XM7 2.0": {"XM7": (2.0, 1)},
    "XM7 2.72": {"XM7": (2.72, 1)},
    # XM6 is 7.995 um, since 8 um in three fingers puts each finger off the 5 nm grid
    "large inverter": {"XM6": (7.995, 3), "XM7": (2.72, 1)},
    "largest inverter": {"XM6": (10.0, 4), "XM7": (2.4, 1)},
    "mirror 5/2": {"XM4": (5.0, 2), "XM5": (5.0, 2), "XM7": (2.2, 1)},
    "pair 2.72 mirror 5/2": {"XM1": (2.72, 1), "XM2": (2.72, 1), "XM4": (5.0, 2), "XM5": (5.0, 2),
                             "XM7": (2.72, 1)},
    "pair 2.72 mirror 4/2": {"XM1": (2.72, 1), "XM2": (2.72, 1), "XM4": (4.0, 2), "XM5": (4.0, 2),
                             "XM6": (4.5, 2), "XM7": (2.2, 1)},
}

# Other forms of the converter, and what each holds
FORMS = {
    "two inverters": ROOT / "study" / "cml_to_cmos_two_inverter_form.spice",
    "narrow pair": ROOT / "study" / "cml_to_cmos_narrow_pair_form.spice",
    "feedback": ROOT / "study" / "cml_to_cmos_feedback_form.spice",
}
FORM_NOTES = {
    "two inverters": "the inputs of the pair swapped, so that O follows A, a small first inverter (XM6 and XM7) "
                     "from O to N1 and a second (XM8 and XM9) from N1 to Y",
    "narrow pair": "the two-inverter form with XM1 and XM2 at 2.72 um in one finger",
    "feedback": "the drawn cell with XM8, a PMOS from VDD to D whose gate is O, which pulls D up as O falls",
}

# Layout command, followed by the netlist and the output folder
BUILDER = (sys.executable, "-m", "spandiff", "build")
SIZE_LINE = re.compile(r"spandiff: (\S+) (\d+\.\d+) x (\d+\.\d+) um, \d+ shapes, \d+\.\d+ s")
SIZE_TOLERANCE = 0.005

_print_lock = threading.Lock()


def say(text):
    with _print_lock:
        print(f"to_cmos_op: {text}", flush=True)


# Inputs

def check_inputs():
    """Fail unless every file that the runs include is there."""
    opstudy.check_files(REFERENCE, EXTRACT, (DECK, BENCH, CELL, BUFFER, BIAS, *FORMS.values()))


def load_limits(path=None, measured=None):
    """Return the corners of a limits file and its spec rows on the to_cmos bench, the rows of ROWS first.

    measured names a file of corners measured beside the locked ones, which follow them.
    """
    return opstudy.bench_rows(path or LIMITS, ROWS, "to_cmos", BENCH_FIGURES, measured)


def spec(rows, name):
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1:
        raise StudyError(f"the spec rows hold {len(found)} rows named {name}, not one")
    return found[0]


def tail_fingers():
    """Return the tail fingers of the converter and of the buffer, which must share finger width and length."""
    converter, buffer = opstudy.instance(CELL, "XM3"), opstudy.instance(BUFFER, "XM3")
    if (converter.finger_w, converter.l) != (buffer.finger_w, buffer.l):
        raise StudyError(f"the tail fingers of {CELL.name} ({converter.finger_w:g}/{converter.l:g}) and "
                         f"{BUFFER.name} ({buffer.finger_w:g}/{buffer.l:g}) differ, so fingers do not scale")
    return converter.ng, buffer.ng


def area_budget(config=CONFIG):
    """Return the area budget of the converter in um², the goal of the project's configuration."""
    data = read_toml(config)
    goals = [goal for goal in data.get("goal", []) if goal.get("figure") == AREA_FIGURE]
    if len(goals) != 1:
        raise StudyError(f"{config} has {len(goals)} goals for {AREA_FIGURE}, not one")
    return opstudy.number(goals[0], "max", f"{config}: goal {AREA_FIGURE}")


# Sizing copies

def folder_name(name):
    return re.sub(r"[^a-z0-9.]+", "_", name.lower()).strip("_")


def edits_text(edits):
    if not edits:
        return "none"
    return ", ".join(f"{device} {microns(w)}/{ng}" for device, (w, ng) in edits.items())


def check_edits(name, edits):
    """Fail unless each edit of a sizing row gives a MOS device of the converter a positive width and finger count."""
    cell = opstudy.read_cell(CELL)
    devices = {item.name: item for item in cell.instances}
    for device, size in edits.items():
        where = f"sizing row {name!r}: {device}"
        if device not in devices:
            raise StudyError(f"{where} is not an instance of {cell.name}")
        if devices[device].device not in MOS:
            raise StudyError(f"{where} is not a MOS device")
        if not isinstance(size, tuple) or len(size) != 2:
            raise StudyError(f"{where} has {size!r}, not a width and a finger count")
        w, ng = size
        if isinstance(w, bool) or not isinstance(w, (int, float)) or not math.isfinite(w) or w <= 0:
            raise StudyError(f"{where} has the width {w!r}, not a positive number of um")
        if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
            raise StudyError(f"{where} has {ng!r} fingers, not a positive count")


def sizing_copy(name, edits):
    """Return the text of the converter with the edits of one sizing row, each device at its drawn length."""
    check_edits(name, edits)
    text = CELL.read_text()
    for device, (w, ng) in edits.items():
        try:
            text = resize(text, CELL, device, w, opstudy.instance(CELL, device).l, ng)
        except StudyError as error:
            raise StudyError(f"sizing row {name!r}: {error}")
    return text


def check_sizings(sizings=None):
    """Fail unless every sizing row can be copied, the folders of the rows and forms differ, and the drawn row has
    no edits."""
    sizings = SIZINGS if sizings is None else sizings
    if sizings.get(DRAWN, None) != {}:
        raise StudyError(f"the sizing table has no row {DRAWN!r} without edits")
    for name, edits in sizings.items():
        sizing_copy(name, edits)
    names = list(sizings) + list(FORMS)
    folders = [folder_name(name) for name in names]
    clashes = sorted({name for name, folder in zip(names, folders) if not folder or folders.count(folder) > 1})
    if clashes:
        raise StudyError(f"the rows and forms {listing(clashes)} share a folder name or have none")


# Other forms

def read_form(path):
    """Return a form of the converter, which must have the cell name and ports of the drawn one."""
    cell, form = opstudy.read_cell(CELL), opstudy.read_cell(path)
    if (form.name, form.ports) != (cell.name, cell.ports):
        raise StudyError(f"{path}: {form.name} ({' '.join(form.ports)}) is not {cell.name} ({' '.join(cell.ports)})")
    return form


def device_text(instance):
    kind = "PMOS" if instance.device.endswith("pmos") else "NMOS"
    return f"{instance.name} {kind} {' '.join(instance.pins.values())} {microns(instance.w)}/{instance.ng}"


def form_changes(path):
    """Return how a form differs from the drawn converter, one text for each instance it changes, adds or leaves
    out."""
    cell, form = opstudy.read_cell(CELL), read_form(path)
    drawn = {item.name: item for item in cell.instances}
    changes = []
    for instance in form.instances:
        before = drawn.get(instance.name)
        if before is None:
            changes.append(device_text(instance) + " (added)")
        elif (before.device, before.pins, before.w, before.l, before.ng) != \
                (instance.device, instance.pins, instance.w, instance.l, instance.ng):
            length = "" if before.l == instance.l else f" at l {microns(instance.l)}"
            changes.append(device_text(instance) + length)
    names = {item.name for item in form.instances}
    changes += [f"{name} left out" for name in drawn if name not in names]
    return changes


# Layouts

def parse_build(netlist, folder, status, stdout, stderr):
    """Return the width, height and area of a drawn copy from the build's size line and LEF, or its refusal.

    A refusal is the one line that the build prints for the netlist with status 1. Any other output fails.
    """
    out, err = stdout.splitlines(), stderr.splitlines()
    prefix = f"spandiff: {netlist}: "
    if status == 1 and not out and len(err) == 1 and err[0].startswith(prefix) and err[0][len(prefix):].strip():
        return {"refusal": err[0][len(prefix):].strip()}
    if status != 0 or len(out) != 1 or err:
        printed = "; ".join(line.strip() for line in out + err if line.strip())
        raise StudyError(f"spandiff build of {netlist} exited with {status} and printed {printed!r}")
    match = SIZE_LINE.fullmatch(out[0].strip())
    if not match:
        raise StudyError(f"spandiff build of {netlist}: line does not parse: {out[0].strip()!r}")
    name = opstudy.read_cell(CELL).name
    if match.group(1) != name:
        raise StudyError(f"spandiff build of {netlist} drew {match.group(1)}, not {name}")
    area, width, height = lef_area(Path(folder) / "lef" / f"{name}.lef", name)
    printed = (float(match.group(2)), float(match.group(3)))
    if any(abs(a - b) > SIZE_TOLERANCE for a, b in zip(printed, (width, height))):
        raise StudyError(f"spandiff build of {netlist} printed {printed[0]:g} x {printed[1]:g} um and its LEF "
                         f"gives {width:g} x {height:g} um")
    return {"width": width, "height": height, "area": area}


def draw(netlist, folder):
    """Draw one netlist into a fresh folder with the layout command and return parse_build of its output."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    try:
        result = subprocess.run([*BUILDER, str(netlist), "--out", str(folder)], cwd=ROOT, capture_output=True,
                                text=True)
    except OSError as error:
        raise StudyError(f"spandiff build did not start: {error}")
    return parse_build(netlist, folder, result.returncode, result.stdout, result.stderr)


def layout_text(drawing, budget):
    if "refusal" in drawing:
        return "refused: " + drawing["refusal"].replace("|", "\\|")
    over = f", over {budget:g} um²" if over_budget(drawing, budget) else ""
    return f"{drawing['width']:.2f} um wide, {drawing['area']:.2f} um²{over}"


def over_budget(drawing, budget):
    return "area" in drawing and drawing["area"] > budget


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
    """Write the copies of the converter into the scratch folder and return each run as (key, call), and each
    copy to be drawn as (key, netlist, folder)."""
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

    # One copy for each sizing row and form, beside its runs and its layout
    copies = [(("sizing", row), scratch / "sizing" / folder_name(row), sizing_copy(row, edits))
              for row, edits in SIZINGS.items()]
    copies += [(("form", form), scratch / "forms" / folder_name(form), path.read_text())
               for form, path in FORMS.items()]
    drawings = []
    for key, folder, text in copies:
        folder.mkdir(parents=True, exist_ok=True)
        copy = folder / CELL.name
        copy.write_text(text)
        drawings.append((key, copy, folder / "layout"))
        for corner in corners:
            runs.append(((*key, corner["name"]),
                         functools.partial(run_bench, corner, folder / corner["name"], copy, ngspice, pdk_root)))
    return runs, drawings


def run_label(key):
    if key[0] in ("sizing", "form"):
        return f"{key[0]} {key[1]} at {key[2]}"
    return f"{key[0]} at {key[1]}"


def draw_copies(drawings):
    """Draw each copy and return its layout by key, saying each result."""
    layouts = {}
    for key, netlist, folder in drawings:
        layouts[key] = drawing = draw(netlist, folder)
        if "refusal" in drawing:
            say(f"layout of {key[0]} {key[1]} refused: {drawing['refusal']}")
        else:
            say(f"layout of {key[0]} {key[1]}: {drawing['width']:.2f} x {drawing['height']:.2f} um, "
                f"{drawing['area']:.2f} um²")
    return layouts


def gather(results, corners):
    """Return the operating points, bench figures, sizing figures and form figures by corner, with the copy of the
    drawn row checked against the cell."""
    names = [corner["name"] for corner in corners]
    op = {name: results[("op", name)] for name in names}
    bench = {name: results[("bench", name)] for name in names}
    sizing = {row: {name: results[("sizing", row, name)] for name in names} for row in SIZINGS}
    forms = {form: {name: results[("form", form, name)] for name in names} for form in FORMS}

    for name in names:
        for figure, value in bench[name].items():
            copied = sizing[DRAWN][name][figure]
            pairs = zip(value, copied) if isinstance(value, tuple) else [(value, copied)]
            if not all(math.isclose(a, b, rel_tol=COPY_TOLERANCE) for a, b in pairs):
                raise StudyError(f"{name}: the copy of the drawn row gives {figure} {copied}, and the cell {value}")
    return op, bench, sizing, forms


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


def duty_corners(results):
    """Return the corners at which a row's duty cycle is outside the study target."""
    return [name for name, figures in results.items() if not in_window(figures["duty_pct"], DUTY_TARGET)]


def row_corners(row, results):
    """Return the corners at which a row of figures misses a spec row."""
    return [name for name in row.get("corners") or list(results)
            if opstudy.margin(row, opstudy.worst_value(row, results[name])) < 0]


def balanced(table):
    """Return the rows of a table whose duty cycle keeps the study target at every corner."""
    return [name for name, results in table.items() if not duty_corners(results)]


def driving(table, drive):
    """Return the rows of a table that keep the drive row at every corner."""
    return [name for name, results in table.items() if not row_corners(drive, results)]


def duty_excursion(results):
    """Return the greatest distance of a row's duty cycle outside the study target (0 inside), and its corner."""
    low, high = DUTY_TARGET
    spans = [(max(low - figures["duty_pct"], figures["duty_pct"] - high, 0.0), name)
             for name, figures in results.items()]
    return max(spans, key=lambda item: item[0])


def least_ratio(table, names, drive):
    """Return the row of names with the least worst slew ratio, with that ratio and its corner."""
    worst = {name: opstudy.worst_corner(drive, table[name]) for name in names}
    name = min(names, key=lambda item: worst[item][0])
    return name, *worst[name]


def least_excursion(table, names):
    """Return the row of names whose duty cycle comes nearest the study target, with its distance and corner."""
    spans = {name: duty_excursion(table[name]) for name in names}
    name = min(names, key=lambda item: spans[item][0])
    return name, *spans[name]


def result_text(missed, measured):
    """Return met, missed, or that a target is missed only at corners measured only."""
    outside = [name for name in missed if name in measured]
    if len(outside) < len(missed):
        return "missed"
    if outside:
        return f"met at the locked corners, missed at {listing(outside)} (measured only)"
    return "met"


# Report

DESIGN = """\
cml_to_cmos_1 turns a CML input into a CMOS output. An NMOS pair (XM1 and XM2) on an NMOS tail (XM3), \
whose gate is VBN from cml_bias_1, works into a PMOS current mirror, with XM4 as the diode on D and XM5 \
driving O. O follows A_N, and an inverter (XM6 and XM7) turns O into Y, so Y follows A. This study gives \
the DC operating point of the converter at the corners of the specification and at the corner measured \
beside them, with cml_bias_1 feeding VBN, on the schematic `cells/cml_to_cmos_1.spice`. It also runs the \
bench `benches/to_cmos.sp` on the schematic netlists, for the drawn converter, for each row of the sizing \
table and for other forms of the converter, and draws each of these copies with `spandiff build`. \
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
`build/extracted/sg13g2_buf_1.spice`, which `{extract}` writes. For a sizing row or another form, a copy of \
the converter in the scratch folder takes the place of the cell file.

Each run includes the model sections, VDD, the temperature and the fixed seed of one corner, in the header \
that `spandiff/char/spice.py` writes for the benches."""

RUNNING = """\
You run the study from the top of the work tree, with `PDK_ROOT` set to the folder that holds `ihp-sg13g2`.

```
study/run_to_cmos_op.py --jobs 3
```

The driver reads the corners and the spec rows of the to_cmos bench from `signoff/spandiff.limits.toml`, \
the corners measured beside them from `signoff/measured_corners.toml` (`--measured`, or an empty name for \
none), and the area budget of the converter from the goals of `signoff/spandiff.toml`. It writes a copy of \
the converter for each sizing row and each other form into a folder of its own under the scratch folder \
(`build/study/to_cmos_op`, or `--scratch`), and draws the copy there with `python -m spandiff build`. It \
then runs the operating-point deck and the bench at each corner, and the bench on each copy at each corner, \
up to `--jobs` ngspice at a time, each in batch mode with one thread. Each run has a folder of its own, \
which keeps its deck and log.

The driver stops with status 1 when a file is missing, when ngspice fails, reports an error, leaves out a \
figure or prints a line that does not parse, when the build prints anything but its size line or a single \
refusal, and when the copy of the drawn row does not give the figures of the cell. A refused build is a \
finding of the study and is given in the tables. The driver writes this file only when every run has \
finished, and exits with status 1 when the drawn converter misses the duty-cycle target or a binding spec \
row at a locked corner. A miss at a corner that is measured only is reported and sets no status, and the \
sizing rows and other forms gate nothing. The unit tests of the driver are in \
`tests/test_run_to_cmos_op.py`."""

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
    ("worst slew ratio", "greatest slew ratio over both edges and every corner"),
    ("duty window", "the duty-cycle target of 48 to 52 %"),
    ("width and area", "of a copy as drawn by `spandiff build`, from the SIZE line of the LEF that it writes"),
]

FORMATS = {"delay_ps": ".1f", "duty_pct": ".2f", "supply_ua": ".1f", "slew_ratio": ".3f"}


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


def targets_section(rows, op, bench, names, measured=()):
    low, high = DUTY_TARGET
    table_rows = [["Duty cycle of the drawn converter", f"{low:g} to {high:g} %"]
                  + [f"{bench[name]['duty_pct']:.2f}" for name in names]
                  + [result_text(duty_corners(bench), measured)]]
    for state, label in (("high", "A high"), ("low", "A low")):
        ratios = [op[name][f"{state}_tail_vds_v"] / op[name][f"{state}_tail_vdsat_v"] for name in names]
        triode = [name for name in names
                  if region(op[name][f"{state}_tail_vds_v"], op[name][f"{state}_tail_vdsat_v"]) == "triode"]
        result = f"missed, triode at {listing(triode)}" if triode else "met"
        table_rows.append([f"Tail Vds/Vdsat, {label}", "at least 1"] + [f"{ratio:.2f}" for ratio in ratios] + [result])
    table_rows += opstudy.row_results(rows, bench, names, FORMATS, measured)

    lines = ["### Targets", "",
             "The duty-cycle target comes from the Design review findings (First design review, R8). A tail in "
             "triode is reported and does not set the exit status. The spec rows are those of the to_cmos bench "
             "in `signoff/spandiff.limits.toml`, each with its worst value over the edges at each corner. A "
             "target missed only at a corner that is measured only says so and sets no exit status.", ""]
    lines += opstudy.table(["Target", "Limit"] + names + ["Result"], table_rows)
    return lines + ["", opstudy.worst_corners(rows, bench, FORMATS)]


def figure_cells(results, names):
    cells = []
    for name in names:
        figures = results[name]
        cells += [f"{figures['duty_pct']:.2f}", f"{figures['delay_rise_ps']:.1f}", f"{figures['delay_fall_ps']:.1f}",
                  f"{figures['slew_ratio'][0]:.3f}", f"{figures['slew_ratio'][1]:.3f}", f"{figures['supply_ua']:.1f}"]
    return cells


def figure_head(names):
    head = []
    for name in names:
        head += [f"{name} duty (%)", f"{name} delay rise (ps)", f"{name} delay fall (ps)",
                 f"{name} slew ratio rise", f"{name} slew ratio fall", f"{name} supply (uA)"]
    return head


def verdict_cells(results, drive):
    duty, ratio = duty_corners(results), row_corners(drive, results)
    return ["yes" if not duty else f"no, at {listing(duty)}", "yes" if not ratio else f"no, at {listing(ratio)}"]


def verdict_head(drive):
    low, high = DUTY_TARGET
    return [f"{low:g} to {high:g} % at every corner", f"{DRIVE} ({opstudy.row_limit(drive)}) at every corner"]


def quoted(names):
    return listing([f'"{name}"' for name in names])


def findings(table, drive, noun):
    """Return the sentences that name the rows of a table that keep the drive row, those that keep the duty window,
    and the nearest to doing so."""
    low, high = DUTY_TARGET
    window = f"the duty cycle within {low:g} to {high:g} %"
    keeping, meeting = balanced(table), driving(table, drive)
    both = [name for name in keeping if name in meeting]
    limit = f"{DRIVE} ({opstudy.row_limit(drive)})"
    sentences = []
    for names, text in ((meeting, f"{limit} at every corner in the schematic"), (keeping, f"{window} at every corner")):
        if len(names) > 1:
            sentences.append(f"The {noun}s {quoted(names)} keep {text}.")
        elif names:
            sentences.append(f"Only the {noun} {quoted(names)} keeps {text}.")
        else:
            sentences.append(f"No {noun} keeps {text}.")
    if both:
        sentences.append(f"The {noun}{'s' if len(both) > 1 else ''} {quoted(both)} "
                         f"{'do' if len(both) > 1 else 'does'} both.")
    else:
        sentences.append(f"No {noun} does both.")
    name, ratio, corner = least_ratio(table, list(table), drive)
    sentences.append(f"The least worst slew ratio is that of {quoted([name])}, {ratio:.3f} at {corner}.")
    if keeping:
        name, ratio, corner = least_ratio(table, keeping, drive)
        sentences.append(f"Of the {noun}s that keep the duty window, {quoted([name])} has the least worst slew "
                         f"ratio, {ratio:.3f} at {corner}.")
    short = [name for name in meeting if name not in both]
    if short:
        name, span, corner = least_excursion(table, short)
        sentences.append(f"Of the {noun}s that keep {DRIVE} and leave the duty window, {quoted([name])} comes "
                         f"nearest it, {span:.2f} points outside at {corner} "
                         f"({table[name][corner]['duty_pct']:.2f} %).")
    return " ".join(sentences)


def sizing_section(sizing, layouts, names, drive, budget):
    low, high = DUTY_TARGET
    head = ["Row", "Edits", "Layout"] + figure_head(names) + verdict_head(drive)
    rows = [[name, edits_text(SIZINGS[name]), layout_text(layouts[("sizing", name)], budget)]
            + figure_cells(results, names) + verdict_cells(results, drive) for name, results in sizing.items()]
    refused = [name for name in sizing if "refusal" in layouts[("sizing", name)]]
    over = [name for name in sizing if over_budget(layouts[("sizing", name)], budget)]

    lines = ["## Sizing rows", "",
             f"The edges of the converter are to be balanced to a duty cycle of {low:g} to {high:g} % before "
             "layout (Design review findings, First design review, R8, and Review of the converters and the "
             f"routing over the rows, T1), and {DRIVE} bounds the slew ratio at every corner. Each row of the "
             "table is a copy of the converter with the edits given, as width in um over fingers, every device at "
             "its drawn length, run in `benches/to_cmos.sp` at every corner. The review row takes the PMOS width "
             "of sg13g2_inv_4 and the NMOS width of sg13g2_inv_2. The large inverter row gives XM6 7.995 um in "
             "three fingers, since 8 um would put each finger at 2.667 um, off the 0.005 um grid that the netlist "
             "reader keeps. The layout column gives the width and area of the copy as drawn by `spandiff build`, "
             "or the message with which the build refuses it. The figures are those of the schematic netlists, "
             "which leave out the wiring capacitance of a layout.", ""]
    lines += opstudy.table(head, rows)
    lines += ["", findings(sizing, drive, "row")]
    notes = []
    if refused:
        notes.append(f"The build refuses the layout of {quoted(refused)}.")
    if over:
        notes.append(f"The area of {quoted(over)} is over the budget of {budget:g} um².")
    return lines + (["", " ".join(notes)] if notes else [])


def form_sentence(name, results, drawn, drawing, rows, budget):
    """Return the sentence that gives what one form shows against the drawn converter."""
    drive = spec(rows, DRIVE)
    ratio, corner = opstudy.worst_corner(drive, results)
    cell_ratio, cell_corner = opstudy.worst_corner(drive, drawn)
    parts = [f"a worst slew ratio of {ratio:.3f} at {corner} (the drawn converter {cell_ratio:.3f} at {cell_corner})"]
    for row_name, label in (("to_cmos_delay", "delay"), ("to_cmos_supply", "supply current")):
        row = spec(rows, row_name)
        value, where = opstudy.worst_corner(row, results)
        parts.append(f"a worst {label} of {opstudy.row_value(row, value, FORMATS)} at {where}")
    duty = duty_corners(results)
    duty_text = ("keeps the duty window at every corner" if not duty else "leaves the duty window at "
                 + listing([f"{item} ({results[item]['duty_pct']:.2f} %)" for item in duty]))
    missed = [(row["name"], row_corners(row, results)) for row in rows if not row.get("stretch")]
    missed = [f"{row} at {listing(where)}" for row, where in missed if where]
    rows_text = "meets every binding spec row" if not missed else f"misses {listing(missed)}"
    if "refusal" in drawing:
        layout = f"the build refuses its layout ({drawing['refusal']})"
    else:
        place = "over" if over_budget(drawing, budget) else "within"
        layout = (f"it draws {drawing['width']:.2f} um wide, {drawing['area']:.2f} um², {place} the budget of "
                  f"{budget:g} um²")
    return f'The form "{name}" gives {listing(parts)}, {duty_text} and {rows_text} in the schematic, and {layout}.'


def forms_section(forms, bench, layouts, names, rows, budget):
    drive = spec(rows, DRIVE)
    described = [[name, f"`{path.relative_to(ROOT)}`", FORM_NOTES[name], ", ".join(form_changes(path))]
                 for name, path in FORMS.items()]
    head = ["Form", "Layout"] + figure_head(names) + verdict_head(drive)
    figures = [[name, layout_text(layouts[("form", name)], budget)] + figure_cells(results, names)
               + verdict_cells(results, drive) for name, results in forms.items()]

    lines = ["## Other forms", "",
             "Each form below is a netlist with the cell name and ports of the converter, run in the same bench "
             "at every corner and drawn with `spandiff build` in the same way as the sizing rows. The last "
             "column gives each instance that the form changes or adds, with its nets and its width in um over "
             "fingers.", ""]
    lines += opstudy.table(["Form", "Netlist", "Holds", "Changed or added instances"], described) + [""]
    lines += opstudy.table(head, figures)
    lines += ["", findings(forms, drive, "form"), ""]
    lines += [f"- {form_sentence(name, forms[name], bench, layouts[('form', name)], rows, budget)}"
              for name in forms]
    return lines


def write_report(path, corners, rows, op, bench, sizing, forms, layouts, budget, run):
    """Write the Markdown report of one run through a .part file."""
    try:
        cell = read_netlist(CELL)
    except NetlistError as error:
        raise StudyError(str(error))
    names = [corner["name"] for corner in corners]
    measured = opstudy.measured_names(corners)
    drive = spec(rows, DRIVE)
    lines = ["# cml_to_cmos_1 operating-point study", "", opstudy.run_sentence(run), "", DESIGN, "", "## Sizes", ""]
    lines += opstudy.setup_sections(cell, corners, TESTBENCH.format(extract=EXTRACT), RUNNING, DEFINITIONS)
    lines += tail_section(op, names, tail_fingers()) + [""]
    lines += mirror_section(op, names) + [""]
    lines += device_section(op, names, corners) + [""]
    lines += bench_section(bench, names) + [""]
    lines += targets_section(rows, op, bench, names, measured) + [""]
    lines += sizing_section(sizing, layouts, names, drive, budget) + [""]
    lines += forms_section(forms, bench, layouts, names, rows, budget)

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


def row_summary(kind, name, results, drive):
    ratio, corner = opstudy.worst_corner(drive, results)
    duties = [figures["duty_pct"] for figures in results.values()]
    say(f"{kind} {name}: worst slew ratio {ratio:.3f} at {corner}, duty cycle {min(duties):.2f} to "
        f"{max(duties):.2f} % over the corners")


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    options = opstudy.study_options(arguments, "Operating point, sizing and forms of cml_to_cmos_1 at every corner.",
                                    LIMITS, REPORT, SCRATCH, MEASURED)
    start = time.monotonic()

    try:
        pdk_root = opstudy.kit_root()
        check_inputs()
        corners, rows = load_limits(options.limits, options.measured or None)
        drive = spec(rows, DRIVE)
        budget = area_budget()
        check_sizings()
        for path in FORMS.values():
            read_form(path)
        tail_fingers()
        version = ngspice_version(options.ngspice)

        runs, drawings = study_runs(corners, options.scratch, options.ngspice, pdk_root)
        names = ", ".join(corner["name"] + ("" if corner["locked"] else " (measured only)") for corner in corners)
        say(f"{version}, {len(corners)} corners ({names}), {len(runs)} runs on {options.jobs} jobs in "
            f"{options.scratch}")
        layouts = draw_copies(drawings)
        results = opstudy.execute(runs, options.jobs, run_label, say)
        op, bench, sizing, forms = gather(results, corners)
        for corner in corners:
            summary(corner["name"], op[corner["name"]], bench[corner["name"]])
        for kind, table in (("sizing", sizing), ("form", forms)):
            for name, results in table.items():
                row_summary(kind, name, results, drive)

        misses, measured = opstudy.split_misses(duty_misses(bench) + row_misses(rows, bench), corners)
        flags = triode_flags(op)
        run = opstudy.run_facts("study/run_to_cmos_op.py", arguments, version, len(runs), options.jobs, start)
        write_report(options.report, corners, rows, op, bench, sizing, forms, layouts, budget, run)
        say(f"wrote {options.report}")
    except StudyError as error:
        say(f"FAIL {error}")
        return 1
    return opstudy.verdict(flags, misses, "tails", start, say, measured)


if __name__ == "__main__":
    sys.exit(main())
