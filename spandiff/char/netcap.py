# Wiring capacitance of extracted nets

from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from spandiff.char.spice import CharError, numbered_lines, require, run_deck
from spandiff.netlist import spice_number

DECK = Path(__file__).resolve().parent / "decks" / "net_cap.sp"
GROUND = "0"
NODE_COUNTS = {"c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4}


@dataclass(frozen=True)
class Capacitor:
    name: str
    nets: tuple
    farads: Decimal
    text: str


@dataclass
class Subcircuit:
    path: Path
    nets: dict
    capacitors: list


def capacitor(where, tokens, text):
    if len(tokens) != 4:
        raise CharError(f"{where}: capacitor {tokens[0]} has {len(tokens) - 1} fields after its name, "
                        f"not two nets and a value")
    value = spice_number(tokens[3])
    if value is None:
        raise CharError(f"{where}: capacitor {tokens[0]} has the value {tokens[3]!r}, which does not parse")
    if value < 0:
        raise CharError(f"{where}: capacitor {tokens[0]} has the negative value {tokens[3]}")
    return Capacitor(tokens[0], (tokens[1], tokens[2]), value, text)


def element_nets(tokens):
    """Return the nets of one element line; an X line's last plain token names its subcircuit."""
    kind = tokens[0][0].lower()
    if kind == "x":
        return [token for token in tokens[1:] if "=" not in token][:-1]
    return tokens[1:1 + NODE_COUNTS.get(kind, 0)]


def read_subcircuit(path, cell):
    """Return the nets and the capacitors of one subcircuit of a netlist.

    Nets are keyed in lower case, as ngspice reads them, and keep the spelling first seen.
    """
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: no such file")

    nets, capacitors, inside, found = {}, [], False, False
    for number, text in numbered_lines(path.read_text()):
        tokens = text.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell
            if inside and found:
                raise CharError(f"{path}:{number}: subcircuit {cell} is defined twice")
            found = found or inside
            if inside:
                for port in tokens[2:]:
                    nets.setdefault(port.lower(), port)
        elif keyword == ".ends":
            inside = False
        elif inside:
            if keyword.startswith("c"):
                capacitors.append(capacitor(f"{path}:{number}", tokens, text))
            for net in element_nets(tokens):
                nets.setdefault(net.lower(), net)
    if not found:
        raise CharError(f"{path}: no subcircuit {cell}")
    return Subcircuit(path, nets, capacitors)


def net_key(subcircuit, cell, net):
    key = net.lower()
    if key not in subcircuit.nets:
        raise CharError(f"{subcircuit.path}: subcircuit {cell} has no net {net}")
    return key


# Sum over the capacitors

def wiring(path, cell, net):
    """Return a net's wiring capacitance in fF, its split by the other net, largest first, and its self-capacitors.

    A capacitor from the net to itself counts zero and is listed under "shorted".
    """
    subcircuit = read_subcircuit(path, cell)
    key = net_key(subcircuit, cell, net)

    total, split, shorted = Decimal(0), {}, []
    for item in subcircuit.capacitors:
        ends = [name.lower() for name in item.nets]
        if key not in ends:
            continue
        if ends[0] == ends[1]:
            shorted.append(item.name)
            continue
        other = subcircuit.nets[ends[1] if ends[0] == key else ends[0]]
        total += item.farads
        split[other] = split.get(other, Decimal(0)) + item.farads

    ordered = sorted(split.items(), key=lambda item: (-item[1], item[0]))
    return {"net": subcircuit.nets[key], "total_ff": float(total.scaleb(15)),
            "split_ff": {name: float(value.scaleb(15)) for name, value in ordered}, "shorted": shorted}


# Second method

def wiring_netlist(path, cell, net):
    """Return the capacitors of a cell alone as subcircuit wiring, whose one port is the net.

    Every other net of the capacitors is tied to ground by a 0 V source inside it. The capacitor lines are
    copied as written, so that ngspice reads their values afresh.
    """
    subcircuit = read_subcircuit(path, cell)
    key = net_key(subcircuit, cell, net)

    others = []
    for item in subcircuit.capacitors:
        for name in item.nets:
            if name.lower() not in (key, GROUND) and subcircuit.nets[name.lower()] not in others:
                others.append(subcircuit.nets[name.lower()])
    lines = [f"* capacitors of {cell} from {path}, {subcircuit.nets[key]} driven and the other nets grounded",
             f".subckt wiring {subcircuit.nets[key]}"]
    lines += [item.text for item in subcircuit.capacitors]
    lines += [f"VTIE{k} {name} 0 0" for k, name in enumerate(others, 1)]
    lines += [".ends wiring", ""]
    return "\n".join(lines)


def simulate(folder, path, cell, net, corner, pdk_root, ngspice="ngspice"):
    """Return a net's capacitance in fF from the AC current into it with every other net grounded."""
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    netlist = folder.parent / f"{folder.name}.spice"
    netlist.write_text(wiring_netlist(path, cell, net))

    figures = run_deck(folder, DECK, corner, netlist, pdk_root, ngspice=ngspice)
    require(figures, ["net_cap_ff"], f"{net} capacitance run")
    if len(figures["net_cap_ff"]) != 1:
        raise CharError(f"{net} capacitance run: {len(figures['net_cap_ff'])} values for net_cap_ff "
                        f"(run folder {folder})")
    return figures["net_cap_ff"][0]
