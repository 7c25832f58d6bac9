# Netlist reader tests

import re
import subprocess
import sys
from pathlib import Path

import pytest

from spandiff.cdl import direction, write_cdl
from spandiff.netlist import Instance, NetlistError, Subcircuit, parse_netlist, read_netlist
from tests.kit_cdl import kit_subcircuit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "netlist"
LIMITS = {"sg13_lv_nmos": 2.72, "sg13_lv_pmos": 2.67}
SOURCE = "cells/x.spice"

# case name, line, instance (None where the fault is not an instance's), words in the message
BAD_CASES = [
    ("unknown_device", 4, "XM2", "unknown device nmos_lv"),
    ("missing_w", 4, "XM2", "missing parameter w"),
    ("zero_l", 4, "XR1", "l=0 is not positive"),
    ("finger_too_wide", 4, "XM1", "finger width 3 um is wider than the sg13_lv_nmos row (2.72 um)"),
    ("garbled_line", 4, "XM1", "parameter w= does not parse"),
    ("missing_ends", 4, None, "no .ends for bad_ends (opened on line 2)"),
    ("unused_port", 2, None, "port VBN is not connected to any device"),
    ("unknown_directive", 3, None, "unknown directive *@ voltage"),
    ("current_unknown_net", 4, None, "current on net tail, which is not in bad_current"),
    ("pininfo_not_port", 3, None, "*.PININFO names B, which is not a port of bad_pininfo_port"),
    ("pininfo_twice", 4, None, "*.PININFO gives port A twice (first on line 3)"),
    ("pininfo_garbled", 3, None, "*.PININFO entry Y: does not parse"),
    ("pininfo_outside", 2, None, "*.PININFO outside .subckt"),
    ("m_rppd", 5, "MR1", "rppd is not a MOS device and cannot be an M instance"),
    ("m_garbled", 5, "MP0", "sg13_lv_pmos takes 4 pins (d g s b), got 3"),
]

# kit cell, then its devices with the widths in um that the kit CDL gives
KIT_SIZES = {
    "inv_1": {"MN0": ("sg13_lv_nmos", 0.74), "MP0": ("sg13_lv_pmos", 1.12)},
    "nand2_1": {"MP1": ("sg13_lv_pmos", 1.12), "MP0": ("sg13_lv_pmos", 1.12),
                "MN1": ("sg13_lv_nmos", 0.74), "MN0": ("sg13_lv_nmos", 0.74)},
    "buf_1": {"MN0": ("sg13_lv_nmos", 0.55), "MN1": ("sg13_lv_nmos", 0.74),
              "MP1": ("sg13_lv_pmos", 1.12), "MP0": ("sg13_lv_pmos", 0.84)},
}


def case_path(name):
    paths = sorted(CASES.glob(f"{name}.*"))
    assert len(paths) == 1, paths
    return paths[0]


def cell_text(body, ports="A Y VDD VSS", name="t"):
    return f"* test cell\n.subckt {name} {ports}\n{body}\n.ends {name}\n"


def base(extra=""):
    return ("XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1\n"
            "XR1 VDD Y VDD rppd w=1u l=3.4u\n" + extra)


def fails(text, line, instance, words, limits=None):
    with pytest.raises(NetlistError) as caught:
        parse_netlist(text, SOURCE, limits)
    message = str(caught.value)
    print(f"  {message}")
    prefix = f"{SOURCE}:{line}: " + (f"{instance}: " if instance else "")
    assert message.startswith(prefix), message
    assert words in message, message
    assert "\n" not in message
    return message


def parses(text, limits=None):
    return parse_netlist(text, SOURCE, limits)


# Case files

@pytest.mark.parametrize("name, line, instance, words", BAD_CASES, ids=[case[0] for case in BAD_CASES])
def test_bad_case(name, line, instance, words):
    path = case_path(name)
    print(f"reading {path.name}")
    with pytest.raises(NetlistError) as caught:
        read_netlist(path, limits=LIMITS)
    message = str(caught.value)
    print(f"  {message}")
    prefix = f"{path}:{line}: " + (f"{instance}: " if instance else "")
    assert message.startswith(prefix), message
    assert words in message, message
    assert "\n" not in message


def test_every_case_file_is_listed_and_described():
    paths = sorted(CASES.glob("*.spice")) + sorted(CASES.glob("*.cdl"))
    assert sorted(path.name for path in CASES.iterdir()) == sorted(path.name for path in paths)
    assert {path.stem for path in paths} == {case[0] for case in BAD_CASES} | {"good", "good_cdl"}
    for path in paths:
        first = path.read_text(encoding="utf-8").splitlines()[0]
        assert first.startswith("* ") and ":" in first, path.name


