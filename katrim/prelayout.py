"""Pre-layout netlist of the comparator: the schematic with the extracted capacitor array in place of its
schematic, so that the trim banks carry their plates before the comparator is laid out."""

import argparse
import re
import sys
from pathlib import Path


class NetlistError(RuntimeError):
    """A netlist lacks the subcircuit asked for, holds it twice, or the two views disagree on its ports."""


def joined(text):
    """Lines with SPICE continuations joined, so that a subcircuit's ports read as one line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(lines, name):
    """Start and end index of the one definition of name, and its ports."""
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)]
    if not starts:
        raise NetlistError(f"no subcircuit {name}")
    if len(starts) > 1:
        raise NetlistError(f"subcircuit {name} is defined {len(starts)} times")

    start = starts[0]
    for end in range(start + 1, len(lines)):
        if re.match(r"\.ends\b", lines[end], re.I):
            return start, end, lines[start].split()[2:]
        if re.match(r"\.subckt\b", lines[end], re.I):
            break
    raise NetlistError(f"subcircuit {name} has no .ends")


def merged(body):
    """Device lines with each set of identical parallel fingers given as one device with m.

    Magic extracts one device a switch finger, and the 63 fingers of a bank nearly doubled the time of every bench.
    Only fingers whose nets, model and every parameter agree are merged, which simulates the same."""
    groups = {}
    kept = []
    for line in body:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or any(field.lower().startswith(("m=", "mult=")) for field in fields):
            kept.append(line)
            continue
        key = (tuple(fields[1:6]), tuple(sorted(fields[6:])))
        if key in groups:
            groups[key][1] += 1
        else:
            groups[key] = [len(kept), 1]
            kept.append(line)
    for index, count in groups.values():
        if count > 1:
            kept[index] = f"{kept[index]} m={count}"
    return kept


def replace(schematic, extracted, name):
    """The schematic netlist with the definition of name taken from the extracted netlist."""
    lines = joined(schematic)
    start, end, ports = subcircuit(lines, name)
    drawn = joined(extracted)
    drawn_start, drawn_end, drawn_ports = subcircuit(drawn, name)
    if ports != drawn_ports:
        raise NetlistError(f"{name} has ports {' '.join(ports)} in the schematic but {' '.join(drawn_ports)} extracted")
    body = [drawn[drawn_start]] + merged(drawn[drawn_start + 1:drawn_end]) + [".ends"]
    return "\n".join(lines[:start] + body + lines[end + 1:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("extracted", type=Path, help="the extracted array, named after its cell")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text = replace(args.schematic.read_text(), args.extracted.read_text(), args.extracted.stem)
    except (OSError, NetlistError) as error:
        print(f"pre-layout netlist not written: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"wrote {args.output} with the extracted {args.extracted.stem}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
