#!/usr/bin/env python3
# cmos_to_cml_1 operating-point study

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
from study.opstudy import BIAS, BUFFER, EXTRACT, LIMITS, MEASURED, REFERENCE  # noqa: E402
from study.opstudy import StudyError, listing, parse_log, region, row_misses, size_rows  # noqa: E402

DECK = ROOT / "study" / "to_cml_op.sp"
FORMS_DECK = ROOT / "study" / "to_cml_forms.sp"
BENCH = ROOT / "benches" / "to_cml.sp"
CELL = ROOT / "cells" / "cmos_to_cml_1.spice"
FIRST_FORM = ROOT / "study" / "cmos_to_cml_inverter_form.spice"
REPORT = ROOT / "study" / "to_cml_op.md"
SCRATCH = ROOT / "build" / "study" / "to_cml_op"
SENSE = ("XM7", "XM10", "XM11")

# Operating-point figures
STATES = ("high", "low")
STATE_FIGURES = ("ptail_ua", "ptail_vds_v", "ptail_vdsat_v", "tail_ua", "tail_vds_v", "tail_vdsat_v", "ref_ua",
                 "ref_vds_v", "ref_vdsat_v", "xm5_ua", "xm6_ua", "xm5_vgt_v", "xm6_vgt_v", "supply_ua", "p_n_v",
                 "p_v", "y_n_v", "y_v")
EDGES = ("rise", "fall")
EDGE_FIGURES = ("p_cross_v", "ptail_settled_ua", "ptail_least_ua", "tail_settled_ua", "tail_least_ua",
                "cm_least_v", "cm_greatest_v", "r_least_v", "r_greatest_v")
OP_FIGURES = (tuple(f"{state}_{name}" for state in STATES for name in STATE_FIGURES) + ("vbn_v",)
              + tuple(f"{edge}_{name}" for edge in EDGES for name in EDGE_FIGURES))

# Current sinks, by the prefix of their figures, and those whose channel current is followed over the edges
TAILS = {"ptail": ("XM7", "pre-stage tail"), "tail": ("XM10", "output-stage tail"), "ref": ("XM11", "reference")}
EDGE_TAILS = ("ptail", "tail")
SHARE_TOLERANCE = 0.01

# Bench figures, with the number of values that each is printed with
BENCH_FIGURES = {"swing_v": 2, "high_drop_v": 2, "cm_v": 2, "tail_low_ua": 1, "tail_high_ua": 1,
                 "delay_ps": 2, "delay_rise_ps": 1, "delay_fall_ps": 1, "skew_ps": 2, "skew_rise_ps": 1,
                 "skew_fall_ps": 1, "tail_dip": 2, "tail_dip_rise": 1, "tail_dip_fall": 1, "supply_ua": 1,
                 "kit_supply_ua": 1, "kit_delay_rise_ps": 1, "kit_delay_fall_ps": 1, "cin_ff": 1, "kit_cin_ff": 1,
                 "cin_ratio": 1}
EDGE_PARTS = {"delay_ps": ("delay_rise_ps", "delay_fall_ps"), "skew_ps": ("skew_rise_ps", "skew_fall_ps"),
              "tail_dip": ("tail_dip_rise", "tail_dip_fall")}
RATIO_TOLERANCE = 5e-5

# Forms of the converter, and the figures of the deck that runs each
FORMS = {"drawn": "drawn form", "inverter": "first form"}
FORM_FIGURES = ("delay_rise_ps", "delay_fall_ps", "skew_rise_ps", "skew_fall_ps", "swing_y_v", "swing_y_n_v",
                "tail_low_ua", "tail_high_ua", "tail_dip_rise", "tail_dip_fall", "supply_ua", "cin_ff", "kit_cin_ff",
                "cin_ratio")

# Spec rows of the to_cml bench, with the limits that each must give
ROWS = {"to_cml_delay": ("max",), "to_cml_delay_typ": ("max",), "to_cml_skew": ("max",),
        "to_cml_swing": ("min", "max"), "to_cml_tail_dip": ("min",), "to_cml_load": ("max",)}

# Crossing target of P and P_N, at the corners of the slow process
CROSSING_MIN = 0.85
CROSSING_PROCESS = "ss"

_print_lock = threading.Lock()


def say(text):
    with _print_lock:
        print(f"to_cml_op: {text}", flush=True)


# Inputs

def check_inputs():
    """Fail unless every file that the runs include is there."""
    opstudy.check_files(REFERENCE, EXTRACT, (DECK, FORMS_DECK, BENCH, CELL, FIRST_FORM, BUFFER, BIAS))