def test_good_case():
    cell = read_netlist(CASES / "good.spice", limits=LIMITS)
    assert isinstance(cell, Subcircuit)
    assert cell.name == "pair_test"
    assert cell.ports == ["INP", "INN", "OUTP", "OUTN", "VBN", "VDD", "VSS"]
    assert cell.nets() == {"INP", "INN", "OUTP", "OUTN", "VBN", "VDD", "VSS", "tail"}
    assert [instance.name for instance in cell.instances] == ["XM1", "XM2", "XM3", "XM4", "XM5", "XR1"]
    assert all(isinstance(instance, Instance) for instance in cell.instances)

    sizes = {instance.name: (instance.device, instance.w, instance.l, instance.ng, instance.finger_w, instance.line)
             for instance in cell.instances}
    assert sizes == {
        "XM1": ("sg13_lv_nmos", 4.0, 0.13, 2, 2.0, 5),
        "XM2": ("sg13_lv_nmos", 4.0, 0.13, 2, 2.0, 6),
        "XM3": ("sg13_lv_nmos", 10.8, 0.3, 4, 2.7, 7),
        "XM4": ("sg13_lv_pmos", 2.5, 0.13, 1, 2.5, 8),
        "XM5": ("sg13_lv_pmos", 2.5, 0.13, 1, 2.5, 9),
        "XR1": ("rppd", 1.0, 3.4, 1, 1.0, 11),
    }
    pins = {instance.name: instance.pins for instance in cell.instances}
    assert pins["XM1"] == {"d": "OUTN", "g": "INP", "s": "tail", "b": "VSS"}
    assert pins["XM5"] == {"d": "OUTP", "g": "OUTP", "s": "VDD", "b": "VDD"}
    assert pins["XR1"] == {"1": "OUTP", "2": "OUTN", "bn": "VDD"}
    assert cell.currents == {"tail": pytest.approx(0.2, abs=1e-12), "VDD": pytest.approx(0.25, abs=1e-12)}


# Values and lines

@pytest.mark.parametrize("text", ["8u", "8e-6", "8000n", "8U", "8E-6", "0.008m", ".008m", "8000000p", "0.000008"])
def test_suffixes_convert(text):
    cell = parses(cell_text(base(f"XM2 Y A VSS VSS sg13_lv_nmos w={text} l=0.13u ng=4")))
    print(f"  w={text} -> {cell.instances[-1].w}")
    assert cell.instances[-1].w == 8.0
    assert cell.instances[-1].finger_w == 2.0


@pytest.mark.parametrize("text, value", [("130n", 0.13), ("0.13u", 0.13), ("130000000f", 0.13), ("1.3e-7", 0.13),
                                          ("1e-12meg", 1.0), ("0.000000001k", 1.0)])
def test_length_suffixes(text, value):
    cell = parses(cell_text(base(f"XR2 VDD Y VDD rppd w=1u l={text}")))
    assert cell.instances[-1].l == value


def test_continued_line_is_joined():
    text = cell_text(base("XM2 Y A\n+ VSS VSS sg13_lv_nmos\n* a comment inside the statement\n\n+ w=4u\n+ l=0.13u ng=2"))
    cell = parses(text)
    instance = cell.instances[-1]
    assert (instance.name, instance.w, instance.l, instance.ng, instance.line) == ("XM2", 4.0, 0.13, 2, 5)
    assert instance.pins == {"d": "Y", "g": "A", "s": "VSS", "b": "VSS"}


def test_continued_subckt_line():
    cell = parses("* t\n.subckt t A Y\n+ VDD VSS\n" + base() + ".ends t\n")
    assert cell.ports == ["A", "Y", "VDD", "VSS"]


def test_continuation_with_nothing_before_it():
    fails("* t\n+ w=1u\n.subckt t A Y VDD VSS\n" + base() + ".ends\n", 2, None, "continuation line")


def test_keywords_fold_case_and_nets_keep_it():
    text = ("* t\n.SUBCKT Mixed In Out VDD VSS\n"
            "xm1 Out In VSS VSS SG13_LV_NMOS W=2U L=0.13U NG=1 M=1\n"
            "XR1 VDD Out VDD RPPD W=1U L=3.4U B=0 M=1\n.ENDS MIXED\n")
    cell = parses(text)
    assert cell.name == "Mixed"
    assert [(i.name, i.device) for i in cell.instances] == [("xm1", "sg13_lv_nmos"), ("XR1", "rppd")]
    assert cell.nets() == {"In", "Out", "VDD", "VSS"}


def test_bare_ends_and_blank_lines():
    cell = parses("\n* t\n\n.subckt t A Y VDD VSS\n\n" + base() + "\n.ends\n\n")
    assert cell.name == "t" and len(cell.instances) == 2


def test_crlf_and_tabs():
    text = "* t\r\n.subckt t A Y VDD VSS\r\nXM1\tY A VSS VSS sg13_lv_nmos w=2u\tl=0.13u ng=1\r\nXR1 VDD Y VDD rppd w=1u l=3.4u\r\n.ends t\r\n"
    assert len(parses(text).instances) == 2


