# Characterise the cells and cml_row after extraction

import argparse
import json
import os
import shlex
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from spandiff.char import checks, datasheet, measure, netcap, picture, term, to_cml, to_cmos, toggle
from spandiff.char.spice import CharError, load_corners, ngspice_version, require, run_deck
from spandiff.output import write_together

ROOT = Path(__file__).resolve().parents[2]
BUF_DECK = ROOT / "benches" / "buf.sp"
BIAS_DECK = ROOT / "benches" / "bias.sp"
LOAD_DECK = Path(__file__).resolve().parent / "decks" / "load_ohm.sp"
AC_DECK = Path(__file__).resolve().parent / "decks" / "buf_ac.sp"
CELL = "cml_buf_1"
BIAS_CELL = "cml_bias_1"
OUTPUTS = ("Y", "Y_N")
FIGURES = ("swing_v", "tail_ua", "supply_ua", "delay_ps", "skew_ps", "duty_pct", "slew_ratio", "tail_dip", "toggle_ghz",
           "cin_ff", "cin_ratio", "startup_ns", "wiring_ff", "line_ohm")
KIT_LEF = ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")

_print_lock = threading.Lock()


def say(text):
    with _print_lock:
        print(f"char: {text}", flush=True)


def load_specs(*paths):
    """Return the spec rows of the limits file and of the configuration, by name."""
    specs = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CharError(f"{path}: {error}")
        specs.update({spec["name"]: spec for spec in data.get("spec", []) if "name" in spec})
    return specs


# One pair of netlists at one corner

def characterise(kind, netlists, corner, base, pdk_root, ngspice, context=None):
    """Run the buf bench, the toggle search and their second methods; return the figures.

    netlists holds the cml_buf_1 netlist and the cml_bias_1 netlist, in that order.
    """
    start = time.monotonic()
    where = f"{kind} {corner['name']}"

    figures = run_deck(base / "buf", BUF_DECK, corner, netlists, pdk_root, ngspice=ngspice)
    buf = measure.summarise_buf(figures)
    say(f"{where}: swing {buf['swing_low_v']:.4f} V, tail {buf['tail_low_ua']:.1f} uA, "
        f"delay {buf['delay_ps']:.2f} ps ({buf['delay_edge']})")

    probe = toggle.make_probe(base / "buf_toggle", corner, netlists, pdk_root, ngspice)
    found = toggle.search(probe, log=lambda text: say(f"{where}: {text}"))
    say(f"{where}: toggle rate {found:.4f} GHz after {len(probe.runs)} probes")

    # Second methods
    rows = []
    width, length = checks.load_resistor(netlists[0], CELL)
    load = run_deck(base / "load_ohm", LOAD_DECK, corner, netlists, pdk_root,
                    {"w": width, "l": length, "drop": buf["swing_high_v"] + buf["high_drop_high_v"]}, ngspice)
    require(load, ["load_ohm"], f"{where} load run")
    rows += checks.swing_check(buf, load["load_ohm"][0])
    rows += checks.supply_check(buf)

    times, (c, c_n, y, y_n) = measure.read_waveform(base / "buf" / "waveform.txt", 4)
    rise, fall = measure.edge_delays(times, [a - b for a, b in zip(c, c_n)],
                                     [a - b for a, b in zip(y, y_n)])
    rows += checks.delay_check(buf, rise, fall)
    small_signal = run_deck(base / "buf_ac", AC_DECK, corner, netlists, pdk_root, ngspice=ngspice)
    require(small_signal, ["bandwidth_hz"], f"{where} small-signal run")
    rows += checks.bandwidth_check(buf, small_signal["bandwidth_hz"][-1])

    rows += checks.toggle_check(found, *checks.toggle_waveforms(probe, found, base / "buf_toggle_above", corner,
                                                                netlists, pdk_root, ngspice, where))
    _, found_folder, _ = toggle.found_run(probe, found)

    if kind == "extracted":
        rows += wiring_checks(where, netlists[0], corner, base, pdk_root, ngspice)

    return {"buf": buf, "toggle_ghz": found, "probes": len(probe.runs), "checks": rows,
            "found_folder": str(found_folder), "seconds": time.monotonic() - start}


