#!/usr/bin/env python3
# cml_buf_1 operating-point study

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from spandiff.char.spice import CharError, figure_value, load_corners, ngspice_version  # noqa: E402

DECK = ROOT / "study" / "buf_op.sp"
CELL = ROOT / "cells" / "cml_buf_1.spice"
LIMITS = ROOT / "signoff" / "spandiff.limits.toml"
KIT = "ihp-sg13g2"

STATIC = ("tail_ua", "swing_v", "high_drop_v", "out_cm_v", "tail_vds_v", "tail_vdsat_v", "pair_vgs_v", "vbn_v", "load_ohm")
CROSSING = ("cross_tail_ua", "cross_out_cm_v", "cross_tail_vds_v", "cross_tail_vdsat_v", "cross_pair_vgs_v")
MIRROR = ("mirror_ratio", "finger_ratio", "length_ratio")
FIGURES = STATIC + CROSSING + MIRROR

# Study targets
VDSAT_MAX = 0.17
MIRROR_RATIO = 8.0
RATIO_TOLERANCE = 1e-4


StudyError = CharError


# Corners and limits

def _number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where} has no number {key} (found {value!r})")
    return float(value)


def load_limits(path=LIMITS):
    """Return the corners and the swing and tail windows of the limits file."""
    corners = [{"name": corner["name"], "mos": f"mos_{corner['process']}", "res": f"res_{corner['res']}",
                "vdd": corner["vdd"], "temp": corner["temp"]} for corner in load_corners(path)]

    data = tomllib.loads(Path(path).read_text())
    windows = {}
    specs = {spec.get("name"): spec for spec in data.get("spec", [])}
    for row, figure in (("buf_swing", "swing_v"), ("buf_tail", "tail_ua")):
        if row not in specs:
            raise StudyError(f"{path}: spec row {row} is missing")
        where = f"{path}: spec row {row}"
        windows[figure] = (_number(specs[row], "min", where), _number(specs[row], "max", where))
    return corners, windows


def corner_include(corner):
    return "\n".join([
        f"* {corner['name']}",
        f".lib cornerMOSlv.lib {corner['mos']}",
        f".lib cornerRES.lib {corner['res']}",
        f".param vdd={corner['vdd']:g}",
        f".temp {corner['temp']:g}",
        "",
    ])


# Simulator output

def parse_output(stdout, stderr):
    """Return the figures echoed by the deck, or raise on any error or missing figure."""
    lines = stdout.splitlines() + stderr.splitlines()
    errors = [line.strip() for line in lines if line.strip().lower().startswith("error")]
    if errors:
        raise StudyError("ngspice reported: " + "; ".join(errors))

    figures = {}
    for line in stdout.splitlines():
        tokens = line.split()
        if not tokens or tokens[0] != "figure":
            continue
        if len(tokens) != 3:
            raise StudyError(f"figure line does not parse: {line.strip()!r}")
        name, text = tokens[1], tokens[2]
        if name in figures:
            raise StudyError(f"figure {name} reported twice")
        figures[name] = figure_value(name, text)

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise StudyError("figures missing from the ngspice output: " + ", ".join(missing))
    return figures


# Targets

def judge(figures, windows):
    """Return one message for each target that the figures miss."""
    misses = []
    for name, (low, high) in windows.items():
        value = figures[name]
        if not low <= value <= high:
            misses.append(f"{name} {value:g} is outside {low:g} to {high:g}")

    for prefix in ("", "cross_"):
        vds, vdsat = figures[f"{prefix}tail_vds_v"], figures[f"{prefix}tail_vdsat_v"]
        if vdsat > VDSAT_MAX:
            misses.append(f"{prefix}tail_vdsat_v {vdsat:g} is above {VDSAT_MAX:g}")
        if vds <= vdsat:
            misses.append(f"{prefix}tail_vds_v {vds:g} is not above its Vdsat {vdsat:g}")

    expected = {"mirror_ratio": MIRROR_RATIO, "finger_ratio": 1.0, "length_ratio": 1.0}
    for name, target in expected.items():
        if abs(figures[name] - target) > RATIO_TOLERANCE * target:
            misses.append(f"{name} {figures[name]:g} is not {target:g}")
    return misses


# Runs

def run_corner(corner, ngspice, pdk_root):
    """Run the deck at one corner in a fresh folder and return its figures."""
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    for path in (spiceinit, DECK, CELL):
        if not path.is_file():
            raise StudyError(f"{path}: no such file")

    folder = Path(tempfile.mkdtemp(prefix=f"buf_op_{corner['name']}_"))
    shutil.copy(spiceinit, folder / ".spiceinit")
    shutil.copy(DECK, folder / DECK.name)
    shutil.copy(CELL, folder / CELL.name)
    (folder / "corner.inc").write_text(corner_include(corner))

    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", DECK.name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"{corner['name']}: ngspice did not run: {error} (run folder {folder})")
    (folder / "ngspice.out").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)

    if result.returncode != 0:
        raise StudyError(f"{corner['name']}: ngspice exited with {result.returncode} (run folder {folder})")
    try:
        figures = parse_output(result.stdout, result.stderr)
    except StudyError as error:
        raise StudyError(f"{corner['name']}: {error} (run folder {folder})")
    shutil.rmtree(folder)
    return figures


def report(figures):
    print(f"  {'figure':<20} {'value':>10}")
    for name in FIGURES:
        print(f"  {name:<20} {figures[name]:>10.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Operating point of cml_buf_1 at every corner of the limits file.")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable (default: ngspice)")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file with the corners")
    options = parser.parse_args(argv)

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise StudyError("PDK_ROOT is not set")
        corners, windows = load_limits(options.limits)
        print(f"buf_op: {ngspice_version(options.ngspice)}, {len(corners)} corners")

        misses = []
        for corner in corners:
            print(f"buf_op: running {corner['name']} ({corner['mos']}, {corner['res']}, "
                  f"{corner['vdd']:g} V, {corner['temp']:g} C)")
            figures = run_corner(corner, options.ngspice, pdk_root)
            report(figures)
            misses += [f"{corner['name']}: {miss}" for miss in judge(figures, windows)]
    except StudyError as error:
        print(f"buf_op: FAIL {error}")
        return 1

    for miss in misses:
        print(f"buf_op: MISS {miss}")
    print(f"buf_op: {'FAIL' if misses else 'PASS'}, {len(misses)} targets missed")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
