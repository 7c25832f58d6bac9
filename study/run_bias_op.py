#!/usr/bin/env python3
# cml_bias_1 operating-point study

import functools
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from spandiff.char.spice import ngspice_version  # noqa: E402
from spandiff.netlist import NetlistError, parse_netlist  # noqa: E402
from study import opstudy  # noqa: E402
from study.opstudy import BIAS, BUFFER, LIMITS, MEASURED, StudyError, listing, microns, number  # noqa: E402

DECK = ROOT / "study" / "bias_op.sp"
REPORT = ROOT / "study" / "bias_op.md"
SENSE = ("XMN1", "XMNS", "XMNT")

BUFFER_FIGURES = ("tail_ua", "swing_v", "tail_node_v")
BIAS_FIGURES = ("vbn_v", "replica_t_v", "t_offset_mv", "bias_supply_ua", "ref_ua")
REFERENCE_FIGURES = ("xr1_drop_v", "xr1_ohm", "mp2_gm_id")
COPY_FIGURES = ("mirror_ua", "replica_ua", "nb_v", "tr_v", "xmns_vdsat_v")
FIGURES = BUFFER_FIGURES + BIAS_FIGURES + REFERENCE_FIGURES + COPY_FIGURES + ("startup_ns",)

# Study targets
RATIO_MAX = 1.12
TYPICAL_SWING = (0.35, 0.39)
T_OFFSET_MAX_MV = 5.0
TYPICAL_MOS = "mos_tt"
SLOW_MOS = "mos_ss"
RUN_NS = 2000

# Re-centring goal: every tail at least this share of the upper limit inside it
RECENTRE_SHARE = 0.02

# Corner settings that are set back to the typical corner one at a time
FACTORS = (("res", "resistor section"), ("vdd", "VDD"), ("temp", "temperature"), ("mos", "MOS section"))

# Re-centring candidates, each a name and its edits: (instance, w, l) for an rppd, (instance, w, l, ng) for a MOS
NB_MIRROR = ("XMN1", "XMN2", "XMNS")
FIRST = "first drawing"
CANDIDATES = (
    (FIRST, (("XMN1", 2.0, 0.5, 1), ("XMN2", 2.0, 0.5, 1), ("XMNS", 6.0, 0.5, 3), ("XR1", 0.5, 13.5))),
    ("XR1 longer", (("XR1", 0.5, 12.95),)),
    ("XR1 twice as wide", (("XR1", 1.0, 25.6),)),
    ("nb mirror at 0.8 um", (("XMN1", 2.0, 0.8, 1), ("XMN2", 2.0, 0.8, 1), ("XMNS", 6.0, 0.8, 3),
                             ("XR1", 0.5, 13.1))),
    ("nb mirror at 1.5 um", (("XMN1", 2.0, 1.5, 1), ("XMN2", 2.0, 1.5, 1), ("XMNS", 6.0, 1.5, 3),
                             ("XR1", 0.5, 12.5))),
    ("nb mirror at 2 um", (("XMN1", 2.0, 2.0, 1), ("XMN2", 2.0, 2.0, 1), ("XMNS", 6.0, 2.0, 3),
                           ("XR1", 0.5, 12.3))),
)
DRAWN = "as drawn"

_print_lock = threading.Lock()


def say(text):
    with _print_lock:
        print(f"bias_op: {text}", flush=True)


# Corners and limits

def load_limits(path=LIMITS, measured=None):
    """Return the corners, the swing and tail windows, and the start-up limit of the limits file.

    measured names a file of corners measured beside the locked ones, which follow them.
    """
    corners, specs = opstudy.load_limits(path, ("buf_swing", "buf_tail", "bias_startup"), measured)
    windows = {"swing_v": opstudy.window(specs, "buf_swing", path),
               "tail_ua": opstudy.window(specs, "buf_tail", path)}
    startup_max = number(specs["bias_startup"], "max", f"{path}: spec row bias_startup")
    return corners, windows, startup_max


def typical_corner(corners):
    """Return the one locked corner of the typical MOS section, against which the others are compared."""
    found = [corner for corner in corners if corner["mos"] == TYPICAL_MOS and corner["locked"]]
    if len(found) != 1:
        raise StudyError(f"the limits file has {len(found)} locked corners with {TYPICAL_MOS}, and the study needs one")
    return found[0]


def slow_corners(corners):
    """Return the names of the corners of the slow MOS section, where the ratio target applies."""
    names = [corner["name"] for corner in corners if corner["mos"] == SLOW_MOS]
    if not names:
        raise StudyError(f"the corners have none with {SLOW_MOS}, where the ratio target applies")
    return names


def factor_corner(corner, typical, key):
    """Return a corner with one setting, key, taken from the typical corner."""
    return dict(corner, name=f"{corner['name']}_typical_{key}", **{key: typical[key]})


# Simulator output

def parse_output(stdout, stderr):
    """Return the figures echoed by the deck, or raise on any error or missing figure."""
    for line in (stdout + "\n" + stderr).splitlines():
        if line.strip().lower().startswith("error") and "startup_s" in line:
            raise StudyError(f"startup_ns: the tail does not reach 90 % of its settled current "
                             f"within the {RUN_NS} ns transient ({line.strip()})")
    return opstudy.parse_output(stdout, stderr, FIGURES)


# Targets

