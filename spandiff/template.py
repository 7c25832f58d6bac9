# Differential template

import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "template" / "diff.toml"

# Kit CoreSite, width and height in nm
CORE_SITE = (480, 3780)

TRACK_INDICES = ("lowest", "highest", "bias", "channel_lowest", "channel_highest")
COUNTS = ("frame.max_sites",)
RAILS = ("VSS", "VDD")

# Rows beyond this count make the rail vias an array that V1.b1 spaces wider
RAIL_VIA_ROWS = 3

# Float noise allowed when a rating in mA is compared with its budget
CURRENT_TOLERANCE = 1e-9


class TemplateError(ValueError):
    pass


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _um(nm):
    return f"{nm / 1000:g}"


class Template:
    def __init__(self, data, path):
        self.data = data
        self.path = Path(path)
        # entries already looked up; the data is not changed once loaded
        self.values = {}
        self.lengths = {}

    def __getitem__(self, key):
        if key in self.values:
            return self.values[key]
        node = self.data
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise TemplateError(f"{self.path.name}: template has no entry {key}")
            node = node[part]
        self.values[key] = node
        return node

    def __contains__(self, key):
        try:
            self[key]
        except TemplateError:
            return False
        return True

    def nm(self, key):
        if key in self.lengths:
            return self.lengths[key]
        value = self[key]
        if not _number(value):
            raise TemplateError(f"{self.path.name}: {key} is {value!r}, not a length")
        self.lengths[key] = round(value * 1000)
        return self.lengths[key]

    def track_y(self, k):
        return self.nm("tracks.first_centre") + k * self.nm("tracks.pitch")

    def channel(self):
        return list(range(self["tracks.channel_lowest"], self["tracks.channel_highest"] + 1))

    def max_width(self):
        return self["frame.max_sites"] * self.nm("frame.site")


