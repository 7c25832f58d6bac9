# Operating-point study runs

import argparse
import datetime
import math
import os
import re
import shlex
import shutil
import subprocess
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from spandiff.char.spice import FIGURE, CharError, figure_value, load_corners, parse_figures, read_toml, run_deck
from spandiff.netlist import MOS, NetlistError, parse_netlist, read_netlist

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"

BUFFER = ROOT / "cells" / "cml_buf_1.spice"
BIAS = ROOT / "cells" / "cml_bias_1.spice"
REFERENCE = ROOT / "build" / "extracted" / "sg13g2_buf_1.spice"
EXTRACT = "signoff extract signoff/spandiff.toml sg13g2_buf_1"
LIMITS = ROOT / "signoff" / "spandiff.limits.toml"
MEASURED = ROOT / "signoff" / "measured_corners.toml"
CONFIG = ROOT / "signoff" / "spandiff.toml"
SIGNOFF = ROOT / "study" / "signoff_tails.toml"

StudyError = CharError


# Corners and limits

def number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where} has no number {key} (found {value!r})")
    return float(value)


def load_limits(path, rows, measured=None):
    """Return the corners of a limits file, followed by those of the measured file, and its spec rows named in rows."""
    corners = [{"name": corner["name"], "mos": f"mos_{corner['process']}", "res": f"res_{corner['res']}",
                "vdd": corner["vdd"], "temp": corner["temp"], "locked": corner["locked"]}
               for corner in load_corners(path, measured)]

    data = tomllib.loads(Path(path).read_text())
    specs = {spec.get("name"): spec for spec in data.get("spec", [])}
    found = {}
    for row in rows:
        if row not in specs:
            raise StudyError(f"{path}: spec row {row} is missing")
        found[row] = specs[row]
    return corners, found


def window(specs, row, path):
    where = f"{path}: spec row {row}"
    return number(specs[row], "min", where), number(specs[row], "max", where)


def corner_rows(corners):
    """Return the rows of a corners table, with a column for the lock when a corner is measured only."""
    column = any(not c.get("locked", True) for c in corners)
    rows = []
    for c in corners:
        mos = c.get("mos") or f"mos_{c['process']}"
        res = c["res"] if c["res"].startswith("res_") else f"res_{c['res']}"
        row = [c["name"], mos, res, f"{c['vdd']:.2f}", f"{c['temp']:g}"]
        rows.append(row + (["locked" if c.get("locked", True) else "measured only"] if column else []))
    return rows


def corner_table(corners):
    """Return the lines of the corners table."""
    head = ["Corner", "MOS section", "Resistor section", "VDD (V)", "Temperature (C)"]
    if any(not c.get("locked", True) for c in corners):
        head.append("Specification")
    return table(head, corner_rows(corners))


def measured_names(corners):
    return [c["name"] for c in corners if not c.get("locked", True)]


def corner_sentence(corners):
    """Return the sentence that names the locked corners and those measured only."""
    locked = [c["name"] for c in corners if c.get("locked", True)]
    measured = measured_names(corners)
    if not measured:
        return f"The corners are those of the locked specification ({listing(locked)})."
    return (f"{listing(locked)} are the corners of the locked specification, and {listing(measured)} "
            f"{'is' if len(measured) == 1 else 'are'} measured beside them only. A target missed at a corner "
            "that is measured only is reported and does not set the exit status.")


def split_misses(misses, corners):
    """Return the misses at locked corners and those at corners measured only, each named by its corner first."""
    prefixes = tuple(f"{name}: " for name in measured_names(corners))
    measured = [miss for miss in misses if prefixes and miss.startswith(prefixes)]
    return [miss for miss in misses if miss not in measured], measured


def corner_include(corner):
    return "\n".join([
        f"* {corner['name']}",
        f".lib cornerMOSlv.lib {corner['mos']}",
        f".lib cornerRES.lib {corner['res']}",
        f".param vdd={corner['vdd']:g}",
        f".temp {corner['temp']:g}",
        "",
    ])


