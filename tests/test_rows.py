# Routing over the device rows

from pathlib import Path

import pytest

from spandiff.cell import build_layout
from spandiff.devices import Kit, Terminal, joined_in_row, primitive
from spandiff.geometry import BuildError, box
from spandiff.netlist import parse_netlist
from spandiff.route import (ChannelError, Routing, assign, clashes, close_gaps, crowded, join_vias, landing, row_of,
                            row_tracks, span, starts)
from test_layout import check_drawn, nm, shapes

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "build"
BUFFER = ROOT / "cells" / "cml_buf_1.spice"
FRAME = ("VBN", "VDD", "VSS")


@pytest.fixture(scope="module")
def buffer(rules, template):
    print("building cml_buf_1")
    return build_layout(BUFFER, rules, template)


def track_of(kit, rect):
    return round((rect.y0 + rect.y1) / 2 - kit.t("tracks.first_centre")) // kit.t("tracks.pitch")


def column(net, y0, y1, side="n", kind="sd", current=0.0, x0=0, width=nm(0.23)):
    return Terminal(net, x0, x0 + width, y0, y1, side, kind, current)


# The buffer

def test_tail_joins_the_pair_sources_over_the_n_row(buffer, rules, template):
    kit = Kit(rules, template)
    tracks = sorted({track_of(kit, r) for r in shapes(buffer, "Metal2", "tail")})
    highest = max(r.y1 for r in shapes(buffer, "Metal1", "tail"))
    print(f"tail on tracks {tracks}, its Metal1 up to {highest / 1000} um")
    assert tracks and all(row_of(kit, k) == "n" for k in tracks)
    assert highest < kit.t("row.n.pad_y0")


def test_pair_drains_and_sources_do_not_face(buffer, rules, template):
    for name in ("XM1", "XM2"):
        pair = next(p for p in buffer.placed if p.name == name)
        instance = next(i for i in buffer.netlist.instances if i.name == name)
        drains = [t for t in pair.terminals if t.net == instance.pins["d"]]
        sources = [t for t in pair.terminals if t.net == instance.pins["s"]]
        print(f"{name}: drains from {min(t.y0 for t in drains) / 1000} um, sources up to "
              f"{max(t.y1 for t in sources) / 1000} um")
        assert max(t.y1 for t in sources) < min(t.y0 for t in drains)


def test_buffer_keeps_its_spaces_with_rows(buffer, rules):
    check_drawn(buffer, rules)


def test_only_diffusion_nets_of_one_row_are_joined_in_it(rules, template):
    cell = parse_netlist(BUFFER.read_text(), frame=FRAME)
    print("joined in a row:", sorted(joined_in_row(cell, Kit(rules, template))))
    assert joined_in_row(cell, Kit(rules, template)) == {"tail"}


# Build cases

def test_cmos_to_cml_stage_needs_the_row(rules, template):
    kit = Kit(rules, template)
    layout = build_layout(CASES / "cmos_to_cml_stage.spice", rules, template)
    check_drawn(layout, rules)
    spans, needs = {}, {}
    for net in ("D", "P", "P_N", "Y", "Y_N", "tail"):
        segments = shapes(layout, "Metal2", net)
        spans[net] = (min(r.x0 for r in segments), max(r.x1 for r in segments))
        needs[net] = len({(r.y0, r.y1) for r in segments})
    most = crowded(kit, list(spans), spans, needs)
    print(f"stage {layout.width / 1000} um wide; its nets need {most} tracks at one place with the tail")
    assert most > len(template.channel())
    assert all(row_of(kit, track_of(kit, r)) == "n" for r in shapes(layout, "Metal2", "tail"))


def test_ring_builds_over_the_n_row(rules, template):
    kit = Kit(rules, template)
    layout = build_layout(CASES / "single_too_many_nets.spice", rules, template)
    check_drawn(layout, rules)
    over = sorted({net for net in "PQR" if any(row_of(kit, track_of(kit, r)) for r in shapes(layout, "Metal2", net))})
    print("nets over the N row:", over)
    assert over


