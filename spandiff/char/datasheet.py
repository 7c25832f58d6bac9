# Datasheet writer

import datetime

ROWS = (
    ("Single-ended swing", "V", "swing", "buf_swing", 3),
    ("Tail current", "uA", "tail", "buf_tail", 1),
    ("Delay, slower edge", "ps", "delay_ps", "buf_delay", 2),
    ("Toggle rate", "GHz", "toggle_ghz", "buf_toggle", 2),
    ("Supply current", "uA", "supply", None, 1),
)
TERM_ROWS = (
    ("Line resistance to VDD, worse line", "Ohm", "worse_ohm", "term_ohm", 3),
    ("Mismatch between the lines", "%", "mismatch_pct", "term_match", 3),
)
ROW_ROWS = (
    ("Tail current of a lone buffer", "uA", "lone_tail_ua", None, 1),
    ("Tail current of the buffer next to the bias cell", "uA", "near_tail_ua", None, 1),
    ("Tail current of the far buffer", "uA", "far_tail_ua", "row_far_tail", 1),
    ("Fall from the near to the far buffer", "%", "tail_drop_pct", None, 2),
    ("Far buffer with the near one forced to 460 uA", "uA", "far_tail_at_limit_ua", None, 1),
    ("Fall then", "%", "tail_drop_at_limit_pct", None, 2),
)
TO_CMOS_ROWS = (
    ("Delay into one sg13g2_buf_1 input plus 5 fF, slower edge", "ps", "delay_ps", "to_cmos_delay", 2),
    ("Duty cycle at 1 GHz", "%", "duty_pct", "to_cmos_duty", 2),
    ("Supply current at 1 GHz", "uA", "supply_ua", "to_cmos_supply", 1),
    ("Output slew into four sg13g2_buf_1 inputs plus 5 fF over that of sg13g2_buf_1, worse edge", "",
     "slew_ratio", "to_cmos_drive", 3),
    ("Toggle rate", "GHz", "toggle_ghz", "to_cmos_toggle", 2),
    ("Supply current at DC, A low and A high", "uA", "static_ua", None, 1),
    ("Input capacitance of A, charge over swing", "fF", "cin_ff", None, 2),
)
KIT_ROWS = (
    ("Delay into one sg13g2_buf_1 input plus 5 fF, slower edge", "ps", "delay_ps", "kit_delay_ps", 2),
    ("Output slew into four sg13g2_buf_1 inputs plus 5 fF, slower edge", "ps", "slew_ps", "ref_slew_ps", 2),
    ("Supply current at 1 GHz", "uA", "supply_ua", "kit_supply_ua", 1),
    ("Input capacitance of A", "fF", "cin_ff", "kit_cin_ff", 2),
)
TO_CML_ROWS = (
    ("Delay into one cml_buf_1 plus 5 fF, slower edge", "ps", "delay_ps", "to_cml_delay", 2),
    ("Skew between Y and Y_N, worse edge", "ps", "skew_ps", "to_cml_skew", 2),
    ("Single-ended swing", "V", "swing", "to_cml_swing", 3),
    ("Least tail current during an edge over the settled one, worse edge", "", "tail_dip", "to_cml_tail_dip", 3),
    ("Input capacitance of A over that of sg13g2_buf_1", "", "cin_ratio", "to_cml_load", 3),
    ("Toggle rate", "GHz", "toggle_ghz", "to_cml_toggle", 2),
    ("Tail current of the output stage at DC, A low and A high", "uA", "tail", None, 1),
    ("Supply current at 1 GHz", "uA", "supply_ua", None, 1),
    ("Input capacitance of A, charge over swing", "fF", "cin_ff", None, 2),
)
TO_CML_KIT_ROWS = (
    ("Delay, slower edge", "ps", "delay_ps", "kit_delay_ps", 2),
    ("Supply current at 1 GHz", "uA", "supply_ua", "kit_supply_ua", 1),
    ("Input capacitance of A", "fF", "cin_ff", "kit_cin_ff", 2),
)
BIAS_ROWS = (
    ("Tail current of each buffer", "uA", "tail", "bias_tail", 1),
    ("VBN", "V", "vbn_v", None, 4),
    ("Start-up time, slowest buffer", "ns", "startup_ns", "bias_startup", 1),
    ("Bias cell supply current", "uA", "supply_ua", None, 1),
)