def judge(figures, windows, startup_max, typical):
    """Return one message for each target that the figures of one corner miss."""
    misses = []
    for name, (low, high) in windows.items():
        value = figures[name]
        if not low <= value <= high:
            misses.append(f"{name} {value:g} is outside {low:g} to {high:g}")

    low, high = TYPICAL_SWING
    if typical and not low <= figures["swing_v"] <= high:
        misses.append(f"swing_v {figures['swing_v']:g} is outside the typical {low:g} to {high:g}")

    offset = figures["t_offset_mv"]
    if abs(offset) > T_OFFSET_MAX_MV:
        misses.append(f"t_offset_mv {offset:g} is more than {T_OFFSET_MAX_MV:g} mV from the tail node")

    if figures["startup_ns"] > startup_max:
        misses.append(f"startup_ns {figures['startup_ns']:g} is above {startup_max:g}")
    return misses


def tail_ratio(typical, other):
    """Return the ratio of the tail current of a corner to that of the typical corner."""
    if typical["tail_ua"] <= 0:
        raise StudyError(f"the typical tail current is {typical['tail_ua']:g} uA")
    return other["tail_ua"] / typical["tail_ua"]


def judge_ratio(ratio):
    if ratio > RATIO_MAX:
        return [f"tail_ratio {ratio:.4g} is above {RATIO_MAX:g}"]
    return []


def corner_misses(corners, results, windows, startup_max, typical):
    """Return the misses of every corner, each after its name, with the ratio target at the slow corners."""
    misses = []
    for corner in corners:
        name = corner["name"]
        misses += [f"{name}: {miss}" for miss in judge(results[name], windows, startup_max,
                                                       name == typical["name"])]
    for name in slow_corners(corners):
        ratio = tail_ratio(results[typical["name"]], results[name])
        misses += [f"{name}: {miss}" for miss in judge_ratio(ratio)]
    return misses


# Candidate copies

def edit_text(edits, cell=None):
    """Return the changes that a candidate's edits make to the drawn cell, in words."""
    sizes = [(edit[0], dict(zip(("w", "l", "ng"), edit[1:]))) for edit in edits]
    return opstudy.changes_text(opstudy.size_changes(sizes, cell or BIAS))


def candidate_copy(edits, bias=None):
    """Return the sense copy of the bias cell with a candidate's edits made."""
    bias = bias or BIAS
    text, _ = opstudy.sense_copy(bias, SENSE)
    for edit in edits:
        if len(edit) == 3:
            text = opstudy.resize_resistor(text, bias, *edit)
        elif len(edit) == 4:
            text = opstudy.resize(text, bias, *edit)
        else:
            raise StudyError(f"the edit {edit!r} is neither (instance, w, l) nor (instance, w, l, ng)")
    return text


def signoff_row(extracted, bias=None):
    """Return the row of the candidates table that has the sizes of cml_bias_1 that signoff extracted.

    The row is the cell as drawn or a candidate, the first that matches. extracted maps instance names
    to their sizes, as the signoff tails file gives them.
    """
    bias = bias or BIAS
    rows = [(DRAWN, opstudy.read_cell(bias))]
    for label, edits in CANDIDATES:
        try:
            rows.append((label, parse_netlist(candidate_copy(edits, bias), str(bias))))
        except NetlistError as error:
            raise StudyError(str(error))
    for label, cell in rows:
        if not any(changed for _, changed in opstudy.size_changes(extracted.items(), cell)):
            return label
    sizes = opstudy.changes_text(opstudy.size_changes(extracted.items(), bias), unchanged=False)
    raise StudyError(f"the signoff tails are of a cml_bias_1 with {sizes}, which is neither the cell as drawn nor "
                     "a candidate, so the study cannot scale them")


# Runs

def run_copy(study, sense, corner, ngspice, pdk_root):
    """Run the deck at one corner with the given sense copy of the bias cell, in a fresh folder."""
    if not BUFFER.is_file():
        raise StudyError(f"{BUFFER}: no such file")
    files = {BUFFER.name: BUFFER.read_text(), "cml_bias_1_sense.spice": sense}
    return opstudy.run_corner(study, DECK, files, corner, ngspice, pdk_root, parse_output)


def run_corner(corner, ngspice, pdk_root):
    """Run the deck at one corner on the bias cell as drawn and return its figures."""
    sense, _ = opstudy.sense_copy(BIAS, SENSE)
    return run_copy("bias_op", sense, corner, ngspice, pdk_root)


def run_candidate(edits, corner, ngspice, pdk_root):
    """Run the deck at one corner on a copy of the bias cell with a candidate's edits."""
    return run_copy("bias_op_candidate", candidate_copy(edits), corner, ngspice, pdk_root)


def study_runs(corners, typical, ngspice, pdk_root):
    """Return each run of the study as (key, call)."""
    runs = [(("corner", corner["name"]), functools.partial(run_corner, corner, ngspice, pdk_root))
            for corner in corners]
    for corner in corners:
        for key, _ in FACTORS:
            if corner["name"] != typical["name"] and corner[key] != typical[key]:
                runs.append((("factor", corner["name"], key),
                             functools.partial(run_corner, factor_corner(corner, typical, key), ngspice, pdk_root)))
    for name, edits in CANDIDATES:
        for corner in corners:
            runs.append((("candidate", name, corner["name"]),
                         functools.partial(run_candidate, edits, corner, ngspice, pdk_root)))
    return runs


def run_label(key):
    if key[0] == "corner":
        return key[1]
    if key[0] == "factor":
        return f"{key[1]} with the {dict(FACTORS)[key[2]]} of the typical corner"
    return f"candidate {key[1]} at {key[2]}"


def gather(results, corners):
    """Return the figures of the drawn cell, of the factor runs and of the candidates, by corner."""
    names = [corner["name"] for corner in corners]
    drawn = {name: results[("corner", name)] for name in names}
    factors = {}
    for key, figures in results.items():
        if key[0] == "factor":
            factors.setdefault(key[1], {})[key[2]] = figures
    candidates = {DRAWN: drawn}
    candidates.update({name: {corner: results[("candidate", name, corner)] for corner in names}
                       for name, _ in CANDIDATES})
    return drawn, factors, candidates


