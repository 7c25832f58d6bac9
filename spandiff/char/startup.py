# Start-up check of a bias cell

import argparse
import os
import shutil
import sys
from pathlib import Path

from spandiff.char.spice import CharError, load_corners, run_deck
from spandiff.netlist import DEVICES, NetlistError, read_netlist

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "spandiff.limits.toml"
MEASURED = ROOT / "signoff" / "measured_corners.toml"
FOLDER = ROOT / "build" / "startup"
SHARE = 0.01
CLEARANCE = 0.1
SUPPLIES = ("VDD", "VSS")


# Cell

def load_cell(path):
    """Return the cell and its dead nets (net -> "VDD" or "VSS"), checked against the cell."""
    try:
        cell = read_netlist(path)
    except NetlistError as error:
        raise CharError(str(error))
    if not cell.dead:
        raise CharError(f"{path}: {cell.name} has no *@ dead lines")
    check_dead(cell, cell.dead, path)
    return cell, dict(cell.dead)


def check_dead(cell, dead, path):
    for port in SUPPLIES:
        if port not in cell.ports:
            raise CharError(f"{path}: {cell.name} has no {port} port")
    nets = cell.nets()
    for net, level in dead.items():
        if net not in nets:
            raise CharError(f"{path}: dead net {net} is not in {cell.name}")
        if net in cell.ports:
            raise CharError(f"{path}: dead net {net} is a port of {cell.name}, not an inner net")
        if level not in SUPPLIES:
            raise CharError(f"{path}: dead net {net} is held at {level}, not at VDD or VSS")


