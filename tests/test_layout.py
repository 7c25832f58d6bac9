# Layout generator tests

import ast
import copy
import math
from dataclasses import replace
from pathlib import Path

import pytest

from spandiff.cell import build_layout
from spandiff.cli import main
from spandiff.devices import Kit, Terminal, primitive
from spandiff.geometry import BuildError
from spandiff.netlist import Instance, Subcircuit, parse_netlist, read_netlist
from spandiff.place import Layouter, Stack, halves
from spandiff.route import ChannelError, Routing, assign, crowded, draw, plate, route, span, strap, via_array
from spandiff.template import Template
from tests.kit_cdl import kit_subcircuit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "build"
BUFFER = ROOT / "cells" / "cml_buf_1.spice"
TERMINATION = ROOT / "cells" / "cml_term_50.spice"
GEOMETRY = ["devices.py", "place.py", "route.py", "cell.py"]

# Space rules between shapes of different nets: the plain space, the space to a wide line, and
# how wide a line must be for it, with the parallel run past which it applies (SG13G2 Main DRC
# Rules, Metal1 and Metal2)
SPACES = {"Metal1": ("M1.b", "M1.e", 0.3), "Metal2": ("M2.b", "M2.e", 0.39), "Via1": ("V1.b", None, None)}
WIDE_RUN = 1.0

# numbers that are no lengths: unit steps, halves, pairs, nm per um, and rounding digits
PLAIN_NUMBERS = {0, 1, 2, 1000, 6}

# module constants that hold no length: the GDS database units, the search counts and a float tolerance
NAMED_NUMBERS = {"GDS_UNIT", "GDS_PRECISION", "SEARCH_LIMIT", "TRACK_LIMIT", "ORDER_LIMIT", "CHAIN_LIMIT", "FLIP_LIMIT",
                 "CURRENT_TOLERANCE"}

# modules that still hold a bare number
LITERAL_MISSES = {}


@pytest.fixture(scope="module")
def buffer(rules, template):
    print("building cml_buf_1")
    return build_layout(BUFFER, rules, template)


def nm(value):
    return round(value * 1000)


def shapes(layout, layer, net=None):
    return [r for r in layout.rects if r.layer == layer and (net is None or r.net == net)]


def too_close(rects, rules):
    """Pairs of shapes on one layer that belong to different nets and touch or break the layer's
    space; vias keep V1.b whatever their nets."""
    found = []
    for layer, (plain, wide, line) in SPACES.items():
        drawn = [r for r in rects if r.layer == layer and r.net]
        for i, a in enumerate(drawn):
            for b in drawn[i + 1:]:
                if a.net == b.net and layer != "Via1" or a == b:
                    continue
                space = nm(rules[plain])
                run = max(min(a.x1, b.x1) - max(a.x0, b.x0), min(a.y1, b.y1) - max(a.y0, b.y0))
                widest = max(min(a.width, a.height), min(b.width, b.height))
                if wide and widest > nm(line) and run > nm(WIDE_RUN):
                    space = nm(rules[wide])
                dx = max(b.x0 - a.x1, a.x0 - b.x1, 0)
                dy = max(b.y0 - a.y1, a.y0 - b.y1, 0)
                if math.hypot(dx, dy) < space:
                    found.append((a, b))
    return found


def corner(r):
    return r.layer, r.x0, r.y0, r.x1, r.y1


def extents(layout):
    """Each device's x range in the drawn cell."""
    return {p.name: (min(r.x0 for r in p.rects), max(r.x1 for r in p.rects)) for p in layout.placed}


def check_drawn(layout, rules):
    close = too_close(layout.rects, rules)
    assert not close, f"{len(close)} pairs of shapes too close, first {close[0]}"
    for port in layout.ports:
        assert layout.pins.get(port), f"port {port} has no pin"


def check_stacked(layout):
    """Each PMOS sits above the NMOS that shares its gate net."""
    where = extents(layout)
    devices = layout.netlist.instances
    for p in (i for i in devices if i.device == "sg13_lv_pmos"):
        n = next(i for i in devices if i.device == "sg13_lv_nmos" and i.pins["g"] == p.pins["g"])
        middle = sum(where[p.name]) / 2
        print(f"  {p.name} at {middle / 1000:.2f} um over {n.name} at "
              f"{where[n.name][0] / 1000:.2f} to {where[n.name][1] / 1000:.2f} um")
        assert where[n.name][0] <= middle <= where[n.name][1], f"{p.name} is not above {n.name}"


@pytest.mark.parametrize("module", [pytest.param(m, marks=pytest.mark.xfail(strict=True, reason=LITERAL_MISSES[m]))
                                    if m in LITERAL_MISSES else m for m in GEOMETRY])
def test_no_length_literal(module):
    tree = ast.parse((ROOT / "spandiff" / module).read_text())
    found = [(node.lineno, node.value) for node in ast.walk(tree)
             if isinstance(node, ast.Constant) and isinstance(node.value, (int, float))
             and not isinstance(node.value, bool) and node.value not in PLAIN_NUMBERS]
    allowed = {node.value.lineno for node in tree.body if isinstance(node, ast.Assign)
               and any(isinstance(t, ast.Name) and t.id in NAMED_NUMBERS for t in node.targets)}
    found = [(line, value) for line, value in found if line not in allowed]
    assert not found, f"{module} holds numbers that should come from the rules or the template: {found}"


def test_literal_check_sees_a_length(tmp_path):
    source = "def gap():\n    return 220\n"
    tree = ast.parse(source)
    found = [n.value for n in ast.walk(tree) if isinstance(n, ast.Constant) and n.value not in PLAIN_NUMBERS]
    assert found == [220]


