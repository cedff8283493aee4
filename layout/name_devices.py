#!/usr/bin/env python3
"""Gives the devices of an extracted netlist the instance names of the schematic where the match is unique."""

import argparse
import sys
from pathlib import Path


class NamingError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def devices(lines, path):
    """(index, name, [d, g, s, b], model, params) of every four-terminal instance in the netlist's subckt."""
    found = []
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(words) >= 6 and "=" not in words[5]:
            found.append((index, words[0], words[1:5], words[5], words[6:]))
    if not found:
        raise NamingError(f"{path}: no devices")
    return found


def swapped(params):
    pairs = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    result = []
    for param in params:
        key, _, value = param.partition("=")
        result.append(f"{pairs.get(key.lower(), key)}={value}" if value else param)
    return result


def name_devices(schematic_text, extracted_text, schematic_path="schematic", extracted_path="extracted"):
    schematic = devices(logical_lines(schematic_text), schematic_path)
    lines = logical_lines(extracted_text)
    extracted = devices(lines, extracted_path)

    def key(terminals, model):
        drain, gate, source, bulk = terminals
        return (model.lower(), gate, bulk, frozenset((drain, source)))

    wanted = {}
    for _, name, terminals, model, _ in schematic:
        wanted.setdefault(key(terminals, model), []).append((name.lower(), terminals))
    claims = {}
    for index, name, terminals, model, params in extracted:
        if terminals[0] != terminals[2]:
            claims.setdefault(key(terminals, model), []).append((index, terminals, model, params))

    named = 0
    for group, members in claims.items():
        targets = wanted.get(group, [])
        if len(members) != 1 or len(targets) != 1:
            continue
        index, terminals, model, params = members[0]
        name, schematic_terminals = targets[0]
        if terminals[0] != schematic_terminals[0]:
            terminals = [terminals[2], terminals[1], terminals[0], terminals[3]]
            params = swapped(params)
        lines[index] = " ".join([name, *terminals, model, *params])
        named += 1
    return "\n".join(ordered_capacitors(lines)) + "\n", named, len(extracted)


def ordered_capacitors(lines):
    """The wiring capacitors sorted by their nets and renumbered. Magic writes them in an order that changes
    from run to run, and the simulator's roundoff follows the order, so the filter figures moved in their
    last digits between two extractions of the same layout."""
    slots, capacitors = [], []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 4 and words[0][:1] in "cC" and not words[0].startswith("*"):
            first, second = sorted(words[1:3])
            slots.append(index)
            capacitors.append((first, second, words[3]))
    result = list(lines)
    for number, (index, (first, second, value)) in enumerate(zip(slots, sorted(capacitors))):
        result[index] = f"C{number} {first} {second} {value}"
    return result


def main():
    parser = argparse.ArgumentParser(prog="name_devices.py")
    parser.add_argument("schematic")
    parser.add_argument("extracted")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        text, named, total = name_devices(Path(args.schematic).read_text(), Path(args.extracted).read_text(),
                                          args.schematic, args.extracted)
    except (OSError, NamingError) as error:
        print(f"name_devices: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"name_devices: {named} of {total} devices in {args.output} take their schematic names")
    return 0


if __name__ == "__main__":
    sys.exit(main())
