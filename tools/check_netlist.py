#!/usr/bin/env python3
"""Check that xschem's netlist of a cell has the source's ports, in order, and every device of it."""

import re
import sys


def cell(text):
    text = "\n".join(line for line in text.splitlines() if not line.startswith("*"))
    lines = re.sub(r"'[^']*'", "x", text.replace("\n+", " ")).splitlines()
    header = next((line.split() for line in lines if line.lower().startswith(".subckt")), None)
    devices = {line.split()[0].lower(): line.split()[1:] for line in lines if line and line[0] not in "*.+"}
    return header, devices


def main(source, netlist):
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
