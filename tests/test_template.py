# Template holds

import os
import re
from pathlib import Path

import pytest

from spandiff.rules import RuleError, load_rules
from spandiff.template import (CORE_SITE, DEFAULT, TemplateError, hold_to_rules, load_template,
                               rail_rating_ma)

KIT_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")


class Adjusted:
    def __init__(self, rules, values=None, missing=()):
        self.rules = rules
        self.values = values or {}
        self.missing = set(missing)
        self.grid = rules.grid

    def __getitem__(self, name):
        if name in self.missing:
            raise RuleError(f"rule table has no rule {name}")
        if name in self.values:
            return self.values[name]
        return self.rules[name]

    def current(self, name):
        return self.rules.current(name)


@pytest.fixture(scope="module")
def rules():
    return load_rules()


def edited(text, key, value):
    section, name = key.rsplit(".", 1)
    lines = text.splitlines()
    start = lines.index(f"[{section}]")
    for i in range(start + 1, len(lines)):
        if lines[i].startswith("["):
            break
        if lines[i].split("=")[0].strip() == name:
            if value is None:
                del lines[i]
            else:
                lines[i] = f"{name} = {value}"
            return "\n".join(lines) + "\n"
    raise KeyError(key)


def variant(tmp_path, edits):
    text = DEFAULT.read_text()
    for key, value in edits.items():
        text = edited(text, key, value)
    path = tmp_path / "diff.toml"
    path.write_text(text)
    return path


def failure_lines(path, rules):
    with pytest.raises(TemplateError) as caught:
        load_template(path, rules)
    return str(caught.value).splitlines()


def names(lines, entry, rule):
    token = re.compile(re.escape(rule) + r"(?![\w.])")
    return any(entry in line and token.search(line) for line in lines)


# Real template

def test_real_template_holds(rules):
    template = load_template(rules=rules)
    print(f"{template.path.name} holds to {len(list(rules))} rules")


def test_real_rail_rating(rules):
    rating = rail_rating_ma(load_template(), rules)
    print(f"rail rating {rating:.3f} mA")
    assert rating == pytest.approx(0.96 / 0.55)
    assert rating >= 1.6


def test_api_unchanged():
    template = load_template()
    assert template["row.n.activ_y0"] == pytest.approx(1.18)
    assert template.nm("row.n.activ_y0") == 1180
    assert template.track_y(10) == 4410
    assert template.channel() == [11, 12, 13, 14, 15, 16]
    assert "tracks.bias" in template
    assert "tracks.nothing" not in template


def test_widest_block():
    template = load_template()
    print(f"widest block {template['frame.max_sites']} sites, {template.max_width() / 1000:.2f} um")
    assert template.max_width() == 125 * 480