def report(name, figures):
    say(f"{name}:")
    for figure in FIGURES:
        print(f"  {figure:<20} {figures[figure]:>10.4g}")


# Re-centring

def spread(tails):
    """Return the greatest tail less the least over the corners."""
    return max(tails.values()) - min(tails.values())


def scaled_signoff(tails, base, quoted):
    """Return each quoted signoff tail scaled by the candidate's schematic tail over that of base at its corner.

    base holds the schematic tails of the drawing that signoff extracted.
    """
    return [(row, corner, value * tails[corner] / base[corner]) for row, corner, value in quoted]


def candidate_misses(results, base, quoted, windows, startup_max, typical):
    """Return one message for each goal of the re-centring that a candidate's figures miss.

    base holds the figures of the drawing that signoff extracted, quoted the signoff tails as (row, corner, uA),
    and windows the window of each of their rows besides those of the figures.
    """
    tails = {name: figures["tail_ua"] for name, figures in results.items()}
    values = [(f"tail at {name}", value, windows["tail_ua"]) for name, value in tails.items()]
    values += [(f"{row} at {corner}", value, windows[row])
               for row, corner, value in scaled_signoff(tails, {name: base[name]["tail_ua"] for name in base},
                                                        quoted)]
    misses = []
    for label, value, (low, high) in values:
        ceiling = high * (1 - RECENTRE_SHARE)
        if value > ceiling:
            misses.append(f"{label} {value:.1f} uA is above {ceiling:g}")
        if value < low:
            misses.append(f"{label} {value:.1f} uA is below {low:g}")

    swing_low, swing_high = windows["swing_v"]
    for name, figures in results.items():
        window = TYPICAL_SWING if name == typical else (swing_low, swing_high)
        if not window[0] <= figures["swing_v"] <= window[1]:
            misses.append(f"swing at {name} {figures['swing_v']:.3f} V is outside {window[0]:g} to {window[1]:g}")
        if figures["startup_ns"] > startup_max:
            misses.append(f"start-up at {name} {figures['startup_ns']:.1f} ns is above {startup_max:g}")
        if opstudy.region(figures["tr_v"], figures["xmns_vdsat_v"]) == "triode":
            misses.append(f"XMNS in triode at {name} (Vds {figures['tr_v']:.3f} V, Vdsat "
                          f"{figures['xmns_vdsat_v']:.3f} V)")
    return misses


def saturation_margin(figures):
    """Return the Vds of XMNS over its Vdsat."""
    return figures["tr_v"] / figures["xmns_vdsat_v"]


# Report

DESIGN = """\
cml_bias_1 sets VBN, the tail gate of cml_buf_1. This study gives the operating point and the start-up \
of the bias cell at every corner, with one cml_buf_1 on VBN, on the schematics `cells/cml_bias_1.spice` \
and `cells/cml_buf_1.spice`. It then sets the tail current against its window, splits its change between \
the corners, and runs copies of the bias cell that re-centre it, the first drawing of the cell among them.

## Design

| Group | Instances | Function |
|---|---|---|
| Reference | XMP1, XMP2, XR1, XMN1, XMN2 | beta multiplier that sets nb and pg, with the rppd XR1 in the source of XMP2 |
| Start-up | XMS1, XMS2, XMS3 | XMS2, a long PMOS diode, pulls x up, XMS1 pulls pg down while x is high, and XMS3 pulls x low once nb is up |
| Replica | XMPH, XRL, XMNP, XMNT | one pair half (XMNP, its gate h held high by XMPH, its drain D on the rppd XRL) on a tail of {replica} of the {tail} tail fingers of the buffer (XMNT, gate VBN) |
| Reference branch | XMNQ, XMNS | half the width of XMNP on D, on a mirror of nb (XMNS) |
| Amplifier | XMPT, XMPA, XMPB, XMNA, XMNB | PMOS-input stage, its tail fed from pg, that drives VBN until T equals TR |
| Decoupling | XMCD | MOS capacitor on VBN |

When T equals TR, XMNP and XMNQ see the same gate, drain and source voltages, and XMNP carries the current \
of XMNQ, which is that of XMNS, in the ratio of their widths. XMNT carries the current of XMNP, and the tail \
of the buffer, four times as wide with the same finger width and length, carries four times as much."""

COPY_STEPS = (
    ("XMNS against XMN1 (mirror of nb)", "mirror_ua", "ref_ua"),
    ("XMNT against XMNS (XMNP against XMNQ)", "replica_ua", "mirror_ua"),
    ("Buffer tail against XMNT", "tail_ua", "replica_ua"),
)


def replica_paragraph(typical, length):
    lift = 1000 * (typical["tail_node_v"] - typical["vbn_v"])
    side, share = ("higher", "more") if lift >= 0 else ("lower", "less")
    return (
        f"The replica is there because of the output resistance of the {length:g} um tail. A diode-connected mirror "
        f"copies its current at VBN, while the tail node of the buffer sits {abs(lift):.0f} mV {side} at the typical "
        f"corner, and the tail then carries {share} than its share. The replica runs XMNT at the current density "
        "and gate voltage of the pair half, so its source T follows the tail node of the buffer and XMNT "
        "copies the tail at the tail's own drain voltage.")


def percent(new, old):
    return 100 * (new / old - 1)


def others(corners, typical):
    return [corner for corner in corners if corner["name"] != typical["name"]]