def load_limits(path=None, measured=None):
    """Return the corners of a limits file and its spec rows on the to_cml bench, the rows of ROWS first.

    measured names a file of corners measured beside the locked ones, which follow them.
    """
    return opstudy.bench_rows(path or LIMITS, ROWS, "to_cml", BENCH_FIGURES, measured)


def crossing_corners(corners):
    """Return the names of the corners at which the crossing target applies, and fail where there are none."""
    names = [corner["name"] for corner in corners if corner["process"] == CROSSING_PROCESS]
    if not names:
        raise StudyError(f"the limits file has no corner of process {CROSSING_PROCESS}, where the crossing "
                         "target applies")
    return names


def read_form(path):
    try:
        return read_netlist(path)
    except NetlistError as error:
        raise StudyError(str(error))


def read_cell():
    return read_form(CELL)


def read_first_form():
    """Return the first form of the converter, which must have the cell name and ports of the drawn one."""
    cell, first = read_cell(), read_form(FIRST_FORM)
    if (first.name, first.ports) != (cell.name, cell.ports):
        raise StudyError(f"{FIRST_FORM}: {first.name} ({' '.join(first.ports)}) is not {cell.name} "
                         f"({' '.join(cell.ports)})")
    return first


# Simulator output

def parse_op(text):
    """Return the figures of the operating-point deck, checked against each other."""
    figures = parse_log(text, dict.fromkeys(OP_FIGURES, 1))
    for state in STATES:
        pair = figures[f"{state}_xm5_ua"] + figures[f"{state}_xm6_ua"]
        tail = figures[f"{state}_ptail_ua"]
        if tail <= 0:
            raise StudyError(f"{state}_ptail_ua is {tail:g}")
        if abs(pair - tail) > SHARE_TOLERANCE * tail:
            raise StudyError(f"{state}_xm5_ua and {state}_xm6_ua add up to {pair:g}, not {state}_ptail_ua {tail:g}")
    for edge in EDGES:
        for tail in EDGE_TAILS:
            settled, least = figures[f"{edge}_{tail}_settled_ua"], figures[f"{edge}_{tail}_least_ua"]
            if settled <= 0:
                raise StudyError(f"{edge}_{tail}_settled_ua is {settled:g}")
            if least > settled:
                raise StudyError(f"{edge}_{tail}_least_ua {least:g} is above {edge}_{tail}_settled_ua {settled:g}, "
                                 "which its window holds")
        for net in ("cm", "r"):
            least, greatest = figures[f"{edge}_{net}_least_v"], figures[f"{edge}_{net}_greatest_v"]
            if least > greatest:
                raise StudyError(f"{edge}_{net}_least_v {least:g} is above {edge}_{net}_greatest_v {greatest:g}")
    return figures


def check_load(figures):
    for name in ("tail_low_ua", "tail_high_ua", "kit_cin_ff"):
        if figures[name] <= 0:
            raise StudyError(f"{name} is {figures[name]:g}")
    if not math.isclose(figures["cin_ratio"], figures["cin_ff"] / figures["kit_cin_ff"], rel_tol=RATIO_TOLERANCE):
        raise StudyError(f"cin_ratio {figures['cin_ratio']:g} is not cin_ff over kit_cin_ff")


def parse_bench(text):
    """Return the figures of the to_cml bench, with the figures of both edges and the load ratio checked."""
    figures = parse_log(text, BENCH_FIGURES)
    for name, parts in EDGE_PARTS.items():
        if figures[name] != tuple(figures[part] for part in parts):
            raise StudyError(f"{name} {figures[name]} is not {parts[0]} and {parts[1]}")
    check_load(figures)
    return figures


def parse_forms(text):
    """Return the figures of the deck that runs one form, with the tail currents and the load ratio checked."""
    figures = parse_log(text, dict.fromkeys(FORM_FIGURES, 1))
    check_load(figures)
    return figures


# Runs

def run_op(corner, folder, sense, ngspice, pdk_root):
    return opstudy.run_in_folder(folder, DECK, corner, [sense, BUFFER, BIAS, REFERENCE], pdk_root, ngspice,
                                 parse_op)


def run_bench(corner, folder, ngspice, pdk_root):
    return opstudy.run_in_folder(folder, BENCH, corner, [CELL, BUFFER, BIAS, REFERENCE], pdk_root, ngspice,
                                 parse_bench)


def run_form(corner, folder, cell, ngspice, pdk_root):
    return opstudy.run_in_folder(folder, FORMS_DECK, corner, [cell, BUFFER, BIAS, REFERENCE], pdk_root, ngspice,
                                 parse_forms)