def diffusion_contacts(layout, template):
    activ = [r for r in shapes(layout, "Activ") if r.net is None]
    return activ, [c for c in shapes(layout, "Cont")
                   if any(a.x0 <= c.x0 and c.x1 <= a.x1 and a.y0 <= c.y0 and c.y1 <= a.y1 for a in activ)]


def test_contact_pitch_is_exactly_cnt_a_plus_cnt_b(buffer, rules, template):
    _, contacts = diffusion_contacts(buffer, template)
    columns = {}
    for c in contacts:
        columns.setdefault(c.x0, []).append(c.y0)
    assert len(columns) == (4 + 1) * 2 + (14 + 1) * 2
    pitch = nm(rules["Cnt.a"]) + nm(rules["Cnt.b"])
    for x, ys in columns.items():
        ys.sort()
        steps = {b - a for a, b in zip(ys, ys[1:])}
        assert steps == {pitch}, f"column at {x} nm steps {steps}"


def test_diffusion_contacts_sit_exactly_cnt_f_from_the_gate(buffer, rules):
    activ, contacts = diffusion_contacts(buffer, None)
    gates = [g for g in shapes(buffer, "GatPoly") if any(g.overlaps_x(a) and g.y0 < a.y1 and a.y0 < g.y1 for a in activ)
             and g.height > nm(rules["Cnt.a"]) * 3]
    space = nm(rules["Cnt.f"])
    for c in contacts:
        nearest = min(min(abs(g.x0 - c.x1), abs(c.x0 - g.x1)) for g in gates)
        edge = any(a.x0 == c.x0 - nm(rules["Cnt.c"]) or a.x1 == c.x1 + nm(rules["Cnt.c"]) for a in activ)
        assert nearest == space or edge and nearest > space


def test_risers_carry_their_current(buffer, rules):
    rating = rules.current("Metal1")
    cell = buffer.netlist
    pair = next(i for i in cell.instances if i.name == "XM1")
    per_column = cell.currents["Y_N"] * 2 / pair.ng
    drains = [r for r in shapes(buffer, "Metal1", "Y_N") if r.y0 < nm(3.9) and r.y1 > nm(2.0)]
    assert drains
    for r in drains:
        assert r.width / 1000 * rating >= per_column


def test_heavy_nets_get_parallel_tracks(buffer, rules, template):
    per_track = rules.current("Metal2") * template["tracks.width"]
    for net in ("Y", "Y_N", "tail"):
        need = math.ceil(buffer.netlist.currents[net] / per_track)
        rows = {(r.y0, r.y1) for r in shapes(buffer, "Metal2", net)}
        assert len(rows) == need == 2, net


def test_load_heads_hold_contacts_for_the_current(buffer, rules):
    resistors = [r for r in shapes(buffer, "PolyRes")]
    assert len(resistors) == 2
    heads = [c for c in shapes(buffer, "Cont") if any(abs(c.y0 - p.y0) < nm(1.0) and
             (p.x0 - nm(1.0) < c.x1 <= p.x0 or p.x1 <= c.x0 < p.x1 + nm(1.0)) for p in resistors)]
    per_head = len(heads) // 4
    assert per_head * rules.current("Cont") >= buffer.netlist.currents["Y"]


def test_bias_track_holds_only_vbn(buffer, template):
    y = template.track_y(template["tracks.bias"])
    on_track = [r for r in buffer.rects if r.layer in ("Via1", "Metal2") and r.y0 < y < r.y1]
    assert on_track and {r.net for r in on_track} == {"VBN"}
    assert "VBN" in buffer.ports and buffer.pins["VBN"]


def test_cell_fits_the_frame(buffer, template):
    assert buffer.width % template.nm("frame.site") == 0
    assert buffer.height == template.nm("frame.height")
    frame = {"NWell", "pSD"}
    for r in buffer.rects:
        if r.layer in frame or r.x0 == 0 and r.x1 == buffer.width:
            continue
        key = "keepout." + r.layer
        if r.layer in ("Activ", "Cont") and r.net in ("VSS", "VDD"):
            key = "tie.substrate.inset" if r.layer == "Activ" else "keepout.Cont"
        if r.layer == "PolyRes":
            continue
        assert r.x0 >= template.nm(key) and buffer.width - r.x1 >= template.nm(key), r


def test_layout_is_mirror_symmetric(buffer):
    geometry = {(r.layer, r.x0, r.y0, r.x1, r.y1) for r in buffer.rects if r.layer != "Cont" or r.net is None}
    mirrored = {(layer, buffer.width - x1, y0, buffer.width - x0, y1) for layer, x0, y0, x1, y1 in geometry}
    assert geometry == mirrored


def test_pair_sits_at_the_axis_with_the_tail_halves_outside(buffer):
    where = extents(buffer)
    print("cml_buf_1:", {name: (x0 / 1000, x1 / 1000) for name, (x0, x1) in sorted(where.items())})
    axis = buffer.width // 2
    assert where["XM1"][1] < axis < where["XM2"][0]
    assert where["XM3/1"][1] < where["XM1"][0] and where["XM2"][1] < where["XM3/2"][0]
    assert "XM3" not in where
    for load, half in (("XR1", "XM1"), ("XR2", "XM2")):
        assert where[load][0] < where[half][1] and where[half][0] < where[load][1], f"{load} is not above {half}"