def reference_rows(results, corners, typical):
    """Return a row for each other corner with the change of temperature, drop, XR1 and currents from typical."""
    base = results[typical["name"]]
    rows = []
    for corner in others(corners, typical):
        figures = results[corner["name"]]
        rows.append([corner["name"], f"{percent(corner['temp'] + 273.15, typical['temp'] + 273.15):+.1f}",
                     f"{percent(figures['xr1_drop_v'], base['xr1_drop_v']):+.1f}",
                     f"{percent(figures['xr1_ohm'], base['xr1_ohm']):+.1f}",
                     f"{percent(figures['ref_ua'], base['ref_ua']):+.1f}",
                     f"{percent(figures['tail_ua'], base['tail_ua']):+.1f}"])
    return rows


def reference_paragraph(results, names):
    inversion = listing([f"{results[name]['mp2_gm_id']:.1f} /V at {name}" for name in names])
    return (
        "The reference current is the drop across XR1 divided by its resistance, and that drop is the "
        "difference between the gate-source voltages of XMP1 and XMP2. XMP2 works in moderate inversion "
        f"(gm/Id {inversion}). In weak inversion the difference would follow absolute temperature. The table "
        "gives each change from the typical corner in percent.")


def copy_rows(results, corners, typical):
    """Return the rows of the copy table: each ratio and current at every corner, then its change from typical."""
    names = [corner["name"] for corner in corners]
    rest = [corner["name"] for corner in others(corners, typical)]
    base = typical["name"]
    rows = []
    for label, numerator, denominator in COPY_STEPS:
        ratios = {name: results[name][numerator] / results[name][denominator] for name in names}
        rows.append([label] + [f"{ratios[name]:.3f}" for name in names]
                    + [f"{percent(ratios[name], ratios[base]):+.1f} %" for name in rest])
    for label, key, spec in (("Reference current (uA)", "ref_ua", ".2f"), ("Tail current (uA)", "tail_ua", ".1f")):
        rows.append([label] + [format(results[name][key], spec) for name in names]
                    + [f"{percent(results[name][key], results[base][key]):+.1f} %" for name in rest])
    return rows


def mirror_sentence(results, names):
    drains = listing([f"{results[name]['tr_v']:.3f} V at {name}" for name in names])
    nb = listing([f"{results[name]['nb_v']:.3f} V" for name in names])
    return (f"XMNS has its drain at TR ({drains}), while XMN1 has its drain at nb ({nb}), so the Vds of the two "
            "devices of the nb mirror part as the corners move TR.")


def factor_rows(results, factors, corners, typical):
    """Return the rows of the factor table: each corner's tail with one setting typical, and that setting's effect."""
    rest = [corner for corner in others(corners, typical)]
    rows = [["The corner as it is"] + sum(([f"{results[c['name']]['tail_ua']:.1f}", "", ""] for c in rest), [])]
    for key, label in FACTORS:
        row = [f"{label[0].upper()}{label[1:]} set to that of {typical['name']}"]
        for corner in rest:
            figures = factors.get(corner["name"], {}).get(key)
            if figures is None:
                row += ["", "", ""]
                continue
            effect = results[corner["name"]]["tail_ua"] - figures["tail_ua"]
            row += [f"{figures['tail_ua']:.1f}", f"{effect:+.1f}", f"{figures['ref_ua']:.2f}"]
        rows.append(row)
    total = ["Sum of the four effects"]
    change = [f"Change from {typical['name']}"]
    for corner in rest:
        effects = [results[corner["name"]]["tail_ua"] - figures["tail_ua"]
                   for figures in factors.get(corner["name"], {}).values()]
        total += ["", f"{sum(effects):+.1f}", ""]
        change += ["", f"{results[corner['name']]['tail_ua'] - results[typical['name']]['tail_ua']:+.1f}", ""]
    return rows + [total, change]


def effect_sentence(results, factors, corners, typical):
    """Return the sentence that orders the effects of the settings at each other corner by size."""
    parts = []
    for corner in others(corners, typical):
        runs = factors.get(corner["name"], {})
        effects = [(results[corner["name"]]["tail_ua"] - runs[key]["tail_ua"], label)
                   for key, label in FACTORS if key in runs]
        effects.sort(key=lambda item: -abs(item[0]))
        parts.append(f"Largest first, the effects at {corner['name']} are "
                     + listing([f"{label} ({effect:+.1f} uA)" for effect, label in effects]) + ".")
    return " ".join(parts)


def factor_head(corners, typical):
    head = ["Run"]
    for corner in others(corners, typical):
        name = corner["name"]
        head += [f"{name} tail (uA)", f"{name} effect (uA)", f"{name} reference (uA)"]
    return head


def margin_rows(results, corners, window):
    return [[corner["name"], "locked" if corner["locked"] else "measured only"]
            + opstudy.margin_cells(results[corner["name"]]["tail_ua"], window) for corner in corners]


def candidate_rows(candidates, corners, quoted, windows, startup_max, typical, measured_on=DRAWN):
    """Return a row of the candidate table for each candidate, the drawn cell first.

    measured_on names the row whose sizes signoff extracted, from which the signoff tails are scaled.
    """
    names = [corner["name"] for corner in corners]
    base = {name: candidates[measured_on][name]["tail_ua"] for name in names}
    edits = dict(CANDIDATES)
    rows = []
    for label, results in candidates.items():
        tails = {name: results[name]["tail_ua"] for name in names}
        row = [label, edit_text(edits[label]) if label in edits else "none"]
        for name in names:
            figures = results[name]
            row += [f"{figures['tail_ua']:.1f}", f"{figures['swing_v']:.3f}", f"{figures['startup_ns']:.0f}"]
        scaled = [value for _, _, value in scaled_signoff(tails, base, quoted)]
        least = min(saturation_margin(results[name]) for name in names)
        row += [f"{spread(tails):.1f}", f"{100 * spread(tails) / tails[typical]:.1f}", f"{max(scaled):.1f}",
                f"{min(scaled):.1f}", f"{least:.2f}"]
        misses = candidate_misses(results, candidates[measured_on], quoted, windows, startup_max, typical)
        row.append("met" if not misses else "; ".join(misses))
        rows.append(row)
    return rows