def study_runs(corners, scratch, ngspice, pdk_root):
    """Write the sense copy and the first form into the scratch folder and return each run as (key, call)."""
    scratch = Path(scratch)
    cells = scratch / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    sense = cells / "cmos_to_cml_1_sense.spice"
    sense.write_text(opstudy.sense_copy(CELL, SENSE)[0])
    first = cells / FIRST_FORM.name
    first.write_text(FIRST_FORM.read_text())
    forms = {"drawn": CELL, "inverter": first}

    runs = []
    for corner in corners:
        name = corner["name"]
        runs.append((("op", name), functools.partial(run_op, corner, scratch / "op" / name, sense, ngspice, pdk_root)))
        runs.append((("bench", name), functools.partial(run_bench, corner, scratch / "bench" / name, ngspice,
                                                        pdk_root)))
        for form, cell in forms.items():
            runs.append(((form, name), functools.partial(run_form, corner, scratch / "forms" / form / name, cell,
                                                         ngspice, pdk_root)))
    return runs


def run_label(key):
    return f"{key[0]} at {key[1]}"


def gather(results, corners):
    """Return the operating points, the bench figures and the figures of each form, by corner."""
    names = [corner["name"] for corner in corners]
    op = {name: results[("op", name)] for name in names}
    bench = {name: results[("bench", name)] for name in names}
    forms = {form: {name: results[(form, name)] for name in names} for form in FORMS}
    return op, bench, forms


# Targets

def dip(figures, edge, tail):
    return figures[f"{edge}_{tail}_least_ua"] / figures[f"{edge}_{tail}_settled_ua"]


def swings(figures):
    """Return the single-ended swings of P, P_N, Y and Y_N between the two states."""
    return {"p": figures["high_p_v"] - figures["low_p_v"], "p_n": figures["low_p_n_v"] - figures["high_p_n_v"],
            "y": figures["high_y_v"] - figures["low_y_v"], "y_n": figures["low_y_n_v"] - figures["high_y_n_v"]}


def steering(figures, vdd):
    """Return the figures that show how fully the pre-stage steers its tail current in each state.

    With A high, A stands at vdd and XM6 is to be off. With A low, XM6 carries the tail current,
    and R sets the source of the pair, which must leave XM7 its Vdsat.
    """
    high_pair = figures["high_xm5_ua"] + figures["high_xm6_ua"]
    low_pair = figures["low_xm5_ua"] + figures["low_xm6_ua"]
    return {"a_over_r_v": vdd - figures["high_ref_vds_v"],
            "high_off_vgt_v": figures["high_xm6_vgt_v"],
            "high_off_share": figures["high_xm6_ua"] / high_pair,
            "low_on_vgt_v": figures["low_xm6_vgt_v"],
            "low_off_vgt_v": figures["low_xm5_vgt_v"],
            "low_off_share": figures["low_xm5_ua"] / low_pair,
            "r_over_floor_v": figures["low_ptail_vds_v"] - figures["low_ptail_vdsat_v"],
            "ptail_low_over_high": figures["low_ptail_ua"] / figures["high_ptail_ua"]}


def lower_crossing(figures):
    """Return the lower crossing of P and P_N over the two edges, and its edge."""
    return min((figures[f"{edge}_p_cross_v"], edge) for edge in EDGES)


def crossing_misses(op, names):
    """Return one message for each corner of names at which an edge's crossing is not above CROSSING_MIN."""
    misses = []
    for name in names:
        value, edge = lower_crossing(op[name])
        if not value > CROSSING_MIN:
            misses.append(f"{name}: P and P_N cross at {value:.4f} V at the {edge} edge, not above "
                          f"{CROSSING_MIN:g} V")
    return misses


def triode_flags(op):
    """Return one message for each current sink and state in which its Vds is below its Vdsat."""
    flags = []
    for name, figures in op.items():
        for tail, (device, _) in TAILS.items():
            for state in STATES:
                vds, vdsat = figures[f"{state}_{tail}_vds_v"], figures[f"{state}_{tail}_vdsat_v"]
                if region(vds, vdsat) == "triode":
                    flags.append(f"{name}: {device} is in triode with A {state} (Vds {vds:.4f} V, "
                                 f"Vdsat {vdsat:.4f} V)")
    return flags


# Report

