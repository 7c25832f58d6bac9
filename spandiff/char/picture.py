# Waveform pictures as SVG

import math

WIDTH, HEIGHT = 720, 360
LEFT, RIGHT, TOP, BOTTOM = 70, 20, 52, 50
COLOURS = ("#1f5fa8", "#c0392b", "#555555", "#555555")


def ticks(low, high, count=6):
    """Return round tick values that span low to high."""
    raw = (high - low) / count
    power = 10 ** math.floor(math.log10(raw))
    step = min((m * power for m in (1, 2, 5, 10) if m * power >= raw), default=10 * power)
    first = math.ceil(low / step) * step
    values, value = [], first
    while value <= high + step * 1e-9:
        values.append(round(value, 12))
        value += step
    return values


def plot(title, xlabel, ylabel, traces, levels=()):
    """Return an SVG plot of traces (label, xs, ys) with dashed horizontal levels (label, y)."""
    xs = [x for _, trace_x, _ in traces for x in trace_x]
    ys = [y for _, _, trace_y in traces for y in trace_y] + [y for _, y in levels]
    x0, x1 = min(xs), max(xs)
    margin = 0.05 * (max(ys) - min(ys) or 1)
    y0, y1 = min(ys) - margin, max(ys) + margin
    inner_w, inner_h = WIDTH - LEFT - RIGHT, HEIGHT - TOP - BOTTOM

    def px(x):
        return LEFT + (x - x0) / (x1 - x0) * inner_w

    def py(y):
        return TOP + (y1 - y) / (y1 - y0) * inner_h

    parts = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
        f'font-family="sans-serif" font-size="12">',
        f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
        f'<text x="{WIDTH / 2}" y="20" text-anchor="middle" font-size="14">{title}</text>',
        f'<rect x="{LEFT}" y="{TOP}" width="{inner_w}" height="{inner_h}" fill="none" stroke="black"/>',
    ]

    # Grid and labels
    for x in ticks(x0, x1):
        parts.append(f'<line x1="{px(x):.1f}" y1="{TOP}" x2="{px(x):.1f}" y2="{TOP + inner_h}" stroke="#dddddd"/>')
        parts.append(f'<text x="{px(x):.1f}" y="{TOP + inner_h + 16}" text-anchor="middle">{x:g}</text>')
    for y in ticks(y0, y1):
        parts.append(f'<line x1="{LEFT}" y1="{py(y):.1f}" x2="{LEFT + inner_w}" y2="{py(y):.1f}" stroke="#dddddd"/>')
        parts.append(f'<text x="{LEFT - 6}" y="{py(y) + 4:.1f}" text-anchor="end">{y:g}</text>')
    parts.append(f'<text x="{LEFT + inner_w / 2}" y="{HEIGHT - 10}" text-anchor="middle">{xlabel}</text>')
    parts.append(f'<text x="16" y="{TOP + inner_h / 2}" text-anchor="middle" '
                 f'transform="rotate(-90 16 {TOP + inner_h / 2})">{ylabel}</text>')

    # Levels and traces
    for label, y in levels:
        parts.append(f'<line x1="{LEFT}" y1="{py(y):.1f}" x2="{LEFT + inner_w}" y2="{py(y):.1f}" '
                     f'stroke="#555555" stroke-dasharray="6 4"/>')
        parts.append(f'<text x="{LEFT + inner_w - 4}" y="{py(y) - 4:.1f}" text-anchor="end" fill="#555555">{label}</text>')
    for k, (label, trace_x, trace_y) in enumerate(traces):
        colour = COLOURS[k % 2]
        points = " ".join(f"{px(x):.1f},{py(y):.1f}" for x, y in zip(trace_x, trace_y))
        parts.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
        parts.append(f'<text x="{LEFT + 60 * k}" y="{TOP - 8}" fill="{colour}">{label}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"