# Tail currents after extraction

SIGNOFF_KEYS = {"run", "extracted", "tail"}
SIZE_KEYS = ("w", "l", "ng")


def positive(entry, key, where):
    value = number(entry, key, where)
    if value <= 0:
        raise StudyError(f"{where} has {key} {value:g}, which is not positive")
    return value


def load_signoff(path=None):
    """Return the tails that signoff measured on the extracted netlists, which the studies quote.

    path names the signoff tails file, SIGNOFF as it stands at the call when None. The result holds the
    file (path), the run that measured the tails (run), the sizes of cml_bias_1 in its extracted netlists
    (extracted, each instance a dict of w, l and optionally ng) and the tails as (row, corner, uA).
    """
    path = SIGNOFF if path is None else path
    data = read_toml(path)
    unknown = sorted(set(data) - SIGNOFF_KEYS)
    if unknown:
        raise StudyError(f"{path}: unknown key {', '.join(unknown)}")

    run = data.get("run")
    if not isinstance(run, str) or not run.strip():
        raise StudyError(f"{path}: run does not name the signoff run (found {run!r})")

    # Sizes of the bias cell
    extracted = data.get("extracted")
    if not isinstance(extracted, dict) or not extracted:
        raise StudyError(f"{path}: [extracted] gives no sizes of cml_bias_1")
    sizes = {}
    for name, entry in extracted.items():
        where = f"{path}: extracted {name}"
        if not isinstance(entry, dict):
            raise StudyError(f"{where} is not a table of sizes")
        unknown = sorted(set(entry) - set(SIZE_KEYS))
        if unknown:
            raise StudyError(f"{where} has unknown key {', '.join(unknown)}")
        sizes[name] = {key: positive(entry, key, where) for key in ("w", "l")}
        if "ng" in entry:
            ng = entry["ng"]
            if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
                raise StudyError(f"{where} has no finger count ng (found {ng!r})")
            sizes[name]["ng"] = ng

    # Tails
    entries = data.get("tail")
    if not isinstance(entries, list) or not entries:
        raise StudyError(f"{path}: no [[tail]] entries")
    tails = []
    for index, entry in enumerate(entries, 1):
        where = f"{path}: tail {index}"
        if not isinstance(entry, dict):
            raise StudyError(f"{where} is not a table")
        unknown = sorted(set(entry) - {"row", "corner", "ua"})
        if unknown:
            raise StudyError(f"{where} has unknown key {', '.join(unknown)}")
        for key in ("row", "corner"):
            if not isinstance(entry.get(key), str) or not entry[key]:
                raise StudyError(f"{where} has no {key} (found {entry.get(key)!r})")
        if any(row == entry["row"] and corner == entry["corner"] for row, corner, _ in tails):
            raise StudyError(f"{where} gives {entry['row']} at {entry['corner']} a second time")
        tails.append((entry["row"], entry["corner"], positive(entry, "ua", where)))
    return {"path": str(path), "run": run.strip(), "extracted": sizes, "tails": tuple(tails)}


def size_changes(sizes, cell):
    """Return each (instance, sizes) of sizes as (instance, changes), the changes being the w, l and ng that
    differ from those of the cell, in words. sizes gives w and l in um, and cell is a path or a parsed cell."""
    netlist = read_cell(cell) if isinstance(cell, (str, Path)) else cell
    drawn = {instance.name: instance for instance in netlist.instances}
    parts = []
    for name, given in sizes:
        instance = drawn.get(name)
        if instance is None:
            raise StudyError(f"{cell}: {netlist.name} has no instance {name}")
        changed = [f"{key} {microns(value)} um" if key != "ng" else f"ng {value}" for key, value in given.items()
                   if getattr(instance, key) != (round(value, 6) if key != "ng" else value)]
        parts.append((name, changed))
    return parts


def changes_text(parts, unchanged=True):
    """Return the changes of size_changes as text, with each unchanged instance as drawn unless unchanged is false."""
    return "; ".join(f"{name} {', '.join(changed)}" if changed else f"{name} as drawn" for name, changed in parts
                     if changed or unchanged)