def test_core_site_matches_kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    text = (Path(root) / KIT_LEF).read_text()
    found = re.search(r"SITE\s+CoreSite\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    assert found, "the kit LEF has no CoreSite size"
    assert (round(float(found[1]) * 1000), round(float(found[2]) * 1000)) == CORE_SITE


# One grid step past each rule

PAST = [
    # Frame and grid
    ("site_wide", {"frame.site": "0.485"}, "frame.site", "CoreSite"),
    ("site_narrow", {"frame.site": "0.475"}, "frame.site", "CoreSite"),
    ("kit_row_tall", {"frame.kit_row": "3.785"}, "frame.kit_row", "CoreSite"),
    ("kit_row_short", {"frame.kit_row": "3.775"}, "frame.kit_row", "CoreSite"),
    ("height_over", {"frame.height": "11.345"}, "frame.height", "kit rows"),
    ("height_under", {"frame.height": "11.335"}, "frame.height", "kit rows"),
    ("off_grid", {"tie.substrate.inset": "0.243"}, "tie.substrate.inset", "grid"),
    ("off_grid_fraction", {"keepout.Metal2": "0.1201"}, "keepout.Metal2", "grid"),
    ("off_grid_list", {"rail.VSS.via_y": "[0.24, 0.723]"}, "rail.VSS.via_y", "grid"),
    ("track_edge_off_grid", {"tracks.width": "0.205"}, "tracks.width", "grid"),
    ("below_frame", {"rail.VSS.y0": "-0.005"}, "rail.VSS.y0", "outside the frame"),
    ("above_frame", {"well.nwell_y1": "11.345"}, "well.nwell_y1", "outside the frame"),

    # Rails
    ("vss_width_m1", {"rail.VSS.y1": "0.155", "rail.VSS.via_y": "[0.08]"}, "rail.VSS.y1", "M1.a"),
    ("vss_width_m2", {"rail.VSS.y1": "0.195", "rail.VSS.via_y": "[0.1]"}, "rail.VSS.y1", "M2.a"),
    ("vdd_width_m2", {"rail.VDD.y0": "11.145", "rail.VDD.via_y": "[11.24]"}, "rail.VDD.y0", "M2.a"),
    ("vss_via_bottom", {"rail.VSS.via_y": "[0.14, 0.72]"}, "rail.VSS.via_y", "V1.c1"),
    ("vss_via_top", {"rail.VSS.via_y": "[0.24, 0.82]"}, "rail.VSS.via_y", "M2.c1"),
    ("vdd_via_bottom", {"rail.VDD.via_y": "[10.52, 11.10]"}, "rail.VDD.via_y", "V1.c1"),
    ("vdd_via_top", {"rail.VDD.via_y": "[10.62, 11.20]"}, "rail.VDD.via_y", "M2.c1"),
    ("via_gap", {"rail.VSS.via_y": "[0.24, 0.645]"}, "rail.VSS.via_y", "V1.b"),
    ("via_gap_reversed", {"rail.VSS.via_y": "[0.645, 0.24]"}, "rail.VSS.via_y", "V1.b"),
    ("via_rows", {"rail.VSS.via_y": "[0.1, 0.35, 0.6, 0.85]"}, "rail.VSS.via_y", "V1.b1"),
    ("site_vias", {"frame.site": "0.405"}, "frame.site", "V1.b"),

    # Rail rating
    ("vss_rating", {"rail.VSS.y1": "0.875"}, "rail.VSS.y1", "JMAXM1"),
    ("vdd_rating", {"rail.VDD.y0": "10.465"}, "rail.VDD.y0", "JMAXM1"),
    ("feed_budget", {"rail_budget.feed_ma": "1.75"}, "rail_budget.feed_ma", "JMAXM1"),

    # Substrate tie
    ("sub_height", {"tie.substrate.activ_y1": "0.365"}, "tie.substrate.activ_y1", "Cnt.a + 2 Cnt.c"),
    ("sub_psd_top", {"tie.substrate.psd_y1": "0.395"}, "tie.substrate.psd_y1", "pSD.c1"),
    ("sub_psd_bottom", {"tie.substrate.psd_y0": "0.045"}, "tie.substrate.psd_y0", "pSD.c1"),
    ("sub_psd_width", {"tie.substrate.psd_y1": "0.305"}, "tie.substrate.psd_y1", "pSD.a"),
    ("sub_rail_bottom", {"rail.VSS.y0": "0.075"}, "tie.substrate.activ_y0", "Cnt.h"),
    ("sub_rail_top", {"rail.VSS.y1": "0.365"}, "tie.substrate.activ_y1", "Cnt.h"),
    ("sub_inset_keepout", {"tie.substrate.inset": "0.1"}, "tie.substrate.inset", "keepout.Activ"),
    ("sub_inset_psd", {"tie.substrate.inset": "0.025"}, "tie.substrate.inset", "pSD.c1"),
    ("sub_contact", {"tie.substrate.inset": "0.335"}, "tie.substrate.inset", "Cnt.c"),
    ("site_contacts", {"frame.site": "0.335"}, "frame.site", "Cnt.b"),

    # Well tie
    ("well_height", {"tie.well.activ_y0": "10.805"}, "tie.well.activ_y0", "Cnt.a + 2 Cnt.c"),
    ("well_rail_bottom", {"rail.VDD.y0": "10.805"}, "tie.well.activ_y0", "Cnt.h"),
    ("well_rail_top", {"rail.VDD.y1": "11.095"}, "tie.well.activ_y1", "Cnt.h"),
    ("well_nwell_top", {"well.nwell_y1": "11.335"}, "well.nwell_y1", "NW.e"),
    ("well_nwell_bottom", {"well.nwell_y0": "10.565"}, "well.nwell_y0", "NW.e"),
    ("well_inset", {"tie.well.inset": "0.235"}, "tie.well.inset", "NW.e"),
    ("well_contact", {"tie.well.inset": "0.335"}, "tie.well.inset", "Cnt.c"),
    ("well_psd", {"well.psd_y1": "10.775"}, "well.psd_y1", "pSD.d1"),

    # N row
    ("n_psdj_below", {"tie.substrate.psd_y1": "0.885"}, "tie.substrate.psd_y1", "pSD.j"),
    ("n_psdd_below", {"tie.substrate.psd_y1": "1.005"}, "tie.substrate.psd_y1", "pSD.d"),
    ("n_psdj_above", {"well.psd_y0": "4.195"}, "well.psd_y0", "pSD.j"),
    ("n_psdd_above", {"well.psd_y0": "4.075"}, "well.psd_y0", "pSD.d"),
    ("n_nwell", {"well.nwell_y0": "4.205"}, "well.nwell_y0", "NW.d"),
    ("n_pad_gatd", {"row.n.pad_y0": "3.965", "row.n.pad_y1": "4.265"}, "row.n.pad_y0", "Gat.d"),
    ("n_pad_cnte", {"row.n.pad_y0": "3.965", "row.n.pad_y1": "4.265"}, "row.n.pad_y0", "Cnt.e"),
    ("n_pad_tall", {"row.n.pad_y1": "4.275"}, "row.n.pad_y1", "Cnt.a + 2 Cnt.d"),
    ("n_pad_short", {"row.n.pad_y1": "4.265"}, "row.n.pad_y1", "Cnt.a + 2 Cnt.d"),
    ("n_pad_gatc", {"row.n.pad_y1": "4.075"}, "row.n.pad_y1", "Gat.c"),
    ("n_end_cap", {"row.n.activ_y0": "0.615"}, "row.n.activ_y0", "Gat.d"),
    ("n_metal", {"row.n.activ_y0": "1.155"}, "row.n.activ_y0", "M1.e"),
    ("n_width", {"row.n.activ_y1": "1.325"}, "row.n.activ_y1", "Act.a"),

    # P row
    ("p_nwell_below", {"well.nwell_y0": "7.205"}, "well.nwell_y0", "NW.c"),
    ("p_nwell_above", {"row.p.activ_y1": "11.035"}, "row.p.activ_y1", "NW.c"),
    ("p_psdi_below", {"well.psd_y0": "7.215"}, "well.psd_y0", "pSD.i"),
    ("p_psdi_above", {"well.psd_y1": "10.475"}, "well.psd_y1", "pSD.i"),
    ("p_psdc_below", {"well.psd_y0": "7.335"}, "well.psd_y0", "pSD.c"),
    ("p_psdc_above", {"well.psd_y1": "10.355"}, "well.psd_y1", "pSD.c"),
    ("p_rppd_below", {"well.psd_y0": "7.335"}, "well.psd_y0", "Rppd.b"),
    ("p_rppd_above", {"well.psd_y1": "10.355"}, "well.psd_y1", "Rppd.b"),
    ("p_pad_gatd", {"row.p.pad_y0": "7.145", "row.p.pad_y1": "7.445"}, "row.p.pad_y1", "Gat.d"),
    ("p_pad_cnte", {"row.p.pad_y0": "7.145", "row.p.pad_y1": "7.445"}, "row.p.pad_y1", "Cnt.e"),
    ("p_pad_tall", {"row.p.pad_y0": "7.135"}, "row.p.pad_y0", "Cnt.a + 2 Cnt.d"),
    ("p_pad_short", {"row.p.pad_y0": "7.145"}, "row.p.pad_y0", "Cnt.a + 2 Cnt.d"),
    ("p_pad_gatc", {"row.p.pad_y0": "7.335"}, "row.p.pad_y0", "Gat.c"),
    ("p_end_cap", {"row.p.activ_y1": "10.555"}, "row.p.activ_y1", "Gat.d"),
    ("p_metal", {"row.p.activ_y1": "10.185"}, "row.p.activ_y1", "M1.e"),
    ("p_width", {"row.p.activ_y1": "7.655"}, "row.p.activ_y1", "Act.a"),

    # Well and implant bands
    ("nwell_width", {"well.nwell_y0": "10.725"}, "well.nwell_y0", "NW.a"),
    ("psd_width", {"well.psd_y1": "7.445"}, "well.psd_y1", "pSD.a"),

    # Tracks
    ("track_width", {"tracks.width": "0.195"}, "tracks.width", "M2.a"),
    ("track_via", {"tracks.width": "0.195"}, "tracks.width", "V1.a + 2 M2.c"),
    ("track_space", {"tracks.width": "0.215"}, "tracks.width", "M2.b"),
    ("track_pitch", {"tracks.pitch": "0.405"}, "tracks.pitch", "M2.b"),
    ("track_pitch_vias", {"tracks.pitch": "0.405"}, "tracks.pitch", "V1.b"),
    ("lowest_track", {"rail.VSS.y1": "1.135"}, "tracks.lowest", "M2.e"),
    ("highest_track", {"rail.VDD.y0": "10.205"}, "tracks.highest", "M2.e"),
    ("bias_in_channel", {"tracks.bias": "11"}, "tracks.bias", "out of order"),
    ("bias_below_lowest", {"tracks.bias": "2"}, "tracks.bias", "out of order"),
    ("channel_past_highest", {"tracks.channel_highest": "24"}, "tracks.channel_highest", "out of order"),
    ("channel_reversed", {"tracks.channel_lowest": "17"}, "tracks.channel_lowest", "out of order"),
    ("channel_low", {"row.n.pad_y0": "4.435", "row.n.pad_y1": "4.735"}, "tracks.channel_lowest", "row.n.pad_y1"),
    ("channel_high", {"row.p.pad_y0": "7.025", "row.p.pad_y1": "7.325"}, "tracks.channel_highest", "row.p.pad_y0"),
    ("bias_pad", {"row.n.pad_y0": "4.015", "row.n.pad_y1": "4.315"}, "tracks.bias", "row.n.pad_y1"),
    ("bias_activ", {"row.n.activ_y1": "4.315", "row.n.pad_y0": "4.385", "row.n.pad_y1": "4.685"},
     "tracks.bias", "row.n.activ_y1"),

    # Keep-outs
    ("keepout_activ", {"keepout.Activ": "0.1"}, "keepout.Activ", "Act.b"),
    ("keepout_poly", {"keepout.GatPoly": "0.085"}, "keepout.GatPoly", "Gat.b"),
    ("keepout_cont", {"keepout.Cont": "0.085"}, "keepout.Cont", "Cnt.b"),
    ("keepout_metal1", {"keepout.Metal1": "0.105"}, "keepout.Metal1", "M1.e"),
    ("keepout_via1", {"keepout.Via1": "0.105"}, "keepout.Via1", "V1.b"),
    ("keepout_metal2", {"keepout.Metal2": "0.115"}, "keepout.Metal2", "M2.e"),
    ("keepout_salblock", {"keepout.SalBlock": "0.205"}, "keepout.SalBlock", "Sal.b"),
    ("keepout_extblock", {"keepout.EXTBlock": "0.15"}, "keepout.EXTBlock", "EXT.b"),
    ("keepout_p_activ", {"keepout.p_activ": "0.305"}, "keepout.p_activ", "NW.c"),
    ("keepout_p_activ_psd", {"keepout.p_activ": "0.175"}, "keepout.p_activ", "pSD.c"),
    ("halo", {"keepout.halo": "0.955"}, "keepout.halo", "two sites"),
]


@pytest.mark.parametrize("edits, entry, rule", [pytest.param(*case[1:], id=case[0]) for case in PAST])
def test_one_step_past_fails(tmp_path, rules, edits, entry, rule):
    lines = failure_lines(variant(tmp_path, edits), rules)
    assert names(lines, entry, rule), "\n".join(lines)


# At the rule

AT = [
    ("via_enclosure", {"rail.VSS.via_y": "[0.145, 0.72]"}),
    ("via_gap", {"rail.VSS.via_y": "[0.24, 0.65]"}),
    ("via_gap_reversed", {"rail.VSS.via_y": "[0.65, 0.24]"}),
    ("rail_rating", {"rail.VSS.y1": "0.88"}),
    ("sub_contact", {"tie.substrate.inset": "0.33"}),
    ("n_psdj", {"tie.substrate.psd_y1": "0.88"}),
    ("n_nwell", {"well.nwell_y0": "4.21"}),
    ("n_metal", {"row.n.activ_y0": "1.16"}),
    ("p_psdi", {"well.psd_y0": "7.21"}),
    ("channel_high", {"row.p.pad_y0": "7.03", "row.p.pad_y1": "7.33"}),
    ("bias_pad", {"row.n.pad_y0": "4.01", "row.n.pad_y1": "4.31"}),
]


@pytest.mark.parametrize("edits", [pytest.param(case[1], id=case[0]) for case in AT])
def test_at_rule_passes(tmp_path, rules, edits):
    load_template(variant(tmp_path, edits), rules)


# Rail rating

@pytest.mark.parametrize("edits, rating", [
    pytest.param({"rail.VSS.y1": "0.9", "rail.VDD.y0": "10.465"}, 0.875 / 0.55, id="vdd_narrower"),
    pytest.param({"rail.VSS.y1": "0.875", "rail.VDD.y0": "10.44"}, 0.875 / 0.55, id="vss_narrower"),
    pytest.param({"rail_budget.metal1_share": "0.2"}, 2.0 * 0.96 / 0.8, id="metal2_limits"),
    pytest.param({"rail_budget.metal1_share": "0.55"}, 1.0 * 0.96 / 0.55, id="metal1_limits"),
])
def test_rail_rating_takes_the_least(tmp_path, rules, edits, rating):
    assert rail_rating_ma(load_template(variant(tmp_path, edits)), rules) == pytest.approx(rating)


@pytest.mark.parametrize("share", ["0.0", "1.0", "-0.2", "1.5", '"half"'])
def test_rail_share_out_of_range_fails(tmp_path, rules, share):
    template = load_template(variant(tmp_path, {"rail_budget.metal1_share": share}))
    with pytest.raises(TemplateError, match="rail_budget.metal1_share"):
        rail_rating_ma(template, rules)
    with pytest.raises(TemplateError, match="rail_budget.metal1_share"):
        hold_to_rules(template, rules)


@pytest.mark.parametrize("feed", ["0.0", "-1.6", '"lots"'])
def test_feed_budget_not_a_current_fails(tmp_path, rules, feed):
    with pytest.raises(TemplateError, match="rail_budget.feed_ma"):
        load_template(variant(tmp_path, {"rail_budget.feed_ma": feed}), rules)


# Tap distance

def test_n_row_tap_limit(tmp_path, rules):
    limit = Adjusted(rules, {"LU.b": 3.535})
    load_template(rules=limit)
    moved = {"row.n.activ_y1": "3.905", "row.n.pad_y0": "3.975", "row.n.pad_y1": "4.275"}
    assert names(failure_lines(variant(tmp_path, moved), limit), "row.n.activ_y1", "LU.b")


def test_n_row_tap_counts_far_corner(tmp_path, rules):
    limit = Adjusted(rules, {"LU.b": 3.53})
    assert names(failure_lines(DEFAULT, limit), "row.n.activ_y1", "LU.b")
    load_template(variant(tmp_path, {"keepout.Activ": "0.24"}), limit)


def test_p_row_tap_limit(tmp_path, rules):
    limit = Adjusted(rules, {"LU.a": 3.29})
    load_template(rules=limit)
    moved = {"row.p.activ_y0": "7.505", "row.p.pad_y0": "7.135", "row.p.pad_y1": "7.435"}
    assert names(failure_lines(variant(tmp_path, moved), limit), "row.p.activ_y0", "LU.a")
    assert names(failure_lines(DEFAULT, Adjusted(rules, {"LU.a": 3.285})), "row.p.activ_y0", "LU.a")


def test_p_row_tap_counts_far_corner(tmp_path, rules):
    limit = Adjusted(rules, {"LU.a": 3.29})
    lines = failure_lines(variant(tmp_path, {"tie.well.inset": "0.33"}), limit)
    assert names(lines, "row.p.activ_y0", "LU.a")


# Broken input

def test_missing_file_fails(tmp_path, rules):
    with pytest.raises(TemplateError, match="no such template"):
        load_template(tmp_path / "absent.toml", rules)


def test_garbled_toml_fails(tmp_path, rules):
    path = tmp_path / "diff.toml"
    path.write_text(DEFAULT.read_text().replace("[row.n]", "[row.n", 1))
    with pytest.raises(TemplateError, match="diff.toml"):
        load_template(path, rules)


@pytest.mark.parametrize("key", ["row.n.pad_y0", "rail.VDD.via_y", "tracks.bias", "keepout.halo",
                                 "rail_budget.feed_ma", "tie.well.inset", "frame.max_sites"])
def test_missing_entry_fails(tmp_path, rules, key):
    with pytest.raises(TemplateError, match=re.escape(f"no entry {key}")):
        load_template(variant(tmp_path, {key: None}), rules)


@pytest.mark.parametrize("key, value", [
    ("row.n.pad_y0", '"high"'),
    ("frame.site", "true"),
    ("rail.VSS.via_y", "[]"),
    ("rail.VSS.via_y", '["low", 0.72]'),
    ("tracks.bias", "10.0"),
    ("frame.max_sites", "0"),
    ("frame.max_sites", "125.0"),
    ("frame.max_sites", '"wide"'),
])
def test_entry_of_wrong_type_fails(tmp_path, rules, key, value):
    with pytest.raises(TemplateError, match=re.escape(key)):
        load_template(variant(tmp_path, {key: value}), rules)


def test_missing_rule_fails(rules):
    with pytest.raises(TemplateError, match="no rule NW.c"):
        load_template(rules=Adjusted(rules, missing={"NW.c"}))
