# Placement in the differential template

from bisect import bisect_left
from dataclasses import dataclass, field, replace

from spandiff.devices import MOS, joined_in_row, primitive
from spandiff.geometry import BuildError, snap_up
from spandiff.route import Budget, crowded, tracks_needed

# Placements that a cell may try before the build gives up on it
ORDER_LIMIT = 40
# Orders of the stacks whose cost the order search works out, after which it keeps the best found
CHAIN_LIMIT = 600
# Arrangements that turning devices may try over all the placements of one build, after which
# each device keeps the way it faces
FLIP_LIMIT = 300


class Overflow(BuildError):
    """A placement wider than the template draws."""


@dataclass
class Row:
    name: str
    items: list
    width: int


@dataclass
class Stack:
    """Single devices that share a column, N row below and P row above."""
    n: list = field(default_factory=list)
    p: list = field(default_factory=list)

    def members(self):
        return self.n + self.p


def mirror_net(name, nets):
    if name.endswith("_N") and name[:-2] in nets:
        return name[:-2]
    if name + "_N" in nets:
        return name + "_N"
    return name


def mirror_pins(instance, nets):
    return {pin: mirror_net(net, nets) for pin, net in instance.pins.items()}


def same_size(a, b):
    return (a.device, a.w, a.l, a.ng) == (b.device, b.w, b.l, b.ng)


def pair_up(instances, nets):
    """Split a row into self-symmetric devices, mirror pairs and the rest."""
    centre, pairs, single = [], [], []
    taken = set()
    for a in instances:
        if a.name in taken:
            continue
        image = mirror_pins(a, nets)
        if image == a.pins:
            centre.append(a)
            taken.add(a.name)
            continue
        partner = next((b for b in instances if b.name not in taken and b is not a
                        and same_size(a, b) and b.pins == image), None)
        if partner is None:
            single.append(a)
            taken.add(a.name)
        else:
            pairs.append((a, partner))
            taken.update((a.name, partner.name))
    return centre, pairs, single


def supply_outward(instance, supplies):
    """Whether a resistor turns so that its supply head faces away from the axis."""
    return instance.device == "rppd" and instance.pins["2"] in supplies and instance.pins["1"] not in supplies


def row_width(instances, primitives, gap):
    return sum(primitives[i.name].width for i in instances) + gap * max(len(instances) - 1, 0)


