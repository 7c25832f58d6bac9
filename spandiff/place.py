# Mirror-symmetric placement

from dataclasses import dataclass

from spandiff.geometry import BuildError, snap_up


@dataclass
class Row:
    name: str
    items: list
    width: int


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


def place_row(name, instances, primitives, nets, gap, supplies):
    centre, pairs, single = pair_up(instances, nets)
    if single:
        raise BuildError(f"{single[0].name}: no mirror partner in the {name.upper()} row, "
                         "and the template draws only mirror-symmetric rows")

    # centre group, then pairs outward
    middle = [(instance, False) for instance in centre]
    left, right = [], []
    for a, b in pairs:
        flip = supply_outward(a, supplies)
        left.insert(0, (a, flip))
        right.append((b, not flip))

    order = left + middle + right
    widths = [primitives[i.name].width for i, _ in order]
    total = sum(widths) + gap * max(len(order) - 1, 0)
    return Row(name, order, total)


def place(cell, primitives, kit):
    nets = cell.nets()
    supplies = {kit.template["nets.ground"], kit.template["nets.power"]}
    grid = kit.grid
    margin = max(kit.t(f"keepout.{layer}") for p in primitives.values() for layer in p.layers)
    gap = snap_up(2 * margin, 2 * grid)
    rows = {}
    for row in ("n", "p"):
        members = [i for i in cell.instances if primitives[i.name].row == row]
        rows[row] = place_row(row, members, primitives, nets, gap, supplies)

    # cell width in whole sites
    site = kit.t("frame.site")
    needed = max(r.width for r in rows.values()) + 2 * margin
    width = snap_up(needed, site)

    # centre each row on the axis
    placed = []
    for row in rows.values():
        x = (width - row.width) // 2
        if (width - row.width) % 2:
            raise BuildError(f"{row.name.upper()} row is {row.width} nm wide, off the half grid of the axis")
        for instance, flip in row.items:
            primitive = primitives[instance.name]
            placed.append(primitive.placed(x, mirror=flip))
            x += primitive.width + gap
    return placed, width