def wiring_checks(where, netlist, corner, base, pdk_root, ngspice):
    """Compare the summed wiring capacitance of each output with an AC run of the capacitors alone."""
    rows = []
    for net in OUTPUTS:
        summed = netcap.wiring(netlist, CELL, net)["total_ff"]
        simulated = netcap.simulate(base / f"net_cap_{net}", netlist, CELL, net, corner, pdk_root, ngspice)
        say(f"{where}: {net} wiring {summed:.3f} fF summed, {simulated:.3f} fF from the AC run")
        rows += checks.wiring_check(net, simulated, summed)
    return rows


def characterise_bias(kind, netlists, corner, base, pdk_root, ngspice, context=None):
    """Run the bias bench and measure each start-up time again from its waveform; return the figures."""
    start = time.monotonic()
    where = f"{kind} {corner['name']}"

    figures = run_deck(base / "bias", BIAS_DECK, corner, netlists, pdk_root, ngspice=ngspice)
    bias = measure.summarise_bias(figures)
    say(f"{where}: bias tail {bias['tail_low_ua']:.1f} to {bias['tail_high_ua']:.1f} uA, "
        f"VBN {bias['vbn_v']:.4f} V, start-up {bias['startup_ns']:.1f} ns (buffer {bias['startup_buffer']})")

    remeasured = measure.startup_times(base / "bias" / "waveform.txt", bias["tails_ua"])
    return {"bias": bias, "checks": checks.startup_check(bias, remeasured), "seconds": time.monotonic() - start}


# Benches, each with the cells whose netlists it includes, cell under test first. Where the
# extracted netlist of the first cell holds some of the others flat, extracted names the rest.

@dataclass(frozen=True)
class Bench:
    name: str
    work: object
    cells: tuple
    extracted: tuple = None

    def netlists(self, kind, folders):
        """Return the netlist of each cell for one kind; kit cells are always their extracted layout."""
        cells = self.extracted if kind == "extracted" and self.extracted else self.cells
        return tuple(Path(folders["extracted" if cell in KIT_CELLS else kind]) / f"{cell}.spice" for cell in cells)


KIT_CELLS = (to_cmos.KIT_CELL,)

# Cells that the datasheet sets beside a kit cell, with that cell: the areas of both come from their LEF
BESIDE_KIT = {to_cmos.CELL: to_cmos.KIT_CELL, to_cml.CELL: to_cml.KIT_CELL}
BENCHES = (
    Bench("buf", characterise, (CELL, BIAS_CELL)),
    Bench("bias", characterise_bias, (CELL, BIAS_CELL)),
    Bench("term", term.characterise_term, (term.TERM_CELL,)),
    Bench("row", term.characterise_row, (term.ROW_CELL, BIAS_CELL, CELL, term.TERM_CELL), (term.ROW_CELL, CELL)),
    Bench("to_cmos", to_cmos.characterise, (to_cmos.CELL, CELL, BIAS_CELL, to_cmos.KIT_CELL)),
    Bench("to_cml", to_cml.characterise, (to_cml.CELL, CELL, BIAS_CELL, to_cml.KIT_CELL)),
)

# Checks that read the figures of two benches
CROSS_CHECKS = (
    (("buf", "bias"), lambda result: checks.bias_tail_check(result["buf"], result["bias"])),
)


def merge(where, outputs, benches=BENCHES):
    """Join the outputs of every bench at one corner into one result, with the checks that span two."""
    result, rows, seconds = {}, [], {}
    for bench in benches:
        output = dict(outputs[bench.name])
        rows += output.pop("checks")
        seconds[bench.name] = output.pop("seconds")
        for key, value in output.items():
            if key in result:
                raise CharError(f"{where}: bench {bench.name} gives {key} again")
            result[key] = value
    names = {bench.name for bench in benches}
    for needed, check in CROSS_CHECKS:
        if set(needed) <= names:
            rows += check(result)
    rows.sort(key=lambda row: FIGURES.index(row["figure"]))
    failed = [row for row in rows if not row["passed"]]
    for row in failed:
        say(f"{where}: second method FAILED for {row['figure']}: {row['method']}, expected "
            f"{row['expected']:.4g}, measured {row['measured']:.4g}, {row['rule']}")
    say(f"{where}: {len(rows) - len(failed)} of {len(rows)} second methods passed, after "
        + ", ".join(f"{value:.0f} s of {name} runs" for name, value in seconds.items()))
    return dict(result, checks=rows, seconds=seconds)