def halves(instance):
    """The two halves of a self-symmetric device, or None where its fingers do not split evenly."""
    if instance.device not in MOS or instance.ng < 2 or instance.ng % 2:
        return None
    half = replace(instance, w=instance.w / 2, ng=instance.ng // 2)
    return replace(half, name=f"{instance.name}/1"), replace(half, name=f"{instance.name}/2")


def place_row(name, centre, pairs, primitives, gap, supplies, split=None):
    """Pairs outward from the axis, each self-symmetric device in two halves outside them or
    centred where split holds no halves for it."""
    split = split or {}
    middle = [(instance, False) for instance in centre if instance.name not in split]
    left, right = [], []
    for a, b in pairs:
        flip = supply_outward(a, supplies)
        left.insert(0, (a, flip))
        right.append((b, not flip))
    for instance in centre:
        if instance.name in split:
            first, second = split[instance.name]
            left.insert(0, (first, False))
            right.append((second, True))

    order = left + middle + right
    return Row(name, order, row_width([i for i, _ in order], primitives, gap))


# Differential part and singles

def split_cell(rows, nets, signals):
    """Pairs and the self-symmetric devices that signal nets tie to them, by row, and the singles."""
    split = {row: pair_up(members, nets) for row, members in rows.items()}
    held = {net for _, pairs, _ in split.values() for pair in pairs for i in pair
            for net in i.pins.values() if net in signals}

    # Grow the differential part through self-symmetric devices
    kept = set()
    grown = True
    while grown:
        grown = False
        for centre, _, _ in split.values():
            for i in centre:
                if i.name not in kept and held & set(i.pins.values()):
                    kept.add(i.name)
                    held |= {net for net in i.pins.values() if net in signals}
                    grown = True

    block, singles = {}, {}
    for row, (centre, pairs, single) in split.items():
        block[row] = ([i for i in centre if i.name in kept], pairs)
        chosen = {i.name for i in single} | {i.name for i in centre if i.name not in kept}
        singles[row] = [i for i in rows[row] if i.name in chosen]
    return block, singles


def shared(a, b, linked):
    return len({net for net in a.pins.values() if net in linked} & set(b.pins.values()))


def stack_up(singles, linked):
    """Put each P device above the N device that shares the most nets with it."""
    candidates = []
    for j, p in enumerate(singles["p"]):
        for k, n in enumerate(singles["n"]):
            count = shared(p, n, linked)
            if count:
                same_gate = p.device != "rppd" and p.pins["g"] == n.pins["g"]
                candidates.append((-count, not same_gate, j, k))
    above = {}
    taken = set()
    for _, _, j, k in sorted(candidates):
        if j not in above and k not in taken:
            above[j] = k
            taken.add(k)

    stacks = [Stack([n]) for n in singles["n"]]
    for j, p in enumerate(singles["p"]):
        if j in above:
            stacks[above[j]].p.append(p)
        else:
            stacks.append(Stack([], [p]))
    return stacks


def stack_nets(stack, signals):
    return {net for i in stack.members() for net in i.pins.values() if net in signals}


def chain(stacks, nets, cost, limit=CHAIN_LIMIT):
    """Order stacks so that each follows the ones it shares nets with, working out the cost of at
    most limit orders."""
    count = len(stacks)
    spent = [0]

    def priced(order):
        spent[0] += 1
        return cost(order)

    best = None
    for start in range(count):
        if spent[0] == limit:
            break
        order = [start]
        rest = [i for i in range(count) if i != start]
        while rest:
            placed_nets = set().union(*(nets[o] for o in order))

            def affinity(i):
                return (len(nets[i] & nets[order[-1]]), len(nets[i] & placed_nets), -i)
            pick = max(rest, key=affinity)
            order.append(pick)
            rest.remove(pick)
        found = priced(order)
        if best is None or found < best[0]:
            best = (found, order)
    if best is None:
        return []
    now, order = best

    # Move single stacks while that lowers the cost; where the count runs out in a round, take
    # the best move found in it
    while spent[0] < limit:
        moves = []
        for i in range(count):
            for j in range(count):
                if i != j and spent[0] < limit:
                    trial = order[:i] + order[i + 1:]
                    trial.insert(j, order[i])
                    moves.append((priced(trial), i, j, trial))
        found = min(moves, key=lambda move: move[:-1], default=None)
        if found is None or found[0] >= now:
            break
        now, order = found[0], found[-1]
    return [stacks[i] for i in order]


# Positions

class Layouter:
    def __init__(self, primitives, kit, gap, margin, alone=False, needs=None):
        self.primitives = primitives
        self.kit = kit
        self.gap = gap
        self.margin = margin
        self.alone = alone
        self.needs = needs or {}
        self.paired = set()
        self.supplies = {kit.template["nets.ground"], kit.template["nets.power"]}
        self.bias = kit.template["nets.bias"]
        self.shifts = {}

    def width_of(self, needed):
        site = self.kit.t("frame.site")
        width = snap_up(needed, site)
        widest = self.kit.template.max_width()
        if width > widest:
            raise Overflow(f"the placement needs {width / 1000:.2f} um, wider than the "
                           f"{widest / 1000:.2f} um that the template draws (frame.max_sites)")
        return width

    def local(self, members, flips):
        """Terminals of devices set side by side from zero."""
        terminals, x = [], 0
        for instance in members:
            primitive = self.primitives[instance.name]
            terminals += primitive.placed(x, mirror=flips.get(instance.name, False)).terminals
            x += primitive.width + self.gap
        return terminals

    def shift(self, stack, flips):
        """Start of the P row of a stack from the start of its N row.

        Of the shifts that line up a P riser with an N riser of the same net, or the centres of the
        rows, take the one that sets no VBN riser over another net, widens the stack least, faces
        the fewest risers of other nets and the most of its own."""
        members = stack.members()
        key = tuple((i.name, flips.get(i.name, False)) for i in members)
        if key in self.shifts:
            return self.shifts[key]
        lower, upper = self.local(stack.n, flips), self.local(stack.p, flips)
        wide = {row: row_width(members, self.primitives, self.gap) for row, members in (("n", stack.n), ("p", stack.p))}
        grid, space = self.kit.grid, self.kit("M1.b")
        centred = (wide["n"] - wide["p"]) // 2 // grid * grid
        candidates = {centred} | {(t.x0 + t.x1) // 2 - (u.x0 + u.x1) // 2 for t in lower for u in upper
                                  if t.net == u.net and t.net not in self.supplies}

        def score(offset):
            blocked = facing = same = 0
            for t in lower:
                for u in upper:
                    if not (t.x0 < u.x1 + offset + space and u.x0 + offset < t.x1 + space):
                        continue
                    if t.net == u.net:
                        same += 1
                    elif u.net == self.bias and t.net not in self.supplies:
                        blocked += 1
                    elif t.net not in self.supplies and u.net not in self.supplies:
                        facing += 1
            widen = max(wide["n"], offset + wide["p"]) - min(0, offset) - max(wide.values())
            return blocked, widen, facing, -same, abs(offset - centred), offset

        self.shifts[key] = min(candidates, key=score)
        return self.shifts[key]

    def offsets(self, stacks, flips=None):
        """Offset of each device from the start of a sequence of stacks, and the extent of the sequence.

        Each row runs on by itself, unless every stack is to take columns of its own; where a
        stack holds both rows, they line up by its shift."""
        flips = flips or {}
        gap = self.gap
        cursor = {"n": 0, "p": 0}
        where = {}
        for stack in stacks:
            if self.alone:
                cursor = dict.fromkeys(cursor, max(cursor.values()))
            starts = {}
            if stack.n and stack.p:
                offset = self.shift(stack, flips)
                starts["n"] = max(cursor["n"], cursor["p"] - offset)
                starts["p"] = starts["n"] + offset
            else:
                starts = {row: cursor[row] for row in ("n", "p")}
            for row, members in (("n", stack.n), ("p", stack.p)):
                if not members:
                    continue
                x = starts[row]
                for instance in members:
                    where[instance.name] = x
                    x += self.primitives[instance.name].width + gap
                cursor[row] = x
        extent = max(cursor.values()) - gap if stacks else 0
        return where, extent

    def arrange(self, block, left, right, flips, shapes=True):
        """Placed primitives and the cell width: the block on the axis, stacks beside it. Without
        shapes, the primitives hold only their terminals, for a cost that reads no more."""
        gap, grid = self.gap, self.kit.grid
        placed = []

        def put(name, x):
            placed.append(self.primitives[name].placed(x, mirror=flips.get(name, False), shapes=shapes))

        if not any(row.items for row in block.values()):
            where, extent = self.offsets(left + right, flips)
            width = self.width_of(extent + 2 * self.margin)
            start = (width - extent) // 2 // grid * grid
            for name, x in where.items():
                put(name, start + x)
            return placed, width

        # Lay out both sides from left to right, so that each stack keeps its shift
        sides = [self.offsets(side, flips) for side in (list(reversed(left)), right)]
        reach = max(extent + gap if side else 0 for side, (_, extent) in zip((left, right), sides))
        core = max(row.width for row in block.values())
        width = self.width_of(core + 2 * reach + 2 * self.margin)

        # Centre each row of the block on the axis
        for row in block.values():
            x = (width - row.width) // 2
            if (width - row.width) % 2:
                raise BuildError(f"{row.name.upper()} row is {row.width} nm wide, off the half grid of the axis")
            for instance, flip in row.items:
                primitive = self.primitives[instance.name]
                drawn = primitive.placed(x, mirror=flip, shapes=shapes)
                pads = [t for t in drawn.terminals if t.kind == "gate"]
                if instance.name in self.paired and len(pads) == 2:
                    # Contact a pair's gate only at its pad away from the axis, which keeps the
                    # input's riser and track off the drains at the axis
                    drawn = drawn.without(min(pads, key=lambda t: abs(t.x0 + t.x1 - width)))
                placed.append(drawn)
                x += primitive.width + gap

        # Set the stacks beside the block
        for name, x in sides[1][0].items():
            put(name, (width + core) // 2 + gap + x)
        for name, x in sides[0][0].items():
            put(name, (width - core) // 2 - gap - sides[0][1] + x)
        return placed, width

    def length(self, stacks, signals):
        """Cost of a sequence of stacks: first the nets that overlap at one place beyond the
        channel's tracks, then the net spans between device centres and the extent counted once
        for each signal net, so that a narrower cell outweighs a little net length."""
        where, extent = self.offsets(stacks)
        ends = {}
        for stack in stacks:
            for instance in stack.members():
                middle = where[instance.name] + self.primitives[instance.name].width // 2
                for net in instance.pins.values():
                    if net in signals:
                        low, high = ends.get(net, (middle, middle))
                        ends[net] = (min(low, middle), max(high, middle))
        needs = {net: self.needs.get(net, 1) for net in ends}
        excess = crowded(self.kit, list(ends), ends, needs) - len(self.kit.template.channel())
        return max(0, excess), sum(high - low for low, high in ends.values()) + extent * len(signals)


# Flips

def crossings(placed, kit, signals, bias):
    """Risers of different nets that face each other across the channel, and the net spans."""
    space = kit("M1.b")
    channel = signals | {bias}
    risers = {"n": [], "p": []}
    ends = {}
    for primitive in placed:
        for t in primitive.terminals:
            if t.net in channel:
                risers[t.side].append(t)
            if t.net in signals:
                middle = (t.x0 + t.x1) // 2
                low, high = ends.get(t.net, (middle, middle))
                ends[t.net] = (min(low, middle), max(high, middle))
    # Only P risers that start within the widest riser and the space before an N riser, and
    # before it ends with the space, can face it
    upper = sorted(risers["p"], key=lambda u: u.x0)
    starts = [u.x0 for u in upper]
    widest = max((u.x1 - u.x0 for u in upper), default=0)
    blocked = facing = 0
    for t in risers["n"]:
        low = bisect_left(starts, t.x0 - space - widest)
        for u in upper[low:bisect_left(starts, t.x1 + space)]:
            if t.net != u.net and t.x0 < u.x1 + space:
                if u.net == bias:
                    blocked += 1
                else:
                    facing += 1
    return blocked, facing, sum(high - low for low, high in ends.values())


def settle_flips(layouter, block, left, right, singles, flips, kit, signals, bias, allowance=None):
    """Turn single devices one at a time while that lowers the crossings, trying as many
    arrangements as the allowance, a Budget shared by the placements of a build, holds."""
    if allowance is None:
        allowance = Budget("turning of devices", FLIP_LIMIT)

    def cost(trial):
        placed, _ = layouter.arrange(block, left, right, trial, shapes=False)
        return crossings(placed, kit, signals, bias)

    flips = dict(flips)
    if not allowance.take():
        return flips
    best = cost(flips)
    for _ in range(len(singles) + 1):
        better = False
        for instance in singles:
            if not allowance.take():
                return flips
            trial = dict(flips)
            trial[instance.name] = not trial.get(instance.name, False)
            found = cost(trial)
            if found < best:
                flips, best, better = trial, found, True
        if not better:
            break
    return flips


def balance(order, layouter, block, kit, signals, bias):
    """Split a sequence of stacks between the sides of the block, each side listed outward, where
    the net spans and the cell width cost least."""
    best = None
    for turned, sequence in enumerate((order, order[::-1])):
        for cut in range(len(sequence) + 1):
            left, right = list(reversed(sequence[:cut])), sequence[cut:]
            try:
                placed, width = layouter.arrange(block, left, right, {}, shapes=False)
            except Overflow:
                continue
            cost = crossings(placed, kit, signals, bias)[-1] + width * len(signals)
            if best is None or (cost, turned, cut) < best[0]:
                best = ((cost, turned, cut), left, right)
    if best is None:
        return [], order
    return best[1], best[2]


def variants(layouter, block, left, right, loose, flips, kit, signals, bias, allowance):
    """Placements to try after the first, each as a function that draws it."""
    def settled(way, trial_left, trial_right, start):
        turned = settle_flips(way, block, trial_left, trial_right, loose, start, kit, signals, bias, allowance)
        return way.arrange(block, trial_left, trial_right, turned)

    # The same order with no device above another one that shares no net with it
    apart = Layouter(layouter.primitives, kit, layouter.gap, layouter.margin, alone=True, needs=layouter.needs)
    apart.paired = layouter.paired
    yield lambda: settled(apart, left, right, {})

    # Each device turned
    for instance in loose:
        turned = {**flips, instance.name: not flips.get(instance.name, False)}
        yield lambda turned=turned: layouter.arrange(block, left, right, turned)

    # Each pair of neighbouring stacks swapped
    for side in (right, left):
        for k in range(len(side) - 1):
            swapped = list(side)
            swapped[k], swapped[k + 1] = swapped[k + 1], swapped[k]
            trial = (left, swapped) if side is right else (swapped, right)
            yield lambda trial=trial: settled(layouter, *trial, flips)


def placements(cell, primitives, kit):
    """Placements to try in turn, each as placed primitives and the cell width."""
    nets = cell.nets()
    ground, power, bias = (kit.template[f"nets.{k}"] for k in ("ground", "power", "bias"))
    supplies = {ground, power}
    signals = nets - supplies - {bias}
    linked = nets - supplies
    grid = kit.grid
    margin = max(kit.t(f"keepout.{layer}") for p in primitives.values() for layer in p.layers)
    gap = snap_up(2 * margin, 2 * grid)

    rows = {row: [i for i in cell.instances if primitives[i.name].row == row] for row in ("n", "p")}
    widest = kit.template.max_width()
    for row, members in rows.items():
        needed = row_width(members, primitives, gap) + 2 * margin
        if needed > widest:
            raise BuildError(f"the {row.upper()} row needs {needed / 1000:.2f} um, wider than the "
                             f"{widest / 1000:.2f} um that the template draws (frame.max_sites)")

    # Split each self-symmetric device of the differential part where its fingers allow
    parts, singles = split_cell(rows, nets, signals)
    primitives = dict(primitives)
    split = {}
    for centre, _ in parts.values():
        for instance in centre:
            found = halves(instance)
            if found:
                split[instance.name] = found
                for half in found:
                    primitives[half.name] = primitive(half, cell, kit, share=1 / len(found))
    block = {row: place_row(row, centre, pairs, primitives, gap, supplies, split)
             for row, (centre, pairs) in parts.items()}
    # nets joined over their row take no channel track
    joined = joined_in_row(cell, kit)
    needs = {net: 0 if net in joined else tracks_needed(kit, cell.currents.get(net, 0.0)) for net in signals}
    layouter = Layouter(primitives, kit, gap, margin, needs=needs)
    layouter.paired = {i.name for _, pairs in parts.values() for pair in pairs for i in pair}
    loose = singles["n"] + singles["p"]
    if not loose:
        yield layouter.arrange(block, [], [], {})
        return

    # Order the stacks by nets, and turn each device while that helps
    stacks = stack_up(singles, linked)
    order = chain(stacks, [stack_nets(s, signals) for s in stacks],
                  lambda trial: layouter.length([stacks[i] for i in trial], signals))
    if any(row.items for row in block.values()):
        left, right = balance(order, layouter, block, kit, signals, bias)
    else:
        left, right = [], order
    allowance = Budget("turning of devices", FLIP_LIMIT)
    flips = settle_flips(layouter, block, left, right, loose, {}, kit, signals, bias, allowance)
    yield layouter.arrange(block, left, right, flips)

    # Then other placements, up to the limit, leaving out those that overflow the frame
    tried = 1
    for variant in variants(layouter, block, left, right, loose, flips, kit, signals, bias, allowance):
        if tried == ORDER_LIMIT:
            return
        try:
            found = variant()
        except Overflow:
            continue
        tried += 1
        yield found
