# spandiff command line

import argparse
import sys
import time
from pathlib import Path

from spandiff.array import compose, is_array
from spandiff.cdl import write_cdl
from spandiff.cell import build_layout, to_gds
from spandiff.geometry import BuildError
from spandiff.lef import write_lef
from spandiff.netlist import NetlistError
from spandiff.output import write_together
from spandiff.rules import RuleError, load_rules
from spandiff.template import TemplateError, load_template

GENERATOR = "spandiff build"

# Errors that refuse a netlist with one message; any other exception is a fault of spandiff
REFUSALS = (BuildError, NetlistError, RuleError, TemplateError, OSError)


def build(path, out, rules_path=None, template_path=None):
    start = time.monotonic()
    rules = load_rules(rules_path)
    template = load_template(template_path, rules)
    array = is_array(path)
    layout = compose(path, rules, template) if array else build_layout(path, rules, template)
    library = to_gds(layout)
    lef = write_lef(layout, template, GENERATOR)

    # write the views only once every one of them is made; an array's schematic is its netlist,
    # and its LEF stays apart from the committed views of the cells
    targets = {out / "gds" / f"{layout.name}.gds": library.write_gds,
               out / ("array" if array else "lef") / f"{layout.name}.lef": lef}
    if not array:
        targets[out / "cdl" / f"{layout.name}.cdl"] = write_cdl(layout.netlist, GENERATOR)
    write_together(targets)
    elapsed = time.monotonic() - start
    print(f"spandiff: {layout.name} {layout.width / 1000:.2f} x {layout.height / 1000:.2f} um, "
          f"{len(layout.rects)} shapes, {elapsed:.2f} s")
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spandiff")
    commands = parser.add_subparsers(dest="command", required=True)
    builder = commands.add_parser("build", help="draw cells from their netlists")
    builder.add_argument("netlists", nargs="+", type=Path)
    builder.add_argument("--out", type=Path, default=Path("build"))
    builder.add_argument("--rules", type=Path)
    builder.add_argument("--template", type=Path)
    args = parser.parse_args(argv)

    status = 0
    for path in args.netlists:
        try:
            build(path, args.out, args.rules, args.template)
        except REFUSALS as error:
            print(f"spandiff: {path}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