def signoff_drawing(signoff, cell=BIAS):
    """Return the changes from the cell to the sizes that signoff extracted, in words, or "" when there are none."""
    return changes_text(size_changes(signoff["extracted"].items(), cell), unchanged=False)


def tail_windows(limits, config=CONFIG, rows=None):
    """Return the window of each row of the quoted signoff tails, from the limits file or else the project's
    configuration. rows names the rows, those of the signoff tails file when None."""
    if rows is None:
        rows = [row for row, _, _ in load_signoff()["tails"]]
    specs = {}
    for path in (config, limits):
        data = read_toml(path)
        specs.update({spec.get("name"): (spec, path) for spec in data.get("spec", [])})
    windows = {}
    for row in dict.fromkeys(rows):
        if row not in specs:
            raise StudyError(f"neither {limits} nor {config} has the spec row {row}")
        spec, path = specs[row]
        where = f"{path}: spec row {row}"
        windows[row] = (number(spec, "min", where), number(spec, "max", where))
    return windows


def nearer_limit(value, window):
    """Return the limit of a window nearer to a value, the margin to it (negative outside) and that margin in
    percent of the limit."""
    low, high = window
    if value - low < high - value:
        return low, value - low, 100 * (value - low) / low
    return high, high - value, 100 * (high - value) / high


def margin_cells(value, window):
    limit, gap, share = nearer_limit(value, window)
    return [f"{value:.1f}", f"{limit:g}", f"{gap:.1f}", f"{share:.1f}"]


def signoff_tails(names, rows=None, tails=None):
    """Return the quoted signoff tails of the rows in rows (every row when None), failing on a corner not in names.

    tails holds the tails as (row, corner, uA), those of the signoff tails file when None.
    """
    if tails is None:
        tails = load_signoff()["tails"]
    chosen = [entry for entry in tails if rows is None or entry[0] in rows]
    absent = sorted({corner for _, corner, _ in chosen} - set(names))
    if absent:
        raise StudyError(f"the signoff tails quoted at {listing(absent)} need that corner, which this run does "
                         "not have")
    return chosen


def signoff_table(tails, windows, label="Tail after extraction (uA)"):
    """Return the lines of the table of quoted signoff tails with their margins, each to the window of its row."""
    rows = [[row, corner] + margin_cells(value, windows[row]) for row, corner, value in tails]
    return table(["Row", "Corner", label, "Nearer limit (uA)", "Margin (uA)",
                  "Margin (% of the limit)"], rows)


# Sense copy of a cell

def read_cell(path):
    try:
        return read_netlist(path)
    except NetlistError as error:
        raise StudyError(str(error))


def instance(path, name):
    """Return one instance of the cell in a netlist, by name."""
    try:
        cell = read_netlist(path)
    except NetlistError as error:
        raise StudyError(str(error))
    found = next((item for item in cell.instances if item.name == name), None)
    if found is None:
        raise StudyError(f"{path}: {cell.name} has no instance {name}")
    return found


