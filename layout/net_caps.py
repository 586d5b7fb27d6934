"""Total extracted capacitance on named nets of a SPICE netlist, in fF."""

import argparse
import math
import re
import sys
from collections import defaultdict

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18, "": 1.0}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa]?)f?", re.IGNORECASE)


class NetlistError(Exception):
    """A netlist that cannot be read or summed."""


def spice_value(text):
    """Return the number a SPICE value such as 1.3f, 0.2p, 2e-15 or 1meg stands for."""
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"not a SPICE value: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(text):
    """Yield (line number, line) with continuation lines joined and comments dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    yield from lines


def net_caps(text):
    """Return the capacitance (F) on every net with a capacitor and the set of every net seen."""
    caps = defaultdict(float)
    nets = set()
    capacitors = 0
    for number, line in logical_lines(text):
        fields = line.split()
        kind = fields[0][0].lower()
        words = [word.lower() for word in fields if "=" not in word]

        # Ports, and the terminals of devices other than capacitors
        if kind == ".":
            if words[0] == ".subckt":
                nets.update(words[2:])
            continue
        if kind != "c":
            nets.update(words[1:-1])
            continue

        # Capacitors: name, two nets and a value, nothing else
        try:
            if len(fields) != 4:
                raise ValueError(f"{len(fields)} fields where a capacitor has 4")
            farads = spice_value(fields[3])
            if not math.isfinite(farads) or farads < 0:
                raise ValueError(f"value {fields[3]} is not a capacitance")
        except ValueError as error:
            raise NetlistError(f"line {number}: cannot read capacitor {line!r}: {error}") from None
        first, second = fields[1].lower(), fields[2].lower()
        if first == second:
            raise NetlistError(f"line {number}: capacitor {fields[0]} has both ends on {fields[1]}")
        caps[first] += farads
        caps[second] += farads
        nets.update((first, second))
        capacitors += 1

    if capacitors == 0:
        raise NetlistError("no capacitors in the netlist")
    return caps, nets


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted SPICE netlist")
    parser.add_argument("nets", nargs="+", help="net names, in any case")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as stream:
            text = stream.read()
    except OSError as error:
        sys.exit(f"net_caps: cannot read {args.netlist}: {error.strerror}")
    try:
        caps, nets = net_caps(text)
    except NetlistError as error:
        sys.exit(f"net_caps: {args.netlist}: {error}")

    missing = [name for name in args.nets if name.lower() not in nets]
    if missing:
        sys.exit(f"net_caps: {args.netlist}: no net named {', '.join(missing)}")
    for name in args.nets:
        print(f"{name}_ff = {caps[name.lower()] * 1e15:.3f}")


if __name__ == "__main__":
    main()
