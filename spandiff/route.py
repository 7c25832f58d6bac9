# Channel router on Metal1 and Metal2

import math
from dataclasses import dataclass, field, replace

from spandiff.geometry import BuildError, box, centred, snap_up


# Tries of the track search in one placement, and in all the placements of one build
SEARCH_LIMIT = 500
TRACK_LIMIT = 5000
CURRENT_TOLERANCE = 1e-9


class ChannelError(BuildError):
    """The tracks cannot hold the nets of one placement."""


class SearchSpent(BuildError):
    """A build has spent the tries of a search that all its placements share."""


class Budget:
    """A count of tries that one build may spend on a search over all the placements it tries."""

    def __init__(self, what, limit):
        self.what = what
        self.limit = limit
        self.used = 0

    def take(self):
        """Take one try, or say that none is left."""
        if self.used >= self.limit:
            return False
        self.used += 1
        return True

    def spend(self, nets=()):
        """Take one try, or stop the search with one message naming the nets."""
        if not self.take():
            names = f" on nets {', '.join(sorted(nets))}" if nets else ""
            raise SearchSpent(f"the {self.what} spent its {self.limit} tries{names}")


@dataclass
class Routing:
    rects: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    segments: dict = field(default_factory=dict)
    placed: list = field(default_factory=list)
    loads: dict = field(default_factory=dict)


def via(kit, x, y, net):
    size = kit("V1.a")
    return [centred("Via1", x, y, size, size, net)]


def riser_x(terminal):
    return (terminal.x0 + terminal.x1) // 2


def tracks_needed(kit, current_ma):
    per_track = kit.current("Metal2") * kit.t("tracks.width") / 1000
    return max(1, math.ceil(round(current_ma / per_track, 6)))


def reach(kit, terminal, track):
    """Far edge of a riser that ends in a via on this track."""
    y = kit.template.track_y(track)
    half = kit("V1.a") // 2 + kit("V1.c1")
    return y + half if terminal.side == "n" else y - half


def riser(kit, terminal, end):
    return box("Metal1", terminal.x0, terminal.y0 if terminal.side == "n" else terminal.y1,
               terminal.x1, end, terminal.net)


def to_rail(kit, terminal, routing):
    rail = "rail.VSS" if terminal.side == "n" else "rail.VDD"
    end = kit.t(f"{rail}.y0") if terminal.side == "n" else kit.t(f"{rail}.y1")
    routing.rects.append(box("Metal1", terminal.x0, end, terminal.x1,
                             terminal.y1 if terminal.side == "n" else terminal.y0, terminal.net))


def bias_strap(kit, terminal, routing):
    track = kit.template["tracks.bias"]
    routing.rects.append(riser(kit, terminal, reach(kit, terminal, track)))
    routing.rects += via(kit, riser_x(terminal), kit.template.track_y(track), terminal.net)


