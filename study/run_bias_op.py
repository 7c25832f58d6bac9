#!/usr/bin/env python3
# cml_bias_1 operating-point study

import argparse
import datetime
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from spandiff.char.spice import ngspice_version  # noqa: E402
from study import opstudy  # noqa: E402
from study.opstudy import BIAS, BUFFER, LIMITS, StudyError, number  # noqa: E402

DECK = ROOT / "study" / "bias_op.sp"
REPORT = ROOT / "study" / "bias_op.md"
SENSE = ("XMN1", "XMNS", "XMNT")

BUFFER_FIGURES = ("tail_ua", "swing_v", "tail_node_v")
BIAS_FIGURES = ("vbn_v", "replica_t_v", "t_offset_mv", "bias_supply_ua", "ref_ua")
REFERENCE_FIGURES = ("xr1_drop_v", "xr1_ohm", "mp2_gm_id")
COPY_FIGURES = ("mirror_ua", "replica_ua", "nb_v", "tr_v")
FIGURES = BUFFER_FIGURES + BIAS_FIGURES + REFERENCE_FIGURES + COPY_FIGURES + ("startup_ns",)

# Study targets
RATIO_MAX = 1.12
TYPICAL_SWING = (0.35, 0.39)
T_OFFSET_MAX_MV = 5.0
TYPICAL_MOS = "mos_tt"
SLOW_MOS = "mos_ss"
RUN_NS = 2000


# Corners and limits

def load_limits(path=LIMITS):
    """Return the corners, the swing and tail windows, and the start-up limit of the limits file."""
    corners, specs = opstudy.load_limits(path, ("buf_swing", "buf_tail", "bias_startup"))
    windows = {"swing_v": opstudy.window(specs, "buf_swing", path),
               "tail_ua": opstudy.window(specs, "buf_tail", path)}
    startup_max = number(specs["bias_startup"], "max", f"{path}: spec row bias_startup")
    return corners, windows, startup_max


def corner_pair(corners):
    """Return the names of the typical and the slow corner."""
    names = []
    for mos in (TYPICAL_MOS, SLOW_MOS):
        found = [corner["name"] for corner in corners if corner["mos"] == mos]
        if len(found) != 1:
            raise StudyError(f"the limits file has {len(found)} corners with {mos}, and the study needs one")
        names.append(found[0])
    return tuple(names)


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


def tail_ratio(typical, slow):
    """Return the slow-to-typical ratio of the tail current."""
    if typical["tail_ua"] <= 0:
        raise StudyError(f"the typical tail current is {typical['tail_ua']:g} uA")
    return slow["tail_ua"] / typical["tail_ua"]


def judge_ratio(ratio):
    if ratio > RATIO_MAX:
        return [f"tail_ratio {ratio:.4g} is above {RATIO_MAX:g}"]
    return []


# Runs

def run_corner(corner, ngspice, pdk_root):
    """Run the deck at one corner in a fresh folder and return its figures."""
    if not BUFFER.is_file():
        raise StudyError(f"{BUFFER}: no such file")
    sense, _ = opstudy.sense_copy(BIAS, SENSE)
    files = {BUFFER.name: BUFFER.read_text(), "cml_bias_1_sense.spice": sense}
    return opstudy.run_corner("bias_op", DECK, files, corner, ngspice, pdk_root, parse_output)


def report(figures):
    print(f"  {'figure':<20} {'value':>10}")
    for name in FIGURES:
        print(f"  {name:<20} {figures[name]:>10.4g}")


# Report

