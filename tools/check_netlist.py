#!/usr/bin/env python3
"""Check that xschem's netlist of a cell has the source's ports, in order, and every device of it.

A drawn cell's schematic is its own source, so its netlist is only checked against the pin order
of its symbol (cells/NAME.sym).
"""

import re
import sys


def cell(text):
    text = "\n".join(line for line in text.splitlines() if not line.startswith("*"))
    lines = re.sub(r"'[^']*'", "x", text.replace("\n+", " ")).splitlines()
    header = next((line.split() for line in lines if line.lower().startswith(".subckt")), None)
    devices = {line.split()[0].lower(): line.split()[1:] for line in lines if line and line[0] not in "*.+"}
    return header, devices


def symbol_pins(text):
    return re.findall(r"(?m)^B 5 \S+ \S+ \S+ \S+ \{[^}]*\bname=(\S+)", text)


def check_ports(symbol, netlist):
    want = symbol_pins(open(symbol).read())
    have_header, _ = cell(open(netlist).read())
    have = have_header[2:] if have_header else None
    if have != want:
        sys.exit(f"{netlist}: ports {have} differ from the pins of {symbol}: {want}")


def main(source, netlist):
    if source.endswith(".sym"):
        check_ports(source, netlist)
        return
    want_header, want = cell(open(source).read())
    have_header, have = cell(open(netlist).read())
    problems = []
    if have_header != want_header:
        problems.append(f"ports differ: {have_header} against {want_header}")
    for name, words in want.items():
        nets = [word for word in words if "=" not in word][:-1]
        got = [word for word in have.get(name, []) if "=" not in word][:-1]
        if name not in have:
            problems.append(f"{name} is missing")
        elif [net.lower() for net in got] != [net.lower() for net in nets]:
            problems.append(f"{name} is on {got}, not {nets}")
    problems += [f"{name} is not in the source" for name in have if name not in want]
    if problems:
        sys.exit(f"{netlist}: " + "; ".join(problems))


if __name__ == "__main__":
    main(*sys.argv[1:])