def test_tail_halves_hold_half_the_fingers_each(buffer):
    tail = next(i for i in buffer.netlist.instances if i.name == "XM3")
    first, second = halves(tail)
    assert (first.ng, second.ng) == (tail.ng // 2, tail.ng // 2)
    assert first.w + second.w == pytest.approx(tail.w)
    assert first.finger_w == tail.finger_w


def test_odd_tail_stays_centred(rules, template):
    layout = build_layout(CASES / "odd_tail.spice", rules, template)
    check_drawn(layout, rules)
    where = extents(layout)
    print("odd tail:", {name: (x0 / 1000, x1 / 1000) for name, (x0, x1) in sorted(where.items())})
    assert where["XM3"][0] + where["XM3"][1] == layout.width
    assert where["XM1"][1] < where["XM3"][0] and where["XM3"][1] < where["XM2"][0]


def test_single_finger_and_rppd_do_not_split(rules, template):
    cell = parse_netlist(".subckt c A VDD VSS\nXM1 A A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
                         "XR1 VDD A VDD rppd w=1u l=3u m=1 b=0\n.ends c\n")
    assert [halves(i) for i in cell.instances] == [None, None]


def test_order_cost_counts_nets_past_the_channel_first(rules, template):
    kit = Kit(rules, template)
    tracks = len(template.channel())
    nets = [f"N{k}" for k in range(tracks + 1)]
    pins = {"d": "VSS", "s": "VSS", "b": "VSS"}
    left = [Instance(f"XL{k}", "sg13_lv_nmos", dict(pins, g=net), 1.0, 0.13, 1, 1.0, 0) for k, net in enumerate(nets)]
    right = [Instance(f"XR{k}", "sg13_lv_nmos", dict(pins, g=net), 1.0, 0.13, 1, 1.0, 0) for k, net in enumerate(nets)]
    cell = Subcircuit("c", [], left + right)
    layouter = Layouter({i.name: primitive(i, cell, kit) for i in left + right}, kit, 0, 0)
    signals = set(nets)

    # Every net across the middle, or each net on two neighbours
    nested = [Stack([i]) for i in left + right]
    paired = [Stack([i]) for pair in zip(left, right) for i in pair]
    print("order costs:", layouter.length(nested, signals), layouter.length(paired, signals))
    assert layouter.length(nested, signals)[0] == 1
    assert layouter.length(nested, signals) > layouter.length(paired, signals)
    assert layouter.length(paired, signals)[0] == 0
    at_limit = [stack for stack in nested if stack.n[0].pins["g"] != nets[0]]
    assert layouter.length(at_limit, signals - {nets[0]})[0] == 0
    layouter.needs = {nets[1]: 2}
    assert layouter.length(nested, signals)[0] == 2
    assert layouter.length(paired, signals)[0] == 0


def test_crowded_keeps_m2_space_between_spans(rules, template):
    kit = Kit(rules, template)
    space = kit("M2.b")
    apart = {"P": (0, 1000), "Q": (1000 + space, 2000)}
    close = {"P": (0, 1000), "Q": (1000 + space - kit.grid, 2000)}
    needs = {"P": 1, "Q": 1}
    assert crowded(kit, ["P", "Q"], apart, needs) == 1
    assert crowded(kit, ["P", "Q"], close, needs) == 2
    assert crowded(kit, ["Q", "P"], close, {"P": 3, "Q": 2}) == 5
    assert crowded(kit, ["Q", "P"], apart, {"P": 3, "Q": 2}) == 3


def test_assign_stops_at_once_where_spans_need_more_tracks(rules, template):
    kit = Kit(rules, template)
    tracks = len(template.channel())
    nets = [f"N{k}" for k in range(tracks + 1)]
    spans = {net: (0, 1000) for net in nets}
    with pytest.raises(ChannelError, match=f"which need {tracks + 1} tracks at one place"):
        assign(kit, nets, {net: [] for net in nets}, spans, dict.fromkeys(nets, 1), {})
    found = assign(kit, nets[:-1], {net: [] for net in nets[:-1]}, spans, dict.fromkeys(nets[:-1], 1), {})
    assert sorted(first for first, _ in found.values()) == template.channel()


@pytest.mark.parametrize("case, message", [
    ("body_on_vdd.spice", "XM1: body is VDD"),
    ("no_vbn.spice", "needs a port VBN"),
    ("riser_too_wide.spice", "XM1: its current needs Metal1 wider"),
    ("rppd_narrow.spice", "XR1: w 0.5 carries less"),
    ("rppd_few_contacts.spice", "XR1: its heads hold 1 contacts"),
    ("rppd_too_wide.spice", "XR1: l 2.0 with its heads is longer than the P row"),
    ("rppd_along_long.spice", "XR1: l 1.785 with its heads is longer than the P row"),
    ("rppd_along_no_vdd.spice", "XR1: an rppd 2.275 wide lies along the P row, and then one head and only one must be on VDD"),
    ("rppd_along_both_vdd.spice", "XR1: an rppd 2.275 wide lies along the P row, and then one head and only one must be on VDD"),
    ("plate_two_terminals.spice", "net Y: its 2.41 mA needs 7 tracks, more than the channel's 6, and only a net with "
                                  "one P-row terminal can take a plate"),
    ("nmos_on_vdd.spice", "XM1: a terminal on VDD in the N row, which reaches only the VSS rail"),
    ("pmos_on_vss.spice", "XM2: a terminal on VSS in the P row, which reaches only the VDD rail"),
    ("no_devices.spice", "no_devices: no devices; a cell is drawn around its devices"),
])
def test_bad_cell_stops_the_build(case, message, rules, template):
    print("building", case)
    with pytest.raises(BuildError) as error:
        build_layout(CASES / case, rules, template)
    assert message in str(error.value)


# Singles

def test_buffer_keeps_its_spaces(buffer, rules):
    check_drawn(buffer, rules)


def test_lone_device_sits_beside_the_pair(rules, template):
    layout = build_layout(CASES / "no_partner.spice", rules, template)
    check_drawn(layout, rules)
    where = extents(layout)
    print("lone device beside the pair:", {name: (x0 / 1000, x1 / 1000) for name, (x0, x1) in where.items()})
    assert where["XM1"][0] + where["XM2"][1] == layout.width
    assert where["XM3"][0] >= where["XM2"][1] or where["XM3"][1] <= where["XM1"][0]


@pytest.mark.parametrize("case", ["cmos_inv_1.spice", "cmos_buf_1.spice", "cmos_nand2_1.spice"])
def test_cmos_cell_is_placed_by_nets(case, rules, template):
    layout = build_layout(CASES / case, rules, template)
    print(f"{layout.name}: {layout.width / 1000:.2f} um wide")
    check_drawn(layout, rules)
    check_stacked(layout)


@pytest.mark.parametrize("name", ["inv_1", "nand2_1", "buf_1"])
def test_kit_sized_cmos_cell_builds(name, tmp_path, rules, template):
    lines = kit_subcircuit(name)
    header = lines[0].split()
    header[1] = f"kit_sized_{name}"
    path = tmp_path / f"kit_sized_{name}.cdl"
    path.write_text("\n".join([" ".join(header + ["VBN"])] + lines[1:]) + "\n")
    print(f"building kit_sized_{name} from the kit's sg13g2_{name}")
    layout = build_layout(path, rules, template)
    assert [i.name for i in layout.netlist.instances] == [line.split()[0] for line in lines[1:-1]
                                                          if not line.startswith("*")]
    check_drawn(layout, rules)
    check_stacked(layout)


@pytest.mark.parametrize("case", [CASES / "vbn_amplifier.spice", CASES / "vbn_p_gate.spice", ROOT / "cells" / "cml_bias_1.spice"],
                         ids=["vbn_amplifier", "vbn_p_gate", "cml_bias_1"])
def test_vbn_reaches_down_from_the_p_row(case, rules, template):
    layout = build_layout(case, rules, template)
    print(f"{layout.name}: {layout.width / 1000:.2f} um wide")
    check_drawn(layout, rules)
    y = template.track_y(template["tracks.bias"])
    on_track = [r for r in layout.rects if r.layer in ("Via1", "Metal2") and r.y0 < y < r.y1]
    assert {r.net for r in on_track} == {"VBN"}
    vias = [r for r in on_track if r.layer == "Via1"]
    p_row = template.nm("row.p.activ_y0")

    # Take each riser from the P row with the Metal1 pieces that overlap it, where a jog may carry it to the via
    metal = shapes(layout, "Metal1", "VBN")
    risers = [r for r in metal if r.y1 > p_row]
    reached = [m for r in risers for m in metal
               if m.x0 < r.x1 and r.x0 < m.x1 and m.y0 < r.y1 and r.y0 < m.y1]
    drops = [m for m in reached if any(m.x0 <= v.x0 and v.x1 <= m.x1 and m.y0 <= v.y0 and v.y1 <= m.y1
                                       for v in vias)]
    print(f"{len(risers)} VBN risers from the P row, {len(drops)} Metal1 pieces of them on a bias-track via")
    assert drops, "no VBN riser runs from the P row down to the bias track"


def test_gate_is_contacted_at_one_pad_beside_a_vbn_riser(rules, template):
    text = (".subckt pads Y A B VBN VDD VSS\n"
            "XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1\n"
            "XMP0 VBN B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1\n"
            ".ends pads\n")
    cell = parse_netlist(text, frame=("VBN", "VDD", "VSS"))
    kit = Kit(rules, template)
    n, p = (primitive(i, cell, kit) for i in cell.instances)

    # Put the PMOS drain on VBN right above the left gate pad of the NMOS
    pads = sorted((t for t in n.terminals if t.kind == "gate"), key=lambda t: t.x0)
    drain = next(t for t in p.terminals if t.net == "VBN")
    shift = (pads[0].x0 + pads[0].x1) // 2 - (drain.x0 + drain.x1) // 2
    x = -shift + nm(template["frame.site"])
    routing = route([n.placed(x), p.placed(x + shift)], cell, kit)

    nmos = next(q for q in routing.placed if q.name == "XMN0")
    contacted = [t for t in nmos.terminals if t.kind == "gate"]
    print("NMOS gate contacted at", [(t.x0 + x) / 1000 for t in contacted])
    assert [t.x0 for t in contacted] == [pads[1].x0 + x]
    poly_pads = [r for r in nmos.rects if r.layer == "GatPoly" and r.y0 == template.nm("row.n.pad_y0")]
    assert len(poly_pads) == 1 and poly_pads[0].width == n.width
    rects = routing.rects + [r for q in routing.placed for r in q.rects]
    assert not too_close(rects, rules)


def test_row_past_the_widest_block_stops(tmp_path, capsys):
    assert main(["build", str(CASES / "row_overflow.spice"), "--out", str(tmp_path)]) == 1
    assert not [p for p in tmp_path.rglob("*") if p.is_file()]
    error = capsys.readouterr().err
    print(error, end="")
    assert error.count("\n") == 1
    assert "the N row needs 60.01 um, wider than the 60.00 um that the template draws (frame.max_sites)" in error


def test_row_at_the_widest_block_builds(rules, template):
    layout = build_layout(CASES / "row_at_limit.spice", rules, template)
    assert layout.width == template.max_width() == nm(60.0)
    check_drawn(layout, rules)


def test_widest_rppd_fits(rules, template):
    layout = build_layout(CASES / "rppd_fits.spice", rules, template)
    assert len(shapes(layout, "PolyRes")) == 2


def test_pmos_row_builds(rules, template):
    layout = build_layout(CASES / "pmos_pair.spice", rules, template)
    p_activ = [r for r in shapes(layout, "Activ") if r.net is None and r.y0 >= nm(template["row.p.activ_y0"])]
    assert len(p_activ) == 4
    assert all(r.y0 == template.nm("row.p.activ_y0") for r in p_activ)


def test_build_writes_all_views(tmp_path, capsys):
    assert main(["build", str(BUFFER), "--out", str(tmp_path)]) == 0
    for view in ("gds/cml_buf_1.gds", "lef/cml_buf_1.lef", "cdl/cml_buf_1.cdl"):
        assert (tmp_path / view).stat().st_size > 0
    assert "cml_buf_1" in capsys.readouterr().out


def test_failed_build_writes_nothing(tmp_path, capsys):
    assert main(["build", str(CASES / "no_vbn.spice"), "--out", str(tmp_path)]) == 1
    assert not [p for p in tmp_path.rglob("*") if p.is_file()]
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "no_vbn.spice" in error


def test_bad_netlist_names_the_instance(tmp_path, capsys):
    case = ROOT / "tests" / "cases" / "netlist" / "unknown_device.spice"
    assert main(["build", str(case), "--out", str(tmp_path)]) == 1
    assert not list(tmp_path.rglob("*.gds"))
    assert "unknown_device.spice" in capsys.readouterr().err


def test_lef_covers_the_cell(buffer, template):
    from spandiff.lef import write_lef
    text = write_lef(buffer, template, "test")
    assert f"SIZE {buffer.width / 1000:.3f} BY 11.340 ;" in text
    for port in buffer.ports:
        assert f"  PIN {port}\n" in text
    assert "CLASS BLOCK ;" in text and "  OBS\n" in text


def test_cdl_lists_every_device(buffer):
    from spandiff.cdl import write_cdl
    text = write_cdl(buffer.netlist, "test")
    assert ".SUBCKT cml_buf_1 A A_N Y Y_N VBN VDD VSS" in text
    lines = text.splitlines()
    assert "MM3 tail VBN VSS VSS sg13_lv_nmos m=1 w=76.16u l=0.13u ng=28" in lines
    assert any(line.startswith("RR1 VDD Y_N $SUB=VDD $[rppd] ") for line in lines)


def test_port_directions_follow_the_devices(buffer, template):
    from spandiff.cdl import direction
    from spandiff.lef import write_lef
    senses = {port: direction(buffer.netlist, port) for port in buffer.ports}
    assert senses == {"A": "I", "A_N": "I", "Y": "O", "Y_N": "O", "VBN": "I", "VDD": "B", "VSS": "B"}
    text = write_lef(buffer, template, "test")
    assert "  PIN Y\n    DIRECTION OUTPUT ;" in text
    assert "  PIN VBN\n    DIRECTION INPUT ;\n    USE ANALOG ;" in text


def test_unwritable_output_leaves_no_part_file(tmp_path, capsys):
    blocked = tmp_path / "out"
    blocked.mkdir()
    (blocked / "lef").write_text("a file where the lef folder should be\n")
    assert main(["build", str(BUFFER), "--out", str(blocked)]) == 1
    assert not list(blocked.rglob("*.part"))
    assert not list(blocked.rglob("*.gds"))
    assert "cml_buf_1.spice" in capsys.readouterr().err


# Rppd along the P row

def rppd_margin(kit):
    return max(kit("Rppd.b"), kit("Sal.c"))


def longest_along(kit):
    """Longest rppd body whose heads and margins fit from the P row's gate pads to the top of its Activ."""
    margin = rppd_margin(kit)
    room = kit.t("row.p.activ_y1") - margin - (kit.t("row.p.pad_y0") + margin)
    return room - 2 * (kit("Rppd.c") + kit("Cnt.a") + kit("Cnt.d"))


def widest_across(kit):
    return kit.t("row.p.activ_y1") - kit.t("row.p.activ_y0") - 2 * rppd_margin(kit)


def resistor(kit, w, l, ends=("VDD", "Y")):
    instance = Instance("XR1", "rppd", {"1": ends[0], "2": ends[1], "bn": "VDD"}, w / 1000, l / 1000, 1, w / 1000, 0)
    return primitive(instance, Subcircuit("c", [], [instance]), kit)


def test_longest_rppd_along_the_row_builds(rules, template):
    kit = Kit(rules, template)
    longest = longest_along(kit)
    print(f"longest rppd along the P row: {longest / 1000:.3f} um")
    for case, l in (("rppd_along_fits.spice", longest), ("rppd_along_long.spice", longest + kit.grid)):
        cell = read_netlist(CASES / case)
        assert {nm(i.l) for i in cell.instances if i.device == "rppd"} == {l}, case
        assert {nm(i.w) for i in cell.instances if i.device == "rppd"} == {widest_across(kit) + kit.grid}, case
    layout = build_layout(CASES / "rppd_along_fits.spice", rules, template)
    check_drawn(layout, rules)
    margin = rppd_margin(kit)
    bodies = shapes(layout, "PolyRes")
    poly = [r for r in shapes(layout, "GatPoly") if any(r.x0 <= b.x0 and b.x1 <= r.x1 and r.y0 <= b.y0 and b.y1 <= r.y1
                                                       for b in bodies)]
    assert len(poly) == len(bodies) == 2
    assert {(r.y0, r.y1) for r in poly} == {(kit.t("row.p.pad_y0") + margin, kit.t("row.p.activ_y1") - margin)}


def test_rppd_one_step_longer_is_refused(rules, template):
    kit = Kit(rules, template)
    print("rppd along the row at", (longest_along(kit) + kit.grid) / 1000, "um long")
    resistor(kit, widest_across(kit) + kit.grid, longest_along(kit))
    with pytest.raises(BuildError, match="with its heads is longer than the P row"):
        resistor(kit, widest_across(kit) + kit.grid, longest_along(kit) + kit.grid)


@pytest.mark.parametrize("ends", [("Y", "Y_N"), ("VDD", "VDD")])
def test_rppd_along_needs_one_head_on_vdd(ends, rules, template):
    kit = Kit(rules, template)
    print("rppd along the row between", *ends)
    with pytest.raises(BuildError, match="one head and only one must be on VDD"):
        resistor(kit, widest_across(kit) + kit.grid, nm(1.5), ends)


@pytest.mark.parametrize("ends", [("VDD", "Y"), ("Y", "VDD")])
def test_rppd_along_keeps_the_vdd_head_on_top(ends, rules, template):
    kit = Kit(rules, template)
    heads = {t.net: t for t in resistor(kit, widest_across(kit) + kit.grid, nm(1.5), ends).terminals}
    print(f"pins {ends}: VDD head at {heads['VDD'].y0 / 1000} um, Y head at {heads['Y'].y0 / 1000} um")
    assert heads["VDD"].y0 > heads["Y"].y1


@pytest.mark.parametrize("step, along", [(-1, False), (0, False), (1, True)])
def test_rppd_turns_along_the_row_past_the_widest_across(step, along, rules, template):
    kit = Kit(rules, template)
    w, l = widest_across(kit) + step * kit.grid, nm(1.5)
    body = next(r for r in resistor(kit, w, l).rects if r.layer == "PolyRes")
    print(f"rppd {w / 1000} um wide: body {body.width / 1000} x {body.height / 1000} um")
    assert (body.width, body.height) == ((w, l) if along else (l, w))


# cml_term_50: plates and the VDD strap

@pytest.fixture(scope="module")
def termination(rules, template):
    print("building cml_term_50")
    return build_layout(TERMINATION, rules, template)


def plates(layout, net):
    m2 = [r for r in layout.pins[net] if r.layer == "Metal2"]
    assert len(m2) == 1, net
    m1 = [r for r in shapes(layout, "Metal1", net) if r.y0 == m2[0].y0]
    assert len(m1) == 1, net
    cuts = [v for v in shapes(layout, "Via1", net)
            if m2[0].x0 <= v.x0 and v.x1 <= m2[0].x1 and m2[0].y0 <= v.y0 and v.y1 <= m2[0].y1]
    return m2[0], m1[0], cuts


def test_termination_plates_carry_the_line(termination, rules):
    for net in ("A", "A_N"):
        current = termination.netlist.currents[net]
        m2, m1, cuts = plates(termination, net)
        print(f"{net}: plate {m2.width / 1000} um wide, {len(cuts)} Via1 cuts for {current} mA")
        assert m2.width / 1000 * rules.current("Metal2") >= current
        assert m1.width / 1000 * rules.current("Metal1") >= current
        assert len(cuts) * rules.current("Via1") >= current


def test_termination_vdd_heads_have_a_strap(termination, rules, template):
    rail0, rail1 = template.nm("rail.VDD.y0"), template.nm("rail.VDD.y1")
    heads = [t for p in termination.placed for t in p.terminals if t.net == "VDD"]
    assert len(heads) == 2
    for t in heads:
        cuts = [v for v in shapes(termination, "Via1", "VDD") if t.x0 <= v.x0 and v.x1 <= t.x1 and v.y1 <= rail0]
        print(f"VDD head at {t.x0 / 1000} um: {len(cuts)} Via1 cuts for {t.current} mA")
        assert len(cuts) * rules.current("Via1") >= t.current == termination.netlist.currents["A"]
    straps = [r for r in termination.pins["VDD"] if r.layer == "Metal2" and r.y1 == rail0]
    assert len(straps) == 1
    band = straps[0]
    print(f"VDD strap {band.y0 / 1000} to {band.y1 / 1000} um over {band.x0 / 1000} to {band.x1 / 1000} um")
    assert all(band.x0 <= t.x0 and t.x1 <= band.x1 for t in heads)
    assert (rail1 - band.y0) / 1000 * rules.current("Metal2") >= max(t.current for t in heads)


def test_termination_keeps_its_spaces(termination, rules):
    check_drawn(termination, rules)


def test_termination_plates_mirror_each_other(termination):
    def mirrored(rects):
        return sorted((replace(r.flipped(termination.width), net="A_N") for r in rects), key=corner)

    true, complement = (plates(termination, net) for net in ("A", "A_N"))
    print(f"A plate at {true[0].x0 / 1000} um, A_N plate at {complement[0].x0 / 1000} um")
    assert mirrored(true[:2]) == sorted(complement[:2], key=corner)
    assert mirrored(true[2]) == sorted(complement[2], key=corner)


# Plates, straps and Via1 arrays drawn directly

def edited_template(template, section, key, value):
    data = copy.deepcopy(template.data)
    data[section][key] = value
    return Template(data, template.path)


def head(net, x0, x1, current, y0=nm(9.405), y1=nm(9.665)):
    return Terminal(net, x0, x1, y0, y1, "p", "head", current)


def test_net_on_every_channel_track_needs_no_plate(rules, template):
    layout = build_layout(CASES / "plate_limit_tracks.spice", rules, template)
    tracks = {(r.y0, r.y1) for r in shapes(layout, "Metal2", "Y")}
    print(f"Y at {layout.netlist.currents['Y']} mA on {len(tracks)} tracks")
    assert len(tracks) == len(template.channel())
    check_drawn(layout, rules)


def test_plate_metal1_one_step_narrow_is_refused(rules, template):
    kit = Kit(rules, template)
    current = 2.0
    width = nm(current / rules.current("Metal1"))
    print(f"plate of {current} mA on a head {width / 1000} um wide")
    plate(kit, "Y", [head("Y", 0, width, current)], current, Routing())
    with pytest.raises(BuildError, match=f"net Y: its Metal1 plate is {(width - kit.grid) / 1000:g} um wide, "
                                         f"too narrow for {current:g} mA"):
        plate(kit, "Y", [head("Y", 0, width - kit.grid, current)], current, Routing())


def test_plate_with_too_few_cuts_is_refused(rules, template):
    # Lower the channel's top track until the plate holds one row of cuts
    low = edited_template(template, "tracks", "channel_highest", template["tracks.bias"] + 2)
    kit = Kit(rules, low)
    width = nm(10.0)
    inset = max(kit("V1.c1"), kit("M2.c1"))
    columns = (width - 2 * inset + kit("V1.b")) // (kit("V1.a") + kit("V1.b"))
    carried = columns * rules.current("Via1")
    print(f"one row of {columns} cuts carries {carried:.2f} mA")
    assert carried < width / 1000 * rules.current("Metal1")
    routing = Routing()
    plate(kit, "Y", [head("Y", 0, width, carried)], carried, routing)
    assert len(shapes(routing, "Via1")) == columns
    with pytest.raises(BuildError, match=f"net Y: its plate holds {columns} Via1 cuts, too few"):
        plate(kit, "Y", [head("Y", 0, width, carried + 0.01)], carried + 0.01, Routing())


@pytest.mark.parametrize("terminals", [[("p", 0)], [("n", 0)], [("p", 0), ("p", nm(12.0))], [("p", 0), ("n", 0)]],
                         ids=["one_p", "one_n", "two_p", "p_and_n"])
def test_plate_takes_only_one_p_row_terminal(terminals, rules, template):
    kit = Kit(rules, template)
    heads = [Terminal("Y", x, x + nm(10.0), nm(7.36), nm(7.62), side, "head", 8.0) for side, x in terminals]
    print("plate over", [t.side for t in heads])
    if terminals == [("p", 0)]:
        plate(kit, "Y", heads, 8.0, Routing())
        return
    with pytest.raises(BuildError, match="only a net with one P-row terminal can take a plate"):
        plate(kit, "Y", heads, 8.0, Routing())


@pytest.mark.parametrize("rise", [0, 35, 70, 105])
def test_strap_cuts_keep_the_array_space_below_the_rail_cuts(rise, rules, template):
    # Raise the head in 35 nm steps; with the bound at V1.b the top row came within V1.b1 of the
    # rail's cuts from 70 nm up
    kit = Kit(rules, template)
    routing = Routing()
    strap(kit, [head("VDD", 0, nm(9.44), 8.0, nm(9.405) + rise, nm(9.665) + rise)], routing)
    cuts = shapes(routing, "Via1", "VDD")
    size = kit("V1.a")
    rail = min(round(y * 1000) for y in template["rail.VDD.via_y"]) - size // 2
    space = rail - max(c.y1 for c in cuts)
    rows = len({c.y0 for c in cuts})
    print(f"head {rise} nm higher: {len(cuts)} cuts in {rows} rows, {space} nm below the rail's cuts")
    assert rows >= 2 and len(cuts) * rules.current("Via1") >= 8.0
    assert space >= kit("V1.b1")


def strap_rating(kit):
    y0 = kit.template.track_y(kit.template["tracks.channel_highest"]) + kit.t("tracks.width") // 2 + kit("M2.e")
    return (kit.t("rail.VDD.y1") - y0) / 1000 * kit.current("Metal2")


@pytest.mark.parametrize("order", [1, -1], ids=["heavy_first", "heavy_last"])
def test_strap_refuses_a_head_past_its_rating(order, rules, template):
    kit = Kit(rules, template)
    rating = round(strap_rating(kit), 6)
    light = template["rail_budget.feed_ma"] + 0.1
    print(f"strap with the rail rated {rating} mA")
    strap(kit, [head("VDD", 0, nm(9.44), rating), head("VDD", nm(10.0), nm(19.44), light)][::order], Routing())
    with pytest.raises(BuildError, match=f"net VDD: its strap with the rail is .* too narrow for the {rating + 0.005:g} mA"):
        strap(kit, [head("VDD", 0, nm(9.44), rating + 0.005), head("VDD", nm(10.0), nm(19.44), light)][::order],
              Routing())


def test_strap_too_low_for_the_termination_is_refused(rules, template):
    # Raise the channel's top track by one, which takes a pitch off the strap
    high = edited_template(template, "tracks", "channel_highest", template["tracks.channel_highest"] + 1)
    kit = Kit(rules, high)
    print(f"strap under a higher channel rated {strap_rating(kit):.2f} mA")
    assert strap_rating(kit) < 8.0 <= strap_rating(Kit(rules, template))
    with pytest.raises(BuildError, match="too narrow for the 8 mA of one head"):
        strap(kit, [head("VDD", 0, nm(9.44), 8.0)], Routing())


def test_strap_starts_past_the_feed_budget(rules, template):
    kit = Kit(rules, template)
    feed = template["rail_budget.feed_ma"]
    at, past = Routing(), Routing()
    strap(kit, [head("VDD", 0, nm(2.0), feed)], at)
    strap(kit, [head("VDD", 0, nm(2.0), feed + 0.005)], past)
    print(f"heads at {feed} mA: {len(at.rects)} shapes, at {feed + 0.005} mA: {len(past.rects)} shapes")
    assert not at.rects and not at.segments
    assert len(shapes(past, "Metal2", "VDD")) == 1 and shapes(past, "Via1", "VDD")


def test_strap_with_too_few_cuts_over_a_head_is_refused(rules, template):
    kit = Kit(rules, template)
    inset = max(kit("V1.c1"), kit("M2.c1"))
    three = 2 * inset + 3 * kit("V1.a") + 2 * kit("V1.b")
    current = 2.0
    routing = Routing()
    strap(kit, [head("VDD", 0, three, current)], routing)
    rows = len(shapes(routing, "Via1")) // 3
    print(f"head {three / 1000} um wide: {rows} rows of 3 cuts")
    assert 2 * rows * rules.current("Via1") < current <= 3 * rows * rules.current("Via1")
    with pytest.raises(BuildError, match=f"the strap reaches a head through {2 * rows} Via1 cuts, too few for 2 mA"):
        strap(kit, [head("VDD", 0, three - kit.grid, current)], Routing())


def test_via_array_keeps_its_spaces(rules, template):
    kit = Kit(rules, template)
    size, inset = kit("V1.a"), max(kit("V1.c1"), kit("M2.c1"))
    width = 2 * inset + 3 * size + 2 * kit("V1.b")
    height = 2 * inset + 3 * size + 2 * kit("V1.b1")
    cuts = via_array(kit, 0, 0, width, height, "Y")
    print(f"{width / 1000} x {height / 1000} um box: {len(cuts)} cuts")
    assert len(cuts) == 9 and all(c.width == c.height == size and c.net == "Y" for c in cuts)
    xs, ys = sorted({c.x0 for c in cuts}), sorted({c.y0 for c in cuts})
    assert {b - a for a, b in zip(xs, xs[1:])} == {size + kit("V1.b")}
    assert {b - a for a, b in zip(ys, ys[1:])} == {size + kit("V1.b1")}
    assert (xs[0], ys[0], width - xs[-1] - size, height - ys[-1] - size) == (inset,) * 4
    assert len(via_array(kit, 0, 0, width - kit.grid, height, "Y")) == 6
    assert len(via_array(kit, 0, 0, width, height - kit.grid, "Y")) == 6


@pytest.mark.parametrize("dx, dy, count", [(0, 0, 1), (-1, 0, 0), (0, -1, 0)])
def test_via_array_needs_room_for_one_cut(dx, dy, count, rules, template):
    kit = Kit(rules, template)
    side = kit("V1.a") + 2 * max(kit("V1.c1"), kit("M2.c1"))
    width, height = side + dx * kit.grid, side + dy * kit.grid
    print(f"{width} x {height} nm box")
    assert len(via_array(kit, 0, 0, width, height, "Y")) == count


@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("gap, crossing", [(0, False), (-1, True)])
def test_plate_under_another_nets_tracks_stops(side, gap, crossing, rules, template):
    kit = Kit(rules, template)
    text = (".subckt c A B VBN VDD VSS\n"
            "XR1 VDD A VDD rppd w=9.5u l=1.485u m=1 b=0\n"
            "XM1 VSS VBN B VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1\n"
            ".ends c\n")
    cell = parse_netlist(text, frame=("VBN", "VDD", "VSS"))
    cell.currents["A"] = 8.0
    load, device = (primitive(i, cell, kit) for i in cell.instances)

    # Put the span of B's tracks M2.e less gap grid steps from the plate, on one side of it
    load = load.placed(nm(20.0))
    line = next(t for t in load.terminals if t.net == "A")
    start, end = span(kit, [t for t in device.terminals if t.net == "B"])
    clear = kit("M2.e") + gap * kit.grid
    x = line.x1 + clear - start if side == "right" else line.x0 - clear - end
    print(f"B's tracks {clear / 1000} um {side} of the plate")
    if not crossing:
        assert draw([load, device.placed(x)], cell, kit).tracks["B"]
        return
    with pytest.raises(ChannelError, match="the plate of A lies under the tracks of B"):
        draw([load, device.placed(x)], cell, kit)


# Port directions

def test_pininfo_direction_wins_over_the_devices():
    from spandiff.cdl import direction
    text = TERMINATION.read_text()
    frame = ("VBN", "VDD", "VSS")
    given = parse_netlist(text, frame=frame)
    derived = parse_netlist("\n".join(line for line in text.splitlines() if not line.startswith("*.PININFO")),
                            frame=frame)
    senses = [(port, direction(given, port), direction(derived, port)) for port in given.ports]
    print("cml_term_50 given and derived:", senses)
    assert senses == [("A", "I", "O"), ("A_N", "I", "O"), ("VBN", "B", "B"), ("VDD", "B", "B"), ("VSS", "B", "B")]