DESIGN = """\
cml_bias_1 sets VBN, the tail gate of cml_buf_1. This study gives the operating point and the start-up \
of the bias cell at the two corners of the specification, with one cml_buf_1 on VBN, on the schematics \
`cells/cml_bias_1.spice` and `cells/cml_buf_1.spice`. `study/run_bias_op.py` writes this file on each run.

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


def ratio_paragraph(typical, slow, temperatures):
    """Return the paragraph on the change of the reference current from the typical to the slow corner."""
    absolute = percent(temperatures[1] + 273.15, temperatures[0] + 273.15)
    drop = percent(slow["xr1_drop_v"], typical["xr1_drop_v"])
    resistor = percent(slow["xr1_ohm"], typical["xr1_ohm"])
    reference = percent(slow["ref_ua"], typical["ref_ua"])
    tail = percent(slow["tail_ua"], typical["tail_ua"])
    return (
        "The reference current is the drop across XR1 divided by its resistance, and that drop is the "
        "difference between the gate-source voltages of XMP1 and XMP2. XMP2 works in moderate inversion "
        f"(gm/Id {typical['mp2_gm_id']:.1f} /V at the typical corner and {slow['mp2_gm_id']:.1f} /V at the "
        "slow one). In weak inversion the difference would follow absolute temperature, which rises by "
        f"{absolute:.1f} % from the typical to the slow corner. Here the drop changes by {drop:+.1f} % and XR1 "
        f"by {resistor:+.1f} %, so the reference current changes by {reference:+.1f} %. The tail current "
        f"changes by {tail:+.1f} %, and the table splits that change along the copy from XMN1 to the tail.")


def copy_rows(typical, slow):
    rows = []
    for label, numerator, denominator in COPY_STEPS:
        ratios = [figures[numerator] / figures[denominator] for figures in (typical, slow)]
        rows.append([label, f"{ratios[0]:.3f}", f"{ratios[1]:.3f}", f"{percent(ratios[1], ratios[0]):+.1f} %"])
    rows.append(["Reference current (uA)", f"{typical['ref_ua']:.2f}", f"{slow['ref_ua']:.2f}",
                 f"{percent(slow['ref_ua'], typical['ref_ua']):+.1f} %"])
    rows.append(["Tail current (uA)", f"{typical['tail_ua']:.1f}", f"{slow['tail_ua']:.1f}",
                 f"{percent(slow['tail_ua'], typical['tail_ua']):+.1f} %"])
    return rows


def mirror_sentence(typical, slow):
    return (
        f"XMNS has its drain at TR ({typical['tr_v']:.3f} V at the typical corner and {slow['tr_v']:.3f} V at "
        f"the slow one), while XMN1 has its drain at nb ({typical['nb_v']:.3f} V and {slow['nb_v']:.3f} V).")


RESULT_ROWS = (
    ("Tail current", "tail_ua", "uA", ".1f"), ("Swing", "swing_v", "V", ".3f"),
    ("Tail node of the buffer", "tail_node_v", "V", ".4f"), ("Replica source T", "replica_t_v", "V", ".4f"),
    ("T minus the tail node", "t_offset_mv", "mV", ".2f"), ("VBN", "vbn_v", "V", ".3f"),
    ("Bias supply current", "bias_supply_ua", "uA", ".1f"), ("Reference current (XMN1)", "ref_ua", "uA", ".2f"),
    ("XMNS current", "mirror_ua", "uA", ".2f"), ("XMNT current", "replica_ua", "uA", ".2f"),
    ("nb", "nb_v", "V", ".3f"), ("TR", "tr_v", "V", ".3f"),
    ("Drop across XR1", "xr1_drop_v", "V", ".4f"), ("XR1", "xr1_ohm", "Ohm", ".0f"),
    ("gm/Id of XMP2", "mp2_gm_id", "1/V", ".1f"), ("Start-up time", "startup_ns", "ns", ".1f"),
)


def write_report(path, corners, results, pair, windows, startup_max, misses, version, date):
    """Write the Markdown report of one run."""
    typical, slow = results[pair[0]], results[pair[1]]
    ratio = tail_ratio(typical, slow)
    temperatures = [next(c["temp"] for c in corners if c["name"] == name) for name in pair]
    tail, replica = opstudy.instance(BUFFER, "XM3"), opstudy.instance(BIAS, "XMNT")
    design = DESIGN.format(replica=replica.ng, tail=tail.ng)
    lines = ["# cml_bias_1 operating-point study", "", design, "", replica_paragraph(typical, tail.l), "",
             ratio_paragraph(typical, slow, temperatures), ""]
    lines += opstudy.table(["Current ratio", pair[0], pair[1], "Change"], copy_rows(typical, slow))
    lines += ["", mirror_sentence(typical, slow), ""]

    # Testbench
    lines += [
        "## Testbench", "",
        "`study/bias_op.sp` holds one cml_bias_1 (XBIAS) and one cml_buf_1 (XDUT) on VBN. A is at VDD and "
        "A_N 0.38 V below it, and both inputs follow VDD. The buffer has a ground of its own, whose 0 V source "
        "carries the tail current, and the bias cell has a VDD lead of its own. The deck includes a copy of "
        "cml_bias_1 in which the sources of XMN1, XMNS and XMNT are on ports of their own, so 0 V sources "
        "carry their currents without device-current probes. The copy is written into the run folder and "
        "the cell file is not changed. The swing is V(Y) minus V(Y_N), which is what each output swings "
        "between the two states of the buffer.", "",
        "The operating point is taken with VDD held at the corner's supply. A transient then ramps VDD from 0 "
        f"in 100 ns and runs for {RUN_NS} ns, and the start-up time runs from the start of the ramp to the "
        "point where the tail current first reaches 90 % of its operating-point value.", "",
    ]
    lines += opstudy.table(["Corner", "MOS section", "Resistor section", "VDD (V)", "Temperature (C)"],
                           [[c["name"], c["mos"], c["res"], f"{c['vdd']:.2f}", f"{c['temp']:g}"] for c in corners])

    # Running
    lines += [
        "", "## Running the study", "",
        "You run the study from the top of the work tree, with `PDK_ROOT` set to the folder that holds "
        "`ihp-sg13g2`.", "", "```", "study/run_bias_op.py", "```", "",
        "The driver reads the corners and the limits from `signoff/spandiff.limits.toml`. Each corner runs "
        "with ngspice in batch mode and one thread, in a new folder under the system temporary directory, "
        "which is removed after a good run and kept after a failed one. The driver prints the figures of "
        "each corner and exits with status 1, naming the target, when a target is missed, and also when "
        "ngspice fails, reports an error or leaves out a figure. It rewrites this file when every corner "
        "has run. The unit tests of the driver are in `tests/test_run_bias_op.py`.", "",
    ]

    # Targets
    swing, tail = windows["swing_v"], windows["tail_ua"]
    lines += ["## Targets", ""]
    lines += opstudy.table(["Target", "Limit", "Source"], [
        ["Tail current at both corners", f"{tail[0]:g} to {tail[1]:g} uA", "the buf_tail row of the limits file"],
        ["Swing at both corners", f"{swing[0]:g} to {swing[1]:g} V", "the buf_swing row of the limits file"],
        ["Swing at the typical corner", f"{TYPICAL_SWING[0]:g} to {TYPICAL_SWING[1]:g} V",
         "near 0.36 V (spandiff architecture, Cells of the first release)"],
        ["Slow-to-typical ratio of the tail current", f"at most {RATIO_MAX:g}",
         "spandiff architecture, Cells of the first release"],
        ["T against the tail node of the buffer", f"within {T_OFFSET_MAX_MV:g} mV",
         "the replica held at the tail's drain voltage (spandiff architecture, Cells of the first release)"],
        ["Start-up time", f"at most {startup_max:g} ns", "the bias_startup row of the limits file"],
    ])

    # Results
    lines += ["", "## Results", "", f"Run on {date} with {version} and the PSP 103.6 models of the kit.", ""]
    lines += opstudy.table(["Figure"] + list(pair),
                           [[f"{label} ({unit})"] + [format(results[name][key], spec) for name in pair]
                            for label, key, unit, spec in RESULT_ROWS])
    lines += ["", f"The slow-to-typical ratio of the tail current is {ratio:.3f}.", ""]
    if misses:
        lines += ["The run misses these targets:", ""] + [f"- {miss}" for miss in misses]
    else:
        lines += ["Both corners meet every target."]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Operating point and start-up of cml_bias_1 feeding cml_buf_1.")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable (default: ngspice)")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file with the corners")
    parser.add_argument("--report", default=str(REPORT), help="Markdown report to write (default: study/bias_op.md)")
    options = parser.parse_args(argv)

    try:
        pdk_root = opstudy.kit_root()
        corners, windows, startup_max = load_limits(options.limits)
        pair = corner_pair(corners)
        version = ngspice_version(options.ngspice)
        print(f"bias_op: {version}, {len(corners)} corners")

        results = {}
        misses = []
        for corner in corners:
            print(f"bias_op: running {corner['name']} ({corner['mos']}, {corner['res']}, "
                  f"{corner['vdd']:g} V, {corner['temp']:g} C)", flush=True)
            figures = run_corner(corner, options.ngspice, pdk_root)
            report(figures)
            results[corner["name"]] = figures
            misses += [f"{corner['name']}: {miss}"
                       for miss in judge(figures, windows, startup_max, corner["name"] == pair[0])]

        ratio = tail_ratio(results[pair[0]], results[pair[1]])
        print(f"bias_op: slow-to-typical ratio of the tail current {ratio:.4f}")
        misses += judge_ratio(ratio)
        write_report(options.report, corners, results, pair, windows, startup_max, misses, version,
                     datetime.date.today().isoformat())
        print(f"bias_op: wrote {options.report}")
    except StudyError as error:
        print(f"bias_op: FAIL {error}")
        return 1

    for miss in misses:
        print(f"bias_op: MISS {miss}")
    print(f"bias_op: {'FAIL' if misses else 'PASS'}, {len(misses)} targets missed")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