DESIGN = """\
cmos_to_cml_1 turns a CMOS input A into a CML output pair. A is driven by an sg13g2_buf_1 and goes \
straight to the gate of XM5 in the pre-stage, a pair that compares A against the reference R on the gate \
of XM6. The pair runs on the tail XM7 with rppd loads XR1 and XR2 on P_N and P, and puts P and P_N at \
the common mode that the output stage needs. XM11 sinks a current set by VBN through XR5, and R sits \
below VDD by the drop across XR5, about 0.3 V. The output stage is the pair XM8 and XM9 on the tail XM10 with rppd loads \
XR3 and XR4, and drives Y and Y_N. Every tail and XM11 take their gate from VBN. P and Y follow A. This \
study gives the DC operating point of the converter in both logic states and its behaviour during an \
input edge at every corner, with cml_bias_1 feeding VBN, on the schematic \
`cells/cmos_to_cml_1.spice`. It also runs the bench `benches/to_cml.sp` on the schematic netlists, and \
sets the drawn form beside the first form of the converter, which had an input inverter and a driver \
in place of the reference. The cml_buf_1 operating-point study covers the buffer, and the cml_bias_1 \
operating-point study the bias cell."""

TESTBENCH = """\
`study/to_cml_op.sp` holds four copies of the converter. The deck includes a copy of the converter in \
which the sources of XM7, XM10 and XM11 are on ports of their own. The copy is written into the scratch \
folder and the cell file is not changed.

| Instance | Input | Purpose |
|---|---|---|
| XHIGH | A at VDD | DC operating point with A high (P and Y high) |
| XLOW | A at 0 V | DC operating point with A low (P and Y low) |
| XEDGE | 1 GHz square wave through two sg13g2_buf_1 | transient over the third rising and falling input edges |
| XIDLE | A at 0 V | idle converter on the VBN net of XEDGE |

XHIGH and XLOW share one cml_bias_1 (XBIAS) and have no load on their outputs. Each has a supply of its \
own, and the sources of XM7, XM10 and XM11 go to grounds of their own, whose 0 V sources carry the \
currents of those devices alone. XEDGE is driven and loaded as the converter in `benches/to_cml.sp`, with \
one cml_buf_1 plus 5 fF on each output, and has a cml_bias_1 of its own (XBIASEDGE). That bias cell also \
feeds XIDLE, loaded in the same way, as the bench holds a second converter idle during the edges. The \
tails kick VBN at each edge, and the kick depends on the gate capacitance that VBN carries. The tail \
currents of XEDGE are the channel currents of XM7 and XM10 (ids of the PSP model), which leave out the \
current that charges the tail nodes.

`benches/to_cml.sp` runs unchanged on `cells/cmos_to_cml_1.spice`, `cells/cml_buf_1.spice`, \
`cells/cml_bias_1.spice` and `build/extracted/sg13g2_buf_1.spice`, which `{extract}` writes. Every \
sg13g2_buf_1 is that extracted netlist, as in the characteriser, in all three decks. `signoff sim` with \
`--schematic` takes the kit's schematic of sg13g2_buf_1 instead, whose A pin draws more charge, so that \
command gives a lower cin_ratio.

`study/to_cml_forms.sp` drives and loads one form of the converter as the bench does and measures it in \
the same way, except that the tail current is the channel current of XM10 of the converter itself. The \
bench reads its tail current from a copy of the drawn XM10 with 16 fingers, which would not match the 14 \
fingers of the first form. The deck runs once on the cell file and once on a copy of \
`study/cmos_to_cml_inverter_form.spice` in the scratch folder.

Each run includes the model sections, VDD, the temperature and the fixed seed of one corner, in the header \
that `spandiff/char/spice.py` writes for the benches."""

RUNNING = """\
You run the study from the top of the work tree, with `PDK_ROOT` set to the folder that holds `ihp-sg13g2`.

```
study/run_to_cml_op.py --jobs 3
```

The driver reads the corners and the spec rows of the to_cml bench from `signoff/spandiff.limits.toml`, \
the corners measured beside them from `signoff/measured_corners.toml` (`--measured`, or an empty name for \
none), and the device sizes from the cell file. At each corner it runs the operating-point deck, the bench and \
the deck of the two forms, up to `--jobs` ngspice at a time, each in batch mode with one thread. Each run \
has a folder of its own under the scratch folder (`build/study/to_cml_op`, or `--scratch`), which keeps \
its deck, its log and the waveforms. The driver stops with status 1 when a file is missing, when ngspice \
fails, reports an error, leaves out a figure or prints a line that does not parse, and when the figures \
of a run disagree with each other. It writes this file only when every run has finished, and exits with \
status 1 when the drawn converter misses the crossing target or a binding spec row at a locked corner. The \
first form gates nothing. The unit tests of the driver are in `tests/test_run_to_cml_op.py`."""

