# Cell assembly

from dataclasses import dataclass, field

import gdstk

from spandiff.devices import Kit, primitive
from spandiff.geometry import BuildError, box
from spandiff.layers import DRAWING, pin_layer, text_layer
from spandiff.netlist import read_netlist
from spandiff.place import placements
from spandiff.route import TRACK_LIMIT, Budget, ChannelError, SearchSpent, route


GDS_UNIT = 1e-6
GDS_PRECISION = 1e-9


@dataclass
class Layout:
    name: str
    width: int
    height: int
    rects: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    ports: list = field(default_factory=list)
    netlist: object = None
    placed: list = field(default_factory=list)


def frame(kit, width):
    t = kit.t
    ground, power, bias = (kit.template[f"nets.{k}"] for k in ("ground", "power", "bias"))
    site = t("frame.site")
    rects, pins = [], {}

    # supply rails with Via1 rows at each site
    for net in (ground, power):
        y0, y1 = t(f"rail.{net}.y0"), t(f"rail.{net}.y1")
        rails = [box("Metal1", 0, y0, width, y1, net), box("Metal2", 0, y0, width, y1, net)]
        rects += rails
        pins[net] = rails
        half = kit("V1.a") // 2
        for y in kit.template[f"rail.{net}.via_y"]:
            for x in range(site // 2, width, site):
                rects.append(box("Via1", x - half, round(y * 1000) - half, x + half, round(y * 1000) + half, net))

    # tie strips, a contact at each inner site boundary
    cnt = kit("Cnt.a")
    for tie, net in (("substrate", ground), ("well", power)):
        y0, y1 = t(f"tie.{tie}.activ_y0"), t(f"tie.{tie}.activ_y1")
        inset = t(f"tie.{tie}.inset")
        rects.append(box("Activ", inset, y0, width - inset, y1, net))
        middle = (y0 + y1) // 2
        for x in range(site, width, site):
            rects.append(box("Cont", x - cnt // 2, middle - cnt // 2, x + cnt // 2, middle + cnt // 2, net))
    rects.append(box("pSD", 0, t("tie.substrate.psd_y0"), width, t("tie.substrate.psd_y1")))

    # well and implant bands
    rects.append(box("NWell", 0, t("well.nwell_y0"), width, t("well.nwell_y1"), power))
    rects.append(box("pSD", 0, t("well.psd_y0"), width, t("well.psd_y1")))

    # bias rail
    y = kit.template.track_y(kit.template["tracks.bias"])
    half = t("tracks.width") // 2
    rail = box("Metal2", 0, y - half, width, y + half, bias)
    rects.append(rail)
    pins[bias] = [rail]
    return rects, pins


def place_and_route(cell, primitives, kit):
    """Route the placements in turn and keep the first that the tracks hold. The track search of
    all of them shares one count of tries, and the build stops when that is spent."""
    failure = None
    tried = 0
    budget = Budget("track search", TRACK_LIMIT)
    for placed, width in placements(cell, primitives, kit):
        tried += 1
        try:
            return route(placed, cell, kit, budget), width
        except ChannelError as error:
            failure = failure or error
        except SearchSpent as error:
            raise BuildError(f"{error} over {tried} placement{'' if tried == 1 else 's'}") from None
    if tried > 1:
        raise BuildError(f"{failure} in any of the {tried} placements tried")
    raise failure


def read_cell(path, template):
    """The cell's netlist, with each finger held to its row and the frame's nets as ports that
    no device needs to touch."""
    limits = {"sg13_lv_nmos": template["row.n.activ_y1"] - template["row.n.activ_y0"],
              "sg13_lv_pmos": template["row.p.activ_y1"] - template["row.p.activ_y0"]}
    return read_netlist(path, limits=limits, frame=frame_nets(template))


def frame_nets(template):
    return (template["nets.ground"], template["nets.power"], template["nets.bias"])


def build_layout(path, rules, template):
    kit = Kit(rules, template)
    cell = read_cell(path, template)
    for port in frame_nets(template):
        if port not in cell.ports:
            raise BuildError(f"{cell.name}: the template needs a port {port}")
    if not cell.instances:
        # A fill cell's width is in its layout, not in its netlist, so an empty frame would have
        # no width to take
        raise BuildError(f"{cell.name}: no devices; a cell is drawn around its devices, and a netlist "
                         f"without any gives no width for an empty frame")

    primitives = {i.name: primitive(i, cell, kit) for i in cell.instances}
    routing, width = place_and_route(cell, primitives, kit)
    rects, pins = frame(kit, width)
    for p in routing.placed:
        rects += p.rects
    rects += routing.rects
    for net, segments in routing.segments.items():
        if net in cell.ports:
            pins[net] = pins.get(net, []) + segments
    for port in cell.ports:
        if port not in pins:
            raise BuildError(f"{cell.name}: port {port} has no pin shape")
    layout = Layout(cell.name, width, template.nm("frame.height"), rects, pins, list(cell.ports), cell,
                    routing.placed)
    return layout


def to_gds(layout):
    library = gdstk.Library(unit=GDS_UNIT, precision=GDS_PRECISION)
    cell = library.new_cell(layout.name)
    for r in layout.rects:
        layer, datatype = DRAWING[r.layer]
        cell.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000),
                                 layer=layer, datatype=datatype))
    for net, shapes in layout.pins.items():
        for r in shapes:
            layer, datatype = pin_layer(r.layer)
            cell.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000),
                                     layer=layer, datatype=datatype))
            layer, texttype = text_layer(r.layer)
            cell.add(gdstk.Label(net, ((r.x0 + r.x1) / 2 / 1000, (r.y0 + r.y1) / 2 / 1000),
                                 layer=layer, texttype=texttype))
    return library