def test_cli_lists_instances():
    print("running the command on good.spice")
    result = subprocess.run([sys.executable, "-m", "spandiff.netlist", str(CASES / "good.spice")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 6
    assert lines[0] == "XM1 sg13_lv_nmos d=OUTN g=INP s=tail b=VSS w=4 l=0.13 ng=2 finger_w=2"
    assert lines[2] == "XM3 sg13_lv_nmos d=tail g=VBN s=VSS b=VSS w=10.8 l=0.3 ng=4 finger_w=2.7"
    assert lines[5] == "XR1 rppd 1=OUTP 2=OUTN bn=VDD w=1 l=3.4 ng=1 finger_w=1"
    assert result.stderr == ""


@pytest.mark.parametrize("name", ["unknown_device", "missing_ends", "does_not_exist"])
def test_cli_reports_one_error(name):
    path = CASES / f"{name}.spice"
    print(f"running the command on {path.name}")
    result = subprocess.run([sys.executable, "-m", "spandiff.netlist", str(path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"{path}:")


# Files

@pytest.mark.parametrize("name", ["absent.spice", "absent.cdl"])
def test_missing_file(tmp_path, name):
    path = tmp_path / name
    with pytest.raises(NetlistError, match=re.escape(f"{name}:0: cannot read the file")):
        read_netlist(path)


def test_directory_is_not_a_file(tmp_path):
    with pytest.raises(NetlistError, match=r":0: cannot read the file"):
        read_netlist(tmp_path)


def test_undecodable_file(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"* t\n.subckt t A\n\xff\xfe\n")
    with pytest.raises(NetlistError, match=r"binary\.spice:0: cannot read the file"):
        read_netlist(path)


def test_netlist_error_is_value_error():
    assert issubclass(NetlistError, ValueError)


# Structure

def test_empty_text():
    fails("", 0, None, "no .subckt")


def test_comments_only():
    fails("* t\n* nothing here\n", 2, None, "no .subckt")


def test_instance_before_subckt():
    fails("* t\nXM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1\n.subckt t A Y VSS\n.ends\n", 2, "XM1", "outside .subckt")


def test_instance_after_ends():
    fails(cell_text(base()) + "XM9 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1\n", 7, "XM9", "outside .subckt")


def test_two_subcircuits():
    text = cell_text(base()) + ".subckt u A\nXM1 A A A A sg13_lv_nmos w=1u l=0.13u ng=1\n.ends u\n"
    fails(text, 7, None, "more than one .subckt (the first is on line 2)")


def test_nested_subckt():
    fails("* t\n.subckt t A Y VDD VSS\n.subckt u A\n" + base() + ".ends\n.ends\n", 3, None, "more than one .subckt")


def test_ends_names_another_cell():
    fails("* t\n.subckt t A Y VDD VSS\n" + base() + ".ends u\n", 5, None, ".ends names u, not t")


def test_ends_without_subckt():
    fails("* t\n.ends t\n", 2, None, ".ends without .subckt")


def test_second_ends():
    fails(cell_text(base()) + ".ends t\n", 7, None, ".ends after the cell was closed on line 6")


def test_ends_with_stray_token():
    fails("* t\n.subckt t A Y VDD VSS\n" + base() + ".ends t extra\n", 5, None, "unexpected token extra after .ends")


def test_subckt_without_name():
    fails("* t\n.subckt\n.ends\n", 2, None, ".subckt without a cell name")


def test_subckt_with_parameter():
    fails("* t\n.subckt t A Y VDD VSS w=1u\n" + base() + ".ends t\n", 2, None, "unexpected token w=1u on the .subckt line")


@pytest.mark.parametrize("statement", [".param wn=2u", ".include other.spice", ".end", ".model n nmos", ".global VDD"])
def test_unsupported_statements(statement):
    fails(cell_text(base(statement)), 5, None, f"unsupported statement {statement.split()[0]}")


@pytest.mark.parametrize("statement", ["C1 Y 0 1f", "w=1u"])
def test_other_lines_fail(statement):
    fails(cell_text(base(statement)), 5, None, "line does not parse")


def test_plain_r_line_fails():
    fails(cell_text(base("R1 VDD Y 1k")), 5, "R1", "R instance needs one $SUB=NET and one $[MODEL]")


def test_m_line_is_held_to_the_x_checks():
    fails(cell_text(base("M1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u")), 5, "M1", "missing parameter ng")


def test_port_listed_twice():
    fails(cell_text(base(), ports="A Y VDD VSS A"), 2, None, "port A listed twice")


def test_unused_port_other_order():
    fails(cell_text(base(), ports="VBN A Y VDD VSS"), 2, None, "port VBN is not connected")


def test_subckt_without_ports():
    cell = parses("* t\n.subckt t\nXM1 a b c d sg13_lv_nmos w=1u l=0.13u ng=1\n.ends\n")
    assert cell.ports == [] and cell.nets() == {"a", "b", "c", "d"}


# Instances

def test_duplicate_instance_name():
    fails(cell_text(base("XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1")), 5, "XM1", "duplicate instance name (first on line 3)")


def test_duplicate_instance_name_other_case():
    fails(cell_text(base("xm1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1")), 5, "xm1", "duplicate instance name (first on line 3)")


def test_instance_without_device():
    fails(cell_text(base("XM2")), 5, "XM2", "no device")


def test_instance_with_only_parameters():
    fails(cell_text(base("XM2 w=1u l=1u")), 5, "XM2", "no device")


@pytest.mark.parametrize("device", ["nmos", "sg13_hv_nmos", "sg13_lv_nmos2", "rsil"])
def test_unknown_devices(device):
    fails(cell_text(base(f"XM2 Y A VSS VSS {device} w=2u l=0.13u ng=1")), 5, "XM2", f"unknown device {device}")


@pytest.mark.parametrize("line, words", [
    ("XM2 Y A VSS sg13_lv_nmos w=2u l=0.13u ng=1", "sg13_lv_nmos takes 4 pins (d g s b), got 3"),
    ("XM2 Y A VSS VSS VSS sg13_lv_pmos w=2u l=0.13u ng=1", "sg13_lv_pmos takes 4 pins (d g s b), got 5"),
    ("XR2 VDD Y rppd w=1u l=3.4u", "rppd takes 3 pins (1 2 bn), got 2"),
    ("XR2 VDD Y VDD VSS rppd w=1u l=3.4u", "rppd takes 3 pins (1 2 bn), got 4"),
])
def test_pin_count(line, words):
    fails(cell_text(base(line)), 5, line.split()[0], words)


@pytest.mark.parametrize("line, words", [
    ("XM2 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u", "missing parameter ng"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w=2u ng=1", "missing parameter l"),
    ("XR2 VDD Y VDD rppd l=3.4u", "missing parameter w"),
    ("XR2 VDD Y VDD rppd w=1u", "missing parameter l"),
])
def test_missing_parameter(line, words):
    fails(cell_text(base(line)), 5, line.split()[0], words)


@pytest.mark.parametrize("line, words", [
    ("XM2 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0", "unknown parameter as for sg13_lv_nmos"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 b=0", "unknown parameter b for sg13_lv_nmos"),
    ("XR2 VDD Y VDD rppd w=1u l=3.4u ng=1", "unknown parameter ng for rppd"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 w=3u", "parameter w given twice"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w=2u L=0.13u ng=1 l=1u", "parameter l given twice"),
])
def test_unknown_or_repeated_parameter(line, words):
    fails(cell_text(base(line)), 5, line.split()[0], words)


@pytest.mark.parametrize("line, words", [
    ("XM2 Y A VSS VSS sg13_lv_nmos w=0 l=0.13u ng=1", "w=0 is not positive"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w=-2u l=0.13u ng=1", "w=-2u is not positive"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w=2u l=-0.13u ng=1", "l=-0.13u is not positive"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w=1e-13 l=0.13u ng=1", "w=1e-13 is not positive"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w=2x l=0.13u ng=1", "w=2x does not parse"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w=2um l=0.13u ng=1", "w=2um does not parse"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=x", "m=x does not parse"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w=nan l=0.13u ng=1", "w=nan does not parse"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w=1e999 l=0.13u ng=1", "w=1e999 does not parse"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w=1e999999999999 l=0.13u ng=1", "w=1e999999999999 does not parse"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1", "w={wn} does not parse"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w=2u, l=0.13u ng=1", "w=2u, does not parse"),
])
def test_bad_values(line, words):
    fails(cell_text(base(line)), 5, "XM2", words)


@pytest.mark.parametrize("text", ["0", "-1", "2.5", "1u", "x"])
def test_ng_not_positive_integer(text):
    words = "does not parse" if text == "x" else "is not a positive integer"
    fails(cell_text(base(f"XM2 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng={text}")), 5, "XM2", f"ng={text} {words}")


def test_ng_written_as_decimal():
    cell = parses(cell_text(base("XM2 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2.0")))
    assert cell.instances[-1].ng == 2 and isinstance(cell.instances[-1].ng, int)


@pytest.mark.parametrize("line, words", [
    ("XM2 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2", "m=2 is not supported (m must be 1)"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=0", "m=0 is not supported"),
    ("XR2 VDD Y VDD rppd w=1u l=3.4u m=2", "m=2 is not supported"),
    ("XR2 VDD Y VDD rppd w=1u l=3.4u b=1", "b=1 is not supported (b must be 0)"),
])
def test_fixed_parameters(line, words):
    fails(cell_text(base(line)), 5, line.split()[0], words)


def test_fixed_parameters_accepted():
    cell = parses(cell_text(base("XM2 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1.0\nXR2 VDD Y VDD rppd w=1u l=3.4u b=0 m=1")))
    assert [instance.name for instance in cell.instances] == ["XM1", "XR1", "XM2", "XR2"]


@pytest.mark.parametrize("line, words", [
    ("XM2 Y A VSS VSS sg13_lv_nmos w= l=0.13u ng=1", "parameter w= does not parse"),
    ("XM2 Y A VSS VSS sg13_lv_nmos =2u l=0.13u ng=1", "parameter =2u does not parse"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w = 2u l=0.13u ng=1", "parameter = does not parse"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w==2u l=0.13u ng=1", "parameter w==2u does not parse"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 extra", "stray token extra after the parameters"),
    ("XM2 Y A VSS VSS sg13_lv_nmos stray w=2u l=0.13u ng=1", "stray token stray after the device"),
    ("XM2 Y A (VSS) VSS sg13_lv_nmos w=2u l=0.13u ng=1", "net name (VSS) does not parse"),
    ("XM2 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ comment", "stray token $ after the parameters"),
])
def test_garbled_instances(line, words):
    fails(cell_text(base(line)), 5, "XM2", words)


def test_garbled_instance_name():
    fails(cell_text(base("X(M2) Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1")), 5, None, "instance name X(M2) does not parse")


def test_nets_differing_only_in_case():
    fails(cell_text(base("XM2 y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1")), 5, "XM2", "net y differs from Y only in case")


def test_port_differing_only_in_case():
    fails(cell_text(base(), ports="A Y VDD VSS vss"), 2, None, "net vss differs from VSS only in case")


# Drawing grid

@pytest.mark.parametrize("w, ng", [("2.001u", 1), ("2.0025u", 1), ("5u", 3), ("1.005u", 2)])
def test_finger_off_grid(w, ng):
    fails(cell_text(base(f"XM2 Y A VSS VSS sg13_lv_nmos w={w} l=0.13u ng={ng}")), 5, "XM2", "off the 0.005 um grid")


@pytest.mark.parametrize("w, ng", [("1u", "1e12"), ("1u", "201"), ("0.004u", "1")])
def test_finger_below_grid(w, ng):
    fails(cell_text(base(f"XM2 Y A VSS VSS sg13_lv_nmos w={w} l=0.13u ng={ng}")), 5, "XM2", "narrower than the 0.005 um grid")


def test_finger_one_grid_step():
    cell = parses(cell_text(base("XM2 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=200")))
    assert cell.instances[-1].finger_w == 0.005


def test_rppd_width_off_grid():
    fails(cell_text(base("XR2 VDD Y VDD rppd w=1.002u l=3.4u")), 5, "XR2", "finger width 1.002 um (w/ng) is off the 0.005 um grid")


def test_length_off_grid():
    fails(cell_text(base("XR2 VDD Y VDD rppd w=1u l=3.437u")), 5, "XR2", "l=3.437u is off the 0.005 um grid")


@pytest.mark.parametrize("w, ng, finger", [("2.005u", 1, 2.005), ("0.6u", 3, 0.2), ("8000n", 4, 2.0), ("7.215u", 3, 2.405)])
def test_finger_on_grid(w, ng, finger):
    cell = parses(cell_text(base(f"XM2 Y A VSS VSS sg13_lv_nmos w={w} l=0.13u ng={ng}")))
    assert cell.instances[-1].finger_w == finger


# Row limits

def test_finger_at_row_limit():
    cell = parses(cell_text(base("XM2 Y A VSS VSS sg13_lv_nmos w=5.44u l=0.13u ng=2\nXM3 Y A VDD VDD sg13_lv_pmos w=2.67u l=0.13u ng=1")), LIMITS)
    assert [instance.finger_w for instance in cell.instances[2:]] == [2.72, 2.67]


def test_finger_just_past_nmos_row():
    fails(cell_text(base("XM2 Y A VSS VSS sg13_lv_nmos w=5.45u l=0.13u ng=2")), 5, "XM2",
          "finger width 2.725 um is wider than the sg13_lv_nmos row (2.72 um)", LIMITS)


def test_finger_just_past_pmos_row():
    fails(cell_text(base("XM2 Y A VDD VDD sg13_lv_pmos w=2.675u l=0.13u ng=1")), 5, "XM2",
          "finger width 2.675 um is wider than the sg13_lv_pmos row (2.67 um)", LIMITS)


def test_limit_is_taken_per_device():
    nmos = "XM2 Y A VSS VSS sg13_lv_nmos w=2.7u l=0.13u ng=1"
    pmos = "XM3 Y A VDD VDD sg13_lv_pmos w=2.7u l=0.13u ng=1"
    assert parses(cell_text(base(nmos)), LIMITS).instances[-1].finger_w == 2.7
    fails(cell_text(base(pmos)), 5, "XM3", "wider than the sg13_lv_pmos row (2.67 um)", LIMITS)
    swapped = {"sg13_lv_nmos": 2.67, "sg13_lv_pmos": 2.72}
    assert parses(cell_text(base(pmos)), swapped).instances[-1].finger_w == 2.7
    fails(cell_text(base(nmos)), 5, "XM2", "wider than the sg13_lv_nmos row (2.67 um)", swapped)


def test_rppd_is_not_held_to_a_row_limit():
    cell = parses(cell_text(base("XR2 VDD Y VDD rppd w=8u l=1.65u")), LIMITS)
    assert cell.instances[-1].finger_w == 8.0


def test_no_limit_for_a_device():
    fails(cell_text(base("XM2 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1")), 5, "XM2",
          "no finger width limit is given for sg13_lv_pmos", {"sg13_lv_nmos": 2.72})


def test_without_limits_a_wide_finger_reads():
    cell = parses(cell_text(base("XM2 Y A VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2")))
    assert cell.instances[-1].finger_w == 3.0


@pytest.mark.parametrize("limits", [
    [2.72], {"rppd": 2.0}, {"nokit_nmos": 2.72}, {"sg13_lv_nmos": 0}, {"sg13_lv_nmos": -1.0},
    {"sg13_lv_nmos": "2.72"}, {"sg13_lv_nmos": float("nan")}, {"sg13_lv_nmos": True},
])
def test_bad_limits(limits):
    with pytest.raises(ValueError, match="^limits: "):
        parses(cell_text(base()), limits)


# Current directives

def test_currents_in_milliamps():
    text = "*@ current Y 460u\n*@ CURRENT VDD 1.5m\n*@ current A 2e-3\n" + cell_text(base("*@ current VSS 0.0004"))
    cell = parses(text)
    assert cell.currents == {"Y": pytest.approx(0.46, abs=1e-12), "VDD": pytest.approx(1.5, abs=1e-12),
                             "A": pytest.approx(2.0, abs=1e-12), "VSS": pytest.approx(0.4, abs=1e-12)}


def test_plain_comments_are_not_directives():
    cell = parses("* @ current nowhere 1\n** current nowhere 1\n" + cell_text(base()))
    assert cell.currents == {}


@pytest.mark.parametrize("directive, line, words", [
    ("*@ voltage Y 0.8", 1, "unknown directive *@ voltage"),
    ("*@", 1, "unknown directive *@ (empty)"),
    ("*@currents Y 1m", 1, "unknown directive *@ currents"),
    ("*@ current Y", 1, "current directive does not parse"),
    ("*@ current Y 1m 2m", 1, "current directive does not parse"),
    ("*@ current Y 1mA", 1, "current 1mA does not parse"),
    ("*@ current Y 0", 1, "current 0 is not positive"),
    ("*@ current Y -1m", 1, "current -1m is not positive"),
    ("*@ current nowhere 1m", 1, "current on net nowhere, which is not in t"),
    ("*@ current y 1m", 1, "current on net y, which is not in t"),
])
def test_bad_directives(directive, line, words):
    fails(directive + "\n" + cell_text(base()), line, None, words)


def test_repeated_current():
    fails("*@ current Y 1m\n*@ current VDD 1m\n*@ current Y 2m\n" + cell_text(base()), 3, None,
          "current on net Y already given on line 1")


# Dead-state directives

def dead_cell(directives):
    body = base("XM2 n A m VSS sg13_lv_nmos w=1u l=0.13u ng=1")
    return directives + "\n" + cell_text(body)


def test_dead_state_names_inner_nets_and_supply_ports():
    cell = parses(dead_cell("*@ dead n VSS\n*@ DEAD m VDD"))
    assert cell.dead == {"n": "VSS", "m": "VDD"}


def test_no_dead_lines_leave_it_empty():
    assert parses(cell_text(base())).dead == {}


@pytest.mark.parametrize("directive, line, words", [
    ("*@ dead n", 1, "dead directive does not parse"),
    ("*@ dead n VSS VDD", 1, "dead directive does not parse"),
    ("*@ dead nowhere VSS", 1, "dead on net nowhere, which is not in t"),
    ("*@ dead A VSS", 1, "dead state on port A; it names an inner net"),
    ("*@ dead n VBN", 1, "dead state level VBN is not a port of t"),
    ("*@ dead n vss", 1, "dead state level vss is not a port of t"),
    ("*@ dead n VSS\n*@ dead n VDD", 2, "dead state of net n already given on line 1"),
])
def test_bad_dead_lines(directive, line, words):
    fails(dead_cell(directive), line, None, words)


def test_frame_port_may_pass_through():
    case = CASES / "unused_port.spice"
    cell = read_netlist(case, frame=("VBN", "VDD", "VSS"))
    assert "VBN" in cell.ports
    with pytest.raises(NetlistError, match="port VBN is not connected"):
        read_netlist(case, frame=("VDD", "VSS"))


# CDL

def shape(instance):
    return instance.device, instance.pins, instance.w, instance.l, instance.ng, instance.finger_w


def test_cdl_reads_like_the_x_form():
    spice = read_netlist(CASES / "good.spice", limits=LIMITS)
    cdl = read_netlist(CASES / "good_cdl.cdl", limits=LIMITS)
    print(f"  {len(cdl.instances)} instances from good_cdl.cdl")
    assert (cdl.name, cdl.ports, cdl.currents) == (spice.name, spice.ports, spice.currents)
    assert [i.name for i in cdl.instances] == ["M" + i.name[1:] if i.name.startswith("XM") else i.name for i in spice.instances]
    assert [shape(i) for i in cdl.instances] == [shape(i) for i in spice.instances]


def test_pininfo_directions():
    cell = read_netlist(CASES / "good_cdl.cdl")
    assert cell.directions == {"INP": "I", "INN": "I", "OUTP": "O", "OUTN": "O", "VDD": "B", "VSS": "B"}
    assert "VBN" not in cell.directions
    assert read_netlist(CASES / "good.spice").directions == {}


def test_pininfo_keyword_and_letters_fold_case():
    cell = parses(cell_text(base(), name="t").replace(".subckt t A Y VDD VSS\n", ".subckt t A Y VDD VSS\n*.pininfo A:i Y:o\n"))
    assert cell.directions == {"A": "I", "Y": "O"}


def test_empty_pininfo_gives_no_directions():
    cell = parses(cell_text("*.PININFO\n" + base()))
    assert cell.directions == {}


@pytest.mark.parametrize("entry", ["A", "A:", ":I", "A:X", "A:IO", "A:I:B", "A=I", "(A):I"])
def test_garbled_pininfo_entries(entry):
    fails(cell_text(f"*.PININFO Y:O {entry}\n" + base()), 3, None, f"*.PININFO entry {entry} does not parse")


def test_pininfo_port_name_keeps_case():
    fails(cell_text("*.PININFO a:I\n" + base()), 3, None, "*.PININFO names a, which is not a port of t")


def test_pininfo_after_ends():
    fails(cell_text(base()) + "*.PININFO A:I\n", 7, None, "*.PININFO outside .subckt")


def test_other_star_lines_stay_comments():
    cell = parses(cell_text("*.CONNECT VDD VSS\n*.PIN A\n** *.PININFO A:X\n" + base()))
    assert cell.directions == {} and len(cell.instances) == 2


@pytest.mark.parametrize("device", ["rppd", "RPPD", "nmos_lv"])
def test_m_line_device(device):
    words = f"unknown device {device}" if device == "nmos_lv" else "rppd is not a MOS device"
    fails(cell_text(base(f"MR2 VDD Y VDD {device} w=1u l=3.4u")), 5, "MR2", words)


@pytest.mark.parametrize("line, words", [
    ("MN1 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1 w=1u", "parameter w given twice"),
    ("MN1 Y A VSS VSS sg13_lv_nmos m=2 w=740.00n l=130.00n ng=1", "m=2 is not supported"),
    ("MN1 Y A VSS VSS sg13_lv_nmos m=1 w=742.00n l=130.00n ng=1", "off the 0.005 um grid"),
    ("MN1 Y A VSS VSS sg13_lv_nmos m=1 w=740.00nm l=130.00n ng=1", "w=740.00nm does not parse"),
    ("MN1 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1 $[sg13_lv_nmos]", "stray token $[sg13_lv_nmos]"),
    ("MN1 Y A VSS VSS m=1 w=740.00n l=130.00n ng=1", "unknown device VSS"),
])
def test_garbled_m_lines(line, words):
    fails(cell_text(base(line)), 5, "MN1", words)


def test_size_without_a_suffix_is_in_metres():
    fails(cell_text(base("MN1 Y A VSS VSS sg13_lv_nmos m=1 w=740.00 l=130.00n ng=1")), 5, "MN1",
          "finger width 7.4e+08 um is wider than the sg13_lv_nmos row", LIMITS)


def test_m_and_x_names_share_the_duplicate_check():
    fails(cell_text(base("MN1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1\nmn1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1")),
          6, "mn1", "duplicate instance name (first on line 5)")


@pytest.mark.parametrize("text, um, nm", [
    ("740.00n", 0.74, 740), ("1.12u", 1.12, 1120), ("0.74U", 0.74, 740), ("1.12e-6", 1.12, 1120),
    ("740.00N", 0.74, 740), ("1.1200u", 1.12, 1120), ("550.000n", 0.55, 550), ("1.12E-6", 1.12, 1120),
])
def test_kit_units(text, um, nm):
    cell = parses(cell_text(base(f"MN1 Y A VSS VSS sg13_lv_nmos m=1 w={text} l=130.00n ng=1")))
    instance = cell.instances[-1]
    print(f"  w={text} -> {instance.w!r} um")
    assert instance.w == um and instance.finger_w == um and instance.l == 0.13
    assert instance.w * 1000 == nm


def test_parameter_order_does_not_matter():
    orders = ["m=1 w=740.00n l=130.00n ng=1", "ng=1 l=130.00n w=740.00n m=1", "w=740.00n ng=1 m=1 l=130.00n"]
    shapes = {shape(parses(cell_text(base(f"MN1 Y A VSS VSS sg13_lv_nmos {order}"))).instances[-1])[2:] for order in orders}
    assert shapes == {(0.74, 0.13, 1, 0.74)}


def test_cli_lists_m_instances():
    print("running the command on good_cdl.cdl")
    result = subprocess.run([sys.executable, "-m", "spandiff.netlist", str(CASES / "good_cdl.cdl")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 6
    assert lines[0] == "MM1 sg13_lv_nmos d=OUTN g=INP s=tail b=VSS w=4 l=0.13 ng=2 finger_w=2"
    assert lines[5] == "XR1 rppd 1=OUTP 2=OUTN bn=VDD w=1 l=3.4 ng=1 finger_w=1"


def test_cdl_writer_output_reads_back():
    text = cell_text("XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1\nXM2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1")
    cell = parses(text)
    back = parse_netlist(write_cdl(cell, "test"), "back.cdl")
    assert [i.name for i in back.instances] == ["MM1", "MM2"]
    assert [shape(i) for i in back.instances] == [shape(i) for i in cell.instances]
    assert back.directions == {port: direction(cell, port) for port in cell.ports}


def test_cdl_writer_output_of_the_buffer_reads_back():
    cell = read_netlist(ROOT / "cells" / "cml_buf_1.spice")
    back = parse_netlist(write_cdl(cell, "test"), "cml_buf_1.cdl")
    assert [shape(i) for i in back.instances] == [shape(i) for i in cell.instances]


@pytest.mark.parametrize("line, words", [
    ("RR1 VDD Y $[rppd] w=1u l=3.4u b=0", "R instance needs one $SUB=NET and one $[MODEL]"),
    ("RR1 VDD Y $SUB=VDD w=1u l=3.4u b=0", "R instance needs one $SUB=NET and one $[MODEL]"),
    ("RR1 VDD Y $SUB=VDD $[rppd] $SUB=VDD w=1u l=3.4u", "R instance needs one $SUB=NET and one $[MODEL]"),
    ("RR1 VDD $SUB=VDD Y $[rppd] w=1u l=3.4u", "R instance does not parse"),
    ("RR1 VDD Y $SUB=VDD $[rhigh] w=1u l=3.4u", "unknown device rhigh"),
    ("RR1 VDD $SUB=VDD $[rppd] w=1u l=3.4u", "rppd takes 3 pins"),
])
def test_bad_r_lines(line, words):
    fails(cell_text("XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1\n" + line), 4, "RR1", words)


def test_r_line_reads_as_rppd():
    cell = parses(cell_text("XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1\nRR1 VDD Y $SUB=VDD $[rppd] m=1 w=1u l=3.4u b=0"))
    resistor = cell.instances[1]
    assert (resistor.device, resistor.pins, resistor.w, resistor.l) == ("rppd", {"1": "VDD", "2": "Y", "bn": "VDD"}, 1.0, 3.4)


@pytest.mark.parametrize("cell", sorted(KIT_SIZES))
def test_kit_cdl_reads_with_the_kit_sizes(cell, tmp_path):
    block = list(kit_subcircuit(cell))
    words = block[0].split()
    assert words[-2:] == ["VDD", "VSS"], block[0]
    block[0] = " ".join([".SUBCKT", f"kit_sized_{cell}"] + words[2:-2] + ["VBN", "VDD", "VSS"])
    path = tmp_path / f"kit_sized_{cell}.cdl"
    path.write_text(f"* kit_sized_{cell}: sg13g2_{cell} with a VBN port\n" + "\n".join(block) + "\n", encoding="utf-8")
    print(f"reading {path.name} ({len(block)} lines from the kit)")

    read = read_netlist(path, limits=LIMITS, frame=("VBN", "VDD", "VSS"))
    assert read.name == f"kit_sized_{cell}" and read.ports[-3:] == ["VBN", "VDD", "VSS"]
    sizes = {i.name: (i.device, i.w) for i in read.instances}
    print(f"  {sizes}")
    assert sizes == KIT_SIZES[cell]
    assert {(i.l, i.ng, i.finger_w == i.w) for i in read.instances} == {(0.13, 1, True)}
    assert set(read.directions) == set(read.ports) - {"VBN"}
    assert read.directions["VDD"] == read.directions["VSS"] == "B"