DEFINITIONS = [
    ("sink current", "DC current in the source of XM7 (pre-stage tail), XM10 (output-stage tail) or XM11 "
                     "(reference), carried by its own 0 V source"),
    ("Vds", "DC voltage of node ptail, tail or R"),
    ("Vdsat", "drain saturation voltage (vdss of the PSP model at the operating point)"),
    ("region", "triode where Vds is below Vdsat, saturation otherwise"),
    ("Vgs - Vth", "gate overdrive of XM5 or XM6 (vgt of the PSP model), negative below threshold"),
    ("off share", "channel current of the pair device that is to be off, over that of both (XM6 with A high, "
                  "XM5 with A low)"),
    ("R over the floor", "with A low, XM7 Vds minus its Vdsat, which is R less the Vgs of XM6 and the Vdsat "
                         "of XM7"),
    ("pre-stage swing", "P with A high minus P with A low, and P_N with A low minus P_N with A high"),
    ("output swing", "Y with A high minus Y with A low, and Y_N with A low minus Y_N with A high"),
    ("edge window", "from the control edge that starts an input edge to the next control edge, 500 ps "
                    "(2 to 2.5 ns for the rising edge of A, 2.5 to 3 ns for the falling edge)"),
    ("crossing", "(P + P_N)/2 where P minus P_N crosses zero in the edge window"),
    ("settled tail current", "channel current of the tail at the start of the edge window"),
    ("least tail current", "least channel current of the tail in the edge window, over its settled current"),
    ("output common mode", "(Y + Y_N)/2 in the edge window, least and greatest"),
    ("delay", "from the half-supply crossing of A to the differential crossing of Y and Y_N, each edge"),
    ("skew", "time between Y and Y_N crossing their own DC common modes, each edge"),
    ("swing", "DC single-ended swing of Y and of Y_N"),
    ("high drop and common mode", "bench, VDD minus the DC high level, and the DC common mode, of Y and of Y_N"),
    ("tail dip", "least current of XM10 from each input edge to the next, over its DC current in the state "
                 "before the edge. The bench reads a copy of XM10 that follows the tail node and VBN, and the "
                 "deck of the forms reads XM10 itself."),
    ("cin_ratio", "charge drawn by A along a 2 ns ramp over that drawn by the A pin of sg13g2_buf_1 "
                  "loaded by 5 fF"),
    ("supply current", "current of the converter supply, averaged over two periods at 1 GHz"),
]

FORMATS = {"delay_ps": ".1f", "skew_ps": ".1f", "swing_v": ".3f", "tail_dip": ".3f", "cin_ratio": ".3f"}


def tail_section(op, names):
    head = ["Device", "State"]
    for name in names:
        head += [f"{name} current (uA)", f"{name} Vds (V)", f"{name} Vdsat (V)", f"{name} region"]
    rows = []
    for tail, (device, label) in TAILS.items():
        for state in STATES:
            row = [f"{device}, {label}", f"A {state}"]
            for name in names:
                figures = op[name]
                vds, vdsat = figures[f"{state}_{tail}_vds_v"], figures[f"{state}_{tail}_vdsat_v"]
                row += [f"{figures[f'{state}_{tail}_ua']:.1f}", f"{vds:.3f}", f"{vdsat:.3f}", region(vds, vdsat)]
            rows.append(row)
    vbn = listing([f"{op[name]['vbn_v']:.3f} V at {name}" for name in names])
    lines = ["### Tail and reference currents", "",
             f"The DC current and bias of each current sink in XHIGH and XLOW. VBN is {vbn}.", ""]
    return lines + opstudy.table(head, rows)


LEVELS = (("R", "ref_vds_v"), ("ptail", "ptail_vds_v"), ("P_N", "p_n_v"), ("P", "p_v"), ("Y_N", "y_n_v"),
          ("Y", "y_v"))


def level_section(op, names):
    rows = []
    for state in STATES:
        rows += [[f"{net} with A {state} (V)"] + [f"{op[name][f'{state}_{key}']:.3f}" for name in names]
                 for net, key in LEVELS]
    swing = {name: swings(op[name]) for name in names}
    rows += [[f"{net} swing (V)"] + [f"{swing[name][key]:.3f}" for name in names]
             for net, key in (("P", "p"), ("P_N", "p_n"), ("Y", "y"), ("Y_N", "y_n"))]
    rows += [[f"Supply with A {state} (uA)"] + [f"{op[name][f'{state}_supply_ua']:.1f}" for name in names]
             for state in STATES]
    lines = ["### Levels and swings", "",
             "The DC level of the reference, the pre-stage tail node, the internal nodes and the outputs in each "
             "logic state, the pre-stage and output swings and the supply current of one converter, which "
             "includes its reference branch:", ""]
    return lines + opstudy.table(["Figure"] + names, rows)


