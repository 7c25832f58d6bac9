# ngspice runs

import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"
SEED = 1
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")


class CharError(RuntimeError):
    pass


# Corners

def _number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharError(f"{where} has no number {key} (found {value!r})")
    return float(value)


def read_toml(path):
    """Return a TOML file as a dict, failing with the file's name when it is missing or does not parse."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CharError(f"{path}: no such file")
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}")


def _read_corners(path):
    data = read_toml(path)
    corners = []
    for entry in data.get("corner", []):
        where = f"{path}: corner {entry.get('name', '?')}"
        for key in ("name", "process"):
            if not isinstance(entry.get(key), str):
                raise CharError(f"{where} needs a {key}")
        if any(corner["name"] == entry["name"] for corner in corners):
            raise CharError(f"{where} is given twice")
        corners.append({
            "name": entry["name"],
            "process": entry["process"],
            "res": entry.get("res", "typ"),
            "cap": entry.get("cap", "typ"),
            "hbt": entry.get("hbt", "typ"),
            "vdd": _number(entry, "vdd", where),
            "temp": _number(entry, "temp", where),
        })
    if not corners:
        raise CharError(f"{path}: no [[corner]] entries")
    return corners


def load_corners(path, measured=None):
    """Return the corners of a limits file as dicts with the model sections of each.

    measured names a file of further corners that are measured but not locked. Each comes after
    the locked ones with "locked" false; one that the limits file also holds must be equal there,
    and is then taken once, as locked.
    """
    corners = [dict(corner, locked=True) for corner in _read_corners(path)]
    if measured is None:
        return corners
    locked = {corner["name"]: corner for corner in corners}
    for corner in _read_corners(measured):
        known = locked.get(corner["name"])
        if known is None:
            corners.append(dict(corner, locked=False))
            continue
        differ = [key for key in corner if corner[key] != known[key]]
        if differ:
            raise CharError(f"{measured}: corner {corner['name']} differs from the one in {path} in "
                            + ", ".join(differ))
    return corners


def header(corner, pdk_root):
    """Return the model, temperature and supply lines of one corner."""
    models = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    return "\n".join([
        f"* {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={SEED}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
        "",
    ])


# Output

def ngspice_version(ngspice):
    try:
        result = subprocess.run([ngspice, "-v"], capture_output=True, text=True)
    except OSError as error:
        raise CharError(f"cannot start {ngspice}: {error}")
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* \n").split(" : ")[0]
    raise CharError(f"{ngspice} -v printed no version line")



def parse_figures(text):
    """Return every 'name = number' line of an ngspice log as name -> list of values."""
    figures = {}
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise CharError(f"ngspice reported: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, text_value = match.groups()
        figures.setdefault(name, []).append(figure_value(name, text_value))
    return figures


def figure_value(name, text):
    """Return the number printed for a figure, which must be finite."""
    try:
        value = float(text)
    except ValueError:
        raise CharError(f"figure {name} has no number: {text!r}")
    if not math.isfinite(value):
        raise CharError(f"figure {name} is not finite: {text!r}")
    return value


def require(figures, names, where):
    missing = [name for name in names if not figures.get(name)]
    if missing:
        raise CharError(f"{where}: no value for " + ", ".join(missing))


# Runs

def deck_body(deck):
    """Return a deck without its title line and its .end card."""
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CharError(f"{deck}: the first line is not a title")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join(body) + "\n"


def numbered_lines(text):
    """Return (line number, text) for each line of a SPICE text, continuation lines joined to theirs."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def logical_lines(text):
    """Return the lines of a SPICE text with continuation lines joined."""
    return [line for _, line in numbered_lines(text)]


def defined_subcircuits(text):
    names = []
    for line in logical_lines(text):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt":
            names.append(tokens[1].lower())
    return names


def instantiated_subcircuits(text):
    """Return the subcircuits that the X instances of a deck name, outside its .control block."""
    names, control = set(), False
    for line in logical_lines(text):
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif not control and keyword[0] == "x":
            nodes = [token for token in tokens[1:] if "=" not in token]
            if nodes:
                names.add(nodes[-1].lower())
    return names


def netlist_paths(netlists):
    """Return a list of netlist paths from one path or a sequence of them."""
    if isinstance(netlists, (str, os.PathLike)):
        return [Path(netlists)]
    return [Path(path) for path in netlists]


def check_netlists(deck, netlists):
    """Fail unless the netlists define each subcircuit of the deck that the kit does not, once."""
    owner = {}
    for path in netlists:
        names = defined_subcircuits(path.read_text())
        if not names:
            raise CharError(f"{path}: no subcircuit")
        for name in names:
            if name in owner:
                raise CharError(f"subcircuit {name} is defined twice ({owner[name]} and {path})")
            owner[name] = path
    text = Path(deck).read_text()
    missing = instantiated_subcircuits(text) - set(owner) - set(defined_subcircuits(text)) - set(DEVICES)
    if missing:
        raise CharError(f"{deck} instantiates {', '.join(sorted(missing))}, which no netlist defines "
                        f"(netlists {', '.join(str(path) for path in netlists)})")


def run_deck(folder, deck, corner, netlists, pdk_root, params=None, ngspice="ngspice"):
    """Run a bench deck at one corner in its own folder and return its figures.

    netlists is one path or a sequence of paths, included in that order.
    The corner's header is written here, or included from corner["header"] where signoff gives it.
    """
    folder = Path(folder)
    netlists = netlist_paths(netlists)
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    for path in (spiceinit, Path(deck), *netlists, Path(corner.get("header") or deck)):
        if not path.is_file():
            raise CharError(f"{path}: no such file")
    if not netlists:
        raise CharError(f"{deck}: no netlist given")
    check_netlists(deck, netlists)

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    lines = [f"* {Path(deck).stem} at {corner['name']}"]
    if corner.get("header"):
        lines.append(f".include {Path(corner['header']).resolve()}")
    else:
        lines.append(header(corner, pdk_root))
    if params:
        lines.append(".param " + " ".join(f"{key}={value:.6g}" for key, value in params.items()))
    lines += [f".include {path.resolve()}" for path in netlists]
    lines.append(deck_body(deck))
    lines.append(".end\n")
    (folder / "run.sp").write_text("\n".join(lines))

    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise CharError(f"ngspice did not start: {error} (run folder {folder})")
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CharError(f"ngspice exited with {result.returncode} (run folder {folder})")
    try:
        return parse_figures(result.stdout + "\n" + result.stderr)
    except CharError as error:
        raise CharError(f"{error} (run folder {folder})")