def _size(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


def instance_line(instance):
    spec = DEVICES[instance.device]
    unknown = set(spec["required"]) - {"w", "l", "ng"}
    if unknown:
        raise CharError(f"{instance.name}: cannot write parameter {', '.join(sorted(unknown))} of {instance.device}")
    words = [instance.name, *instance.pins.values(), instance.device, f"w={_size(instance.w)}u", f"l={_size(instance.l)}u"]
    if "ng" in spec["required"]:
        words.append(f"ng={instance.ng}")
    words += [f"{key}={value}" for key, value in spec["fixed"].items()]
    return " ".join(words)


def held_copy(cell, dead):
    """Return the name, the ports and the text of a copy of the cell with its dead nets as ports."""
    name = f"{cell.name}_held"
    ports = cell.ports + sorted(dead)
    lines = [f"* {cell.name} with its dead nets on ports", f".subckt {name} {' '.join(ports)}"]
    lines += [instance_line(instance) for instance in cell.instances]
    lines += [f".ends {name}", ""]
    return name, ports, "\n".join(lines)


# Decks

def port_nets(ports, dead):
    """Return the deck net of each port: the supplies, a held net for each dead net, and open nets."""
    order = sorted(dead)
    nets = []
    for index, port in enumerate(ports):
        if port in SUPPLIES:
            nets.append(port.lower())
        elif port in dead:
            nets.append(f"dead_{order.index(port) + 1}")
        else:
            nets.append(f"open_{index + 1}")
    return nets


def alone_deck(cell, dead):
    """Return a deck of the cell alone that prints its supply current and how far each dead net sits from its level."""
    nets = port_nets(cell.ports, {})
    lines = [
        f"* {cell.name} alone",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"XCELL {' '.join(nets)} {cell.name}",
        ".control",
        "set num_threads=1",
        "op",
        "let supply_ua = -i(vdd) * 1e6",
        "echo supply_ua = $&supply_ua",
        "let vdd_v = v(vdd)",
        "echo vdd_v = $&vdd_v",
    ]
    for number, net in enumerate(sorted(dead), 1):
        away = f"v(vdd) - v(xcell.{net})" if dead[net] == "VDD" else f"v(xcell.{net})"
        lines += [f"let clear_{number}_v = {away}", f"echo clear_{number}_v = $&clear_{number}_v"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def held_deck(name, ports, dead):
    """Return a deck that holds each dead net at its level and prints the current each source delivers.

    The kick of a net is counted positive when it drives the net away from its dead level, which is
    current drawn from a net held at VDD and current pushed into a net held at VSS.
    """
    lines = [f"* {name} held in its dead state", "VDD vdd 0 {vdd}", "VSS vss 0 0"]
    for number, net in enumerate(sorted(dead), 1):
        level = "{vdd}" if dead[net] == "VDD" else "0"
        lines.append(f"VDEAD{number} dead_{number} 0 {level}")
    lines += [f"XCELL {' '.join(port_nets(ports, dead))} {name}", ".control", "set num_threads=1", "op"]
    for number, net in enumerate(sorted(dead), 1):
        sign = "-" if dead[net] == "VDD" else ""
        lines.append(f"let kick_{number}_ua = {sign}i(vdead{number}) * 1e6")
        lines.append(f"echo kick_{number}_ua = $&kick_{number}_ua")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Check

def single(figures, name, where):
    values = figures.get(name, [])
    if len(values) != 1:
        raise CharError(f"{where}: {len(values)} values for {name}, expected one")
    return values[0]


def check_corner(path, cell, dead, corner, folder, pdk_root, ngspice="ngspice"):
    """Run the cell alone and held in its dead state at one corner; return the supply current and the kicks (uA)."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    name, ports, text = held_copy(cell, dead)
    copy = folder / f"{name}.spice"
    copy.write_text(text)
    (folder / "alone.sp").write_text(alone_deck(cell, dead))
    (folder / "held.sp").write_text(held_deck(name, ports, dead))

    # Cell alone, which must sit in its working state
    figures = run_deck(folder / "alone", folder / "alone.sp", corner, path, pdk_root, ngspice=ngspice)
    supply = single(figures, "supply_ua", f"{corner['name']} alone")
    vdd = single(figures, "vdd_v", f"{corner['name']} alone")
    for number, net in enumerate(sorted(dead), 1):
        clear = single(figures, f"clear_{number}_v", f"{corner['name']} alone")
        if clear < CLEARANCE * vdd:
            raise CharError(f"{corner['name']}: the operating point of {cell.name} alone leaves {net} "
                            f"{clear:.4g} V from {dead[net]}, less than {100 * CLEARANCE:g} % of VDD, "
                            "so it is not the working state to start into")

    # Dead nets held
    figures = run_deck(folder / "held", folder / "held.sp", corner, copy, pdk_root, ngspice=ngspice)
    kicks = {net: single(figures, f"kick_{number}_ua", f"{corner['name']} held")
             for number, net in enumerate(sorted(dead), 1)}
    return supply, kicks


def judge(supply_ua, kick_ua):
    """Return why the start-up fails, or None when the kick is at least the share of the supply current."""
    if supply_ua <= 0:
        return f"the cell alone draws {supply_ua:.4g} uA, so there is no operating point to start into"
    if kick_ua < SHARE * supply_ua:
        return (f"no start-up: the held dead nets draw {kick_ua:.4g} uA, less than {100 * SHARE:g} % of the "
                f"supply current of {supply_ua:.4g} uA")
    return None


def check(path, limits, folder, pdk_root, ngspice="ngspice", say=print, measured=None):
    """Check the start-up of a cell at every corner, locked and measured; return the list of failures."""
    cell, dead = load_cell(path)
    corners = load_corners(limits, measured)
    held = ", ".join(f"{net} at {dead[net]}" for net in sorted(dead))
    names = ", ".join(corner["name"] + ("" if corner["locked"] else " (measured, not locked)") for corner in corners)
    say(f"{cell.name}: dead nets {held}, {len(corners)} corners ({names})")

    failures = []
    for corner in corners:
        supply, kicks = check_corner(path, cell, dead, corner, Path(folder) / cell.name / corner["name"],
                                     pdk_root, ngspice)
        kick = sum(kicks.values())
        share = 100 * kick / supply if supply > 0 else float("nan")
        parts = " and ".join(f"{net} {kicks[net]:.4g} uA" for net in sorted(kicks))
        say(f"{corner['name']}: supply {supply:.4g} uA, kick {kick:.4g} uA, {share:.3g} % of the supply (from {parts})")
        reason = judge(supply, kick)
        if reason:
            failures.append(f"{corner['name']}: {reason}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spandiff.char.startup",
                                     description="Check that a bias cell leaves its zero-current state.")
    parser.add_argument("netlist", help="cell schematic with *@ dead lines (cells/NAME.spice)")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file with the corners")
    parser.add_argument("--measured", default=str(MEASURED),
                        help="corners measured beside the locked ones (default: signoff/measured_corners.toml); "
                             "an empty name for none")
    parser.add_argument("--folder", default=str(FOLDER), help="run folder (default: build/startup)")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable (default: ngspice)")
    options = parser.parse_args(argv)

    def say(text):
        print(f"startup: {text}", flush=True)

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CharError("PDK_ROOT is not set")
        failures = check(options.netlist, options.limits, options.folder, pdk_root, options.ngspice, say,
                         options.measured or None)
    except CharError as error:
        say(f"FAIL {error}")
        return 1

    for failure in failures:
        say(f"FAIL {failure}")
    say("PASS" if not failures else f"FAIL, {len(failures)} corners without start-up")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