def microns(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


def resize(text, path, name, w, l, ng):
    """Return a copy of a cell's text in which the MOS instance name has the given w, l (um) and ng."""
    return set_sizes(text, path, name, {"w": w, "l": l, "ng": ng}, True)


def resize_resistor(text, path, name, w, l):
    """Return a copy of a cell's text in which the rppd instance name has the given w and l (um)."""
    return set_sizes(text, path, name, {"w": w, "l": l}, False)


def set_sizes(text, path, name, sizes, mos):
    try:
        cell = parse_netlist(text, str(path))
    except NetlistError as error:
        raise StudyError(str(error))
    instance = next((item for item in cell.instances if item.name == name), None)
    if instance is None:
        raise StudyError(f"{path}: {cell.name} has no instance {name}")
    if mos and instance.device not in MOS:
        raise StudyError(f"{path}:{instance.line}: {name} is not a MOS device")
    if not mos and instance.device != "rppd":
        raise StudyError(f"{path}:{instance.line}: {name} is not an rppd resistor")
    given = " ".join(f"{key}={microns(value) if key != 'ng' else value}" for key, value in sizes.items())

    # Replace the sizes on the instance line
    lines = text.splitlines()
    tokens = lines[instance.line - 1].split()
    for key, value in sizes.items():
        places = [i for i, token in enumerate(tokens) if token.lower().startswith(key + "=")]
        if len(places) != 1:
            raise StudyError(f"{path}:{instance.line}: {name} does not give {key} on its first line")
        tokens[places[0]] = f"{key}={value}" if key == "ng" else f"{key}={microns(value)}u"
    lines[instance.line - 1] = " ".join(tokens)
    copy = "\n".join(lines) + "\n"

    # Read the copy back
    try:
        changed = next(item for item in parse_netlist(copy, str(path)).instances if item.name == name)
    except NetlistError as error:
        raise StudyError(f"{name} at {given}: {error}")
    found = {"w": changed.w, "l": changed.l, "ng": changed.ng}
    if any(found[key] != (round(value, 6) if key != "ng" else value) for key, value in sizes.items()):
        raise StudyError(f"{path}: {name} reads back as " + " ".join(f"{key}={found[key]:g}" for key in sizes))
    return copy


def size_rows(cell):
    """Return the rows of a sizes table: name, device, nets, w, l, ng and finger width of each instance."""
    rows = []
    for instance in cell.instances:
        nets = " ".join(instance.pins.values())
        mos = instance.device != "rppd"
        rows.append([instance.name, instance.device, nets, f"{instance.w:g}", f"{instance.l:g}",
                     str(instance.ng) if mos else "", f"{instance.finger_w:g}" if mos else ""])
    return rows


def sense_copy(path, instances):
    """Return a copy of a cell in which each named MOS instance has its source on a port of its own.

    A 0 V source on that port then carries the current of the one device. The new ports follow the
    cell's own ports in the order of instances, named after the instance (XMNT gives xmnt_s).
    """
    try:
        cell = read_netlist(path)
    except NetlistError as error:
        raise StudyError(str(error))
    lines = Path(path).read_text().splitlines()

    # Ports on one line
    head = lines[cell.line - 1].split()
    if head[2:] != cell.ports:
        raise StudyError(f"{path}:{cell.line}: the .subckt line does not hold all the ports of {cell.name}")

    # Move each source to a port
    ports = []
    nets = cell.nets()
    for name in instances:
        instance = next((item for item in cell.instances if item.name == name), None)
        if instance is None:
            raise StudyError(f"{path}: {cell.name} has no instance {name}")
        if "s" not in instance.pins:
            raise StudyError(f"{path}:{instance.line}: {name} is not a MOS device")
        net = f"{name.lower()}_s"
        if net in nets:
            raise StudyError(f"{path}: net {net} is already in {cell.name}")
        tokens = lines[instance.line - 1].split()
        if len(tokens) < 6 or tokens[0] != name or tokens[3] != instance.pins["s"]:
            raise StudyError(f"{path}:{instance.line}: {name} does not give its pins on one line")
        tokens[3] = net
        lines[instance.line - 1] = " ".join(tokens)
        ports.append(net)

    lines[cell.line - 1] = " ".join(head + ports)
    return "\n".join(lines) + "\n", ports


# Simulator output

def parse_output(stdout, stderr, names):
    """Return the figures echoed by a deck, or raise on any error or missing figure."""
    lines = stdout.splitlines() + stderr.splitlines()
    errors = [line.strip() for line in lines if line.strip().lower().startswith("error")]
    if errors:
        raise StudyError("ngspice reported: " + "; ".join(errors))

    figures = {}
    for line in stdout.splitlines():
        tokens = line.split()
        if not tokens or tokens[0] != "figure":
            continue
        if len(tokens) != 3:
            raise StudyError(f"figure line does not parse: {line.strip()!r}")
        name, text = tokens[1], tokens[2]
        if name in figures:
            raise StudyError(f"figure {name} reported twice")
        figures[name] = figure_value(name, text)

    missing = [name for name in names if name not in figures]
    if missing:
        raise StudyError("figures missing from the ngspice output: " + ", ".join(missing))
    return figures


# Runs

def run_corner(study, deck, files, corner, ngspice, pdk_root, parse):
    """Run a deck at one corner in a fresh folder and return parse(stdout, stderr).

    files maps each file name that the deck includes to its text. The folder is removed after a
    good run and kept, with its path in the message, after a failed one.
    """
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    for path in (spiceinit, Path(deck)):
        if not path.is_file():
            raise StudyError(f"{path}: no such file")

    folder = Path(tempfile.mkdtemp(prefix=f"{study}_{corner['name']}_"))
    shutil.copy(spiceinit, folder / ".spiceinit")
    shutil.copy(deck, folder / Path(deck).name)
    for name, text in files.items():
        (folder / name).write_text(text)
    (folder / "corner.inc").write_text(corner_include(corner))

    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", Path(deck).name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"{corner['name']}: ngspice did not run: {error} (run folder {folder})")
    (folder / "ngspice.out").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)

    if result.returncode != 0:
        raise StudyError(f"{corner['name']}: ngspice exited with {result.returncode} (run folder {folder})")
    try:
        figures = parse(result.stdout, result.stderr)
    except StudyError as error:
        raise StudyError(f"{corner['name']}: {error} (run folder {folder})")
    shutil.rmtree(folder)
    return figures