STEERING_ROWS = (
    ("A high: A minus R (V)", "a_over_r_v", ".3f", 1),
    ("A high: XM6 Vgs - Vth (V)", "high_off_vgt_v", ".3f", 1),
    ("A high: XM6 off share (%)", "high_off_share", ".2f", 100),
    ("A low: XM6 Vgs - Vth (V)", "low_on_vgt_v", ".3f", 1),
    ("A low: XM5 Vgs - Vth (V)", "low_off_vgt_v", ".3f", 1),
    ("A low: XM5 off share (%)", "low_off_share", ".2g", 100),
    ("A low: R over the floor (V)", "r_over_floor_v", ".3f", 1),
    ("XM7 current, A low over A high", "ptail_low_over_high", ".3f", 1),
)


def steering_section(op, corners):
    names = [corner["name"] for corner in corners]
    figures = {corner["name"]: steering(op[corner["name"]], corner["vdd"]) for corner in corners}
    rows = [[label] + [format(scale * figures[name][key], spec) for name in names]
            for label, key, spec, scale in STEERING_ROWS]
    lines = ["### Steering of the pre-stage", "",
             "With A high the pre-stage steers fully when A stands far enough above R that XM6 is below its "
             "threshold, and its off share shows what XM6 still carries. With A low XM5 is far below its "
             "threshold, and R must lift the source of XM6 far enough that XM7 keeps its Vdsat. A negative "
             "R over the floor puts XM7 in triode, where it carries less than with A high.", ""]
    return lines + opstudy.table(["Figure"] + names, rows)


def edge_section(op, names):
    rows = []
    for edge, label in (("rise", "rising"), ("fall", "falling")):
        rows.append([f"P and P_N crossing, {label} edge (V)"] + [f"{op[name][f'{edge}_p_cross_v']:.3f}"
                                                                 for name in names])
    for tail in EDGE_TAILS:
        device = TAILS[tail][0]
        for edge, edge_label in (("rise", "rising"), ("fall", "falling")):
            rows.append([f"{device} settled, {edge_label} edge (uA)"]
                        + [f"{op[name][f'{edge}_{tail}_settled_ua']:.1f}" for name in names])
            rows.append([f"{device} least, {edge_label} edge (uA)"]
                        + [f"{op[name][f'{edge}_{tail}_least_ua']:.1f}" for name in names])
            rows.append([f"{device} least over settled, {edge_label} edge"]
                        + [f"{dip(op[name], edge, tail):.3f}" for name in names])
    for net, label in (("cm", "Output common mode"), ("r", "R")):
        for edge, edge_label in (("rise", "rising"), ("fall", "falling")):
            rows.append([f"{label}, least, {edge_label} edge (V)"]
                        + [f"{op[name][f'{edge}_{net}_least_v']:.3f}" for name in names])
            rows.append([f"{label}, greatest, {edge_label} edge (V)"]
                        + [f"{op[name][f'{edge}_{net}_greatest_v']:.3f}" for name in names])
            rows.append([f"{label}, range, {edge_label} edge (mV)"]
                        + [f"{1e3 * (op[name][f'{edge}_{net}_greatest_v'] - op[name][f'{edge}_{net}_least_v']):.1f}"
                           for name in names])
    lines = ["### Input edges", "",
             "XEDGE over the third rising and falling edges of A. P and P_N are the inputs of the output stage, "
             "and their crossing sets how far the tail node of XM10 falls while both halves conduct. R has no "
             "capacitor of its own, and an edge of A reaches it through the gate capacitance of XM6, so the "
             "table gives its range as well.", ""]
    return lines + opstudy.table(["Figure"] + names, rows)


BENCH_ROWS = (
    ("Delay, rising edge (ps)", "delay_rise_ps", ".1f"), ("Delay, falling edge (ps)", "delay_fall_ps", ".1f"),
    ("Skew, rising edge (ps)", "skew_rise_ps", ".1f"), ("Skew, falling edge (ps)", "skew_fall_ps", ".1f"),
    ("Tail dip, rising edge", "tail_dip_rise", ".3f"), ("Tail dip, falling edge", "tail_dip_fall", ".3f"),
    ("DC tail current, A low (uA)", "tail_low_ua", ".1f"), ("DC tail current, A high (uA)", "tail_high_ua", ".1f"),
    ("Supply current (uA)", "supply_ua", ".1f"), ("Input capacitance of A (fF)", "cin_ff", ".3f"),
    ("Input capacitance of sg13g2_buf_1 A (fF)", "kit_cin_ff", ".3f"), ("cin_ratio", "cin_ratio", ".3f"),
    ("sg13g2_buf_1 delay, rising (ps)", "kit_delay_rise_ps", ".1f"),
    ("sg13g2_buf_1 delay, falling (ps)", "kit_delay_fall_ps", ".1f"),
    ("sg13g2_buf_1 supply current (uA)", "kit_supply_ua", ".2f"),
)