def span(kit, terminals):
    half = kit("V1.a") // 2 + kit("M2.c1")
    x0 = min(riser_x(t) for t in terminals) - half
    x1 = max(riser_x(t) for t in terminals) + half
    least = -(-round(kit.rules["M2.d"] * 1000 * 1000) // kit.t("tracks.width"))
    if x1 - x0 < least:
        grow = snap_up(least - (x1 - x0), 2 * kit.grid) // 2
        x0, x1 = x0 - grow, x1 + grow
    return x0, x1


def row_of(kit, track):
    """The device row that a track crosses, or None for the channel and the bias track."""
    template = kit.template
    if template["tracks.lowest"] <= track < template["tracks.bias"]:
        return "n"
    if template["tracks.channel_highest"] < track <= template["tracks.highest"]:
        return "p"
    return None


def row_tracks(kit, side):
    template = kit.template
    if side == "n":
        return list(range(template["tracks.lowest"], template["tracks.bias"]))
    return list(range(template["tracks.channel_highest"] + 1, template["tracks.highest"] + 1))


def landing(kit, terminal, first, count):
    """Metal1 of a terminal grown along its column to hold Via1 on row tracks first..first+count-1,
    bottom and top, or None where it may not take them. A head takes them only inside its own Metal1."""
    half = kit("V1.a") // 2 + kit("V1.c1")
    low = kit.template.track_y(first) - half
    high = kit.template.track_y(first + count - 1) + half
    if any(row_of(kit, k) != terminal.side for k in (first, first + count - 1)):
        return None
    if terminal.x1 - terminal.x0 < kit("V1.a") + 2 * kit("V1.c"):
        return None
    if terminal.kind == "head":
        return (terminal.y0, terminal.y1) if terminal.y0 <= low and high <= terminal.y1 else None
    return min(terminal.y0, low), max(terminal.y1, high)


def extent(kit, terminal, first, count):
    """Metal1 of a terminal and its riser to tracks first..first+count-1, bottom and top; on the
    tracks over its own row, the terminal grown to hold its vias."""
    if row_of(kit, first) is not None:
        return landing(kit, terminal, first, count)
    if terminal.side == "n":
        return terminal.y0, reach(kit, terminal, first + count - 1)
    return reach(kit, terminal, first), terminal.y1


def apart(kit, t, t_extent, u, u_extent):
    """Whether the Metal1 of two terminals of different nets keeps M1.b across the channel."""
    space = kit("M1.b")
    if t.side == u.side or not (t.x0 < u.x1 + space and u.x0 < t.x1 + space):
        return True
    return max(u_extent[0] - t_extent[1], t_extent[0] - u_extent[1]) >= space


def clashes_fixed(kit, net, first, count, terminals, spans, obstacles=(), blocked=()):
    """Whether net on tracks first..first+count-1 clashes with supply terminals and plates, or with
    the wide Metal2 of a supply strap."""
    half = kit.t("tracks.width") // 2
    a0, a1 = spans[net]
    y0, y1 = kit.template.track_y(first) - half, kit.template.track_y(first + count - 1) + half
    wide = kit("M2.e")
    for r in blocked:
        if a0 < r.x1 + wide and r.x0 < a1 + wide and y0 < r.y1 + wide and r.y0 < y1 + wide:
            return True
    for t in terminals[net]:
        t_extent = extent(kit, t, first, count)
        for u in obstacles:
            if not apart(kit, t, t_extent, u, (u.y0, u.y1)):
                return True
    return False


def extents(kit, terminals, first, count):
    """The extent of each terminal of a net on tracks first..first+count-1."""
    return [extent(kit, t, first, count) for t in terminals]


def clashes_pair(kit, net, first, count, other, o_first, o_count, terminals, spans, reach_of=None):
    """Whether net on tracks first..first+count-1 clashes with another net on its tracks: their
    Metal2 shares a track within M2.b, or their risers come closer than M1.b across the channel.
    reach_of(net, first, count) gives the extents of a net's terminals, if they are known."""
    a0, a1 = spans[net]
    b0, b1 = spans[other]
    m2_space = kit("M2.b")
    shared_track = first < o_first + o_count and o_first < first + count
    if shared_track and a0 < b1 + m2_space and b0 < a1 + m2_space:
        return True
    if reach_of is None:
        def reach_of(name, k, n):
            return extents(kit, terminals[name], k, n)
    theirs = reach_of(other, o_first, o_count)
    for t, t_extent in zip(terminals[net], reach_of(net, first, count)):
        for u, u_extent in zip(terminals[other], theirs):
            if not apart(kit, t, t_extent, u, u_extent):
                return True
    return False


def clashes(kit, net, first, count, assigned, terminals, spans, obstacles=(), blocked=()):
    """Whether net on tracks first..first+count-1 clashes with nets already assigned, with supply
    terminals and plates, or with the wide Metal2 of a supply strap."""
    if clashes_fixed(kit, net, first, count, terminals, spans, obstacles, blocked):
        return True
    return any(clashes_pair(kit, net, first, count, other, o_first, o_count, terminals, spans)
               for other, (o_first, o_count) in assigned.items())


def crowded(kit, nets, spans, needs):
    """Tracks that the nets need at the most crowded place, where spans closer than M2.b overlap."""
    half = kit("M2.b") / 2
    edges = sorted([(spans[n][0] - half, 1, needs[n]) for n in nets] +
                   [(spans[n][1] + half, 0, needs[n]) for n in nets])
    count = most = 0
    for _, start, need in edges:
        count += need if start else -need
        most = max(most, count)
    return most


def starts(kit, net, terminals, count):
    """First tracks to try for a net, best first. A net whose terminals all lie in one row may
    take the tracks over that row, where its terminals grow least first; it takes them before the
    channel when it joins only diffusion, and after the channel when it joins a gate. A net with
    a P-row terminal fills the channel from the top, and the track beside the bias rail comes last,
    since a signal there couples to VBN."""
    channel = kit.template.channel()
    inside = list(range(channel[0], channel[-1] - count + 2))
    sides = {t.side for t in terminals}
    if "p" in sides:
        inside.reverse()

    # Keep signals off the track beside the bias rail while another track is free
    bias = kit.template["tracks.bias"]
    inside.sort(key=lambda first: first - 1 == bias)
    if len(sides) != 1:
        return inside
    tracks = row_tracks(kit, sides.pop())
    over = []
    for first in tracks[:len(tracks) - count + 1]:
        grown = [landing(kit, t, first, count) for t in terminals]
        if all(grown):
            growth = sum((high - low) - (t.y1 - t.y0) for t, (low, high) in zip(terminals, grown))
            over.append((growth, first))
    over = [first for _, first in sorted(over)]
    if all(t.kind == "sd" for t in terminals):
        return over + inside
    return inside + over


def capacity(kit, nets, terminals, spans, needs):
    """Stop at once where more nets overlap than the channel holds, than the channel and the tracks
    over one row hold for the nets that may use them, or than the channel and both rows hold."""
    channel = kit.template.channel()
    rows = len(row_tracks(kit, "n")) + len(row_tracks(kit, "p"))
    across = [n for n in nets if len({t.side for t in terminals[n]}) != 1]
    most = crowded(kit, across, spans, needs)
    if most > len(channel):
        raise ChannelError(f"the channel's {len(channel)} tracks cannot hold nets {', '.join(sorted(across))}, "
                           f"which need {most} tracks at one place")
    for side in ("n", "p"):
        held = across + [n for n in nets if {t.side for t in terminals[n]} == {side}]
        most = crowded(kit, held, spans, needs)
        if most > len(channel) + len(row_tracks(kit, side)):
            raise ChannelError(f"the channel's {len(channel)} tracks and the {len(row_tracks(kit, side))} over the "
                               f"{side.upper()} row cannot hold nets {', '.join(sorted(held))}, "
                               f"which need {most} tracks at one place")
    most = crowded(kit, nets, spans, needs)
    if most > len(channel) + rows:
        raise ChannelError(f"the channel's {len(channel)} tracks and the {rows} over the rows cannot hold nets "
                           f"{', '.join(sorted(nets))}, which need {most} tracks at one place")


def assign(kit, nets, terminals, spans, needs, fixed, obstacles=(), blocked=(), budget=None):
    """Tracks for each net, searched net by net with backtracking, in at most SEARCH_LIMIT tries
    and in what is left of the build's budget."""
    channel = kit.template.channel()
    capacity(kit, nets, terminals, spans, needs)
    order = sorted(nets, key=lambda n: (-needs[n], spans[n][0], n))
    tries = [0]
    options = {net: starts(kit, net, terminals[net], needs[net]) for net in nets}
    rows = any(row_of(kit, first) for found in options.values() for first in found)

    # Each clash depends only on the two nets and their tracks, so it is worked out once
    alone, pairs, known = {}, {}, {}

    def reach_of(net, first, count):
        if (net, first) not in known:
            known[net, first] = extents(kit, terminals[net], first, count)
        return known[net, first]

    def clash(net, first, count, assigned):
        if (net, first) not in alone:
            alone[net, first] = clashes_fixed(kit, net, first, count, terminals, spans, obstacles, blocked)
        if alone[net, first]:
            return True
        for other, (o_first, o_count) in assigned.items():
            key = (net, first, other, o_first)
            if key not in pairs:
                pairs[key] = clashes_pair(kit, net, first, count, other, o_first, o_count, terminals, spans,
                                          reach_of)
            if pairs[key]:
                return True
        return False

    def search(index, assigned):
        if index == len(order):
            return dict(assigned)
        tries[0] += 1
        if tries[0] > SEARCH_LIMIT:
            raise ChannelError(f"the track search gave up after {SEARCH_LIMIT} tries on nets "
                               f"{', '.join(sorted(nets))}")
        if budget is not None:
            budget.spend(nets)
        net = order[index]
        count = needs[net]
        for first in options[net]:
            if clash(net, first, count, assigned):
                continue
            assigned[net] = (first, count)
            found = search(index + 1, assigned)
            if found:
                return found
            del assigned[net]
        return None

    found = search(0, dict(fixed))
    if found is None:
        where = " and the tracks over the rows" if rows else ""
        raise ChannelError(f"the channel's {len(channel)} tracks{where} cannot hold nets {', '.join(sorted(nets))}")
    return found


# Plates and straps: currents that the tracks and the rails cannot carry

def via_array(kit, x0, y0, x1, y1, net):
    """Via1 cuts centred in x0..x1 and y0..y1, each kept V1.c1 and M2.c1 inside the box: V1.b apart
    along x and, where there is more than one row, V1.b1 apart along y, which an array of more than
    three rows and columns needs in one direction."""
    size = kit("V1.a")
    inset = max(kit("V1.c1"), kit("M2.c1"))
    places = []
    for low, high, space in ((x0, x1, kit("V1.b")), (y0, y1, kit("V1.b1"))):
        room = high - low - 2 * inset
        pitch = size + space
        count = (room + space) // pitch if room >= size else 0
        used = count * pitch - space
        start = low + inset + (room - used) // 2 // kit.grid * kit.grid
        places.append([start + k * pitch for k in range(count)])
    return [box("Via1", x, y, x + size, y + size, net) for x in places[0] for y in places[1]]


def rated(kit, layer, width, current):
    """Whether a wire of this width on this layer, in nm, carries current in mA."""
    return width * kit.current(layer) / 1000 >= current - CURRENT_TOLERANCE


def plate(kit, net, terminals, current, routing):
    """Draw a signal net that needs more tracks than the channel holds as a plate: its one P-row
    head runs straight down into the channel as Metal1 as wide as the head, under a Metal2 plate
    of the same width on Via1 cuts, which is its pin. The plate ends M2.e above the bias track.
    Returns the plate's Metal1 as an obstacle for the risers of other nets."""
    channel = kit.template.channel()
    if len(terminals) != 1 or terminals[0].side != "p":
        raise BuildError(f"net {net}: its {current:g} mA needs {tracks_needed(kit, current)} tracks, more than "
                         f"the channel's {len(channel)}, and only a net with one P-row terminal can take a plate")
    t = terminals[0]
    half = kit.t("tracks.width") // 2
    y0 = kit.template.track_y(kit.template["tracks.bias"]) + half + kit("M2.e")
    y1 = kit.template.track_y(channel[-1]) + half
    for layer in ("Metal1", "Metal2"):
        if not rated(kit, layer, t.x1 - t.x0, current):
            raise BuildError(f"net {net}: its {layer} plate is {(t.x1 - t.x0) / 1000:g} um wide, "
                             f"too narrow for {current:g} mA")
    m2 = box("Metal2", t.x0, y0, t.x1, y1, net)
    cuts = via_array(kit, t.x0, y0, t.x1, y1, net)
    if len(cuts) * kit.current("Via1") < current - CURRENT_TOLERANCE:
        raise BuildError(f"net {net}: its plate holds {len(cuts)} Via1 cuts, too few for {current:g} mA")
    routing.rects += [box("Metal1", t.x0, y0, t.x1, t.y1, net), m2] + cuts
    routing.segments[net] = [m2]
    return replace(t, y0=y0)


def strap(kit, terminals, routing):
    """Give the power heads that draw more than a feed step of the rail a Metal2 strap of their own
    over the P row, merged with the rail, on Via1 cuts above each head. The strap is part of the
    power pin, so that a feed from above lands on it; with the rail it must carry the largest head's
    current. Returns the strap, or None where no head needs one."""
    power = kit.template["nets.power"]
    feed = kit.template["rail_budget.feed_ma"]
    heavy = [t for t in terminals if t.side == "p" and t.current > feed]
    if not heavy:
        return None
    half = kit.t("tracks.width") // 2
    y0 = kit.template.track_y(kit.template["tracks.channel_highest"]) + half + kit("M2.e")
    rail0, rail1 = kit.t("rail.VDD.y0"), kit.t("rail.VDD.y1")
    most = max(t.current for t in heavy)
    if not rated(kit, "Metal2", rail1 - y0, most):
        raise BuildError(f"net {power}: its strap with the rail is {(rail1 - y0) / 1000:g} um wide, "
                         f"too narrow for the {most:g} mA of one head")
    x0, x1 = min(t.x0 for t in heavy), max(t.x1 for t in heavy)
    band = box("Metal2", x0, y0, x1, rail0, power)
    # Keep V1.b1 below the rail's cuts, since two strap rows and the rail's two rows form an array
    # of more than three rows, which needs that space along y
    lowest = min(round(y * 1000) for y in kit.template["rail.VDD.via_y"]) - kit("V1.a") // 2
    top = lowest - kit("V1.b1") + max(kit("V1.c1"), kit("M2.c1"))
    for t in heavy:
        cuts = via_array(kit, t.x0, t.y0, t.x1, top, power)
        if len(cuts) * kit.current("Via1") < t.current - CURRENT_TOLERANCE:
            raise BuildError(f"net {power}: the strap reaches a head through {len(cuts)} Via1 cuts, "
                             f"too few for {t.current:g} mA")
        routing.rects += cuts
    routing.rects.append(band)
    routing.segments[power] = [band]
    return band


# Gate pads

def extremes(kit, terminal, supplies, bias):
    """Metal1 extents of a terminal with its riser on the nearest and on the farthest track it could take."""
    if terminal.net in supplies:
        return (terminal.y0, terminal.y1), (terminal.y0, terminal.y1)
    if terminal.net == bias:
        fixed = extent(kit, terminal, kit.template["tracks.bias"], 1)
        return fixed, fixed
    channel = kit.template.channel()
    low, high = (extent(kit, terminal, k, 1) for k in (channel[0], channel[-1]))
    return (low, high) if terminal.side == "n" else (high, low)


def threat(kit, pad, terminals, supplies, bias, known=None):
    """How a pad riser meets other nets across the channel: 2 always clashes, 1 may clash, 0 never.
    known gives the extremes of each terminal, where they are worked out already."""
    if known is None:
        known = {t: extremes(kit, t, supplies, bias) for t in [pad, *terminals]}
    pad_near, pad_far = known[pad]
    worst = 0
    for u in terminals:
        if u.net == pad.net or u.side == pad.side:
            continue
        near, far = known[u]
        if not apart(kit, pad, pad_near, u, near):
            return 2
        if not apart(kit, pad, pad_far, u, far):
            worst = 1
    return worst


def several_fingers(primitive):
    return sum(t.kind == "sd" for t in primitive.terminals) > 2


def single_pads(kit, placed, supplies, bias, least, keeps):
    """Leave out the pad of each gate whose riser meets other nets at least as badly as least,
    where the other pad of the gate meets them less badly."""
    terminals = [t for p in placed for t in p.terminals]
    known = {t: extremes(kit, t, supplies, bias) for t in terminals}
    result = []
    for primitive in placed:
        pads = [t for t in primitive.terminals if t.kind == "gate"]
        if len(pads) != 2 or keeps(primitive) or pads[0].net in supplies:
            result.append(primitive)
            continue
        ranks = [threat(kit, pad, terminals, supplies, bias, known) for pad in pads]
        high = max(ranks)
        if high >= least and min(ranks) < high:
            primitive = primitive.without(pads[ranks.index(high)])
        result.append(primitive)
    return result


def close_gaps(kit, routing):
    """Fill the space between two Metal1 shapes of one net that face each other closer than M1.b,
    such as the risers of one net from both rows beside each other in the channel."""
    space = kit("M1.b")
    drawn = [r for r in routing.rects if r.layer == "Metal1" and r.net]
    fills = []
    for i, a in enumerate(drawn):
        for b in drawn[i + 1:]:
            if a.net != b.net:
                continue
            x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
            y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
            dx, dy = max(0, x0 - x1), max(0, y0 - y1)
            if not (dx or dy) or math.hypot(dx, dy) >= space:
                continue
            # Give a fill between shapes that only meet at a corner's edge the width of a line
            grow = kit("M1.a") // 2
            left, right = (x1 - grow, x1 + grow) if x0 == x1 else (min(x0, x1), max(x0, x1))
            bottom, top = (y1 - grow, y1 + grow) if y0 == y1 else (min(y0, y1), max(y0, y1))
            fills.append(box("Metal1", left, bottom, right, top, a.net))
    routing.rects += fills


def holder(risers, cut):
    """The Metal1 of its own net that holds a via."""
    for r in risers:
        if r.net == cut.net and r.x0 <= cut.x0 and cut.x1 <= r.x1 and r.y0 <= cut.y0 and cut.y1 <= r.y1:
            return r
    raise BuildError(f"net {cut.net}: a Via1 at ({cut.x0 / 1000:g}, {cut.y0 / 1000:g}) um sits on no Metal1 of its net")


def join_vias(kit, routing):
    """Bridge the risers of one net whose vias on a track come closer than V1.b, and keep only the
    vias that V1.b allows; a riser without its own via then reaches the track through the bridge.
    The cuts kept in each bridged group must carry the current of every riser in it."""
    space = kit("V1.b")
    rating = kit.current("Via1")
    risers = [r for r in routing.rects if r.layer == "Metal1" and r.net]
    rows = {}
    for r in routing.rects:
        if r.layer == "Via1" and r.net:
            rows.setdefault((r.net, r.y0), []).append(r)
    dropped = set()
    for (net, y), vias in rows.items():
        vias.sort(key=lambda r: (r.x0, r.x1))
        kept = vias[0]
        groups = [[vias[0]]]
        for before, after in zip(vias, vias[1:]):
            if after.x0 - before.x1 < space:
                a, b = (holder(risers, v) for v in (before, after))
                routing.rects.append(box("Metal1", min(a.x0, b.x0), max(a.y0, b.y0), max(a.x1, b.x1),
                                         min(a.y1, b.y1), after.net))
                groups[-1].append(after)
            else:
                groups.append([after])
            if after.x0 - kept.x1 >= space:
                kept = after
            else:
                dropped.add(id(after))
        for group in groups:
            load = sum(routing.loads.get(id(v), 0.0) for v in group)
            cuts = sum(id(v) not in dropped for v in group)
            if cuts * rating < load - CURRENT_TOLERANCE:
                raise ChannelError(f"net {net}: {len(group)} risers bridged at y {y / 1000:g} um keep "
                                   f"{cuts} Via1 cuts, too few for their {load:.4g} mA")
    routing.rects = [r for r in routing.rects if id(r) not in dropped]


def route(placed, cell, kit, budget=None):
    ground, power, bias = (kit.template[f"nets.{k}"] for k in ("ground", "power", "bias"))
    for primitive in placed:
        for t in primitive.terminals:
            if t.net in (ground, power) and (t.side == "n") != (t.net == ground):
                rail = ground if t.side == "n" else power
                raise BuildError(f"{primitive.name}: a terminal on {t.net} in the {t.side.upper()} row, "
                                 f"which reaches only the {rail} rail")

    # Contact a gate at one pad only where the other pad's riser would clash with
    # another net across the channel: first where it always would, then where it
    # may for single-finger gates, then for every gate. Both pads keep their poly.
    supplies = {ground, power}
    stages = [(2, lambda p: False), (1, several_fingers), (1, lambda p: False)]
    failure = None
    for least, keeps in stages:
        trial = single_pads(kit, placed, supplies, bias, least, keeps)
        try:
            return draw(trial, cell, kit, budget)
        except ChannelError as error:
            failure = failure or error
    raise failure


def draw(placed, cell, kit, budget=None):
    routing = Routing(placed=placed)
    ground, power, bias = (kit.template[f"nets.{k}"] for k in ("ground", "power", "bias"))
    by_net = {}
    for primitive in placed:
        for terminal in primitive.terminals:
            by_net.setdefault(terminal.net, []).append(terminal)

    # supplies and the bias rail
    signals = {}
    obstacles = []
    blocked = []
    for net, terminals in by_net.items():
        if net in (ground, power):
            for t in terminals:
                to_rail(kit, t, routing)
            if net == power:
                band = strap(kit, terminals, routing)
                blocked += [band] if band else []
            obstacles += terminals
        elif net == bias:
            # A P-row terminal reaches down across the channel to its via on the bias track
            for t in terminals:
                bias_strap(kit, t, routing)
        else:
            signals[net] = terminals

    # Keep supply terminals clear of the VBN risers that cross the channel
    for t in by_net.get(bias, []):
        for u in obstacles:
            if not apart(kit, t, extent(kit, t, kit.template["tracks.bias"], 1), u, (u.y0, u.y1)):
                raise ChannelError(f"a {bias} riser meets a {u.net} terminal across the channel")

    # channel tracks, and plates for the nets that need more tracks than the channel has
    needs = {net: tracks_needed(kit, cell.currents.get(net, 0.0)) for net in signals}
    plates = []
    for net in sorted(signals):
        if needs[net] > len(kit.template.channel()):
            plates.append(plate(kit, net, signals[net], cell.currents[net], routing))
            del signals[net], needs[net]
    spans = {net: span(kit, ts) for net, ts in signals.items()}
    for p in plates:
        crossing = sorted(n for n in signals if spans[n][0] < p.x1 + kit("M2.e") and p.x0 < spans[n][1] + kit("M2.e"))
        if crossing:
            raise ChannelError(f"the plate of {p.net} lies under the tracks of {', '.join(crossing)}")
    obstacles += plates
    # bias straps stand fixed on their track while the tracks are searched
    fixed = {}
    if by_net.get(bias):
        fixed[bias] = (kit.template["tracks.bias"], 1)
        spans[bias] = span(kit, by_net[bias])
    assigned = assign(kit, list(signals), {**signals, bias: by_net.get(bias, [])}, spans, needs, fixed,
                      obstacles, blocked, budget)
    half = kit.t("tracks.width") // 2
    for net, terminals in signals.items():
        first, count = assigned[net]
        tracks = list(range(first, first + count))
        routing.tracks[net] = tracks
        over_row = row_of(kit, first) is not None
        for t in terminals:
            if over_row:
                # Grow the terminal along its column to hold the vias of its own row's tracks,
                # and away from the channel until it holds M1.d
                low, high = landing(kit, t, first, count)
                short = kit.least_length(t.x1 - t.x0) - (high - low)
                if short > 0:
                    low, high = (low - short, high) if t.side == "n" else (low, high + short)
                routing.rects.append(box("Metal1", t.x0, low, t.x1, high, net))
            else:
                end = reach(kit, t, tracks[-1] if t.side == "n" else tracks[0])
                routing.rects.append(riser(kit, t, end))
            for k in tracks:
                cut = via(kit, riser_x(t), kit.template.track_y(k), net)
                routing.loads[id(cut[0])] = t.current / count
                routing.rects += cut
        x0, x1 = spans[net]
        routing.segments[net] = [box("Metal2", x0, kit.template.track_y(k) - half,
                                     x1, kit.template.track_y(k) + half, net) for k in tracks]
        routing.rects += routing.segments[net]
    close_gaps(kit, routing)
    join_vias(kit, routing)
    return routing
