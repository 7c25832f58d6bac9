# Channel router on Metal1 and Metal2

import math
from dataclasses import dataclass, field

from spandiff.geometry import BuildError, box, centred, snap_up


SEARCH_LIMIT = 20000


@dataclass
class Routing:
    rects: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    segments: dict = field(default_factory=dict)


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


def clashes(kit, net, first, count, assigned, terminals, spans):
    """Whether net on tracks first..first+count-1 clashes with nets already assigned."""
    mine = set(range(first, first + count))
    m2_space = kit("M2.b")
    m1_space = kit("M1.b")
    for other, (o_first, o_count) in assigned.items():
        theirs = set(range(o_first, o_first + o_count))
        a0, a1 = spans[net]
        b0, b1 = spans[other]
        if mine & theirs and a0 < b1 + m2_space and b0 < a1 + m2_space:
            return True
        for t in terminals[net]:
            for u in terminals[other]:
                if t.side == u.side or not (t.x0 < u.x1 + m1_space and u.x0 < t.x1 + m1_space):
                    continue
                low, high = (t, u) if t.side == "n" else (u, t)
                low_first, low_count = (first, count) if low is t else (o_first, o_count)
                high_first = first if high is t else o_first
                top = reach(kit, low, low_first + low_count - 1)
                bottom = reach(kit, high, high_first)
                if bottom - top < m1_space:
                    return True
    return False


def assign(kit, nets, terminals, spans, needs, fixed):
    channel = kit.template.channel()
    order = sorted(nets, key=lambda n: (-needs[n], spans[n][0], n))
    tries = [0]

    def search(index, assigned):
        if index == len(order):
            return dict(assigned)
        tries[0] += 1
        if tries[0] > SEARCH_LIMIT:
            raise BuildError(f"the channel search gave up after {SEARCH_LIMIT} tries on nets {', '.join(sorted(nets))}")
        net = order[index]
        count = needs[net]
        has_p = any(t.side == "p" for t in terminals[net])
        starts = range(channel[0], channel[-1] - count + 2)
        for first in (reversed(starts) if has_p else starts):
            if clashes(kit, net, first, count, assigned, terminals, spans):
                continue
            assigned[net] = (first, count)
            found = search(index + 1, assigned)
            if found:
                return found
            del assigned[net]
        return None

    found = search(0, dict(fixed))
    if found is None:
        raise BuildError(f"the channel's {len(channel)} tracks cannot hold nets {', '.join(sorted(nets))}")
    return found


def route(placed, cell, kit):
    routing = Routing()
    ground, power, bias = (kit.template[f"nets.{k}"] for k in ("ground", "power", "bias"))
    by_net = {}
    for primitive in placed:
        for terminal in primitive.terminals:
            by_net.setdefault(terminal.net, []).append(terminal)

    # supplies and the bias rail
    signals = {}
    for net, terminals in by_net.items():
        if net in (ground, power):
            for t in terminals:
                if (t.side == "n") != (net == ground):
                    raise BuildError(f"{net}: a {t.side.upper()}-row terminal cannot reach its rail")
                to_rail(kit, t, routing)
        elif net == bias:
            for t in terminals:
                if t.side != "n":
                    raise BuildError(f"{net}: only N-row terminals reach the bias rail")
                bias_strap(kit, t, routing)
        else:
            signals[net] = terminals

    # channel tracks
    spans = {net: span(kit, ts) for net, ts in signals.items()}
    needs = {net: tracks_needed(kit, cell.currents.get(net, 0.0)) for net in signals}
    # bias straps stand fixed on their track while the channel is searched
    fixed = {}
    if by_net.get(bias):
        fixed[bias] = (kit.template["tracks.bias"], 1)
        spans[bias] = span(kit, by_net[bias])
    assigned = assign(kit, list(signals), {**signals, bias: by_net.get(bias, [])}, spans, needs, fixed)
    for net, terminals in signals.items():
        first, count = assigned[net]
        tracks = list(range(first, first + count))
        routing.tracks[net] = tracks
        for t in terminals:
            end = reach(kit, t, tracks[-1] if t.side == "n" else tracks[0])
            routing.rects.append(riser(kit, t, end))
            for k in tracks:
                routing.rects += via(kit, riser_x(t), kit.template.track_y(k), net)
        x0, x1 = spans[net]
        half = kit.t("tracks.width") // 2
        routing.segments[net] = [box("Metal2", x0, kit.template.track_y(k) - half,
                                     x1, kit.template.track_y(k) + half, net) for k in tracks]
        routing.rects += routing.segments[net]
    return routing