def bench_section(bench, names):
    rows = [[label] + [format(bench[name][key], spec) for name in names] for label, key, spec in BENCH_ROWS[:6]]
    for label, key in (("Swing", "swing_v"), ("High drop", "high_drop_v"), ("Common mode", "cm_v")):
        rows += [[f"{label}, {net} (V)"] + [f"{bench[name][key][i]:.3f}" for name in names]
                 for i, net in enumerate(("Y", "Y_N"))]
    rows += [[label] + [format(bench[name][key], spec) for name in names] for label, key, spec in BENCH_ROWS[6:]]
    lines = ["### Timing at 1 GHz", "", "`benches/to_cml.sp` on the schematic netlists:", ""]
    return lines + opstudy.table(["Figure"] + names, rows)


def targets_section(rows, op, bench, names, slow, measured=()):
    crossings = [lower_crossing(op[name])[0] for name in names]
    met = all(lower_crossing(op[name])[0] > CROSSING_MIN for name in slow)
    cells = [f"{value:.3f}" if name in slow else f"({value:.3f})" for name, value in zip(names, crossings)]
    table_rows = [[f"Crossing of P and P_N, lower edge, at {listing(slow)}", f"above {CROSSING_MIN:g} V"]
                  + cells + ["met" if met else "missed"]]
    for tail, (device, _) in TAILS.items():
        for state in STATES:
            ratios = [op[name][f"{state}_{tail}_vds_v"] / op[name][f"{state}_{tail}_vdsat_v"] for name in names]
            triode = [name for name in names
                      if region(op[name][f"{state}_{tail}_vds_v"], op[name][f"{state}_{tail}_vdsat_v"]) == "triode"]
            result = f"missed, triode at {listing(triode)}" if triode else "met"
            table_rows.append([f"{device} Vds/Vdsat, A {state}", "at least 1"] + [f"{ratio:.2f}" for ratio in ratios]
                              + [result])
    table_rows += opstudy.row_results(rows, bench, names, FORMATS, measured)

    lines = ["### Targets", "",
             "The crossing target comes from the first design review, R3, and applies at the corners of process "
             f"{CROSSING_PROCESS}. A value in parentheses is given for comparison and judged against nothing. A "
             "current sink in triode is reported and does not set the exit status. The spec rows are those of "
             "the to_cml bench in `signoff/spandiff.limits.toml`, each with its worst value over the edges or "
             "outputs at each corner. A row missed only at a corner that is measured only says so and sets no exit "
             "status. The to_cml_toggle rows belong to a bench of their own, which this study "
             "does not run.", ""]
    lines += opstudy.table(["Target", "Limit"] + names + ["Result"], table_rows)
    return lines + ["", opstudy.worst_corners(rows, bench, FORMATS)]


FORM_ROWS = (
    ("Delay, rising edge (ps)", "delay_rise_ps", ".1f"), ("Delay, falling edge (ps)", "delay_fall_ps", ".1f"),
    ("Skew, rising edge (ps)", "skew_rise_ps", ".1f"), ("Skew, falling edge (ps)", "skew_fall_ps", ".1f"),
    ("Swing, Y (V)", "swing_y_v", ".3f"), ("Swing, Y_N (V)", "swing_y_n_v", ".3f"),
    ("XM10 DC current, A low (uA)", "tail_low_ua", ".1f"), ("XM10 DC current, A high (uA)", "tail_high_ua", ".1f"),
    ("Tail dip of XM10, rising edge", "tail_dip_rise", ".3f"),
    ("Tail dip of XM10, falling edge", "tail_dip_fall", ".3f"),
    ("Input capacitance of A (fF)", "cin_ff", ".3f"),
    ("Input capacitance of sg13g2_buf_1 A (fF)", "kit_cin_ff", ".3f"),
    ("cin_ratio", "cin_ratio", ".3f"), ("Supply current (uA)", "supply_ua", ".1f"),
)


def forms_section(forms, names):
    columns = [(name, form) for name in names for form in FORMS]
    head = ["Figure"] + [f"{name} {FORMS[form]}" for name, form in columns]
    rows = [[label] + [format(forms[form][name][key], spec) for name, form in columns]
            for label, key, spec in FORM_ROWS]
    lines = ["## The two forms side by side", "",
             "The first form drove XM5 and XM6 rail to rail from D and D_N, the outputs of an input inverter "
             "(XM1 and XM2) and a driver (XM3 and XM4). Its netlist is kept in "
             "`study/cmos_to_cml_inverter_form.spice`, with the sizes below.", ""]
    lines += opstudy.table(["Instance", "Device", "Nets", "w (um)", "l (um)", "ng", "Finger (um)"],
                           size_rows(read_first_form()))
    lines += ["", "`study/to_cml_forms.sp` gives the figures below for each form on the schematic netlists. The "
              "tail dip is read from XM10 of each form, and the input capacitance from the same kind of ramp as "
              "in the bench.", ""]
    return lines + opstudy.table(head, rows)


