# Device primitives

from dataclasses import dataclass, field

from spandiff.geometry import BuildError, Rect, box, centred, snap_up

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Float noise allowed when a rating in mA is compared with a current
CURRENT_TOLERANCE = 1e-9


@dataclass(frozen=True)
class Terminal:
    net: str
    x0: int
    x1: int
    y0: int
    y1: int
    side: str
    kind: str
    current: float = 0.0

    def moved(self, dx):
        return Terminal(self.net, self.x0 + dx, self.x1 + dx, self.y0, self.y1, self.side, self.kind, self.current)

    def flipped(self, total):
        return Terminal(self.net, total - self.x1, total - self.x0, self.y0, self.y1, self.side, self.kind,
                        self.current)


@dataclass
class Primitive:
    name: str
    row: str
    width: int
    rects: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    layers: set = field(default_factory=set)

    def placed(self, x, mirror=False, shapes=True):
        """The primitive at x, mirrored first if asked; without shapes, only its terminals, which
        is all that a placement's cost reads."""
        rects = self.rects if shapes else []
        terminals = self.terminals
        if mirror:
            rects = [r.flipped(self.width) for r in rects]
            terminals = [t.flipped(self.width) for t in terminals]
        return Primitive(self.name, self.row, self.width,
                         [r.moved(x) for r in rects], [t.moved(x) for t in terminals], self.layers)

    def without(self, terminal):
        """The primitive with one gate pad left uncontacted; its poly stays."""
        def inside(r):
            return (r.layer in ("Cont", "Metal1") and terminal.x0 <= r.x0 and r.x1 <= terminal.x1
                    and terminal.y0 <= r.y0 and r.y1 <= terminal.y1)
        return Primitive(self.name, self.row, self.width, [r for r in self.rects if not inside(r)],
                         [t for t in self.terminals if t != terminal], self.layers)


