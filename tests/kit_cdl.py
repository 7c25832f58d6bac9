# The kit's standard-cell CDL, read by the tests at run time

import os
from pathlib import Path

KIT_CDL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl")
PREFIX = "sg13g2_"


def kit_cdl():
    """The kit's standard-cell CDL under $PDK_ROOT, which must be there."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / KIT_CDL
    assert path.is_file(), f"{path}: no such file"
    return path


def subcircuits(text, where="CDL"):
    """Each subcircuit of a CDL file as its name and lines, from .SUBCKT to .ENDS."""
    found, lines = [], None
    for number, line in enumerate(text.splitlines(), 1):
        head = line.split()[:1]
        if head and head[0].upper() == ".SUBCKT":
            assert lines is None, f"{where}:{number}: .SUBCKT inside {found[-1][0] if found else 'a subcircuit'}"
            assert len(line.split()) > 1, f"{where}:{number}: .SUBCKT without a name"
            lines = [line]
            found.append((line.split()[1], lines))
        elif lines is not None:
            lines.append(line)
            if head and head[0].upper() == ".ENDS":
                lines = None
    assert lines is None, f"{where}: {found[-1][0]} has no .ENDS"
    assert found, f"{where}: no .SUBCKT"
    return found


def kit_subcircuit(name):
    """The lines of the kit's sg13g2_NAME, from .SUBCKT to .ENDS."""
    path = kit_cdl()
    found = [lines for cell, lines in subcircuits(path.read_text(encoding="utf-8"), str(path))
             if cell == PREFIX + name]
    assert len(found) == 1, f"{path} holds {len(found)} subcircuits {PREFIX}{name}"
    return found[0]


def as_library_netlist(name, lines):
    """A kit subcircuit renamed from sg13g2_X to kit_X and given the VBN port of the template."""
    assert name.startswith(PREFIX), f"{name} does not start with {PREFIX}"
    header = lines[0].split()
    header[1] = "kit_" + name[len(PREFIX):]
    out = [" ".join(header + ["VBN"])]
    for line in lines[1:]:
        out.append(line + " VBN:B" if line.upper().startswith("*.PININFO") else line)
    return header[1], "\n".join(out) + "\n"
