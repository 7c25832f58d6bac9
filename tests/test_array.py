# Array composer tests

from dataclasses import replace
from pathlib import Path

import pytest

from spandiff.array import ArrayError, compose, is_array, read_array
from spandiff.cell import Layout, build_layout, to_gds
from spandiff.cli import main

from test_layout import check_drawn, corner

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "array"


@pytest.fixture(scope="module")
def termination(rules, template):
    print("building cml_term_50")
    return build_layout(CELLS / "cml_term_50.spice", rules, template)


@pytest.fixture(scope="module")
def pair(rules, template):
    print("composing term_pair")
    return compose(CASES / "term_pair.spice", rules, template, CELLS)


def slice_rects(array, single, k):
    """Shapes of slice k, moved back to the origin."""
    n = len(single.rects)
    return [r.moved(-k * single.width) for r in array.rects[k * n:(k + 1) * n]]


# Reading

def test_read_array_gives_slices_in_order():
    name, ports, slices, feed = read_array(CASES / "term_pair.spice")
    print(name, ports, slices, feed)
    assert (name, feed) == ("term_pair", "X2")
    assert ports == ["A1", "A1_N", "A2", "A2_N", "VBN", "VDD", "VSS"]
    assert slices == [("X1", "cml_term_50", ["A1", "A1_N", "VBN", "VDD", "VSS"], False),
                      ("X2", "cml_term_50", ["A2", "A2_N", "VBN", "VDD", "VSS"], True)]


@pytest.mark.parametrize("case, message", [
    ("mirror_missing.spice", ":3: *@ names X3, which is not an instance of lost"),
    ("feed_missing.spice", ":3: *@ names X3, which is not an instance of lost"),
    ("feed_twice.spice", ":4: *@ feed given twice (first X1)"),
    ("mirror_two_names.spice", ":3: *@ mirror takes one instance name"),
    ("device_line.spice", ":4: an array holds only X instances of cells, not R1"),
    ("no_ends.spice", ": no complete .subckt"),
    ("garbled_x.spice", ":3: instance X1 does not parse (expected X<name> NETS... CELL)"),
    ("x_parameters.spice", ":3: instance X1 does not parse (expected X<name> NETS... CELL)"),
    ("twice.spice", ":4: instance X1 given twice"),
    ("no_slices.spice", ": empty has no slices"),
    ("outside.spice", ":5: instance X2 outside .subckt"),
    ("port_twice.spice", ":2: a port is listed twice"),
])
def test_bad_array_is_refused_on_reading(case, message):
    print("reading", case)
    with pytest.raises(ArrayError) as error:
        read_array(CASES / case)
    assert str(error.value) == f"{CASES / case}{message}"


@pytest.mark.parametrize("case, message", [
    ("unknown_cell.spice", "X1 is a cml_missing, and there is no"),
    ("few_nets.spice", "X1 ties 4 nets to cml_term_50, which has 5 ports"),
    ("many_nets.spice", "X1 ties 6 nets to cml_term_50, which has 5 ports"),
    ("rail_tied.spice", "X2 ties the rail VDD of cml_term_50 to VDD2; the frame joins it to VDD in every slice"),
    ("not_a_port.spice", "X1 ties cml_term_50's A_N to B, which is not a port of inner"),
    ("unlabelled_port.spice", "port B of spare ties to no pin of any slice"),
])
def test_bad_array_is_refused_on_composing(case, message, rules, template):
    print("composing", case)
    with pytest.raises(ArrayError) as error:
        compose(CASES / case, rules, template, CELLS)
    assert str(error.value).startswith(f"{CASES / case}: ") and message in str(error.value)


@pytest.mark.parametrize("name, array", [("cml_row", True), ("cml_buf_1_x2m", True), ("cml_buf_1", False),
                                         ("cml_term_50", False)])
def test_is_array_tells_arrays_from_cells(name, array):
    print(name, "is an array" if array else "is a cell")
    assert is_array(CELLS / f"{name}.spice") is array


# Composing