class Kit:
    """Rule and template values in integer nanometres."""

    def __init__(self, rules, template):
        self.rules = rules
        self.template = template
        self.grid = round(rules.grid * 1000)
        self.known = {}

    def __call__(self, name):
        if name not in self.known:
            self.known[name] = round(self.rules[name] * 1000)
        return self.known[name]

    def t(self, key):
        return self.template.nm(key)

    def current(self, name):
        return self.rules.current(name)

    def least_length(self, width):
        """Length that a Metal1 shape of this width needs for M1.d."""
        area = round(self.rules["M1.d"] * 1000 * 1000)
        return snap_up(-(-area // width), self.grid)

    def riser_width(self, current_ma):
        least = self("V1.a") + 2 * self("V1.c")
        needed = round(current_ma / self.current("Metal1") * 1000)
        return max(least, snap_up(needed, 2 * self.grid))


def net_current(instance, cell, pins, share=1.0):
    declared = [cell.currents[instance.pins[p]] for p in pins if instance.pins[p] in cell.currents]
    return share * min(declared) if declared else 0.0


def row_of(instance):
    return "n" if instance.device == "sg13_lv_nmos" else "p"


def joined_in_row(cell, kit):
    """Signal nets that join only sources and drains of MOS in one row, which the router may join
    over that row."""
    frame = {kit.template[f"nets.{k}"] for k in ("ground", "power", "bias")}
    found = {}
    for instance in cell.instances:
        for pin, net in instance.pins.items():
            if pin in ("b", "bn"):
                continue
            diffusion = instance.device in MOS and pin in ("d", "s")
            found.setdefault(net, set()).add((row_of(instance), diffusion))
    return {net for net, kinds in found.items() if net not in frame and kinds in ({("n", True)}, {("p", True)})}


def split_columns(instance, cell, kit):
    """Whether a device draws its source contacts at the far end of each finger and its drain
    contacts at the near end, so that the two Metal1 columns do not face each other along the
    finger: where its source is joined over its row and its drain is another signal net."""
    frame = {kit.template[f"nets.{k}"] for k in ("ground", "power", "bias")}
    source, drain = instance.pins["s"], instance.pins["d"]
    return source != drain and drain not in frame and source in joined_in_row(cell, kit)


def row_edges(kit, row):
    """Activ edge beside the gate pads, and the direction toward the channel."""
    if row == "n":
        return kit.t("row.n.activ_y1"), 1
    return kit.t("row.p.activ_y0"), -1


def mos(instance, cell, kit, share=1.0):
    row = row_of(instance)
    supply = kit.template["nets.ground" if row == "n" else "nets.power"]
    if instance.pins["b"] != supply:
        raise BuildError(f"{instance.name}: body is {instance.pins['b']}, the {row.upper()} row holds bodies on {supply}")

    cnt, cnt_space, cnt_activ, cnt_gate = kit("Cnt.a"), kit("Cnt.b"), kit("Cnt.c"), kit("Cnt.f")
    poly_cnt, m1_space, m1_end = kit("Cnt.d"), kit("M1.b"), kit("M1.c1")
    length = round(instance.l * 1000)
    finger = round(instance.finger_w * 1000)
    fingers = instance.ng
    if length < kit("Gat.a"):
        raise BuildError(f"{instance.name}: l {instance.l} is below Gat.a")
    if finger < 2 * cnt_activ + cnt:
        raise BuildError(f"{instance.name}: finger {instance.finger_w} cannot hold a diffusion contact")
    row_height = kit.t(f"row.{row}.activ_y1") - kit.t(f"row.{row}.activ_y0")
    if finger > row_height:
        raise BuildError(f"{instance.name}: finger {instance.finger_w} is wider than the {row.upper()} row")

    # column currents
    current = net_current(instance, cell, ("d", "s"), share)
    column_current = [current * (1 if j in (0, fingers) else 2) / fingers for j in range(fingers + 1)]
    widths = [kit.riser_width(i) for i in column_current]
    gate_width = kit.riser_width(0.0)
    pitch = length + 2 * cnt_gate + cnt
    for j in range(fingers):
        if pitch - (widths[j] + widths[j + 1]) // 2 < m1_space:
            raise BuildError(f"{instance.name}: its current needs Metal1 wider than the finger pitch allows")

    # x positions
    gate_left = poly_cnt + cnt // 2
    first = gate_left + gate_width // 2 + m1_space + widths[0] // 2
    columns = [first + j * pitch for j in range(fingers + 1)]
    activ_x0 = columns[0] - cnt // 2 - cnt_activ
    activ_x1 = columns[-1] + cnt // 2 + cnt_activ
    gate_right = columns[-1] + widths[-1] // 2 + m1_space + gate_width // 2
    width = snap_up(gate_right + cnt // 2 + poly_cnt, 2 * kit.grid)

    # y positions
    edge, toward = row_edges(kit, row)
    far = edge - toward * finger
    pad0, pad1 = kit.t(f"row.{row}.pad_y0"), kit.t(f"row.{row}.pad_y1")
    pad_mid = (pad0 + pad1) // 2
    rects = [box("Activ", activ_x0, far, activ_x1, edge),
             box("GatPoly", 0, pad0, width, pad1)]
    for i in range(fingers):
        x = columns[i] + cnt // 2 + cnt_gate
        rects.append(box("GatPoly", x, far - toward * kit("Gat.c"), x + length, pad1 if toward > 0 else pad0))

    # diffusion contacts, from the far end at exactly Cnt.a + Cnt.b pitch
    step = cnt + cnt_space
    contacts = []
    start = far + toward * cnt_activ
    while True:
        near = start + toward * (len(contacts) * step + cnt)
        if toward * (edge - toward * cnt_activ - near) < 0:
            break
        contacts.append(start + toward * len(contacts) * step)
    nets = [instance.pins["s"] if j % 2 == 0 else instance.pins["d"] for j in range(fingers + 1)]
    parts = [contacts] * (fingers + 1)
    if split_columns(instance, cell, kit):
        # Split only where each part keeps a contact and carries its column's current; a finger
        # that holds one contact keeps full columns
        half = len(contacts) // 2
        if half >= 1 and half * kit.current("Cont") >= max(column_current) - CURRENT_TOLERANCE:
            parts = [contacts[:half] if j % 2 == 0 else contacts[len(contacts) - half:] for j in range(fingers + 1)]
    terminals = []
    for j, x in enumerate(columns):
        for c in parts[j]:
            rects.append(box("Cont", x - cnt // 2, c, x + cnt // 2, c + toward * cnt))
        m1_far = parts[j][0] - toward * m1_end
        m1_near = parts[j][-1] + toward * (cnt + m1_end)
        # Grow a short part column away from the other part until it holds M1.d
        short = kit.least_length(widths[j]) - toward * (m1_near - m1_far)
        if short > 0 and parts[j] is not contacts:
            if j % 2 == 0:
                m1_far -= toward * short
            else:
                m1_near += toward * short
        m1 = box("Metal1", x - widths[j] // 2, m1_far, x + widths[j] // 2, m1_near, nets[j])
        rects.append(m1)
        terminals.append(Terminal(nets[j], m1.x0, m1.x1, m1.y0, m1.y1, row, "sd", column_current[j]))

    # gate contacts at both ends
    for x in (gate_left, gate_right):
        rects.append(centred("Cont", x, pad_mid, cnt, cnt))
        m1 = centred("Metal1", x, pad_mid, gate_width, cnt + 2 * m1_end, instance.pins["g"])
        rects.append(m1)
        terminals.append(Terminal(instance.pins["g"], m1.x0, m1.x1, m1.y0, m1.y1, row, "gate"))

    return Primitive(instance.name, row, width, rects, terminals,
                     {"Activ", "GatPoly", "Cont", "Metal1"})


def rppd(instance, cell, kit):
    power = kit.template["nets.power"]
    if instance.pins["bn"] != power:
        raise BuildError(f"{instance.name}: rppd body is {instance.pins['bn']}, the P row holds it on {power}")
    width = round(instance.w * 1000)
    length = round(instance.l * 1000)
    if width < kit("Rppd.a"):
        raise BuildError(f"{instance.name}: w {instance.w} is below Rppd.a")
    if length < kit("Rppd.e"):
        raise BuildError(f"{instance.name}: l {instance.l} is below Rppd.e")

    cnt, cnt_space, poly_cnt = kit("Cnt.a"), kit("Cnt.b"), kit("Cnt.d")
    current = net_current(instance, cell, ("1", "2"))
    if width * kit.current("Rppd") / 1000 < current:
        raise BuildError(f"{instance.name}: w {instance.w} carries less than its {current} mA")

    # head contacts across the width
    count = (width - 2 * poly_cnt + cnt_space) // (cnt + cnt_space)
    if count * kit.current("Cont") < current:
        raise BuildError(f"{instance.name}: its heads hold {count} contacts, too few for {current} mA")
    margin = max(kit("Rppd.b"), kit("Sal.c"))
    across = kit.t("row.p.activ_y1") - kit.t("row.p.activ_y0")
    if width + 2 * margin <= across:
        return _rppd_across(instance, kit, width, length, count, current)
    return _rppd_along(instance, kit, width, length, count, current)


def _rppd_across(instance, kit, width, length, count, current):
    """An rppd whose width runs across the P row: the body lies along x, a head at each end."""
    cnt, cnt_space, poly_cnt = kit("Cnt.a"), kit("Cnt.b"), kit("Cnt.d")
    sal_cnt, sal_over, psd_over = kit("Rppd.c"), kit("Sal.c"), kit("Rppd.b")
    column = count * cnt + (count - 1) * cnt_space
    grid = kit.grid
    offset = (width - column) // 2 // grid * grid

    # along the length
    head = sal_cnt + cnt + poly_cnt
    margin = max(psd_over, sal_over)
    riser = kit.riser_width(current)

    # Move the body in where a head's Metal1 is wider than the head
    overhang = snap_up(max(0, riser // 2 - (poly_cnt + cnt // 2)), grid)
    poly_x0 = margin + overhang
    body_x0 = poly_x0 + head
    body_x1 = body_x0 + length
    poly_x1 = body_x1 + head
    total = snap_up(poly_x1 + margin + overhang, 2 * grid)
    y0 = (kit.t("row.p.activ_y0") + kit.t("row.p.activ_y1") - width) // 2 // grid * grid
    y1 = y0 + width

    rects = [box("GatPoly", poly_x0, y0, poly_x1, y1),
             box("SalBlock", body_x0, y0 - sal_over, body_x1, y1 + sal_over),
             box("PolyRes", body_x0, y0, body_x1, y1),
             box("EXTBlock", poly_x0 - psd_over, y0 - sal_over, poly_x1 + psd_over, y1 + sal_over)]
    terminals = []
    for pin, x in (("1", body_x0 - sal_cnt - cnt // 2), ("2", body_x1 + sal_cnt + cnt // 2)):
        net = instance.pins[pin]
        for k in range(count):
            c = y0 + offset + k * (cnt + cnt_space)
            rects.append(box("Cont", x - cnt // 2, c, x + cnt // 2, c + cnt))
        m1 = box("Metal1", x - riser // 2, y0 + offset - kit("M1.c1"),
                 x + riser // 2, y0 + offset + column + kit("M1.c1"), net)
        rects.append(m1)
        terminals.append(Terminal(net, m1.x0, m1.x1, m1.y0, m1.y1, "p", "head", current))
    return Primitive(instance.name, "p", total, rects, terminals,
                     {"GatPoly", "SalBlock", "EXTBlock", "Cont", "Metal1"})


def _rppd_along(instance, kit, width, length, count, current):
    """An rppd too wide to lie across the P row: its width runs along x and its body up the row,
    with the head on VDD at the top, toward the rail, and the other head at the bottom, toward the
    channel. Below the row's Activ it may reach into the gate-pad band, which holds no gate of its own."""
    power = kit.template["nets.power"]
    nets = [instance.pins[p] for p in ("1", "2")]
    if nets.count(power) != 1:
        raise BuildError(f"{instance.name}: an rppd {instance.w} wide lies along the P row, "
                         f"and then one head and only one must be on {power}")
    cnt, cnt_space, poly_cnt = kit("Cnt.a"), kit("Cnt.b"), kit("Cnt.d")
    sal_cnt, sal_over, psd_over = kit("Rppd.c"), kit("Sal.c"), kit("Rppd.b")
    grid = kit.grid
    margin = max(psd_over, sal_over)
    row = (kit.t("row.p.pad_y0") + margin, kit.t("row.p.activ_y1") - margin)
    head = sal_cnt + cnt + poly_cnt
    if 2 * head + length > row[1] - row[0]:
        raise BuildError(f"{instance.name}: l {instance.l} with its heads is longer than the P row")

    # across the width
    column = count * cnt + (count - 1) * cnt_space
    x0 = margin
    x1 = x0 + width
    offset = (width - column) // 2 // grid * grid
    total = snap_up(x1 + margin, 2 * grid)

    # up the row, from the channel side
    poly_y0 = row[0]
    body_y0 = poly_y0 + head
    body_y1 = body_y0 + length
    poly_y1 = body_y1 + head
    rects = [box("GatPoly", x0, poly_y0, x1, poly_y1),
             box("SalBlock", x0 - sal_over, body_y0, x1 + sal_over, body_y1),
             box("PolyRes", x0, body_y0, x1, body_y1),
             box("EXTBlock", x0 - sal_over, poly_y0 - psd_over, x1 + sal_over, poly_y1 + psd_over)]
    terminals = []
    bottom = body_y0 - sal_cnt - cnt
    top = body_y1 + sal_cnt
    signal = next(n for n in nets if n != power)
    for net, y in ((signal, bottom), (power, top)):
        for k in range(count):
            c = x0 + offset + k * (cnt + cnt_space)
            rects.append(box("Cont", c, y, c + cnt, y + cnt))
        m1 = box("Metal1", x0 + offset - kit("M1.c1"), y - kit("M1.c1"),
                 x0 + offset + column + kit("M1.c1"), y + cnt + kit("M1.c1"), net)
        rects.append(m1)
        terminals.append(Terminal(net, m1.x0, m1.x1, m1.y0, m1.y1, "p", "head", current))
    return Primitive(instance.name, "p", total, rects, terminals,
                     {"GatPoly", "SalBlock", "EXTBlock", "Cont", "Metal1"})


def primitive(instance, cell, kit, share=1.0):
    """The drawn device; share is the part of its nets' declared current that it carries."""
    if instance.device in MOS:
        return mos(instance, cell, kit, share)
    if instance.device == "rppd":
        return rppd(instance, cell, kit)
    raise BuildError(f"{instance.name}: the template has no primitive for {instance.device}")
