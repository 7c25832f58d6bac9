# Arrays of abutted cells

"""An array is a schematic whose instances are cells of the library, one X line a slice:

    .subckt cml_buf_1_x2m A1 A1_N Y1 Y1_N A2 A2_N Y2 Y2_N VBN VDD VSS
    *@ mirror X2
    X1 A1 A1_N Y1 Y1_N VBN VDD VSS cml_buf_1
    X2 A2 A2_N Y2 Y2_N VBN VDD VSS cml_buf_1
    .ends

Each slice is built from cells/CELL.spice and placed to the right of the one before it, in the
order of the X lines, so that their frames abut. `*@ mirror X2` draws that slice as its mirror
image about its vertical axis. `*@ feed X1` labels the supply ports on that slice's rails only,
so that an extraction with wire resistance feeds the whole array from there. Each port of a slice
is labelled with the array net that its X line ties it to. The frame's nets (VSS, VDD and VBN)
run through every slice on merged rails, so every slice must tie them to the same array nets.
"""

import re
from dataclasses import replace
from pathlib import Path

from spandiff.cdl import direction
from spandiff.cell import Layout, build_layout
from spandiff.geometry import BuildError
from spandiff.netlist import NAME, Subcircuit

DIRECTIVE = re.compile(r"\*@\s+(mirror|feed)\s+(.*)$", re.IGNORECASE)


class ArrayError(BuildError):
    pass


def is_array(path):
    """Whether a schematic is an array: its instances name cells rather than devices."""
    for line in Path(path).read_text().splitlines():
        text = line.strip()
        if text[:1].upper() in ("X", "M", "R") and not text.startswith("*"):
            return text[:1].upper() == "X" and text.split()[-1] in library_cells(Path(path).parent)
    return False


def library_cells(folder):
    return {p.stem for p in Path(folder).glob("*.spice")}


def read_array(path):
    """Return (name, ports, slices, feed) from an array schematic, where each slice is
    (instance, cell, nets, mirror)."""
    path = Path(path)
    name = ports = None
    closed = False
    slices, mirrored, feed = [], set(), None
    flags = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()

        def fail(message):
            raise ArrayError(f"{path}:{number}: {message}")

        if not text:
            continue
        match = DIRECTIVE.match(text)
        if match:
            kind, rest = match.group(1).lower(), match.group(2).split()
            if len(rest) != 1:
                fail(f"*@ {kind} takes one instance name")
            if kind == "mirror":
                mirrored.add(rest[0])
            elif feed is not None:
                fail(f"*@ feed given twice (first {feed})")
            else:
                feed = rest[0]
            flags[rest[0]] = number
            continue
        if text.startswith("*"):
            continue
        tokens = text.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if name is not None:
                fail("more than one .subckt")
            if len(tokens) < 2 or not NAME.fullmatch(tokens[1]):
                fail(".subckt without a cell name")
            name, ports = tokens[1], tokens[2:]
            if len(set(ports)) != len(ports):
                fail("a port is listed twice")
        elif head == ".ends":
            if name is None:
                fail(".ends without .subckt")
            closed = True
        elif head.startswith("x"):
            if name is None or closed:
                fail(f"instance {tokens[0]} outside .subckt")
            if len(tokens) < 3 or "=" in text:
                fail(f"instance {tokens[0]} does not parse (expected X<name> NETS... CELL)")
            if any(tokens[0] == s[0] for s in slices):
                fail(f"instance {tokens[0]} given twice")
            slices.append([tokens[0], tokens[-1], tokens[1:-1], False])
        else:
            fail(f"an array holds only X instances of cells, not {tokens[0]}")
    if name is None or not closed:
        raise ArrayError(f"{path}: no complete .subckt")
    if not slices:
        raise ArrayError(f"{path}: {name} has no slices")
    names = {s[0] for s in slices}
    for flagged in sorted(set(flags) - names):
        raise ArrayError(f"{path}:{flags[flagged]}: *@ names {flagged}, which is not an instance of {name}")
    for s in slices:
        s[3] = s[0] in mirrored
    return name, ports, [tuple(s) for s in slices], feed


class Pins:
    """Directions of an array's ports, taken from the slices' schematics, for the LEF writer."""

    def __init__(self, directions):
        self.instances = []
        self.directions = directions


def compose(path, rules, template, folder=None):
    """Build every slice and lay them side by side into one Layout."""
    name, ports, slices, feed = read_array(path)
    folder = Path(folder) if folder else Path(path).parent
    frame_nets = [template["nets.ground"], template["nets.power"], template["nets.bias"]]
    built = {}
    rects, pins, directions = [], {}, {}
    x = 0
    for instance, cell, nets, mirror in slices:
        source = folder / f"{cell}.spice"
        if not source.is_file():
            raise ArrayError(f"{path}: {instance} is a {cell}, and there is no {source}")
        if cell not in built:
            built[cell] = build_layout(source, rules, template)
        slice_ = built[cell]
        if len(nets) != len(slice_.ports):
            raise ArrayError(f"{path}: {instance} ties {len(nets)} nets to {cell}, which has {len(slice_.ports)} ports")
        tied = dict(zip(slice_.ports, nets))
        for net in frame_nets:
            if net in tied and tied[net] != net:
                raise ArrayError(f"{path}: {instance} ties the rail {net} of {cell} to {tied[net]}; "
                                 f"the frame joins it to {net} in every slice")
        for port, net in tied.items():
            if net not in ports:
                raise ArrayError(f"{path}: {instance} ties {cell}'s {port} to {net}, which is not a port of {name}")
        # Move each shape once, with the array's net, so that a pin is the same shape as in the layout
        inner = {net: f"{instance}/{net}" for net in slice_.netlist.nets() if net not in tied}
        moved = {}
        for r in slice_.rects:
            shape = replace(r, net=tied.get(r.net, inner.get(r.net, r.net)))
            moved[id(r)] = (shape.flipped(slice_.width) if mirror else shape).moved(x)
            rects.append(moved[id(r)])
        for port, shapes in slice_.pins.items():
            net = tied[port]
            if net in frame_nets[:2] and feed is not None and instance != feed:
                continue
            pins.setdefault(net, []).extend(moved[id(r)] for r in shapes)
            directions[net] = direction(slice_.netlist, port)
        x += slice_.width
    for port in ports:
        if port not in pins:
            raise ArrayError(f"{path}: port {port} of {name} ties to no pin of any slice")
    return Layout(name, x, template.nm("frame.height"), rects, pins, list(ports), Pins(directions), [])