# Report

def table(head, rows):
    """Return the lines of a Markdown table."""
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def setup_sections(cell, corners, testbench, running, definitions):
    """Return the lines of a report from the sizes table of a cell to the head of its results."""
    lines = table(["Instance", "Device", "Nets", "w (um)", "l (um)", "ng", "Finger (um)"], size_rows(cell))
    lines += ["", "## Testbench", "", testbench, ""]
    lines += corner_table(corners)
    if any(not c.get("locked", True) for c in corners):
        lines += ["", corner_sentence(corners)]
    lines += ["", "## Running the study", "", running, ""]
    lines += ["## Figures", ""] + table(["Figure", "Definition"], definitions)
    return lines + ["", "## Results", ""]


def listing(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


# Spec rows of a bench

def bench_rows(path, rows, bench, figures, measured=None):
    """Return the corners of a limits file and its spec rows on one bench, the rows named in rows first.

    rows maps each row that must be there to the limits that it must give. figures holds the names
    of the figures that the bench prints. measured names a file of corners measured beside the locked ones.
    """
    corners = load_corners(path, measured)
    _, found = load_limits(path, rows)
    data = tomllib.loads(Path(path).read_text())
    chosen = [found[name] for name in rows]
    chosen += [spec for spec in data.get("spec", [])
               if str(spec.get("figure", "")).startswith(f"{bench}.") and spec.get("name") not in rows]

    names = [corner["name"] for corner in corners]
    for row in chosen:
        where = f"{path}: spec row {row.get('name')}"
        figure = str(row.get("figure", "")).split(".", 1)[-1]
        if figure not in figures:
            raise StudyError(f"{where} judges {row.get('figure')!r}, which the {bench} bench does not print")
        for key in rows.get(row.get("name"), ()):
            number(row, key, where)
        limits = {key: number(row, key, where) for key in ("min", "max") if key in row}
        if not limits:
            raise StudyError(f"{where} has neither min nor max")
        row.update(limits)
        unknown = [name for name in row.get("corners", []) if name not in names]
        if unknown:
            raise StudyError(f"{where} names corners that the file does not define: {', '.join(unknown)}")
    return corners, chosen


def margin(row, value):
    """Return the distance of a value inside the limits of a row, negative outside."""
    low = value - row["min"] if "min" in row else math.inf
    high = row["max"] - value if "max" in row else math.inf
    return min(low, high)


def row_values(row, figures):
    value = figures[row["figure"].split(".", 1)[1]]
    return value if isinstance(value, tuple) else (value,)


def worst_value(row, figures):
    """Return the value of a figure, of those it is printed with, with the least margin to the limits of a row."""
    return min(row_values(row, figures), key=lambda value: margin(row, value))


def worst_corner(row, bench):
    """Return the worst value of a row over the corners it applies to, and its corner."""
    names = row.get("corners") or list(bench)
    candidates = [(worst_value(row, bench[name]), name) for name in names]
    return min(candidates, key=lambda item: margin(row, item[0]))


def row_limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def row_misses(rows, bench):
    """Return one message for each binding row that a corner misses."""
    misses = []
    for row in rows:
        if row.get("stretch"):
            continue
        for name in row.get("corners") or list(bench):
            value = worst_value(row, bench[name])
            if margin(row, value) < 0:
                misses.append(f"{name}: {row['name']} {row['figure']} {value:g} is not {row_limit(row)}")
    return misses


def region(vds, vdsat):
    return "triode" if vds < vdsat else "saturation"


def row_value(row, value, formats):
    """Return a value of a row as text, in the format that formats gives its figure."""
    figure = row["figure"].split(".", 1)[1]
    unit = f" {row['unit']}" if row.get("unit") else ""
    return f"{value:{formats[figure]}}{unit}"


def row_results(rows, bench, names, formats, measured=()):
    """Return a line of the targets table for each spec row, with its worst value at each corner it applies to.

    measured names the corners that are measured only, whose misses are named apart.
    """
    results = []
    for row in rows:
        applies = row.get("corners") or names
        cells = [row_value(row, worst_value(row, bench[name]), formats) if name in applies else "" for name in names]
        missed = [name for name in applies if margin(row, worst_value(row, bench[name])) < 0]
        outside = [name for name in missed if name in measured]
        if len(outside) < len(missed):
            result = "missed"
        elif outside:
            result = f"met at the locked corners, missed at {listing(outside)} (measured only)"
        else:
            result = "met"
        results.append([f"{row['name']} ({row['figure']})", row_limit(row)] + cells
                       + [result + (" (stretch row, gates nothing)" if row.get("stretch") else "")])
    return results


def worst_corners(rows, bench, formats):
    """Return the sentence that names the worst corner of each binding row."""
    worst = []
    for row in rows:
        if not row.get("stretch"):
            value, name = worst_corner(row, bench)
            worst.append(f"{row['name']} at {name} ({row_value(row, value, formats)})")
    return f"The worst corners of the binding rows are {listing(worst)}."


# Bench runs in folders of their own

def parse_log(text, counts):
    """Return the figures of an ngspice log, each a number or, when printed more than once, a tuple.

    counts gives the number of values of each figure. Any error line, a line that starts with a
    figure's name and does not parse, a missing figure or a wrong count fails.
    """
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_][A-Za-z0-9_]*)", line)
        if match and match.group(1) in counts and not FIGURE.match(line):
            raise StudyError(f"line does not parse: {line.strip()!r}")
    figures = parse_figures(text)

    missing = [name for name in counts if name not in figures]
    if missing:
        raise StudyError("figures missing from the ngspice output: " + ", ".join(missing))
    for name, count in counts.items():
        if len(figures[name]) != count:
            raise StudyError(f"figure {name} is printed {len(figures[name])} times, not {count}")
    return {name: figures[name][0] if count == 1 else tuple(figures[name]) for name, count in counts.items()}