def test_pair_is_as_wide_as_its_slices(pair, termination, template):
    print(f"term_pair {pair.width / 1000} um, cml_term_50 {termination.width / 1000} um")
    assert pair.width == 2 * termination.width
    assert pair.height == template.nm("frame.height")
    assert len(pair.rects) == 2 * len(termination.rects)


def bare(rects):
    return [replace(r, net=None) for r in rects]


def test_mirrored_slice_is_the_flip_of_the_plain_one(pair, termination):
    plain, mirrored = (slice_rects(pair, termination, k) for k in (0, 1))
    print(f"{len(plain)} shapes a slice")
    assert bare(plain) == bare(termination.rects)
    assert bare(mirrored) == bare(r.flipped(termination.width) for r in termination.rects)
    assert sorted(mirrored, key=corner) != sorted(plain, key=corner)


def test_slice_shapes_carry_the_array_nets(pair, termination):
    for k, suffix in ((0, "1"), (1, "2")):
        nets = {r.net for r in slice_rects(pair, termination, k)} - {None}
        print(f"slice {k + 1} nets:", sorted(nets))
        assert nets == {f"A{suffix}", f"A{suffix}_N", "VBN", "VDD", "VSS"}


def test_every_array_port_is_labelled(pair, termination):
    labels = {label.text for label in to_gds(pair).cells[0].labels}
    print("labels:", sorted(labels))
    assert labels == set(pair.ports)
    width = termination.width
    for port, k in (("A1", 0), ("A1_N", 0), ("A2", 1), ("A2_N", 1)):
        assert pair.pins[port] and all(k * width <= r.x0 and r.x1 <= (k + 1) * width for r in pair.pins[port])
    assert {r.x0 for r in pair.pins["A2"]} == {2 * width - r.x1 for r in termination.pins["A"]}


def test_feed_puts_the_supply_pins_on_the_fed_slice(pair, termination, rules, template):
    width = termination.width
    unfed = compose(CELLS / "cml_term_50_x2m.spice", rules, template)
    for net in ("VDD", "VSS"):
        print(f"{net} pins on", sorted({r.x0 // width for r in pair.pins[net]}), "with a feed,",
              sorted({r.x0 // width for r in unfed.pins[net]}), "without")
        assert all(width <= r.x0 and r.x1 <= 2 * width for r in pair.pins[net])
        assert len(pair.pins[net]) == len(termination.pins[net])
        assert {r.x0 // width for r in unfed.pins[net]} == {0, 1}
    assert {r.x0 // width for r in pair.pins["VBN"]} == {0, 1}


def test_mirrored_buffer_array_keeps_its_spaces(rules, template):
    buffer = build_layout(CELLS / "cml_buf_1.spice", rules, template)
    array = compose(CELLS / "cml_buf_1_x2m.spice", rules, template)
    _, _, slices, _ = read_array(CELLS / "cml_buf_1_x2m.spice")
    print(f"cml_buf_1_x2m {array.width / 1000} um, {len(array.rects)} shapes")
    assert array.width == 2 * buffer.width

    # Give each slice's shapes the array nets of its X line, so that the abutted slices are checked as different nets
    rects = []
    for k, (_, _, nets, _) in enumerate(slices):
        tied = dict(zip(buffer.ports, nets))
        n = len(buffer.rects)
        rects += [replace(r, net=tied.get(r.net, r.net and f"{r.net}.{k}")) for r in array.rects[k * n:(k + 1) * n]]
    check_drawn(Layout(array.name, array.width, array.height, rects, array.pins, array.ports), rules)


def test_build_writes_an_array_without_cdl(tmp_path, capsys):
    assert main(["build", str(CELLS / "cml_term_50_x2m.spice"), "--out", str(tmp_path)]) == 0
    assert "cml_term_50_x2m" in capsys.readouterr().out
    written = sorted(str(p.relative_to(tmp_path)) for p in tmp_path.rglob("*") if p.is_file())
    print("written:", written)
    assert written == ["array/cml_term_50_x2m.lef", "gds/cml_term_50_x2m.gds"]
    lef = (tmp_path / "array" / "cml_term_50_x2m.lef").read_text()
    assert "  PIN A1\n    DIRECTION INPUT ;" in lef and "  PIN A2_N\n    DIRECTION INPUT ;" in lef