def limit_text(spec):
    if spec is None:
        return ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def value(result, key, digits):
    """Return the text of one figure; a figure printed twice shows its range."""
    if key in ("swing", "tail", "supply"):
        low, high = result["buf"][f"{key}_low_{'v' if key == 'swing' else 'ua'}"], \
            result["buf"][f"{key}_high_{'v' if key == 'swing' else 'ua'}"]
        if round(low, digits) == round(high, digits):
            return f"{low:.{digits}f}", low
        return f"{low:.{digits}f} to {high:.{digits}f}", low
    if key == "delay_ps":
        number = result["buf"]["delay_ps"]
        return f"{number:.{digits}f} ({result['buf']['delay_edge']})", number
    number = result[key]
    return f"{number:.{digits}f}", number


def bias_value(result, key, digits):
    """Return the text of one figure of the bias bench; the tail current shows its range over the buffers."""
    bias = result["bias"]
    if key == "tail":
        low, high = bias["tail_low_ua"], bias["tail_high_ua"]
        if round(low, digits) == round(high, digits):
            return f"{low:.{digits}f}", low
        return f"{low:.{digits}f} to {high:.{digits}f}", low
    return f"{bias[key]:.{digits}f}", bias[key]


def section_value(section):
    """Return a reader of plain figures from one section of a result, such as "term" or "row"."""
    def read(result, key, digits):
        number = result[section][key]
        return f"{number:.{digits}f}", number
    return read


def to_cmos_value(result, key, digits):
    """Return the text of one figure of cml_to_cmos_1; a slower or worse edge is named."""
    figures = result["to_cmos"]
    if key == "static_ua":
        low, high = min(figures[key]), max(figures[key])
        return f"{low:.{digits}f} to {high:.{digits}f}", low
    number = figures[key]
    edge = {"delay_ps": "delay_edge", "slew_ratio": "slew_ratio_edge"}.get(key)
    if edge:
        return f"{number:.{digits}f} ({figures[edge]})", number
    return f"{number:.{digits}f}", number


def to_cml_value(result, key, digits):
    """Return the text of one figure of cmos_to_cml_1; a figure of two outputs or states shows its range, and a
    worse edge is named."""
    figures = result["to_cml"]
    if key in ("swing", "tail"):
        pair = ((figures["swing_low_v"], figures["swing_high_v"]) if key == "swing"
                else (figures["tail_low_ua"], figures["tail_high_ua"]))
        low, high = min(pair), max(pair)
        if round(low, digits) == round(high, digits):
            return f"{low:.{digits}f}", low
        return f"{low:.{digits}f} to {high:.{digits}f}", low
    number = figures[key]
    edge = {"delay_ps": "delay_edge", "skew_ps": "skew_edge", "tail_dip": "tail_dip_edge"}.get(key)
    if edge:
        return f"{number:.{digits}f} ({figures[edge]})", number
    return f"{number:.{digits}f}", number


def change(schematic, extracted):
    """Return the change from the schematic to the extracted value; none where the schematic's is zero."""
    if schematic == 0:
        return "none" if extracted == 0 else "from zero"
    return f"{100 * (extracted / schematic - 1):+.1f} %"


