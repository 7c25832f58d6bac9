# Every subcircuit of the kit's standard-cell CDL, built as a new user would give it to spandiff

import re
import time
import traceback

import pytest

from spandiff.cell import build_layout
from spandiff.cli import main
from spandiff.route import TRACK_LIMIT
from tests.kit_cdl import PREFIX, as_library_netlist, kit_cdl, subcircuits
from test_layout import check_drawn

# Listed misses: kit cells that the template cannot hold. Each stops the build with one message,
# which holds the first text; the second says why the template cannot hold the cell.
REFUSED = {
    "antennanp": ("DD1 is not a comment, an X, M or R instance",
                  "two antenna diodes, and the template has no diode primitive"),
    "decap_4": ("MN0: a terminal on VDD in the N row",
                "its NMOS gate is on VDD, which only the P row reaches"),
    "decap_8": ("MN0: a terminal on VDD in the N row",
                "its NMOS gate is on VDD, which only the P row reaches"),
    "fill_1": ("no devices", "a fill cell's width is in its layout, and its netlist holds no devices"),
    "fill_2": ("no devices", "a fill cell's width is in its layout, and its netlist holds no devices"),
    "fill_4": ("no devices", "a fill cell's width is in its layout, and its netlist holds no devices"),
    "fill_8": ("no devices", "a fill cell's width is in its layout, and its netlist holds no devices"),
    "mux4_1": (f"the track search spent its {TRACK_LIMIT} tries",
               "no placement that the count allows routes its 20 signal nets on the tracks"),
}

BUILT = re.compile(r"spandiff: (\S+) ([\d.]+) x ([\d.]+) um, (\d+) shapes, ([\d.]+) s")


def test_subcircuits_reads_each_cell():
    text = ("* head\n.SUBCKT sg13g2_a Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n.ENDS\n"
            "\n.subckt sg13g2_b Y VDD VSS\n.ends\n")
    found = subcircuits(text)
    assert [name for name, _ in found] == ["sg13g2_a", "sg13g2_b"]
    assert found[0][1][-1] == ".ENDS" and len(found[0][1]) == 3


@pytest.mark.parametrize("text, message", [
    ("* only a comment\n", "no .SUBCKT"),
    (".SUBCKT sg13g2_a Y A\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n", "sg13g2_a has no .ENDS"),
    (".SUBCKT sg13g2_a Y\n.SUBCKT sg13g2_b Y\n.ENDS\n", "CDL:2: .SUBCKT inside sg13g2_a"),
    (".SUBCKT\n.ENDS\n", ".SUBCKT without a name"),
])
def test_subcircuits_fails_on_a_garbled_file(text, message):
    with pytest.raises(AssertionError, match=message):
        subcircuits(text)


def test_library_netlist_takes_vbn_and_a_new_name():
    name, text = as_library_netlist("sg13g2_inv_1", [".SUBCKT sg13g2_inv_1 Y A VDD VSS", "*.PININFO A:I Y:O", ".ENDS"])
    assert name == "kit_inv_1"
    assert text.splitlines() == [".SUBCKT kit_inv_1 Y A VDD VSS VBN", "*.PININFO A:I Y:O VBN:B", ".ENDS"]


def test_every_kit_netlist_builds_or_stops_with_one_message(tmp_path, capsys, rules, template):
    path = kit_cdl()
    cells = subcircuits(path.read_text(), str(path))
    out = tmp_path / "out"
    built, refused, faults = {}, {}, []
    with capsys.disabled():
        print(f"\nbuilding the {len(cells)} subcircuits of {path}")
    for k, (name, lines) in enumerate(cells, 1):
        short = name[len(PREFIX):]
        cell, text = as_library_netlist(name, lines)
        netlist = tmp_path / "netlists" / f"{cell}.cdl"
        netlist.parent.mkdir(exist_ok=True)
        netlist.write_text(text)
        start = time.monotonic()
        try:
            status = main(["build", str(netlist), "--out", str(out)])
        except Exception:
            faults.append(f"{cell}: traceback\n{traceback.format_exc()}")
            status = None
        seconds = time.monotonic() - start
        printed = capsys.readouterr()
        views = sorted(p.relative_to(out).as_posix() for p in out.glob(f"*/{cell}.*"))
        if status == 0:
            match = BUILT.fullmatch(printed.out.strip())
            if not match or match[1] != cell or printed.err:
                faults.append(f"{cell}: built, but printed {printed.out!r} {printed.err!r}")
            elif views != [f"cdl/{cell}.cdl", f"gds/{cell}.gds", f"lef/{cell}.lef"]:
                faults.append(f"{cell}: built, but wrote {views}")
            else:
                built[cell] = (float(match[5]), seconds)
                try:
                    check_drawn(build_layout(netlist, rules, template), rules)
                except AssertionError as error:
                    faults.append(f"{cell}: built, but its shapes break a space: {str(error).splitlines()[0]}")
            verdict = f"built in {seconds:.2f} s"
        elif status == 1:
            lines_out = printed.err.splitlines()
            lead = f"spandiff: {netlist}: "
            if len(lines_out) != 1 or not lines_out[0].startswith(lead) or printed.out:
                faults.append(f"{cell}: refused without one message naming the file: {printed.err!r}")
            elif views:
                faults.append(f"{cell}: refused, but wrote {views}")
            else:
                refused[cell] = lines_out[0][len(lead):]
            verdict = f"refused: {lines_out[0][len(lead):] if lines_out else '(nothing printed)'}"
        else:
            verdict = "raised"
        with capsys.disabled():
            print(f"[{k}/{len(cells)}] {cell}: {verdict}")

    # a refusal is a listed miss only where REFUSED gives it, with its message
    for cell, message in refused.items():
        listed = REFUSED.get(cell[len("kit_"):])
        if listed is None:
            faults.append(f"{cell}: refused and not listed: {message}")
        elif listed[0] not in message:
            faults.append(f"{cell}: refused with {message!r}, listed with {listed[0]!r}")
    for short in REFUSED:
        if f"kit_{short}" in built:
            faults.append(f"kit_{short}: builds, but REFUSED lists it")
    names = {name[len(PREFIX):] for name, _ in cells}
    faults += [f"{short}: listed in REFUSED, not in the kit's CDL" for short in sorted(set(REFUSED) - names)]

    longest = max(built.items(), key=lambda item: item[1][0], default=(None, (0.0, 0.0)))
    with capsys.disabled():
        print(f"{len(built)} built, {len(refused)} refused, {len(faults)} faults, of {len(cells)}; "
              f"longest build {longest[0]} {longest[1][0]:.2f} s as printed")
        for cell, message in sorted(refused.items()):
            listed = REFUSED.get(cell[len("kit_"):])
            print(f"listed miss: {cell}: {listed[1] if listed else 'not listed'} ({message})")
    assert not faults, "\n".join(faults)