def write_report(path, corners, rows, op, bench, forms, run):
    """Write the Markdown report of one run through a .part file."""
    cell = read_cell()
    names = [corner["name"] for corner in corners]
    lines = ["# cmos_to_cml_1 operating-point study", "", opstudy.run_sentence(run), "", DESIGN, "", "## Sizes", "",
             "The sizes are read from the cell file on each run.", ""]
    lines += opstudy.setup_sections(cell, corners, TESTBENCH.format(extract=EXTRACT), RUNNING, DEFINITIONS)
    lines += tail_section(op, names) + [""]
    lines += level_section(op, names) + [""]
    lines += steering_section(op, corners) + [""]
    lines += edge_section(op, names) + [""]
    lines += bench_section(bench, names) + [""]
    lines += targets_section(rows, op, bench, names, crossing_corners(corners), opstudy.measured_names(corners))
    lines += [""]
    lines += forms_section(forms, names)

    opstudy.write_through(path, lines)


# Driver

def summary(corner, op, bench, forms):
    name = corner["name"]
    for tail, (device, _) in TAILS.items():
        say(f"{name}: {device} {op[f'high_{tail}_ua']:.1f} uA with A high (Vds {op[f'high_{tail}_vds_v']:.3f} V), "
            f"{op[f'low_{tail}_ua']:.1f} uA with A low (Vds {op[f'low_{tail}_vds_v']:.3f} V)")
    swing, steer = swings(op), steering(op, corner["vdd"])
    say(f"{name}: R {op['high_ref_vds_v']:.3f} V, XM6 off share {100 * steer['high_off_share']:.2f} % with A high, "
        f"R over the floor {steer['r_over_floor_v']:.3f} V with A low")
    say(f"{name}: P and P_N cross at {op['rise_p_cross_v']:.3f} and {op['fall_p_cross_v']:.3f} V, pre-stage swing "
        f"{swing['p']:.3f} and {swing['p_n']:.3f} V, output swing {swing['y']:.3f} and {swing['y_n']:.3f} V")
    say(f"{name}: delay {bench['delay_rise_ps']:.1f} and {bench['delay_fall_ps']:.1f} ps, skew "
        f"{bench['skew_rise_ps']:.1f} and {bench['skew_fall_ps']:.1f} ps, tail dip {bench['tail_dip_rise']:.3f} and "
        f"{bench['tail_dip_fall']:.3f}, cin_ratio {bench['cin_ratio']:.3f}")
    for form, label in FORMS.items():
        figures = forms[form][name]
        say(f"{name}: {label} delay {figures['delay_rise_ps']:.1f} and {figures['delay_fall_ps']:.1f} ps, "
            f"tail dip {figures['tail_dip_rise']:.3f} and {figures['tail_dip_fall']:.3f}, cin_ratio "
            f"{figures['cin_ratio']:.3f}, supply {figures['supply_ua']:.1f} uA")


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    options = opstudy.study_options(arguments, "Operating point and input edges of cmos_to_cml_1 at every corner.",
                                    LIMITS, REPORT, SCRATCH, MEASURED)
    start = time.monotonic()

    try:
        pdk_root = opstudy.kit_root()
        check_inputs()
        corners, rows = load_limits(options.limits, options.measured or None)
        slow = crossing_corners(corners)
        read_first_form()
        version = ngspice_version(options.ngspice)

        runs = study_runs(corners, options.scratch, options.ngspice, pdk_root)
        names = ", ".join(corner["name"] + ("" if corner["locked"] else " (measured only)") for corner in corners)
        say(f"{version}, {len(corners)} corners ({names}), {len(runs)} runs on {options.jobs} jobs in "
            f"{options.scratch}")
        results = opstudy.execute(runs, options.jobs, run_label, say)
        op, bench, forms = gather(results, corners)
        for corner in corners:
            summary(corner, op[corner["name"]], bench[corner["name"]], forms)

        misses, measured = opstudy.split_misses(crossing_misses(op, slow) + row_misses(rows, bench), corners)
        flags = triode_flags(op)
        run = opstudy.run_facts("study/run_to_cml_op.py", arguments, version, len(runs), options.jobs, start)
        write_report(options.report, corners, rows, op, bench, forms, run)
        say(f"wrote {options.report}")
    except StudyError as error:
        say(f"FAIL {error}")
        return 1
    return opstudy.verdict(flags, misses, "sinks", start, say, measured)


if __name__ == "__main__":
    sys.exit(main())
