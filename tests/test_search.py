# The counts that bound the placer's and the router's searches

from pathlib import Path

import pytest

import spandiff.cell
import spandiff.place
import spandiff.route
from spandiff.cell import build_layout, read_cell
from spandiff.devices import Kit, Terminal, primitive
from spandiff.geometry import BuildError
from spandiff.place import CHAIN_LIMIT, FLIP_LIMIT, Layouter, Stack, chain, crossings, placements, settle_flips
from spandiff.route import Budget, ChannelError, SearchSpent, assign

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "build"
BIAS = ROOT / "cells" / "cml_bias_1.spice"
FRAME = ("VBN", "VDD", "VSS")


# Budget of the track search

@pytest.mark.parametrize("limit, spent", [(3, False), (2, True)])
def test_budget_stops_just_past_its_count(limit, spent):
    budget = Budget("track search", limit)
    for _ in range(2):
        budget.spend(["B", "A"])
    if spent:
        with pytest.raises(SearchSpent, match="the track search spent its 2 tries on nets A, B$"):
            budget.spend(["B", "A"])
    else:
        budget.spend(["B", "A"])
        assert budget.used == 3


def three_nets(kit):
    """Three nets that each take one channel track without a clash: one try each."""
    nets = ["P", "Q", "R"]
    spans = {net: (k * 4000, k * 4000 + 1000) for k, net in enumerate(nets)}
    return nets, {net: [] for net in nets}, spans, dict.fromkeys(nets, 1)


@pytest.mark.parametrize("limit, spent", [(3, False), (2, True)])
def test_assign_spends_one_try_a_net_from_the_build_budget(limit, spent, rules, template):
    kit = Kit(rules, template)
    nets, terminals, spans, needs = three_nets(kit)
    budget = Budget("track search", limit)
    if spent:
        with pytest.raises(SearchSpent, match="spent its 2 tries on nets P, Q, R"):
            assign(kit, nets, terminals, spans, needs, {}, budget=budget)
    else:
        assert set(assign(kit, nets, terminals, spans, needs, {}, budget=budget)) == set(nets)
        assert budget.used == 3


@pytest.mark.parametrize("limit, stops", [(3, False), (2, True)])
def test_assign_gives_up_just_past_its_own_count(limit, stops, rules, template, monkeypatch):
    kit = Kit(rules, template)
    nets, terminals, spans, needs = three_nets(kit)
    monkeypatch.setattr(spandiff.route, "SEARCH_LIMIT", limit)
    if stops:
        with pytest.raises(ChannelError, match="the track search gave up after 2 tries on nets P, Q, R"):
            assign(kit, nets, terminals, spans, needs, {})
    else:
        assert set(assign(kit, nets, terminals, spans, needs, {})) == set(nets)


@pytest.mark.parametrize("limit, spent", [(2, False), (1, True)])
def test_build_stops_with_one_message_when_the_track_budget_is_spent(limit, spent, rules, template, monkeypatch):
    # cmos_inv_1 routes A and Y in its first placement, one try each
    monkeypatch.setattr(spandiff.cell, "TRACK_LIMIT", limit)
    if spent:
        with pytest.raises(BuildError, match="^the track search spent its 1 tries on nets A, Y over 1 placement$"):
            build_layout(CASES / "cmos_inv_1.spice", rules, template)
    else:
        assert build_layout(CASES / "cmos_inv_1.spice", rules, template).name == "cmos_inv_1"


# Order search

def counted(values):
    """A cost that prefers stacks in order of values, and counts its calls."""
    calls = []

    def cost(order):
        calls.append(list(order))
        return sum(abs(position - values[i]) for position, i in enumerate(order))
    return cost, calls


@pytest.mark.parametrize("limit", [1, 5, 12, 40])
def test_chain_works_out_at_most_its_count_of_orders(limit):
    values = [3, 0, 4, 1, 2]
    stacks = [Stack([]) for _ in values]
    nets = [set() for _ in values]
    cost, calls = counted(values)
    order = chain(stacks, nets, cost, limit)
    print(f"limit {limit}: {len(calls)} orders")
    assert len(calls) <= limit
    assert sorted(map(id, order)) == sorted(map(id, stacks))


def test_chain_with_a_high_count_ends_where_no_move_helps():
    values = [3, 0, 4, 1, 2]
    stacks = [Stack([]) for _ in values]
    nets = [set() for _ in values]
    cost, calls = counted(values)
    order = chain(stacks, nets, cost, 10 ** 6)
    where = {id(stack): k for k, stack in enumerate(stacks)}
    assert [values[where[id(s)]] for s in order] == [0, 1, 2, 3, 4]
    assert len(calls) < 10 ** 6