@pytest.mark.parametrize("case, message", [
    ("channel_full.spice", "the channel's 6 tracks cannot hold nets P, P_N, Q, Q_N, which need 9 tracks at one place"),
    ("rows_full.spice", "the channel's 6 tracks and the 7 over the N row cannot hold nets A, B, C, P, Q, R, "
                        "which need 19 tracks at one place in any of the 7 placements tried"),
    ("rows_both_full.spice", "the channel's 6 tracks and the 14 over the rows cannot hold nets A, B, C, P, Q, R, "
                             "S, T, U, which need 25 tracks at one place in any of the 10 placements tried"),
    ("too_many_nets.spice", "net P: 2 risers bridged at y 5.995 um keep 1 Via1 cuts, too few for their 0.4167 mA"),
])
def test_full_tracks_stop_the_build_with_one_message(case, message, rules, template):
    print("building", case)
    with pytest.raises(BuildError) as error:
        build_layout(CASES / case, rules, template)
    print(" ", error.value)
    assert str(error.value) == message


# Landings on the tracks over a row

def test_landing_grows_a_column_to_its_tracks(rules, template):
    kit = Kit(rules, template)
    low, high = row_tracks(kit, "n")[0], row_tracks(kit, "n")[-1]
    t = column("tail", kit.template.track_y(low + 2), kit.template.track_y(low + 3))
    reach = kit("V1.a") // 2 + kit("V1.c1")
    grown = landing(kit, t, low, 2)
    print("column grown to", grown)
    assert grown == (kit.template.track_y(low) - reach, t.y1)
    assert landing(kit, t, high, 1) == (t.y0, kit.template.track_y(high) + reach)
    assert landing(kit, t, row_tracks(kit, "p")[0], 1) is None
    assert landing(kit, t, template.channel()[0], 1) is None
    assert row_of(kit, template["tracks.bias"]) is None
    assert landing(kit, t, template["tracks.bias"], 1) is None


def test_landing_needs_a_column_wide_enough_for_a_via(rules, template):
    kit = Kit(rules, template)
    least = kit("V1.a") + 2 * kit("V1.c")
    k = row_tracks(kit, "n")[2]
    y = kit.template.track_y(k)
    assert landing(kit, column("X", y - nm(0.3), y + nm(0.3), width=least), k, 1)
    assert landing(kit, column("X", y - nm(0.3), y + nm(0.3), width=least - kit.grid), k, 1) is None


@pytest.mark.parametrize("step, fits", [(0, True), (1, False)])
def test_head_takes_a_row_via_only_inside_its_metal1(step, fits, rules, template):
    kit = Kit(rules, template)
    k = row_tracks(kit, "p")[3]
    reach = kit("V1.a") // 2 + kit("V1.c1")
    y = kit.template.track_y(k)
    t = column("Y", y - reach + step * kit.grid, y + reach, side="p", kind="head", width=nm(1.0))
    print(f"head {step} grid steps short of the via enclosure")
    assert (landing(kit, t, k, 1) is not None) == fits


def test_diffusion_takes_the_row_first_and_a_gate_the_channel_first(rules, template):
    kit = Kit(rules, template)
    y0, y1 = kit.t("row.n.activ_y0"), kit.t("row.n.activ_y1")
    sd = [column("T", y0, y1), column("T", y0, y1, x0=nm(5.0))]
    gate = [column("G", kit.t("row.n.pad_y0"), kit.t("row.n.pad_y1"), kind="gate")]
    print("diffusion:", starts(kit, "T", sd, 2), "gate:", starts(kit, "G", gate, 1))
    assert row_of(kit, starts(kit, "T", sd, 2)[0]) == "n"
    assert row_of(kit, starts(kit, "G", gate, 1)[0]) is None
    assert any(row_of(kit, k) == "n" for k in starts(kit, "G", gate, 1))


