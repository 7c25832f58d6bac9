# Cell netlist reader

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal, DecimalException

GRID_NM = 5
TOLERANCE = 1e-6

MOS_PINS = ("d", "g", "s", "b")
DEVICES = {
    "sg13_lv_nmos": {"pins": MOS_PINS, "required": ("w", "l", "ng"), "fixed": {"m": 1}},
    "sg13_lv_pmos": {"pins": MOS_PINS, "required": ("w", "l", "ng"), "fixed": {"m": 1}},
    "rppd": {"pins": ("1", "2", "bn"), "required": ("w", "l"), "fixed": {"m": 1, "b": 0}},
}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
DIRECTIONS = ("I", "O", "B")

NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_!<>\[\]]*")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?", re.IGNORECASE)
SUFFIX_EXPONENT = {"": 0, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6}


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    device: str
    pins: dict
    w: float
    l: float
    ng: int
    finger_w: float
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list
    currents: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)
    dead: dict = field(default_factory=dict)
    path: str = ""
    line: int = 0

    def nets(self):
        names = set(self.ports)
        for instance in self.instances:
            names.update(instance.pins.values())
        return names


def spice_number(text):
    """Return the value of a SPICE number as a Decimal, or None if it does not parse."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    try:
        value = Decimal(match[1]).scaleb(SUFFIX_EXPONENT[(match[2] or "").lower()])
    except DecimalException:
        return None
    if not math.isfinite(float(value)):
        return None
    return value


def _check_limits(limits):
    if limits is None:
        return None
    if not isinstance(limits, dict):
        raise ValueError(f"limits: expected a dict of device to finger width, got {type(limits).__name__}")
    for device, width in limits.items():
        if device not in MOS:
            raise ValueError(f"limits: {device} is not a MOS device ({', '.join(MOS)})")
        if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width) or width <= 0:
            raise ValueError(f"limits: {device}: finger width {width!r} is not a positive number")
    return dict(limits)


def _off_grid(width_um):
    drawn = width_um * 1000
    return abs(drawn - GRID_NM * round(drawn / GRID_NM)) > TOLERANCE


class _Reader:
    def __init__(self, path, limits, frame=()):
        self.path = str(path)
        self.limits = _check_limits(limits)
        self.frame = set(frame)
        self.cell = None
        self.opened = 0
        self.closed = 0
        self.by_name = {}
        self.net_seen = {}
        self.touched = set()
        self.current_lines = {}
        self.dead_lines = {}
        self.direction_lines = {}

    def fail(self, line, text, instance=None):
        where = f"{self.path}:{line}: "
        if instance is not None:
            where += f"{instance}: "
        raise NetlistError(where + text)

    # Statements

    def statements(self, lines):
        items = []
        for number, raw in enumerate(lines, 1):
            text = raw.strip()
            if not text:
                continue
            if text.startswith("*@"):
                items.append(["directive", number, text[2:].split()])
                continue
            if text.split()[0].lower() == "*.pininfo":
                items.append(["pininfo", number, text.split()[1:]])
                continue
            if text.startswith("*"):
                continue
            if text.startswith("+"):
                statement = next((item for item in reversed(items) if item[0] == "statement"), None)
                if statement is None:
                    self.fail(number, "continuation line with no statement before it")
                statement[2].extend(text[1:].split())
                continue
            items.append(["statement", number, text.split()])
        return items

    def read(self, text):
        lines = text.splitlines()
        directives = []
        for kind, number, tokens in self.statements(lines):
            if kind == "directive":
                directives.append(self.directive(number, tokens))
                continue
            if kind == "pininfo":
                self.pininfo(number, tokens)
                continue
            head = tokens[0].lower()
            if head == ".subckt":
                self.subckt(number, tokens)
            elif head == ".ends":
                self.ends(number, tokens)
            elif head.startswith("."):
                self.fail(number, f"unsupported statement {tokens[0]}")
            elif head.startswith(("x", "m")):
                self.instance(number, tokens)
            elif head.startswith("r"):
                self.resistor(number, tokens)
            else:
                self.fail(number, f"line does not parse ({tokens[0]} is not a comment, an X, M or R instance, .subckt or .ends)")

        last = len(lines)
        if self.cell is None:
            self.fail(last, "no .subckt")
        if not self.closed:
            self.fail(last, f"no .ends for {self.cell.name} (opened on line {self.opened})")

        # Ports and nets
        self.check_case()
        for port in self.cell.ports:
            if port not in self.touched and port not in self.frame:
                self.fail(self.opened, f"port {port} is not connected to any device")

        # Current and dead-state directives
        nets = self.cell.nets()
        for kind, number, net, value in directives:
            if net not in nets:
                self.fail(number, f"{kind} on net {net}, which is not in {self.cell.name}")
            if kind == "current":
                self.cell.currents[net] = value
                continue
            if net in self.cell.ports:
                self.fail(number, f"dead state on port {net}; it names an inner net")
            if value not in self.cell.ports:
                self.fail(number, f"dead state level {value} is not a port of {self.cell.name}")
            self.cell.dead[net] = value
        return self.cell

    def subckt(self, number, tokens):
        if self.cell is not None:
            self.fail(number, f"more than one .subckt (the first is on line {self.opened})")
        if len(tokens) < 2:
            self.fail(number, ".subckt without a cell name")
        name, ports = tokens[1], tokens[2:]
        if not NAME.fullmatch(name):
            self.fail(number, f"cell name {name} does not parse")
        seen = set()
        for port in ports:
            if not NAME.fullmatch(port):
                self.fail(number, f"unexpected token {port} on the .subckt line")
            if port in seen:
                self.fail(number, f"port {port} listed twice")
            seen.add(port)
            self.net_seen.setdefault(port, (number, None))
        self.cell = Subcircuit(name=name, ports=list(ports), instances=[], path=self.path, line=number)
        self.opened = number

    def ends(self, number, tokens):
        if self.cell is None:
            self.fail(number, ".ends without .subckt")
        if self.closed:
            self.fail(number, f".ends after the cell was closed on line {self.closed}")
        if len(tokens) > 2:
            self.fail(number, f"unexpected token {tokens[2]} after .ends")
        if len(tokens) == 2 and tokens[1].lower() != self.cell.name.lower():
            self.fail(number, f".ends names {tokens[1]}, not {self.cell.name}")
        self.closed = number

    # Instances

    def resistor(self, number, tokens):
        # Read the CDL form R<name> n1 n2 $SUB=body $[model] params as an X instance of the model.
        name = tokens[0]
        body = [token for token in tokens[1:] if token[:5].upper() == "$SUB="]
        model = [token for token in tokens[1:] if token.startswith("$[") and token.endswith("]")]
        if len(body) != 1 or len(model) != 1:
            self.fail(number, "R instance needs one $SUB=NET and one $[MODEL]", name)
        nets = [token for token in tokens[1:] if token not in body + model and "=" not in token]
        parameters = [token for token in tokens[1:] if token not in body + model and "=" in token]
        if tokens[1:] != nets + body + model + parameters and tokens[1:] != nets + model + body + parameters:
            self.fail(number, "R instance does not parse (expected R<name> N1 N2 $SUB=NET $[MODEL] parameters)", name)
        self.instance(number, [name] + nets + [body[0][5:], model[0][2:-1]] + parameters)

    def instance(self, number, tokens):
        name = tokens[0]
        if not NAME.fullmatch(name):
            self.fail(number, f"instance name {name} does not parse")
        if self.cell is None or self.closed:
            self.fail(number, "instance outside .subckt", name)
        first = self.by_name.get(name.lower())
        if first is not None:
            self.fail(number, f"duplicate instance name (first on line {first})", name)

        # Split nets from parameters
        positional = []
        parameters = {}
        for token in tokens[1:]:
            if "=" in token:
                key, _, value = token.partition("=")
                if not key or not value or "=" in value:
                    self.fail(number, f"parameter {token} does not parse", name)
                key = key.lower()
                if key in parameters:
                    self.fail(number, f"parameter {key} given twice", name)
                parameters[key] = value
            elif parameters:
                self.fail(number, f"stray token {token} after the parameters", name)
            else:
                positional.append(token)
        if not positional:
            self.fail(number, "no device", name)

        # Find the device
        index = next((i for i, token in enumerate(positional) if token.lower() in DEVICES), None)
        if index is None:
            self.fail(number, f"unknown device {positional[-1]}", name)
        if index != len(positional) - 1:
            self.fail(number, f"stray token {positional[index + 1]} after the device", name)
        device = positional[index].lower()
        if name[0] in "Mm" and device not in MOS:
            self.fail(number, f"{device} is not a MOS device and cannot be an M instance (write it as an X instance)", name)
        spec = DEVICES[device]
        nets = positional[:index]
        if len(nets) != len(spec["pins"]):
            self.fail(number, f"{device} takes {len(spec['pins'])} pins ({' '.join(spec['pins'])}), got {len(nets)}", name)
        for net in nets:
            if not NAME.fullmatch(net):
                self.fail(number, f"net name {net} does not parse", name)

        # Check parameters
        known = set(spec["required"]) | set(spec["fixed"])
        for key in parameters:
            if key not in known:
                self.fail(number, f"unknown parameter {key} for {device}", name)
        for key in spec["required"]:
            if key not in parameters:
                self.fail(number, f"missing parameter {key}", name)
        values = {}
        for key, text in parameters.items():
            value = spice_number(text)
            if value is None:
                self.fail(number, f"{key}={text} does not parse", name)
            values[key] = value
        for key, wanted in spec["fixed"].items():
            if key in values and values[key] != wanted:
                self.fail(number, f"{key}={parameters[key]} is not supported ({key} must be {wanted})", name)

        # Sizes
        w = round(float(values["w"].scaleb(6)), 6)
        l = round(float(values["l"].scaleb(6)), 6)
        for key, size in (("w", w), ("l", l)):
            if size <= 0:
                self.fail(number, f"{key}={parameters[key]} is not positive", name)
        if "ng" in spec["required"]:
            fingers = values["ng"]
            if fingers <= 0 or fingers != fingers.to_integral_value():
                self.fail(number, f"ng={parameters['ng']} is not a positive integer", name)
            ng = int(fingers)
        else:
            ng = 1
        finger_w = round(w / ng, 6)
        if w / ng < GRID_NM / 1000 - TOLERANCE:
            self.fail(number, f"finger width {finger_w:g} um (w/ng) is narrower than the {GRID_NM / 1000:g} um grid", name)
        if _off_grid(w / ng):
            self.fail(number, f"finger width {finger_w:g} um (w/ng) is off the {GRID_NM / 1000:g} um grid", name)
        if _off_grid(l):
            self.fail(number, f"l={parameters['l']} is off the {GRID_NM / 1000:g} um grid", name)
        if self.limits is not None and device in MOS:
            if device not in self.limits:
                self.fail(number, f"no finger width limit is given for {device}", name)
            if finger_w > self.limits[device] + TOLERANCE:
                self.fail(number, f"finger width {finger_w:g} um is wider than the {device} row ({self.limits[device]:g} um)", name)

        # Record the instance
        pins = dict(zip(spec["pins"], nets))
        for net in nets:
            self.net_seen.setdefault(net, (number, name))
            self.touched.add(net)
        self.by_name[name.lower()] = number
        self.cell.instances.append(Instance(name, device, pins, w, l, ng, finger_w, number))

    def check_case(self):
        # Reject nets that differ only in case. ngspice and the SPICE reader of the LVS deck ignore case and would merge them.
        spelling = {}
        for net, (number, name) in sorted(self.net_seen.items(), key=lambda item: item[1][0]):
            other = spelling.setdefault(net.lower(), net)
            if other != net:
                self.fail(number, f"net {net} differs from {other} only in case", name)

    # Pin directions

    def pininfo(self, number, tokens):
        if self.cell is None or self.closed:
            self.fail(number, "*.PININFO outside .subckt")
        for entry in tokens:
            port, colon, letter = entry.partition(":")
            if not colon or not NAME.fullmatch(port) or letter.upper() not in DIRECTIONS:
                self.fail(number, f"*.PININFO entry {entry} does not parse (expected PORT:I, PORT:O or PORT:B)")
            if port not in self.cell.ports:
                self.fail(number, f"*.PININFO names {port}, which is not a port of {self.cell.name}")
            first = self.direction_lines.get(port)
            if first is not None:
                self.fail(number, f"*.PININFO gives port {port} twice (first on line {first})")
            self.direction_lines[port] = number
            self.cell.directions[port] = letter.upper()

    # Directives

    def directive(self, number, tokens):
        kind = tokens[0].lower() if tokens else ""
        if kind == "dead":
            return self.dead_state(number, tokens)
        if kind != "current":
            word = tokens[0] if tokens else "(empty)"
            self.fail(number, f"unknown directive *@ {word}")
        if len(tokens) != 3:
            self.fail(number, "current directive does not parse (expected *@ current NET VALUE)")
        net, text = tokens[1], tokens[2]
        value = spice_number(text)
        if value is None:
            self.fail(number, f"current {text} does not parse")
        if value <= 0:
            self.fail(number, f"current {text} is not positive")
        first = self.current_lines.get(net)
        if first is not None:
            self.fail(number, f"current on net {net} already given on line {first}")
        self.current_lines[net] = number
        return "current", number, net, round(float(value.scaleb(3)), 9)

    def dead_state(self, number, tokens):
        # A dead line names an inner net and the supply port that holds it while the cell is in its zero-current state.
        if len(tokens) != 3:
            self.fail(number, "dead directive does not parse (expected *@ dead NET PORT)")
        net, level = tokens[1], tokens[2]
        first = self.dead_lines.get(net)
        if first is not None:
            self.fail(number, f"dead state of net {net} already given on line {first}")
        self.dead_lines[net] = number
        return "dead", number, net, level


def parse_netlist(text, path="<netlist>", limits=None, frame=()):
    """Read one subcircuit from text; path names the source in messages."""
    return _Reader(path, limits, frame).read(text)


def read_netlist(path, limits=None, frame=()):
    """Read the subcircuit in a cell's schematic."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) and error.strerror else str(error)
        raise NetlistError(f"{path}:0: cannot read the file ({reason})") from None
    return parse_netlist(text, path, limits, frame)


def _size(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


def summary(instance):
    pins = " ".join(f"{pin}={net}" for pin, net in instance.pins.items())
    return (f"{instance.name} {instance.device} {pins} w={_size(instance.w)} l={_size(instance.l)}"
            f" ng={instance.ng} finger_w={_size(instance.finger_w)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spandiff.netlist", description="Check a cell schematic and list its instances.")
    parser.add_argument("file", help="cell schematic (cells/NAME.spice) or CDL netlist")
    arguments = parser.parse_args(argv)
    try:
        cell = read_netlist(arguments.file)
    except NetlistError as error:
        print(error, file=sys.stderr)
        return 1
    for instance in cell.instances:
        print(summary(instance))
    return 0


if __name__ == "__main__":
    sys.exit(main())