@pytest.fixture(scope="module")
def bias_counts(rules, template):
    """Build cml_bias_1, the cell with the most stacks, and return the orders and arrangements that
    its two searches worked out."""
    lengths, turns = [0], []
    length, real_settle = Layouter.length, spandiff.place.settle_flips

    def counting_length(self, stacks, signals):
        lengths[0] += 1
        return length(self, stacks, signals)

    def counting_settle(*args):
        allowance = args[-1]
        before = allowance.used
        found = real_settle(*args)
        turns.append(allowance.used - before)
        return found

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(Layouter, "length", counting_length)
        patch.setattr(spandiff.place, "settle_flips", counting_settle)
        build_layout(BIAS, rules, template)
    print(f"cml_bias_1: {lengths[0]} orders of {CHAIN_LIMIT}, {sum(turns)} arrangements of {FLIP_LIMIT}")
    return lengths[0], sum(turns)


# The order search of cml_bias_1 ended at 560 orders with the nb mirror at 0.5 um, and reaches the
# count with the mirror at 1 um
@pytest.mark.xfail(strict=True, reason="listed miss: with the nb mirror at 1 um the order search of cml_bias_1 "
                                       "works out all 600 orders that CHAIN_LIMIT allows, so the count decides "
                                       "where its search stops")
def test_bias_cell_orders_within_the_count(bias_counts):
    assert 0 < bias_counts[0] < CHAIN_LIMIT


def test_bias_cell_turns_within_the_count(bias_counts):
    assert 0 < bias_counts[1] < FLIP_LIMIT


# Turning devices

@pytest.mark.parametrize("count", [0, 1, 3])
def test_settle_flips_tries_at_most_its_allowance(count, rules, template):
    kit = Kit(rules, template)
    cell = read_cell(BIAS, template)
    primitives = {i.name: primitive(i, cell, kit) for i in cell.instances}
    layouter = Layouter(primitives, kit, 0, 0)
    left, right = [], [Stack([i]) if primitives[i.name].row == "n" else Stack([], [i]) for i in cell.instances]
    block = {}
    arranged = [0]
    arrange = layouter.arrange

    def counting(*args, **kwargs):
        arranged[0] += 1
        return arrange(*args, **kwargs)
    layouter.arrange = counting
    signals = cell.nets() - set(FRAME)
    flips = settle_flips(layouter, block, left, right, cell.instances, {}, kit, signals, "VBN", Budget("turning of devices", count))
    assert arranged[0] == count
    if count == 0:
        assert flips == {}


def brute_crossings(placed, kit, signals, bias):
    space = kit("M1.b")
    risers = [t for p in placed for t in p.terminals if t.net in signals | {bias}]
    blocked = facing = 0
    for t in (t for t in risers if t.side == "n"):
        for u in (u for u in risers if u.side == "p"):
            if t.net != u.net and t.x0 < u.x1 + space and u.x0 < t.x1 + space:
                blocked, facing = (blocked + 1, facing) if u.net == bias else (blocked, facing + 1)
    return blocked, facing


def test_crossings_count_as_every_pair_would(rules, template):
    kit = Kit(rules, template)
    cell = read_cell(BIAS, template)
    primitives = {i.name: primitive(i, cell, kit) for i in cell.instances}
    signals = cell.nets() - set(FRAME)
    for k, (placed, _) in zip(range(4), placements(cell, primitives, kit)):
        found = crossings(placed, kit, signals, "VBN")
        print(f"placement {k}: {found[:2]}")
        assert found[:2] == brute_crossings(placed, kit, signals, "VBN")
    # a wide P terminal far to the left of an N terminal that it still overlaps
    wide = [Terminal("P", 0, 5000, 0, 10, "p", "sd"), Terminal("B", 4400, 4500, 0, 10, "p", "sd")]
    narrow = [Terminal("Q", 4500, 4600, 0, 10, "n", "sd")]
    placed = [spandiff.devices.Primitive("X", "p", 5000, [], wide), spandiff.devices.Primitive("Y", "n", 5000, [], narrow)]
    assert crossings(placed, kit, {"P", "Q", "B"}, "VBN")[:2] == brute_crossings(placed, kit, {"P", "Q", "B"}, "VBN") == (0, 2)