def test_two_row_net_takes_only_the_channel(rules, template):
    kit = Kit(rules, template)
    both = [column("Y", kit.t("row.n.activ_y0"), kit.t("row.n.activ_y1")),
            column("Y", kit.t("row.p.activ_y0"), kit.t("row.p.activ_y1"), side="p")]
    found = starts(kit, "Y", both, 1)
    print("Y may start on", found)
    assert sorted(found) == template.channel()


def test_track_beside_the_bias_rail_comes_last(rules, template):
    kit = Kit(rules, template)
    gate = [column("G", kit.t("row.n.pad_y0"), kit.t("row.n.pad_y1"), kind="gate")]
    channel = [k for k in starts(kit, "G", gate, 1) if row_of(kit, k) is None]
    print("gate order in the channel:", channel)
    assert channel[-1] == template["tracks.bias"] + 1
    assert channel[0] == template["tracks.bias"] + 2


@pytest.mark.parametrize("order", [1, -1], ids=["p_first", "q_first"])
@pytest.mark.parametrize("step, clash", [(0, False), (-1, True)])
def test_row_track_is_shared_only_past_m2_space(order, step, clash, rules, template):
    kit = Kit(rules, template)
    k = row_tracks(kit, "n")[3]
    y = kit.template.track_y(k)
    gap = kit("M2.b") + step * kit.grid
    terminals = {"P": [column("P", y - nm(0.3), y + nm(0.3))],
                 "Q": [column("Q", y - nm(0.3), y + nm(0.3), x0=nm(2.0))]}
    spans = {"P": (0, nm(1.0)), "Q": (nm(1.0) + gap, nm(2.5))}
    first, second = ("P", "Q")[::order]
    found = clashes(kit, second, k, 1, {first: (k, 1)}, terminals, spans)
    print(f"{second} {gap} nm from {first} on track {k}: clash {found}")
    assert found == clash


def test_strap_blocks_the_tracks_over_the_p_row(rules, template):
    kit = Kit(rules, template)
    p_tracks = row_tracks(kit, "p")
    y0, y1 = kit.t("row.p.activ_y0"), kit.t("row.p.activ_y1")
    nets = {"S": [column("S", y0, y1, side="p"), column("S", y0, y1, side="p", x0=nm(3.0))]}
    spans = {"S": span(kit, nets["S"])}
    top = kit.template.track_y(p_tracks[-1]) + nm(0.5)
    free = assign(kit, ["S"], nets, spans, {"S": 1}, {})
    strap = box("Metal2", spans["S"][0], kit.template.track_y(template.channel()[-1]) + nm(0.4), spans["S"][1], top)
    held = assign(kit, ["S"], nets, spans, {"S": 1}, {}, blocked=[strap])
    print("without the strap", free, "under it", held)
    assert row_of(kit, free["S"][0]) == "p"
    assert row_of(kit, held["S"][0]) is None


# Same-net gaps and via currents

@pytest.mark.parametrize("gap, filled", [(0, False), (1, True), (-1, True)])
def test_close_gaps_fills_only_a_same_net_space_below_m1_b(gap, filled, rules, template):
    kit = Kit(rules, template)
    space = kit("M1.b")
    across = space + gap * kit.grid if gap < 0 else (space if gap == 0 else kit.grid)
    for net in ("Y", "Z"):
        routing = Routing(rects=[box("Metal1", 0, 0, nm(0.3), nm(2.0), "Y"),
                                 box("Metal1", nm(0.3) + across, nm(1.0), nm(0.6) + across, nm(3.0), net)])
        close_gaps(kit, routing)
        fills = routing.rects[2:]
        print(f"{net}: {across} nm apart, {len(fills)} fills")
        assert bool(fills) == (filled and net == "Y")
        if fills:
            assert (fills[0].x0, fills[0].x1, fills[0].y0, fills[0].y1) == (nm(0.3), nm(0.3) + across, nm(1.0), nm(2.0))