def layout_figures(lef, netlists):
    """Return the cell area from its LEF and the wiring capacitance of each output in both kinds of netlist."""
    area_um2, width, height = checks.lef_area(lef, CELL)
    wiring = {kind: {net: netcap.wiring(pair[0], CELL, net) for net in OUTPUTS} for kind, pair in netlists.items()}
    return {"lef": str(lef), "area_um2": area_um2, "width_um": width, "height_um": height, "wiring": wiring}


def kit_areas(lefs, kit_lef):
    """Return the area in um2 of each cell set beside a kit cell, from the LEF folder, and of that kit
    cell, from the kit's LEF."""
    areas = {}
    for cell, kit in BESIDE_KIT.items():
        areas[cell] = checks.lef_area(Path(lefs) / f"{cell}.lef", cell)[0]
        areas[kit] = checks.lef_area(kit_lef, kit)[0]
    return areas


def report_budgets(budgets):
    """Print one MISS line for each missed layout budget; a miss does not fail the run."""
    for row in budgets:
        if not row["met"]:
            label, value, rule = datasheet.budget_text(row)
            where = f" at {row['corner']}" if row["corner"] else ""
            say(f"MISS {label}{where}: {value}, budget {rule}")


def toggle_picture(result, corner):
    """Return an SVG of both outputs over the last two periods at the found toggle rate."""
    times, (y, y_n) = measure.read_waveform(Path(result["found_folder"]) / "waveform.txt", 2)
    period = 1e-9 / result["toggle_ghz"]
    start = times[-1] - toggle.MEASURED_PERIODS * period
    picked = [k for k, time in enumerate(times) if time >= start]
    picoseconds = [(times[k] - start) * 1e12 for k in picked]
    high = corner["vdd"] - result["buf"]["high_drop_high_v"]
    low = high - result["buf"]["swing_low_v"]
    return picture.plot(f"{CELL} outputs at {result['toggle_ghz']:.2f} GHz, extracted, {corner['name']}",
                        "time in the last two periods (ps)", "V",
                        [("Y", picoseconds, [y[k] for k in picked]), ("Y_N", picoseconds, [y_n[k] for k in picked])],
                        [("DC high", high), ("DC low", low)])


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spandiff.char",
                                     description="Characterise every bench of the table at every corner of the "
                                                 "limits file and of the measured corners file: "
                                                 + ", ".join(bench.name for bench in BENCHES) + ".")
    parser.add_argument("--limits", default="signoff/spandiff.limits.toml")
    parser.add_argument("--measured", default="signoff/measured_corners.toml",
                        help="corners measured beside the locked ones; an empty name for none")
    parser.add_argument("--config", default="signoff/spandiff.toml", help="for the project's own spec rows")
    parser.add_argument("--schematics", default="cells", help="folder of the schematics, CELL.spice")
    parser.add_argument("--extracted", default="build/extracted",
                        help="folder of the netlists that signoff extract writes, kit cells too")
    parser.add_argument("--lefs", default="lef", help="folder of the committed LEF, for the cell areas")
    parser.add_argument("--runs", default="build/char", help="folder for the run folders and results.json")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--ngspice", default="ngspice")
    options = parser.parse_args(argv)

    start = time.monotonic()
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CharError("PDK_ROOT is not set")
        if options.jobs < 1:
            raise CharError(f"--jobs {options.jobs} is not a count of runs")
        folders = {"schematic": options.schematics, "extracted": options.extracted}
        inputs = {bench.name: {kind: bench.netlists(kind, folders) for kind in folders} for bench in BENCHES}
        for bench in inputs.values():
            for paths in bench.values():
                for path in paths:
                    if not path.is_file():
                        raise CharError(f"{path}: no such file")
        corners = load_corners(options.limits, options.measured or None)
        specs = load_specs(options.limits, options.config)
        if "term_ohm" not in specs or not {"min", "max"} <= set(specs["term_ohm"]):
            raise CharError(f"{options.limits}: no term_ohm row with a min and a max")
        context = {"say": say, "centre": (specs["term_ohm"]["min"] + specs["term_ohm"]["max"]) / 2}
        version = ngspice_version(options.ngspice)
        runs = Path(options.runs)
        (runs / "results.json").unlink(missing_ok=True)
        names = ", ".join(corner["name"] + ("" if corner["locked"] else " (measured, not locked)")
                          for corner in corners)
        say(f"{version}, {len(corners)} corners ({names}), {options.jobs} runs at a time, run folders in {runs}")
        layout = layout_figures(Path(options.lefs) / f"{CELL}.lef", inputs["buf"])
        say(f"{CELL} area {layout['area_um2']:.2f} um2; wiring " + ", ".join(
            f"{net} {layout['wiring']['extracted'][net]['total_ff']:.3f} fF" for net in OUTPUTS) + " extracted")
        kit = kit_areas(options.lefs, Path(pdk_root).joinpath(*KIT_LEF))

        # Extracted before schematic: those take longest
        pairs = [(kind, corner) for kind in ("extracted", "schematic") for corner in corners]
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            futures = {}
            for bench in BENCHES:
                for kind, corner in pairs:
                    futures[bench.name, kind, corner["name"]] = pool.submit(
                        bench.work, kind, inputs[bench.name][kind], corner, runs / kind / corner["name"],
                        pdk_root, options.ngspice, context)
            finished, errors = {}, []
            for (name, kind, corner), future in futures.items():
                try:
                    finished[name, kind, corner] = future.result()
                except CharError as error:
                    errors.append(f"{kind} {corner}, {name} bench: {error}")
        if errors:
            raise CharError("; ".join(errors))
        results = {"schematic": {}, "extracted": {}}
        for kind, corner in pairs:
            name = corner["name"]
            results[kind][name] = merge(f"{kind} {name}",
                                        {bench.name: finished[bench.name, kind, name] for bench in BENCHES})
        layout["budgets"] = checks.layout_budgets(layout["area_um2"], results,
                                                  [corner["name"] for corner in corners])
        layout["kit"] = kit
    except CharError as error:
        say(f"FAIL {error}")
        return 1

    seconds = time.monotonic() - start
    built = {}
    for bench in BENCHES:
        for cell, path in zip(bench.extracted or bench.cells, inputs[bench.name]["extracted"]):
            built.setdefault(cell, datasheet.stamp(path))
    run = {"command": "python -m spandiff.char" + "".join(" " + shlex.quote(a) for a in (argv or sys.argv[1:])),
           "date": datasheet.now(), "built": built, "ngspice": version, "seconds": seconds, "jobs": options.jobs}
    runs.mkdir(parents=True, exist_ok=True)
    (runs / "results.json").write_text(json.dumps({"run": run, "corners": corners, "results": results,
                                                   "layout": layout}, indent=1) + "\n")

    failed = sum(not row["passed"] for kind in results.values() for result in kind.values()
                 for row in result["checks"])
    if failed:
        say(f"FAIL {failed} second methods failed; {options.out} is left as it was")
        report_budgets(layout["budgets"])
        return 1

    out = Path(options.out)
    image = out.parent / "img" / f"{CELL}_toggle.svg"
    try:
        svg = toggle_picture(results["extracted"][corners[0]["name"]], corners[0])
    except CharError as error:
        say(f"FAIL the toggle picture: {error}")
        return 1
    text = datasheet.render([corner["name"] for corner in corners], specs, results, run, layout,
                            image.relative_to(out.parent).as_posix(),
                            [corner["name"] for corner in corners if not corner["locked"]])

    write_together({out: text, image: svg})
    say(f"wrote {out} in {seconds:.0f} s")
    report_budgets(layout["budgets"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