def meeting(candidates, quoted, windows, startup_max, typical, measured_on=DRAWN):
    """Return the candidates that meet every goal of the re-centring, narrowest spread first."""
    found = [label for label, results in candidates.items()
             if not candidate_misses(results, candidates[measured_on], quoted, windows, startup_max, typical)]
    return sorted(found, key=lambda label: spread({name: figures["tail_ua"]
                                                   for name, figures in candidates[label].items()}))


RUNNING = """\
You run the study from the top of the work tree, with `PDK_ROOT` set to the folder that holds `ihp-sg13g2`.

```
study/run_bias_op.py --jobs 3
```

The driver reads the corners and the limits from `signoff/spandiff.limits.toml` and the corners measured \
beside them from `signoff/measured_corners.toml` (`--measured`, or an empty name for none). It runs the \
cells as drawn at each corner, each other corner again with one setting taken from the typical corner, and \
each re-centring candidate at each corner, up to `--jobs` ngspice at a time. Each run uses ngspice in batch \
mode and one thread, in a new folder under the system temporary directory, which is removed after a good \
run and kept after a failed one. The driver prints the figures of each corner and exits with status 1, \
naming the target, when a target is missed at a locked corner, and also when ngspice fails, reports an \
error or leaves out a figure. It writes this file only when every run has finished. The unit tests of the \
driver are in `tests/test_run_bias_op.py`.

The tails that signoff measured after extraction are read from `study/signoff_tails.toml` (`--signoff`), \
with the sizes of XMN1, XMN2, XMNS and XR1 in the netlists that signoff extracted. The driver scales those \
tails from the row of the candidates table that has the same sizes, the cell as drawn or a candidate. It \
stops before any run when the file is missing or does not parse, when those sizes are of no row, and when \
a corner at which a tail is quoted is not run, so it needs the measured file. After a signoff run, you put \
its tails and the sizes that it extracted in that file."""

TESTBENCH = """\
`study/bias_op.sp` holds one cml_bias_1 (XBIAS) and one cml_buf_1 (XDUT) on VBN. A is at VDD and A_N 0.38 V \
below it, and both inputs follow VDD. The buffer has a ground of its own, whose 0 V source carries the tail \
current, and the bias cell has a VDD lead of its own. The deck includes a copy of cml_bias_1 in which the \
sources of XMN1, XMNS and XMNT are on ports of their own, so 0 V sources carry their currents without \
device-current probes. The copy is written into the run folder and the cell file is not changed. The swing \
is V(Y) minus V(Y_N), which is what each output swings between the two states of the buffer.

The operating point is taken with VDD held at the corner's supply. A transient then ramps VDD from 0 in \
100 ns and runs for {run_ns} ns, and the start-up time runs from the start of the ramp to the point where the \
tail current first reaches 90 % of its operating-point value."""

RESULT_ROWS = (
    ("Tail current", "tail_ua", "uA", ".1f"), ("Swing", "swing_v", "V", ".3f"),
    ("Tail node of the buffer", "tail_node_v", "V", ".4f"), ("Replica source T", "replica_t_v", "V", ".4f"),
    ("T minus the tail node", "t_offset_mv", "mV", ".2f"), ("VBN", "vbn_v", "V", ".3f"),
    ("Bias supply current", "bias_supply_ua", "uA", ".1f"), ("Reference current (XMN1)", "ref_ua", "uA", ".2f"),
    ("XMNS current", "mirror_ua", "uA", ".2f"), ("XMNT current", "replica_ua", "uA", ".2f"),
    ("nb", "nb_v", "V", ".3f"), ("TR", "tr_v", "V", ".3f"), ("Vdsat of XMNS", "xmns_vdsat_v", "V", ".3f"),
    ("Drop across XR1", "xr1_drop_v", "V", ".4f"), ("XR1", "xr1_ohm", "Ohm", ".0f"),
    ("gm/Id of XMP2", "mp2_gm_id", "1/V", ".1f"), ("Start-up time", "startup_ns", "ns", ".1f"),
)


ROW_MEANINGS = {"buf_tail": "one cml_buf_1 on one cml_bias_1, as in this deck",
                "bias_tail": "each of four cml_buf_1 on one cml_bias_1",
                "row_far_tail": "the buffer at the far end of cml_row, fed from the bias end",
                "converter_row_tail": "the buffer of cml_converter_row, fed from the bias end"}


def row_name(label):
    """Return the name of a row of the candidates table for use in a sentence."""
    if label == DRAWN:
        return "the cell as drawn"
    if label == FIRST:
        return "the first drawing"
    return f"the {label} candidate"


def signoff_path(signoff):
    return opstudy.shown_path(signoff["path"])