def test_close_gaps_gives_a_corner_fill_the_width_of_a_line(rules, template):
    kit = Kit(rules, template)
    across = kit("M1.b") - kit.grid
    routing = Routing(rects=[box("Metal1", 0, 0, nm(0.3), nm(1.0), "Y"),
                             box("Metal1", nm(0.3) + across, nm(1.0), nm(0.6) + across, nm(2.0), "Y")])
    close_gaps(kit, routing)
    fill = routing.rects[2]
    print("corner fill", fill)
    assert (fill.x0, fill.x1) == (nm(0.3), nm(0.3) + across)
    assert (fill.y0, fill.y1) == (nm(1.0) - kit("M1.a") // 2, nm(1.0) + kit("M1.a") // 2)


def bridged(kit, loads, gap):
    """Two risers of Y with their vias gap apart on one track, loaded in order."""
    size = kit("V1.a")
    width = size + 2 * kit("V1.c")
    y = kit.template.track_y(template_track(kit))
    a = box("Metal1", 0, y - nm(1.0), width, y + nm(0.2), "Y")
    b = box("Metal1", width + gap - 2 * kit("V1.c"), y - nm(1.0), 2 * width + gap - 2 * kit("V1.c"), y + nm(0.2), "Y")
    cuts = [box("Via1", r.x0 + kit("V1.c"), y - size // 2, r.x0 + kit("V1.c") + size, y + size // 2, "Y") for r in (a, b)]
    routing = Routing(rects=[a, b] + cuts)
    routing.loads = {id(c): load for c, load in zip(cuts, loads)}
    return routing


def template_track(kit):
    return kit.template.channel()[0]


@pytest.mark.parametrize("order", [1, -1], ids=["heavy_first", "heavy_last"])
def test_join_vias_keeps_enough_cuts_for_the_current(order, rules, template):
    kit = Kit(rules, template)
    rating = rules.current("Via1")
    close = kit("V1.b") - kit.grid
    under = (rating - 0.1, 0.1 - 0.001)
    past = (rating - 0.1, 0.1 + 0.001)
    routing = bridged(kit, under[::order], close)
    join_vias(kit, routing)
    print(f"{sum(under):.3f} mA kept on {len(shapes(routing, 'Via1'))} cut")
    assert len(shapes(routing, "Via1")) == 1
    with pytest.raises(ChannelError, match=f"net Y: 2 risers bridged at .* keep 1 Via1 cuts, too few for their "
                                           f"{sum(past):.4g} mA"):
        join_vias(kit, bridged(kit, past[::order], close))


def test_join_vias_keeps_both_cuts_at_v1_b(rules, template):
    kit = Kit(rules, template)
    rating = rules.current("Via1")
    routing = bridged(kit, (rating, rating), kit("V1.b"))
    join_vias(kit, routing)
    assert len(shapes(routing, "Via1")) == 2


def test_join_vias_refuses_a_via_on_no_metal1(rules, template):
    kit = Kit(rules, template)
    routing = bridged(kit, (0.0, 0.0), kit("V1.b") - kit.grid)
    routing.rects = routing.rects[1:]
    with pytest.raises(BuildError, match="net Y: a Via1 at"):
        join_vias(kit, routing)


# Partial columns of the pair

def pair_cell(width, fingers, current):
    text = (f"*@ current Y {current}m\n*@ current Y_N {current}m\n*@ current tail {current}m\n"
            ".subckt p A A_N Y Y_N VBN VDD VSS\n"
            f"XM1 Y_N A tail VSS sg13_lv_nmos w={width}u l=0.13u ng={fingers} m=1\n"
            f"XM2 Y A_N tail VSS sg13_lv_nmos w={width}u l=0.13u ng={fingers} m=1\n"
            "XM3 tail VBN VSS VSS sg13_lv_nmos w=2.72u l=0.13u ng=1 m=1\n"
            ".ends p\n")
    return parse_netlist(text, frame=FRAME)


def contact_counts(kit, cell):
    device = primitive(cell.instances[0], cell, kit)
    counts = {}
    for t in device.terminals:
        if t.kind == "sd":
            counts.setdefault(t.net, []).append(sum(1 for r in device.rects if r.layer == "Cont"
                                                    and t.x0 <= r.x0 and r.x1 <= t.x1 and t.y0 <= r.y0 and r.y1 <= t.y1))
    return device, counts


def test_pair_columns_split_while_half_the_contacts_carry_the_current(rules, template):
    kit = Kit(rules, template)
    finger = nm(1.0)
    contacts = (finger - 2 * kit("Cnt.c") + kit("Cnt.b")) // (kit("Cnt.a") + kit("Cnt.b"))
    half = contacts // 2

    # Two fingers of 1 um: the inner source column carries the whole current
    at_limit = half * rules.current("Cont")
    for current, split in ((at_limit, True), (at_limit + 0.001, False)):
        device, counts = contact_counts(kit, pair_cell(2, 2, current))
        print(f"{current:.3f} mA: contacts per column {counts}")
        assert all(n == (half if split else contacts) for ns in counts.values() for n in ns)


def test_short_part_column_holds_m1_d(rules, template):
    kit = Kit(rules, template)
    area = rules["M1.d"] * 1000 * 1000
    device, counts = contact_counts(kit, pair_cell(0.84, 1, 0.1))
    print("columns of a 0.84 um finger:", counts)
    assert all(n == 1 for ns in counts.values() for n in ns)
    for t in device.terminals:
        if t.kind == "sd":
            assert (t.x1 - t.x0) * (t.y1 - t.y0) >= area


@pytest.mark.parametrize("step, split", [(0, True), (-1, False)], ids=["two_contacts", "one_contact"])
def test_column_splits_only_where_each_part_keeps_a_contact(step, split, rules, template):
    kit = Kit(rules, template)
    two = 2 * kit("Cnt.c") + 2 * kit("Cnt.a") + kit("Cnt.b") + step * kit.grid
    device, counts = contact_counts(kit, pair_cell(two / 1000, 1, 0.1))
    print(f"columns of a {two / 1000} um finger:", counts)
    assert all(n == 1 for ns in counts.values() for n in ns)
    m1 = {t.net: (t.y0, t.y1) for t in device.terminals if t.kind == "sd"}
    # split columns hold their contacts at opposite ends of the finger; full ones share theirs
    assert (m1["tail"] != m1["Y_N"]) == split


def test_narrow_pair_builds(rules, template):
    layout = build_layout(CASES / "narrow_pair.spice", rules, template)
    print(f"{layout.name}: {layout.width / 1000:.2f} um wide")
    check_drawn(layout, rules)
    row = (template.nm("row.n.activ_y0"), template.nm("row.n.activ_y1"))
    for name in ("MN1", "MN2"):
        device = next(p for p in layout.placed if p.name == name)
        # one diffusion contact in the source column and one in the drain column
        assert sum(1 for r in device.rects if r.layer == "Cont" and row[0] <= r.y0 and r.y1 <= row[1]) == 2


def test_wide_head_stays_inside_its_resistor(rules, template):
    kit = Kit(rules, template)
    text = "*@ current Y 1m\n.subckt r Y VBN VDD VSS\nXR1 VDD Y VDD rppd w=2u l=2u m=1 b=0\n.ends r\n"
    cell = parse_netlist(text, frame=FRAME)
    device = primitive(cell.instances[0], cell, kit)
    metal = [r for r in device.rects if r.layer == "Metal1"]
    print("head Metal1 from", min(r.x0 for r in metal), "to", max(r.x1 for r in metal), "of", device.width)
    assert min(r.x0 for r in metal) >= 0 and max(r.x1 for r in metal) <= device.width