def load_template(path=None, rules=None):
    path = Path(path or DEFAULT)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TemplateError(f"{path}: no such template") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TemplateError(f"{path}: cannot read the template ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from None
    template = Template(data, path)
    if rules is not None:
        hold_to_rules(template, rules)
    return template


# Rail rating

def _share(template):
    share = template["rail_budget.metal1_share"]
    if not _number(share) or not 0 < share < 1:
        raise TemplateError(f"{template.path.name}: rail_budget.metal1_share is {share!r}, "
                            "not a fraction between 0 and 1")
    return share


def _narrowest_rail(template):
    widths = {name: template.nm(f"rail.{name}.y1") - template.nm(f"rail.{name}.y0") for name in RAILS}
    return min(RAILS, key=lambda name: widths[name]), widths


def rail_rating_ma(template, rules):
    share = _share(template)
    name, widths = _narrowest_rail(template)
    width = widths[name] / 1000
    metal1 = rules.current("Metal1") * width / share
    metal2 = rules.current("Metal2") * width / (1 - share)
    return min(metal1, metal2)


# Holds

class _Holds:
    def __init__(self, template, rules):
        self.template = template
        self.rules = rules
        self.failures = []

    def rule(self, name):
        try:
            value = self.rules[name]
        except (KeyError, ValueError):
            raise TemplateError(f"{self.template.path.name}: the rule table has no rule {name}, "
                                "to which the template is held") from None
        return round(value * 1000)

    def t(self, key):
        return self.template.nm(key)

    def index(self, key):
        value = self.template[key]
        if not isinstance(value, int) or isinstance(value, bool):
            raise TemplateError(f"{self.template.path.name}: {key} is {value!r}, not a track number")
        return value

    def fail(self, entries, text):
        self.failures.append(f"{', '.join(entries)}: {text}")

    def at_least(self, entries, what, value, rule, limit):
        if value < limit:
            self.fail(entries, f"{what} is {_um(value)} um, less than {rule} ({_um(limit)} um)")

    def at_most(self, entries, what, value, rule, limit):
        if value > limit:
            self.fail(entries, f"{what} is {_um(value)} um, more than {rule} ({_um(limit)} um)")

    def equal(self, entries, what, value, rule, target):
        if value != target:
            self.fail(entries, f"{what} is {_um(value)} um, not {rule} ({_um(target)} um)")


def _lengths(data, prefix=""):
    for name, value in data.items():
        key = f"{prefix}{name}"
        if key == "rail_budget" or key in COUNTS or key in (f"tracks.{index}" for index in TRACK_INDICES):
            continue
        if isinstance(value, dict):
            yield from _lengths(value, f"{key}.")
        elif isinstance(value, list):
            yield from ((key, element) for element in value if _number(element))
        elif _number(value):
            yield key, value


def _hold_grid(holds, template, grid):
    for key, value in _lengths(template.data):
        nm = value * 1000
        if abs(nm - round(nm)) > 1e-6 or round(nm) % grid:
            holds.fail([key], f"{value:g} um is off the {_um(grid)} um grid (SG13G2 Layout Rules, Rev. 0.4, 3.1)")

    # Check the track edges
    width = holds.t("tracks.width")
    if width % (2 * grid):
        holds.fail(["tracks.width"], f"a track edge lies half of {_um(width)} um from its centre, "
                   f"off the {_um(grid)} um grid (SG13G2 Layout Rules, Rev. 0.4, 3.1)")


def _hold_frame(holds):
    t = holds.t
    height = t("frame.height")
    sites = holds.template["frame.max_sites"]
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        raise TemplateError(f"{holds.template.path.name}: frame.max_sites is {sites!r}, not a whole number of sites")
    site_width, row_height = CORE_SITE
    holds.equal(["frame.site"], "the site width", t("frame.site"), "the kit CoreSite width", site_width)
    holds.equal(["frame.kit_row"], "the kit row", t("frame.kit_row"), "the kit CoreSite height", row_height)
    if height <= 0 or t("frame.kit_row") <= 0 or height % t("frame.kit_row"):
        holds.fail(["frame.height", "frame.kit_row"],
                   f"{_um(height)} um is not a whole number of kit rows of {_um(t('frame.kit_row'))} um")

    # Keep every edge inside the frame
    edges = [f"rail.{name}.{edge}" for name in RAILS for edge in ("y0", "y1")]
    edges += [f"tie.substrate.{edge}" for edge in ("activ_y0", "activ_y1", "psd_y0", "psd_y1")]
    edges += [f"tie.well.{edge}" for edge in ("activ_y0", "activ_y1")]
    edges += [f"row.{row}.{edge}" for row in "np" for edge in ("activ_y0", "activ_y1", "pad_y0", "pad_y1")]
    edges += [f"well.{edge}" for edge in ("nwell_y0", "nwell_y1", "psd_y0", "psd_y1")]
    for key in edges:
        if not 0 <= t(key) <= height:
            holds.fail([key, "frame.height"],
                       f"{_um(t(key))} um lies outside the frame (0 to {_um(height)} um)")


def _hold_rails(holds):
    t, r = holds.t, holds.rule
    via = r("V1.a")

    for name in RAILS:
        y0, y1 = t(f"rail.{name}.y0"), t(f"rail.{name}.y1")
        rows_key = f"rail.{name}.via_y"
        for rule in ("M1.a", "M2.a"):
            holds.at_least([f"rail.{name}.y0", f"rail.{name}.y1"], f"the {name} rail width", y1 - y0, rule, r(rule))

        # Read the via rows
        rows = holds.template[rows_key]
        if not isinstance(rows, list) or not rows or not all(_number(y) for y in rows):
            raise TemplateError(f"{holds.template.path.name}: {rows_key} is {rows!r}, not a list of lengths")
        rows = sorted(round(y * 1000) for y in rows)
        if len(rows) > RAIL_VIA_ROWS:
            holds.fail([rows_key], f"{len(rows)} rows of Via1 form an array that V1.b1 spaces wider; "
                       f"the rail holds at most {RAIL_VIA_ROWS}")

        # Enclose each row in Metal1 and Metal2
        for y in rows:
            for rule in ("V1.c1", "M2.c1"):
                holds.at_least([rows_key, f"rail.{name}.y0"], f"the enclosure of the Via1 row at {_um(y)} um",
                               y - via / 2 - y0, rule, r(rule))
                holds.at_least([rows_key, f"rail.{name}.y1"], f"the enclosure of the Via1 row at {_um(y)} um",
                               y1 - (y + via / 2), rule, r(rule))

        # Space the rows
        for lower, upper in zip(rows, rows[1:]):
            holds.at_least([rows_key], f"the space between the Via1 rows at {_um(lower)} and {_um(upper)} um",
                           upper - lower - via, "V1.b", r("V1.b"))

    holds.at_least(["frame.site"], "the space between rail vias one site apart",
                   t("frame.site") - via, "V1.b", r("V1.b"))


def _hold_rating(holds):
    template, rules = holds.template, holds.rules
    feed = template["rail_budget.feed_ma"]
    if not _number(feed) or feed <= 0:
        raise TemplateError(f"{template.path.name}: rail_budget.feed_ma is {feed!r}, not a positive current")
    rating = rail_rating_ma(template, rules)
    if rating < feed - CURRENT_TOLERANCE:
        name, _ = _narrowest_rail(template)
        holds.fail([f"rail.{name}.y0", f"rail.{name}.y1", "rail_budget.feed_ma"],
                   f"the {name} rail is rated {rating:.3f} mA by JMAXM1 and JMAXM2, "
                   f"less than the feed budget of {feed:g} mA")


def _hold_tie(holds, tie, rail):
    t, r = holds.t, holds.rule
    key = f"tie.{tie}"
    y0, y1 = t(f"{key}.activ_y0"), t(f"{key}.activ_y1")
    inset = t(f"{key}.inset")

    holds.at_least([f"{key}.activ_y0", f"{key}.activ_y1"], f"the {tie} tie Activ height", y1 - y0,
                   "Cnt.a + 2 Cnt.c", r("Cnt.a") + 2 * r("Cnt.c"))

    # Land the tie contacts on the rail
    rail_y0, rail_y1 = t(f"rail.{rail}.y0"), t(f"rail.{rail}.y1")
    if y0 < rail_y0 or y1 > rail_y1:
        holds.fail([f"{key}.activ_y0", f"{key}.activ_y1", f"rail.{rail}.y0", f"rail.{rail}.y1"],
                   f"the {tie} tie Activ ({_um(y0)} to {_um(y1)} um) leaves the {rail} rail "
                   f"({_um(rail_y0)} to {_um(rail_y1)} um), where its contacts land (Cnt.h)")

    # Check the contacts at the site boundaries
    site, contact = t("frame.site"), r("Cnt.a")
    holds.at_least([f"{key}.inset", "frame.site"],
                   f"the {tie} tie Activ enclosure of the contact at the first site boundary",
                   site - contact / 2 - inset, "Cnt.c", r("Cnt.c"))
    holds.at_least(["frame.site"], "the space between tie contacts one site apart",
                   site - contact, "Cnt.b", r("Cnt.b"))
    holds.at_least([f"{key}.inset"], f"the {tie} tie inset", inset, "keepout.Activ", t("keepout.Activ"))


def _hold_substrate_tie(holds):
    t, r = holds.t, holds.rule
    _hold_tie(holds, "substrate", "VSS")

    # pSD over the tie
    activ_y0, activ_y1 = t("tie.substrate.activ_y0"), t("tie.substrate.activ_y1")
    psd_y0, psd_y1 = t("tie.substrate.psd_y0"), t("tie.substrate.psd_y1")
    holds.at_least(["tie.substrate.psd_y0", "tie.substrate.activ_y0"], "the pSD enclosure of the substrate tie",
                   activ_y0 - psd_y0, "pSD.c1", r("pSD.c1"))
    holds.at_least(["tie.substrate.psd_y1", "tie.substrate.activ_y1"], "the pSD enclosure of the substrate tie",
                   psd_y1 - activ_y1, "pSD.c1", r("pSD.c1"))
    holds.at_least(["tie.substrate.inset"], "the pSD enclosure of the substrate tie at a side",
                   t("tie.substrate.inset"), "pSD.c1", r("pSD.c1"))
    holds.at_least(["tie.substrate.psd_y0", "tie.substrate.psd_y1"], "the substrate tie pSD height",
                   psd_y1 - psd_y0, "pSD.a", r("pSD.a"))


def _hold_well_tie(holds):
    t, r = holds.t, holds.rule
    _hold_tie(holds, "well", "VDD")

    # NWell around the tie
    activ_y0, activ_y1 = t("tie.well.activ_y0"), t("tie.well.activ_y1")
    holds.at_least(["well.nwell_y0", "tie.well.activ_y0"], "the NWell enclosure of the well tie",
                   activ_y0 - t("well.nwell_y0"), "NW.e", r("NW.e"))
    holds.at_least(["well.nwell_y1", "tie.well.activ_y1"], "the NWell enclosure of the well tie",
                   t("well.nwell_y1") - activ_y1, "NW.e", r("NW.e"))
    holds.at_least(["tie.well.inset"], "the NWell enclosure of the well tie at a side",
                   t("tie.well.inset"), "NW.e", r("NW.e"))
    holds.at_least(["tie.well.activ_y0", "well.psd_y1"], "the space from the P row pSD to the well tie",
                   activ_y0 - t("well.psd_y1"), "pSD.d1", r("pSD.d1"))


def _hold_pad(holds, row, activ_edge, pad_near, pad_far):
    t, r = holds.t, holds.rule
    key = f"row.{row}"
    label = row.upper()
    near, far = t(f"{key}.{pad_near}"), t(f"{key}.{pad_far}")
    edge = t(f"{key}.{activ_edge}")
    gap = abs(near - edge)

    holds.at_least([f"{key}.{pad_near}", f"{key}.{activ_edge}"],
                   f"the space from the {label} gate pad to the row Activ", gap, "Gat.d", r("Gat.d"))
    holds.equal([f"{key}.pad_y0", f"{key}.pad_y1"], f"the {label} gate pad height",
                t(f"{key}.pad_y1") - t(f"{key}.pad_y0"), "Cnt.a + 2 Cnt.d", r("Cnt.a") + 2 * r("Cnt.d"))
    holds.at_least([f"{key}.{pad_near}", f"{key}.{activ_edge}"],
                   f"the space from the {label} gate contact to the row Activ", gap + r("Cnt.d"), "Cnt.e", r("Cnt.e"))
    holds.at_least([f"{key}.{pad_far}", f"{key}.{activ_edge}"], f"the {label} gate end cap through the pad",
                   abs(far - edge), "Gat.c", r("Gat.c"))


def _hold_n_row(holds):
    t, r = holds.t, holds.rule
    y0, y1 = t("row.n.activ_y0"), t("row.n.activ_y1")
    holds.at_least(["row.n.activ_y0", "row.n.activ_y1"], "the N row Activ height", y1 - y0, "Act.a", r("Act.a"))

    # Implants beside the NFET gates
    below = y0 - t("tie.substrate.psd_y1")
    above = t("well.psd_y0") - y1
    for rule in ("pSD.j", "pSD.d"):
        holds.at_least(["row.n.activ_y0", "tie.substrate.psd_y1"],
                       "the space from the substrate tie pSD to the N row", below, rule, r(rule))
        holds.at_least(["row.n.activ_y1", "well.psd_y0"], "the space from the N row to the P row pSD",
                       above, rule, r(rule))
    holds.at_least(["well.nwell_y0", "row.n.activ_y1"], "the space from the N row to NWell",
                   t("well.nwell_y0") - y1, "NW.d", r("NW.d"))

    _hold_pad(holds, "n", "activ_y1", "pad_y0", "pad_y1")

    # Gate end cap on the rail side
    holds.at_least(["row.n.activ_y0", "tie.substrate.activ_y1"],
                   "the space from the N gate end cap to the substrate tie",
                   y0 - r("Gat.c") - t("tie.substrate.activ_y1"), "Gat.d", r("Gat.d"))

    # Space the lowest contact Metal1 by M1.e, not M1.b, since the rail is wide and a
    # row strap may run along it for more than 1 um.
    metal = y0 + r("Cnt.c") - r("M1.c1")
    holds.at_least(["row.n.activ_y0", "rail.VSS.y1"], "the space from the N row contact Metal1 to the VSS rail",
                   metal - t("rail.VSS.y1"), "M1.e", r("M1.e"))


def _hold_p_row(holds):
    t, r = holds.t, holds.rule
    y0, y1 = t("row.p.activ_y0"), t("row.p.activ_y1")
    holds.at_least(["row.p.activ_y0", "row.p.activ_y1"], "the P row Activ height", y1 - y0, "Act.a", r("Act.a"))

    # Well and implant around the PFET gates
    holds.at_least(["row.p.activ_y0", "well.nwell_y0"], "the NWell enclosure of the P row",
                   y0 - t("well.nwell_y0"), "NW.c", r("NW.c"))
    holds.at_least(["row.p.activ_y1", "well.nwell_y1"], "the NWell enclosure of the P row",
                   t("well.nwell_y1") - y1, "NW.c", r("NW.c"))

    # Hold the band to Rppd.b as well, because rppd bodies are placed within the P row.
    for rule in ("pSD.c", "pSD.i", "Rppd.b"):
        holds.at_least(["row.p.activ_y0", "well.psd_y0"], "the pSD enclosure of the P row",
                       y0 - t("well.psd_y0"), rule, r(rule))
        holds.at_least(["row.p.activ_y1", "well.psd_y1"], "the pSD enclosure of the P row",
                       t("well.psd_y1") - y1, rule, r(rule))

    _hold_pad(holds, "p", "activ_y0", "pad_y1", "pad_y0")

    # Gate end cap on the rail side
    holds.at_least(["row.p.activ_y1", "tie.well.activ_y0"], "the space from the P gate end cap to the well tie",
                   t("tie.well.activ_y0") - y1 - r("Gat.c"), "Gat.d", r("Gat.d"))

    # Space the highest contact Metal1 from the rail
    metal = y1 - r("Cnt.c") + r("M1.c1")
    holds.at_least(["row.p.activ_y1", "rail.VDD.y0"], "the space from the P row contact Metal1 to the VDD rail",
                   t("rail.VDD.y0") - metal, "M1.e", r("M1.e"))


def _hold_bands(holds):
    t, r = holds.t, holds.rule
    holds.at_least(["well.nwell_y0", "well.nwell_y1"], "the NWell height",
                   t("well.nwell_y1") - t("well.nwell_y0"), "NW.a", r("NW.a"))
    holds.at_least(["well.psd_y0", "well.psd_y1"], "the P row pSD height",
                   t("well.psd_y1") - t("well.psd_y0"), "pSD.a", r("pSD.a"))


def _hold_tracks(holds):
    t, r = holds.t, holds.rule
    width, pitch = t("tracks.width"), t("tracks.pitch")
    lowest, highest, bias, channel_lowest, channel_highest = (
        holds.index(f"tracks.{name}") for name in TRACK_INDICES)

    holds.at_least(["tracks.width"], "the track width", width, "M2.a", r("M2.a"))
    holds.at_least(["tracks.width"], "the track width", width, "V1.a + 2 M2.c", r("V1.a") + 2 * r("M2.c"))
    holds.at_least(["tracks.pitch", "tracks.width"], "the space between tracks", pitch - width, "M2.b", r("M2.b"))
    holds.at_least(["tracks.pitch"], "the space between vias on neighbouring tracks",
                   pitch - r("V1.a"), "V1.b", r("V1.b"))

    def bottom(k):
        return holds.template.track_y(k) - width / 2

    def top(k):
        return holds.template.track_y(k) + width / 2

    # Keep the wide-metal space from the rails
    holds.at_least(["tracks.lowest", "rail.VSS.y1"], f"the space from track {lowest} to the VSS rail",
                   bottom(lowest) - t("rail.VSS.y1"), "M2.e", r("M2.e"))
    holds.at_least(["tracks.highest", "rail.VDD.y0"], f"the space from track {highest} to the VDD rail",
                   t("rail.VDD.y0") - top(highest), "M2.e", r("M2.e"))

    # Order the tracks
    order = [("tracks.lowest", lowest), ("tracks.bias", bias), ("tracks.channel_lowest", channel_lowest),
             ("tracks.channel_highest", channel_highest), ("tracks.highest", highest)]
    for (lower_key, lower), (upper_key, upper) in zip(order, order[1:]):
        if upper < lower or (upper_key == "tracks.channel_lowest" and upper == lower):
            holds.fail([lower_key, upper_key], f"track {lower} and track {upper} are out of order "
                       "(lowest, bias, channel, highest)")

    # Channel between the gate pads
    if bottom(channel_lowest) < t("row.n.pad_y1"):
        holds.fail(["tracks.channel_lowest", "row.n.pad_y1"],
                   f"channel track {channel_lowest} reaches below the N gate pads ({_um(t('row.n.pad_y1'))} um)")
    if top(channel_highest) > t("row.p.pad_y0"):
        holds.fail(["tracks.channel_highest", "row.p.pad_y0"],
                   f"channel track {channel_highest} reaches above the P gate pads ({_um(t('row.p.pad_y0'))} um)")

    # Bias rail above the N gate pads
    if bottom(bias) < t("row.n.pad_y1"):
        holds.fail(["tracks.bias", "row.n.pad_y1"],
                   f"the bias rail (track {bias}) reaches below the top of the N gate pads "
                   f"({_um(t('row.n.pad_y1'))} um)")
    if bottom(bias) < t("row.n.activ_y1"):
        holds.fail(["tracks.bias", "row.n.activ_y1"],
                   f"the bias rail (track {bias}) overlaps the N row Activ ({_um(t('row.n.activ_y1'))} um)")


def _hold_keepouts(holds):
    t, r = holds.t, holds.rule
    halves = {"Activ": "Act.b", "GatPoly": "Gat.b", "Cont": "Cnt.b", "Metal1": "M1.e", "Via1": "V1.b",
              "Metal2": "M2.e", "SalBlock": "Sal.b", "EXTBlock": "EXT.b"}
    for layer, rule in halves.items():
        holds.at_least([f"keepout.{layer}"], f"twice the {layer} keep-out",
                       2 * t(f"keepout.{layer}"), rule, r(rule))
    holds.at_least(["keepout.p_activ"], "the P+ Activ keep-out", t("keepout.p_activ"), "NW.c", r("NW.c"))
    holds.at_least(["keepout.p_activ"], "the P+ Activ keep-out", t("keepout.p_activ"), "pSD.c", r("pSD.c"))
    holds.at_least(["keepout.halo"], "the halo to kit cells", t("keepout.halo"), "two sites", 2 * t("frame.site"))


def _hold_taps(holds):
    t, r = holds.t, holds.rule

    # Take the far corner of a row at its keep-out from the side
    reach = t("row.n.activ_y1") - t("tie.substrate.activ_y1")
    side = max(0, t("tie.substrate.inset") - t("keepout.Activ"))
    holds.at_most(["row.n.activ_y1", "tie.substrate.activ_y1"], "the distance from the N row to the substrate tie",
                  math.hypot(reach, side), "LU.b", r("LU.b"))

    reach = t("tie.well.activ_y0") - t("row.p.activ_y0")
    side = max(0, t("tie.well.inset") - t("keepout.p_activ"))
    holds.at_most(["row.p.activ_y0", "tie.well.activ_y0"], "the distance from the P row to the well tie",
                  math.hypot(reach, side), "LU.a", r("LU.a"))


def hold_to_rules(template, rules):
    holds = _Holds(template, rules)
    grid = round(rules.grid * 1000)

    _hold_grid(holds, template, grid)
    _hold_frame(holds)
    _hold_rails(holds)
    _hold_rating(holds)
    _hold_substrate_tie(holds)
    _hold_well_tie(holds)
    _hold_n_row(holds)
    _hold_p_row(holds)
    _hold_bands(holds)
    _hold_tracks(holds)
    _hold_keepouts(holds)
    _hold_taps(holds)

    if holds.failures:
        lines = "\n".join(f"  {failure}" for failure in holds.failures)
        raise TemplateError(f"{template.path.name} breaks the rule table:\n{lines}")