def margins_section(results, corners, windows, signoff, quoted, base=None, measured_on=DRAWN):
    """Return the lines of the tail margins section.

    base holds the figures of the row that signoff extracted, measured_on, against which the quoted
    tails are scaled to the cell as drawn when that row is another.
    """
    low, high = windows["tail_ua"]
    lines = ["## Tail margins", "",
             f"The tail window is {low:g} to {high:g} uA (the buf_tail row). The table gives the schematic tail of "
             "the cell as drawn at each corner and its margin to the nearer limit, in uA and in percent of that "
             "limit.", ""]
    lines += opstudy.table(["Corner", "Specification", "Tail (uA)", "Nearer limit (uA)", "Margin (uA)",
                            "Margin (% of the limit)"], margin_rows(results, corners, windows["tail_ua"]))
    rows = [[row, ROW_MEANINGS.get(row, ""), f"{windows[row][0]:g} to {windows[row][1]:g}"]
            for row in dict.fromkeys(row for row, _, _ in quoted)]
    if measured_on == DRAWN:
        drawing = "They are of the cell as drawn"
    else:
        changes = opstudy.signoff_drawing(signoff, BIAS)
        drawing = f"They are of {row_name(measured_on)} ({changes}), not of the cell as drawn,"
    lines += ["", f"The tails in the second table are signoff's, measured on the extracted netlists, quoted here from "
              f"`{signoff_path(signoff)}` and not run by this study. {drawing} and come from {signoff['run']}. "
              "Their rows are these, each with its window as the limits file or the project's configuration "
              "gives it:", ""]
    lines += opstudy.table(["Row", "Tail of", "Window (uA)"], rows) + [""]
    lines += opstudy.signoff_table(quoted, windows)
    if measured_on == DRAWN:
        return lines
    tails = {name: figures["tail_ua"] for name, figures in results.items()}
    scaled = scaled_signoff(tails, {name: figures["tail_ua"] for name, figures in base.items()}, quoted)
    lines += ["", f"Until signoff runs on the cell as drawn, the third table scales each of those tails by the "
              f"schematic tail of the cell as drawn over that of {row_name(measured_on)} at its corner, as the "
              "candidates table does.", ""]
    return lines + opstudy.signoff_table(scaled, windows, "Scaled to the cell as drawn (uA)")


def moves_section(results, factors, corners, typical):
    names = [corner["name"] for corner in corners]
    rest = [corner["name"] for corner in others(corners, typical)]
    lines = ["## What moves the tail", "", reference_paragraph(results, names), ""]
    lines += opstudy.table([f"From {typical['name']} to", "Absolute temperature (%)", "Drop across XR1 (%)", "XR1 (%)",
                            "Reference current (%)", "Tail current (%)"], reference_rows(results, corners, typical))
    lines += ["", "The next table splits the change of the tail along the copy from XMN1 to the tail.", ""]
    lines += opstudy.table(["Current ratio"] + names + [f"Change at {name}" for name in rest],
                           copy_rows(results, corners, typical))
    lines += ["", mirror_sentence(results, names), "",
              "Each other corner is run again with one of its settings taken from the typical corner and the rest "
              "held. The effect of that setting at the corner is the corner's own tail less the tail of that run. "
              "The resistor section sets every rppd of the deck, and the reference current shows what it does "
              "through XR1. The effects do not add up exactly to the change from the typical corner, because each "
              "setting acts on the others. VDD moves TR with it, since the inputs of the buffer and so its tail "
              "node follow VDD.", ""]
    lines += opstudy.table(factor_head(corners, typical), factor_rows(results, factors, corners, typical))
    return lines + ["", effect_sentence(results, factors, corners, typical)]


def reasons(misses):
    """Return the goals that misses name, each once, without their figures in parentheses."""
    return list(dict.fromkeys(miss.split(" (")[0] for miss in misses))


def signoff_range(results, base, quoted, windows):
    """Return the least and the greatest signoff tail scaled to results, each as (uA, row, corner, margin), the
    margin being to the lower limit of its row for the least and to the upper limit for the greatest."""
    tails = {name: figures["tail_ua"] for name, figures in results.items()}
    scaled = scaled_signoff(tails, {name: figures["tail_ua"] for name, figures in base.items()}, quoted)
    row, corner, value = min(scaled, key=lambda item: item[2])
    least = (value, row, corner, value - windows[row][0])
    row, corner, value = max(scaled, key=lambda item: item[2])
    return least, (value, row, corner, windows[row][1] - value)


