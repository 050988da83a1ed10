#!/usr/bin/env python3
"""Write each group of identical parallel MOS fingers of an extracted netlist as one device with m."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def parse_mos(line, number_of_line):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS line, or None for any other line."""
    words = line.split()
    models = [index for index, word in enumerate(words) if MOS.fullmatch(word)]
    if not words or not words[0][0] in "Xx" or not models:
        return None
    if models[0] != 5:
        raise NetlistError(f"line {number_of_line}: a MOS needs four nets before its model: {line.strip()[:80]}")
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"line {number_of_line}: expected name=value, found {word}")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"line {number_of_line}: the MOS {words[0]} has no {key}")
    return words[0], *words[1:5], words[5], parameters


def merge(lines, keep=()):
    """The netlist's lines with each group of identical parallel fingers written as one device
    with m = the group's size.

    Fingers are identical and parallel when model, gate, bulk, the pair of drain and source nets
    and every parameter agree, a finger drawn the other way round being compared after its
    drain and source areas are exchanged. m copies are exactly the fingers they replace in a
    nominal run, but they share one mismatch draw, so fingers on a net that starts with one of
    the prefixes in keep (a block whose matching counts) keep a line each."""
    drains, groups, out = {}, {}, []
    for number_of_line, line in enumerate(lines, start=1):
        device = parse_mos(line, number_of_line)
        if device is None:
            out.append([line.rstrip("\n")])
            continue
        name, drain, gate, source, bulk, model, parameters = device
        if "m" in parameters:
            raise NetlistError(f"line {number_of_line}: the MOS {name} has m already")
        place = (model.lower(), gate, bulk, frozenset((drain, source)))
        first_drain = drains.setdefault(place, drain)
        if drain != first_drain:
            drain, source = source, drain
            parameters = {SWAPPED.get(key, key): value for key, value in parameters.items()}
        key = (place, tuple(sorted(parameters.items())))
        if key not in groups:
            groups[key] = {"lines": [], "head": [name, drain, gate, source, bulk, model], "parameters": parameters}
            out.append(groups[key]["lines"])
        groups[key]["lines"].append(line.rstrip("\n"))
    for group in groups.values():
        if len(group["lines"]) > 1 and not any(net.startswith(tuple(keep)) for net in group["head"][1:4]):
            fields = [f"{field}={value}" for field, value in group["parameters"].items()]
            group["lines"][:] = [" ".join([*group["head"], *fields, f"m={len(group['lines'])}"])]
    return [line for block in out for line in block]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--keep", action="append", default=[], metavar="PREFIX",
                        help="leave the fingers on nets that start with PREFIX apart")
    args = parser.parse_args(argv)
    try:
        if not args.source.is_file():
            raise NetlistError(f"{args.source}: no such netlist")
        lines = args.source.read_text(errors="replace").splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{args.source}: holds no .subckt")
        merged = merge(lines, args.keep)
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    note = f"* groups of parallel MOS fingers written with m by tools/merge_fingers.py, from {args.source}"
    args.target.write_text("\n".join([note, *merged]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