def run_in_folder(folder, deck, corner, netlists, pdk_root, ngspice, parse):
    """Run a deck at one corner in folder and return parse of its log."""
    where = f"{Path(deck).stem} at {corner['name']}"
    try:
        run_deck(folder, deck, corner, netlists, pdk_root, ngspice=ngspice)
        return parse((Path(folder) / "run.log").read_text())
    except StudyError as error:
        if "run folder" not in str(error):
            error = f"{error} (run folder {folder})"
        raise StudyError(f"{where}: {error}")


def timed(call):
    start = time.monotonic()
    return call(), time.monotonic() - start


def execute(runs, jobs, label, say):
    """Run each (key, call) of runs on up to jobs threads and return the results by key.

    say receives a line for each finished run, named by label(key). The first failure stops the rest.
    """
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(timed, call): key for key, call in runs}
        try:
            for future in as_completed(futures):
                key = futures[future]
                results[key], seconds = future.result()
                say(f"{label(key)} finished in {seconds:.1f} s ({len(results)} of {len(runs)})")
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def jobs_count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive count")
    return value


# Drivers

def study_options(arguments, description, limits, report, scratch=None, measured=None, signoff=None):
    """Return the options that every bench study takes, read from arguments.

    A study takes --scratch when scratch names its default folder, --measured when measured names
    its default file of measured corners, and --signoff when signoff names its default file of signoff
    tails. An empty --measured reads no measured corners.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable (default: ngspice)")
    parser.add_argument("--limits", default=str(limits), help="limits file with the corners and spec rows")
    if measured is not None:
        parser.add_argument("--measured", default=str(measured),
                            help="corners measured beside the locked ones (default: "
                                 f"{Path(measured).relative_to(ROOT)}); an empty name for none")
    if signoff is not None:
        parser.add_argument("--signoff", default=str(signoff),
                            help="tails that signoff measured after extraction, with the sizes of cml_bias_1 it "
                                 f"extracted (default: {shown_path(signoff)})")
    parser.add_argument("--report", default=str(report),
                        help=f"Markdown report (default: {Path(report).relative_to(ROOT)})")
    if scratch is not None:
        parser.add_argument("--scratch", default=str(scratch),
                            help=f"folder for the runs (default: {Path(scratch).relative_to(ROOT)})")
    parser.add_argument("--jobs", type=jobs_count, default=1, help="ngspice runs at a time (default: 1)")
    return parser.parse_args(arguments)


def shown_path(path):
    """Return a path relative to the work tree when it lies inside it, and as given otherwise."""
    resolved = Path(path).resolve()
    return str(resolved.relative_to(ROOT)) if resolved.is_relative_to(ROOT) else str(path)


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set")
    return pdk_root


def check_files(reference, extract, paths):
    """Fail unless the reference netlist and every other file that the runs include is there."""
    if not Path(reference).is_file():
        raise StudyError(f"{reference}: no such file (run `{extract}` to write it)")
    for path in paths:
        if not Path(path).is_file():
            raise StudyError(f"{path}: no such file")


def run_facts(script, arguments, version, runs, jobs, start):
    """Return the command, date, simulator, run count, jobs and length of one study run."""
    now = datetime.datetime.now(datetime.timezone.utc)
    return {"script": script, "command": shlex.join([script, *arguments]),
            "date": now.strftime("%Y-%m-%d at %H:%M UTC"), "version": version, "runs": runs, "jobs": jobs,
            "seconds": time.monotonic() - start}


def run_sentence(run):
    return (f"`{run['script']}` writes this file. This run is `{run['command']}` on {run['date']} "
            f"with {run['version']} and the PSP 103.6 models of the kit, {run['runs']} ngspice runs on "
            f"{run['jobs']} jobs in {run['seconds']:.0f} s.")


def write_through(path, lines):
    """Write the lines of a report through a .part file, so that a failed run leaves no half report."""
    part = Path(f"{path}.part")
    part.write_text("\n".join(lines) + "\n")
    os.replace(part, path)


def verdict(flags, misses, sinks, start, say, measured=()):
    """Say each triode flag, each miss and the result, and return the exit status.

    measured holds the misses at corners that are measured only, which are said and set no status.
    """
    for flag in flags:
        say(f"TRIODE {flag}")
    for miss in misses:
        say(f"MISS {miss}")
    for miss in measured:
        say(f"MISS (measured only) {miss}")
    apart = f", {len(measured)} missed at corners measured only" if measured else ""
    say(f"{'FAIL' if misses else 'PASS'}, {len(misses)} targets missed{apart}, {len(flags)} {sinks} in triode, "
        f"{time.monotonic() - start:.0f} s")
    return 1 if misses else 0