def drawn_paragraphs(candidates, names, quoted, windows, startup_max, typical, measured_on=DRAWN):
    """Return two paragraphs: what is drawn and how it stands against the first drawing, then how the other
    candidates stand against it."""
    cell = {instance.name: instance for instance in opstudy.read_cell(BIAS).instances}
    lengths = {cell[name].l for name in NB_MIRROR}
    if len(lengths) == 1:
        mirror = f"the nb mirror ({listing(NB_MIRROR)}) at {microns(lengths.pop())} um"
    else:
        mirror = "the nb mirror with " + listing([f"{name} at {microns(cell[name].l)} um" for name in NB_MIRROR])
    ceiling = windows["tail_ua"][1] * (1 - RECENTRE_SHARE)
    base = candidates[measured_on]

    def greatest(label):
        tails = {name: candidates[label][name]["tail_ua"] for name in names}
        top = max(names, key=lambda name: tails[name])
        gap = ceiling - tails[top]
        return f"{tails[top]:.1f} uA ({top}), {abs(gap):.1f} uA {'under' if gap >= 0 else 'over'} the goal"

    def spread_of(label):
        return spread({name: candidates[label][name]["tail_ua"] for name in names})

    def missed(label):
        return candidate_misses(candidates[label], base, quoted, windows, startup_max, typical)

    # Cell as drawn
    drawn = candidates[DRAWN]
    sentences = [f"The cell is drawn with {mirror} and XR1 at {microns(cell['XR1'].l)} um."]
    top = f"Its greatest tail is {greatest(DRAWN)} of {ceiling:g} uA"
    if FIRST in candidates:
        top += (f", where that of the first drawing is {greatest(FIRST)}, and its spread over the corners is "
                f"{spread_of(DRAWN):.1f} uA against {spread_of(FIRST):.1f} uA for the first drawing")
    sentences.append(top + ".")
    least, most = signoff_range(drawn, base, quoted, windows)
    scaled = "" if measured_on == DRAWN else f", scaled from {row_name(measured_on)},"
    sentences.append(f"Its signoff tails{scaled} run from {least[0]:.1f} uA ({least[1]} at {least[2]}), "
                     f"{least[3]:.1f} uA above the lower limit, to {most[0]:.1f} uA ({most[1]} at {most[2]}), "
                     f"{most[3]:.1f} uA below the upper limit.")
    worst = min(names, key=lambda name: saturation_margin(drawn[name]))
    state = opstudy.region(drawn[worst]["tr_v"], drawn[worst]["xmns_vdsat_v"])
    sentences.append(f"XMNS is in {state} at every corner, with its least Vds/Vdsat "
                     f"{saturation_margin(drawn[worst]):.2f} at {worst}." if state == "saturation" else
                     f"XMNS is in triode at {worst} (Vds/Vdsat {saturation_margin(drawn[worst]):.2f}).")
    own = missed(DRAWN)
    sentences.append("The cell as drawn meets every goal of the re-centring." if not own else
                     f"The cell as drawn misses the goal: {'; '.join(reasons(own))}.")

    # Other candidates against it
    others = []
    wider = []
    for label in candidates:
        if label == DRAWN:
            continue
        goals = reasons(missed(label))
        if spread_of(label) >= spread_of(DRAWN):
            if not goals:
                wider.append(label)
        elif goals:
            others.append(f"The {label} candidate narrows the spread to {spread_of(label):.1f} uA and misses the "
                          f"goal ({'; '.join(goals)}).")
        else:
            least, most = signoff_range(candidates[label], base, quoted, windows)
            others.append(f"The {label} candidate narrows the spread to {spread_of(label):.1f} uA and meets every "
                          f"goal, with its signoff tails{'' if measured_on == DRAWN else ', scaled,'} from "
                          f"{least[0]:.1f} to {most[0]:.1f} uA.")
    if wider:
        many = len(wider) > 1
        others.append(f"The {listing(wider)} candidate{'s' if many else ''} meet{'' if many else 's'} every goal "
                      "with a wider spread.")
    return [" ".join(sentences), " ".join(others)] if others else [" ".join(sentences)]


def swing_spread(results):
    swings = [figures["swing_v"] for figures in results.values()]
    return 1000 * (max(swings) - min(swings))


def candidates_section(candidates, corners, quoted, windows, startup_max, typical, measured_on=DRAWN):
    names = [corner["name"] for corner in corners]
    low, high = windows["tail_ua"]
    ceiling = high * (1 - RECENTRE_SHARE)
    head = ["Candidate", "Edits"]
    for name in names:
        head += [f"{name} tail (uA)", f"{name} swing (V)", f"{name} start-up (ns)"]
    head += ["Spread (uA)", "Spread (% of typical)", "Greatest signoff tail, scaled (uA)",
             "Least signoff tail, scaled (uA)", "Least Vds/Vdsat of XMNS", "Goal"]
    found = meeting(candidates, quoted, windows, startup_max, typical, measured_on)
    if found:
        verdict = (f"Read from the table, the rows that meet every goal are, narrowest spread first, "
                   f"{listing(row_name(label) if label == DRAWN else label for label in found)}.")
    else:
        verdict = "No row meets every goal."
    swings = ""
    if FIRST in candidates:
        swings = (f" The swing spreads over {swing_spread(candidates[FIRST]):.0f} mV across the corners in the first "
                  f"drawing and over {swing_spread(candidates[DRAWN]):.0f} mV in the cell as drawn.")
    lines = ["## Re-centring candidates", "",
             f"The goal is every tail at most {ceiling:g} uA, {100 * RECENTRE_SHARE:g} % inside the upper limit, and "
             f"at least {low:g} uA, with the swing in its window, the start-up within {startup_max:g} ns and XMNS "
             "in saturation at every corner. Each candidate is a copy of the bias cell with the edits given, "
             "written into its run folder, and runs at every corner in this deck. The first drawing is the cell "
             "before its nb mirror was lengthened. A plain scale of every current, such as a longer XR1, moves "
             "every corner alike. The nb mirror rows set XMN1, XMN2 and XMNS to one length, and XR1 to a length "
             "that holds the typical tail near that of the first drawing. A longer mirror keeps closer to its "
             "ratio as TR moves, and needs more Vds to stay in saturation. The loads of the buffer are rppd and "
             "follow the resistor section as XR1 does, so a tail that follows XR1 holds the swing, and a row that "
             f"narrows the spread of the tail widens that of the swing.{swings}", "",
             "The signoff tails cannot be run on a copy, as the extracted netlists hold one drawing of the cell. "
             f"Each is scaled by the candidate's schematic tail over that of {row_name(measured_on)} at its corner, "
             "the drawing that signoff extracted, which assumes that the drop along a row takes the same share of "
             "the tail. The spread is the greatest tail less the least over the corners.", ""]
    lines += opstudy.table(head, candidate_rows(candidates, corners, quoted, windows, startup_max, typical,
                                                measured_on))
    lines += ["", verdict]
    for text in drawn_paragraphs(candidates, names, quoted, windows, startup_max, typical, measured_on):
        lines += ["", text]
    return lines