def table(corners, specs, results, rows, text_of):
    """Return the lines of one table of figures, schematic and extracted at each corner."""
    header = ["Figure", "Unit", "Limit"]
    for corner in corners:
        header += [f"{corner} schematic", f"{corner} extracted", "change"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for label, unit, key, row, digits in rows:
        spec = specs.get(row) if row else None
        limit = limit_text(spec)
        if row and f"{row}_typ" in specs:
            typical = specs[f"{row}_typ"]
            limit += f" ({limit_text(typical)} at {', '.join(typical.get('corners', []))})"
        cells = [label, unit, limit]
        for corner in corners:
            schematic_text, schematic = text_of(results["schematic"][corner], key, digits)
            extracted_text, extracted = text_of(results["extracted"][corner], key, digits)
            moved = f"{extracted - schematic:+.{digits}f} points" if unit == "%" else change(schematic, extracted)
            cells += [schematic_text, extracted_text, moved]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


BUDGETS = {
    "area_um2": ("Cell area", lambda value: f"{value:.2f} um²", lambda limit: f"{limit:g} um²"),
    "toggle_kept": ("Extracted toggle rate over the schematic one", lambda value: f"{100 * value:.2f} %",
                    lambda limit: f"{100 * limit:g} %"),
    "delay_growth": ("Extracted delay over the schematic one, slower edges", lambda value: f"{value:.4f} times",
                     lambda limit: f"{limit:g} times"),
}
LARGEST = 3


def kit_lines(corners, results, layout, cell, kit, section, rows):
    """Return the table that sets a cell beside a kit cell, extracted, from the same runs.

    Each row names the figure of the cell and that of the kit cell in one section of the results.
    """
    header = ["Figure", "Unit"]
    for corner in corners:
        header += [f"{cell} {corner}", f"{kit} {corner}"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    area = layout["kit"]
    lines.append("| Area | um² | " + " | ".join(f"{area[cell]:.2f} | {area[kit]:.2f}" for _ in corners) + " |")
    for label, unit, ours, theirs, digits in rows:
        cells = [label, unit]
        for corner in corners:
            figures = results["extracted"][corner][section]
            cells += [f"{figures[ours]:.{digits}f}", f"{figures[theirs]:.{digits}f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def budget_text(row):
    """Return the label, the value and the rule of one layout budget as text."""
    label, value_text, limit_text = BUDGETS[row["figure"]]
    return label, value_text(row["value"]), f"{'at least' if row['at_least'] else 'at most'} {limit_text(row['limit'])}"


def layout_lines(layout, cell):
    """Return the lines of the layout section: area, wiring capacitance of the outputs and the budgets."""
    lines = [
        "## Layout",
        "",
        f"The area of {cell} is taken from the SIZE line of its LEF abstract ({layout['width_um']:g} x "
        f"{layout['height_um']:g} um). The wiring capacitance of a net is the sum of the extracted capacitors "
        f"with one terminal on it. The table also gives the largest parts of it by the net at the other "
        f"terminal. The schematic has no wiring capacitors.",
        "",
        "| Net | Schematic (fF) | Extracted (fF) | Largest other nets, extracted (fF) |",
        "|---|---|---|---|",
    ]
    shorted = []
    for net, extracted in layout["wiring"]["extracted"].items():
        schematic = layout["wiring"]["schematic"][net]
        largest = list(extracted["split_ff"].items())[:LARGEST]
        lines.append(f"| {net} | {schematic['total_ff']:.3f} | {extracted['total_ff']:.3f} | "
                     + ", ".join(f"{other} {value:.3f}" for other, value in largest) + " |")
        shorted += [f"{name} on {net}" for name in extracted["shorted"]]
    lines.append("")
    if shorted:
        lines += [f"The extracted netlist also has capacitors from a net to itself ({', '.join(shorted)}), "
                  f"which count zero.", ""]
    lines += [
        "The layout loss compares the extracted toggle rate and delay with the schematic ones at each corner. "
        "A missed budget does not fail the characterisation, and the run prints it at its end.",
        "",
        "| Budget | Corner | Value | Limit | Result |",
        "|---|---|---|---|---|",
    ]
    for row in layout["budgets"]:
        label, value, rule = budget_text(row)
        lines.append(f"| {label} | {row['corner'] or 'any'} | {value} | {rule} | {'met' if row['met'] else 'missed'} |")
    lines.append("")
    return lines


def built_text(built):
    """Return when the extracted netlists were written, once when both dates agree."""
    if len(set(built.values())) == 1:
        return next(iter(built.values()))
    return " and ".join(f"{date} ({cell})" for cell, date in built.items())


CORNER_TEXT = [
    "The windows are met at the locked corners only. The tail current that cml_bias_1 sets rises with "
    "temperature and falls with the rppd section, and each corner pairs the two so that they partly cancel. "
    "At other pairings the windows are missed: with typical MOS at -40 C the tail current and swing of "
    "cml_buf_1 fall below their windows, with slow MOS at 1.08 V and -40 C both CML swings fall further and "
    "cml_to_cmos_1 is slower than to_cmos_delay allows, and with fast MOS at 1.32 V and 125 C the tail "
    "current and both CML swings rise above their windows and cml_to_cmos_1 draws more than to_cmos_supply "
    "allows.",
    "",
]

MISMATCH_TEXT = [
    "Every figure is taken without device mismatch. With the kit's mismatch models the tail current that "
    "cml_bias_1 sets differs between dice enough that the swing of cml_buf_1 falls below the floor of "
    "buf_swing on many dice at the typical corner, and the two lines of cml_term_50 differ by more than 1 % "
    "on some.",
    "",
]


def measured_text(measured):
    """Return the sentence that names the corners measured beyond the locked specification."""
    if not measured:
        return []
    names = " and ".join(measured)
    if len(measured) == 1:
        return [f"The corner {names} is measured but is not yet in the locked specification.", ""]
    return [f"The corners {names} are measured but are not yet in the locked specification.", ""]


def render(corners, specs, results, run, layout, image=None, measured=()):
    """Return the datasheet in Markdown; measured names the corners that are not locked."""
    lines = [
        "# cml_buf_1, cml_to_cmos_1, cmos_to_cml_1, cml_bias_1 and cml_term_50 datasheet",
        "",
        f"This file is generated by `{run['command']}` (`make char`). Do not edit it.",
        f"It was made on {run['date']} from the extracted netlists that `signoff extract` wrote on "
        f"{built_text(run['built'])}, with {run['ngspice']}. The run took {run['seconds']:.0f} s with "
        f"{run['jobs']} ngspice runs at a time.",
        "",
        *measured_text(measured),
        *CORNER_TEXT,
        "## Conditions",
        "",
        *MISMATCH_TEXT,
        "The buffer under test is driven through two cml_buf_1 stages from ideal sources with a 0.38 V "
        "differential swing at CML levels, and it drives one cml_buf_1. Every output carries 5 fF more. "
        "The drivers and the load are extracted wherever the cell under test is.",
        "",
        "Every buffer figure is taken with VBN from one cml_bias_1, which feeds all four buffers of the "
        "bench. The schematic columns use the schematics of both cells, and the extracted columns use the "
        "extracted netlists of both.",
        "",
        "Swing, tail current and supply current are DC values at both input states. The delay runs from "
        "the input's differential crossing to the output's at the first edge after DC, and the slower of "
        "the rising and the falling edge is given. The toggle rate is the highest frequency of a "
        "square-wave input at which both outputs still reach 80 % of their DC swing. It is measured over "
        "the last two periods after 10 ns of toggling, and VBN, which falls by a few millivolts once the "
        "tails switch, has then recovered only in part, which gives a rate a little below the settled one.",
        "",
        "The figures of cml_bias_1 come from a bench in which one cml_bias_1 feeds four cml_buf_1 with A "
        "held high, each buffer on a ground of its own so that its tail current is measured. The tail "
        "currents, VBN and the bias cell's supply current (the current drawn from VDD less the four tails) "
        "are operating-point values. The start-up time runs from the start of a 100 ns ramp of VDD from "
        "0 V to the first time that a buffer's tail current reaches 90 % of its settled value, and the "
        "slowest of the four buffers is given.",
        "",
        "Each line of cml_term_50 draws its rated 8 mA from an ideal source, and its resistance is the "
        "voltage from VDD to the line over that current. The worse line is the one farther from the middle "
        "of the term_ohm window, and the mismatch is the difference of the two lines over their mean, which "
        "without device mismatch shows only what the drawing makes.",
        "",
        "cml_row is one cml_bias_1, three cml_buf_1 and one cml_term_50 side by side, with its supplies "
        "labelled on the bias cell only. Its extracted netlist carries the resistance of the rails, so the "
        "row is fed from its bias end. Every buffer has A held high, and the termination draws no line "
        "current. A lone buffer on the same VBN, on a ground of its own, gives the load resistance as its "
        "static swing over its tail current, and the tail current of a buffer in the row is its static "
        "swing over that resistance. The last two rows force VBN until the buffer next to the bias cell "
        "carries 460 uA, the current at which the feed budget counts a buffer.",
        "",
        "cml_to_cmos_1 is driven at 1 GHz through two cml_buf_1 stages, fed by the same cml_bias_1, from "
        "ideal sources with a 0.38 V differential swing at CML levels. Its output drives one sg13g2_buf_1 "
        "input plus 5 fF, and a second copy drives four sg13g2_buf_1 inputs plus 5 fF for the output slew. "
        "The first of these sg13g2_buf_1 drives the same four inputs plus 5 fF, and its slew is the reference "
        "of the slew ratio. Every sg13g2_buf_1 is the netlist that `signoff extract` writes from the kit's "
        "layout, in the schematic columns too. The delay runs from the input's differential crossing to the "
        "output's half-supply crossing, the duty cycle is the time from a rising to the next falling "
        "half-supply crossing over the period, the slews run from 10 % to 90 % of VDD, and the supply "
        "current is the mean over two periods. Each is taken at the fourth rising and falling edge. The "
        "toggle rate is the highest frequency at which the output still crosses 10 % and 90 % of VDD over "
        "the last two periods after 10 ns of toggling. The DC supply current is drawn with the output held "
        "at the level of each state, and the input capacitance of A is the charge drawn along a 2 ns ramp "
        "over the swing, with A_N moving the other way.",
        "",
        "cmos_to_cml_1 is driven at 1 GHz by a square wave that one sg13g2_buf_1 shapes and a second drives "
        "into A. Its outputs drive one cml_buf_1 plus 5 fF each, and VBN comes from the same cml_bias_1 as "
        "that of the load. Beside it, a third sg13g2_buf_1 on a supply of its own, driven in the same way, "
        "drives one sg13g2_buf_1 input plus 5 fF. The delay runs from the half-supply crossing of A to the "
        "outputs' differential crossing, and the skew is the time between Y and Y_N crossing their own DC "
        "common modes at the same edge. Each is taken at the third rising and falling edge. The tail current "
        "of the output stage is read from a copy of its tail whose drain and gate follow the tail node and "
        "VBN, and the tail dip is the least tail current from an input edge to the next over the DC tail "
        "current of the state before the edge. Swing and DC tail current are taken at both input states, "
        "and the supply current is the mean over two periods. The input capacitance of A, of the converter "
        "and of sg13g2_buf_1, is the charge drawn along a 2 ns ramp from 0 V to VDD over VDD, after the "
        "measured edges. The toggle rate is the highest frequency at which both outputs still reach 80 % of "
        "their DC swing over the last two periods after 10 ns of toggling.",
        "",
        "## Measured figures",
        "",
        "### cml_buf_1",
        "",
    ]
    lines += table(corners, specs, results, ROWS, value)
    lines += [
        "",
        "A figure printed as a range has different values at the two outputs or input states. The change "
        "is taken from the lower end.",
        "",
    ]
    if image:
        lines += [f"![Outputs at the toggle rate]({image})", "",
                  f"The picture shows both outputs of the extracted cell over the two measured periods at the "
                  f"found toggle rate at {corners[0]}, with the DC levels dashed.", ""]
    lines += ["### cml_to_cmos_1", ""]
    lines += table(corners, specs, results, TO_CMOS_ROWS, to_cmos_value)
    lines += [
        "",
        "### cml_to_cmos_1 beside sg13g2_buf_1",
        "",
        "The figures are those of the extracted netlists, from the same runs as the table above. The areas "
        "come from the SIZE lines of the project's LEF and of the kit's.",
        "",
    ]
    lines += kit_lines(corners, results, layout, "cml_to_cmos_1", "sg13g2_buf_1", "to_cmos", KIT_ROWS)
    lines += ["", "### cmos_to_cml_1", ""]
    lines += table(corners, specs, results, TO_CML_ROWS, to_cml_value)
    lines += [
        "",
        "A figure printed as a range has different values at the two outputs or input states. The change "
        "is taken from the lower end.",
        "",
        "### cmos_to_cml_1 beside sg13g2_buf_1",
        "",
        "The figures are those of the extracted netlists, from the same runs as the table above. The delay "
        "of cmos_to_cml_1 runs into one cml_buf_1 plus 5 fF on each output, and that of sg13g2_buf_1 into "
        "one sg13g2_buf_1 input plus 5 fF. The areas come from the SIZE lines of the project's LEF and of "
        "the kit's.",
        "",
    ]
    lines += kit_lines(corners, results, layout, "cmos_to_cml_1", "sg13g2_buf_1", "to_cml", TO_CML_KIT_ROWS)
    lines += ["", "### cml_bias_1", ""]
    lines += table(corners, specs, results, BIAS_ROWS, bias_value)
    lines += [
        "",
        "A tail current printed as a range differs between the four buffers. The change is taken from the "
        "lower end.",
        "",
    ]
    lines += ["### cml_term_50", ""]
    lines += table(corners, specs, results, TERM_ROWS, section_value("term"))
    lines += ["", "### cml_row", ""]
    lines += table(corners, specs, results, ROW_ROWS, section_value("row"))
    lines += [
        "",
        "The schematic of cml_row has no rail resistance, so there every buffer carries the lone "
        "buffer's tail current. A change in percent is given in points.",
        "",
    ]
    lines += layout_lines(layout, "cml_buf_1")
    lines += [
        "## Second methods",
        "",
        "Each kind of figure is compared with a calculation from the model values or with a second measurement of the "
        "extracted cells. The same comparisons, except that of the wiring capacitance, run on the schematics "
        "and are not listed here. The characterisation fails when one of them fails.",
        "",
        "The wiring capacitance of a net is compared with an ngspice AC run of the extracted capacitors "
        "alone at 1 MHz, with 1 V on the net and every other net grounded. The capacitance is the imaginary "
        "part of the current over 2 pi f.",
        "",
        "| Corner | Figure | Method | Expected | Measured | Rule | Result |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for check in results["extracted"][corner]["checks"]:
            lines.append(f"| {corner} | {check['figure']} | {check['method']} | {check['expected']:.4g} | "
                         f"{check['measured']:.4g} | {check['rule']} | "
                         f"{'passed' if check['passed'] else 'FAILED'} |")

    lines += [
        "",
        "## Toggle search",
        "",
        "| Cell | Netlist | Corner | Probes | Found (GHz) |",
        "|---|---|---|---|---|",
    ]
    for cell, reader in (("cml_buf_1", lambda result: result), ("cml_to_cmos_1", lambda result: result["to_cmos"]),
                         ("cmos_to_cml_1", lambda result: result["to_cml"])):
        for kind in ("schematic", "extracted"):
            for corner in corners:
                result = reader(results[kind][corner])
                lines.append(f"| {cell} | {kind} | {corner} | {result['probes']} | {result['toggle_ghz']:.4f} |")
    lines.append("")
    return "\n".join(lines)


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def stamp(path):
    moment = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")
