# Scratch configuration for the measured corners

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

from spandiff.char.spice import CharError, load_corners, read_toml
from spandiff.output import write_together

NAME = "spandiff-measured"
LIMITS = "spandiff.limits.toml"
BARE_KEY = re.compile(r"^[A-Za-z0-9_-]+$")


def value_text(value):
    """Return a TOML value for a string, a number, a boolean, or an array or inline table of them."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key_text(key)} = {value_text(item)}" for key, item in value.items()) + "}"
    raise CharError(f"cannot write the value {value!r} into a limits file")


def key_text(key):
    return key if BARE_KEY.match(key) else json.dumps(key)


def corner_table(entry):
    return "\n".join(["[[corner]]"] + [f"{key_text(key)} = {value_text(value)}" for key, value in entry.items()])


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise CharError(f"{path}: no such file")


def scratch_limits(limits, measured):
    """Return the text of the locked limits file followed by each measured corner beyond it, and those
    corners' names."""
    corners = load_corners(limits, measured)
    beyond = [corner["name"] for corner in corners if not corner["locked"]]
    if not beyond:
        raise CharError(f"every corner of {measured} is locked in {limits}, and {measured} can go")
    entries = {entry["name"]: entry for entry in read_toml(measured)["corner"]}

    text = read_text(limits)
    if not text.endswith("\n"):
        text += "\n"
    text += f"\n# Measured beyond the lock, from {measured}\n"
    text += "\n\n".join(corner_table(entries[name]) for name in beyond) + "\n"
    return text, beyond


def scratch_config(config, limits, include):
    """Return the configuration's text with its include line of limits pointing at include, and its name set."""
    text = read_text(config)
    wanted = f'include = "{limits}"'
    lines = text.splitlines(keepends=True)
    found = [number for number, line in enumerate(lines) if line.strip() == wanted]
    if len(found) != 1:
        raise CharError(f"{config}: the line {wanted} is there {len(found)} times, not once")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{config}: {error}")
    if data.get("include") != limits:
        raise CharError(f"{config}: the line {wanted} is not at the top level")
    if "name" in data:
        raise CharError(f"{config} sets name = {data['name']!r} already, and the scratch configuration needs its own")
    number = found[0]
    ending = lines[number][len(lines[number].rstrip("\r\n")):] or "\n"
    lines[number] = f"include = {json.dumps(include)}{ending}name = {json.dumps(NAME)}{ending}"
    return "".join(lines)


def write(limits, measured, config, out):
    """Write the scratch limits file and configuration into out, both or neither; return their paths and the
    corners beyond the lock."""
    out = Path(out)
    limits_path = out / LIMITS
    limits_text, beyond = scratch_limits(limits, measured)
    targets = {limits_path: limits_text,
               out / f"{NAME}.toml": scratch_config(config, limits, limits_path.as_posix())}

    write_together(targets)
    return list(targets), beyond


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spandiff.char.measured",
                                     description="Write a scratch limits file and configuration that add the "
                                                 "measured corners to the locked ones, for signoff run.")
    parser.add_argument("--limits", default="signoff/spandiff.limits.toml", help="the locked limits file")
    parser.add_argument("--measured", default="signoff/measured_corners.toml",
                        help="corners measured beyond the lock")
    parser.add_argument("--config", default="signoff/spandiff.toml",
                        help="configuration whose include line names the limits file")
    parser.add_argument("--out", default="build/measured", help="folder for the two scratch files")
    options = parser.parse_args(argv)
    try:
        written, beyond = write(options.limits, options.measured, options.config, options.out)
    except CharError as error:
        print(f"measured: FAIL {error}")
        return 1
    print(f"measured: wrote {written[0]} with {', '.join(beyond)} beyond the lock, and {written[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