def write_report(path, corners, results, factors, candidates, windows, startup_max, misses, measured, run,
                 signoff=None):
    """Write the Markdown report of one run through a .part file.

    windows holds the swing and tail windows and the window of each row of the quoted signoff tails.
    signoff holds the signoff tails and the sizes that signoff extracted, those of the signoff tails file
    when None.
    """
    signoff = signoff or opstudy.load_signoff()
    typical = typical_corner(corners)
    names = [corner["name"] for corner in corners]
    quoted = opstudy.signoff_tails(names, tails=signoff["tails"])
    measured_on = signoff_row(signoff["extracted"])
    tail, replica = opstudy.instance(BUFFER, "XM3"), opstudy.instance(BIAS, "XMNT")
    lines = ["# cml_bias_1 operating-point study", "", opstudy.run_sentence(run), "",
             DESIGN.format(replica=replica.ng, tail=tail.ng), "",
             replica_paragraph(results[typical["name"]], tail.l), ""]

    lines += ["## Testbench", "", TESTBENCH.format(run_ns=RUN_NS), ""]
    lines += opstudy.corner_table(corners) + ["", opstudy.corner_sentence(corners), ""]
    lines += ["## Running the study", "", RUNNING, ""]

    # Targets
    swing, window = windows["swing_v"], windows["tail_ua"]
    lines += ["## Targets", ""]
    lines += opstudy.table(["Target", "Limit", "Source"], [
        ["Tail current at every corner", f"{window[0]:g} to {window[1]:g} uA", "the buf_tail row of the limits file"],
        ["Swing at every corner", f"{swing[0]:g} to {swing[1]:g} V", "the buf_swing row of the limits file"],
        ["Swing at the typical corner", f"{TYPICAL_SWING[0]:g} to {TYPICAL_SWING[1]:g} V",
         "near 0.36 V (spandiff architecture, Cells of the first release)"],
        ["Slow-to-typical ratio of the tail current", f"at most {RATIO_MAX:g}",
         "spandiff architecture, Cells of the first release"],
        ["T against the tail node of the buffer", f"within {T_OFFSET_MAX_MV:g} mV",
         "the replica held at the tail's drain voltage (spandiff architecture, Cells of the first release)"],
        ["Start-up time", f"at most {startup_max:g} ns", "the bias_startup row of the limits file"],
    ])

    # Results
    lines += ["", "## Results", ""]
    lines += opstudy.table(["Figure"] + names,
                           [[f"{label} ({unit})"] + [format(results[name][key], spec) for name in names]
                            for label, key, unit, spec in RESULT_ROWS])
    base = results[typical["name"]]
    ratios = listing([f"{tail_ratio(base, results[corner['name']]):.3f} at {corner['name']}"
                      for corner in others(corners, typical)])
    lines += ["", f"The ratio of the tail current to that of {typical['name']} is {ratios}. The ratio target "
              f"applies at {listing(slow_corners(corners))}.", ""]
    if misses:
        lines += ["The run misses these targets at locked corners:", ""] + [f"- {miss}" for miss in misses] + [""]
    if measured:
        lines += ["The run misses these targets at corners measured only:", ""] + [f"- {miss}" for miss in measured]
        lines += [""]
    if not misses and not measured:
        lines += ["Every corner meets every target.", ""]
    elif not misses:
        lines += ["Every locked corner meets every target.", ""]

    lines += margins_section(results, corners, windows, signoff, quoted, candidates.get(measured_on), measured_on)
    lines += [""] + moves_section(results, factors, corners, typical) + [""]
    lines += candidates_section(candidates, corners, quoted, windows, startup_max, typical["name"], measured_on)
    opstudy.write_through(path, lines)


# Driver

def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    options = opstudy.study_options(arguments, "Operating point, start-up and tail of cml_bias_1 feeding cml_buf_1 "
                                    "at every corner.", LIMITS, REPORT, measured=MEASURED,
                                    signoff=opstudy.SIGNOFF)
    start = time.monotonic()

    try:
        pdk_root = opstudy.kit_root()
        corners, windows, startup_max = load_limits(options.limits, options.measured or None)
        typical = typical_corner(corners)
        slow_corners(corners)
        signoff = opstudy.load_signoff(options.signoff)
        quoted = opstudy.signoff_tails([corner["name"] for corner in corners], tails=signoff["tails"])
        goals = dict(windows, **opstudy.tail_windows(options.limits, rows=[row for row, _, _ in quoted]))

        # Check the copies first
        for _, edits in CANDIDATES:
            candidate_copy(edits)
            edit_text(edits)
        measured_on = signoff_row(signoff["extracted"])
        say(f"signoff tails from {signoff['run']}, on the sizes of {row_name(measured_on)}")
        version = ngspice_version(options.ngspice)

        runs = study_runs(corners, typical, options.ngspice, pdk_root)
        names = ", ".join(corner["name"] + ("" if corner["locked"] else " (measured only)") for corner in corners)
        say(f"{version}, {len(corners)} corners ({names}), {len(runs)} runs on {options.jobs} jobs")
        done = opstudy.execute(runs, options.jobs, run_label, say)
        results, factors, candidates = gather(done, corners)
        for corner in corners:
            report(corner["name"], results[corner["name"]])

        misses, measured = opstudy.split_misses(corner_misses(corners, results, windows, startup_max, typical),
                                                corners)
        for corner in others(corners, typical):
            say(f"ratio of the tail current at {corner['name']} to {typical['name']} "
                f"{tail_ratio(results[typical['name']], results[corner['name']]):.4f}")
        for label in meeting(candidates, quoted, goals, startup_max, typical["name"], measured_on):
            say(f"{row_name(label)} meets every goal of the re-centring")
        run = opstudy.run_facts("study/run_bias_op.py", arguments, version, len(runs), options.jobs, start)
        write_report(options.report, corners, results, factors, candidates, goals, startup_max, misses, measured, run,
                     signoff)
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
