#!/usr/bin/env python3
"""Write the estimated wire loads of the core's schematic from the drawn core's extraction.

    wireloads.py EXTRACTED CORE_TCL [--threshold FF] [--root DIR]

reads the flat extracted core (build/layout/core_ext.spice) and the placement table of the drawn
core (layout/core.tcl, which names each instance's pins and nets), and writes the Cwire lines of
spice/core.spice and spice/coa.spice (after their line "* WIRE LOADS"), of cells/servo.cir (the
same) and the Cwire capacitors of cells/doccii.sch and cells/cmfb.sch (below their drawing).

Every extracted capacitor goes to the cell that owns its nets: a net inside an instance of doccii,
cmfb or servo is that cell's, a net inside a COA (C1_G, XP1.TRIMC) is the COA's, and the rest are
the core's; a net that is one of an instance's pins takes that pin's name there. A coupling of at
least the threshold between two nets of one cell stays a coupling; the rest, and every capacitor
to a supply, goes to VSS on each end in its own cell. A cell drawn several times takes the mean
over its instances. The build keeps every Cwire line out of the netlist that LVS compares.
With --root, the files under DIR are rewritten instead (make check-wireloads).
"""

import argparse
import collections
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from model import number  # noqa: E402
from stab import read_cells  # noqa: E402

SUPPLIES = ("VDD", "VSS")
SPICE_TARGETS = {"core": "spice/core.spice", "coa": "spice/coa.spice", "servo": "cells/servo.cir"}
SCHEMATIC_TARGETS = {"doccii": "cells/doccii.sch", "cmfb": "cells/cmfb.sch"}
MARK = "* WIRE LOADS"
NOTE = ("* written by tools/wireloads.py (make wireloads) from the drawn core's extraction: the\n"
        "* estimated wire loads of the schematic, kept out of LVS; generated, not typed")
SCH_NOTE = ("WIRE LOADS: written by tools/wireloads.py (make wireloads) from the drawn core's extraction,\n"
            "the estimated wire loads of the schematic, kept out of LVS; generated, not drawn by hand")


def instances(core_tcl):
    """instance -> (cell, {net: pin}) from the placement table of layout/core.tcl"""
    text = open(core_tcl).read()
    table = text.split("set placed {", 1)[1]
    placed = {}
    for inst, cell, pins in re.findall(r"(X\w+)\s+(\w+)\s+[ab]\s+\{([^}]*)\}", table):
        words = pins.split()
        nets = {}
        for pin, net in zip(words[::2], words[1::2]):
            nets.setdefault(net, pin)
        placed[inst] = (cell, nets)
    return placed


def coa_instances():
    """COA number -> {core net: COA pin}, from the XCOA lines of spice/core.spice"""
    pins = read_cells(open("spice/coa.spice").read())["coa"]["ports"]
    found = {}
    for line in read_cells(open("spice/core.spice").read())["core"]["body"]:
        words = line.split()
        if re.match(r"XCOA\d$", words[0]):
            found[words[0][4:]] = dict(zip(words[1:1 + len(pins)], pins))
    return found


class Owner:
    def __init__(self, core_tcl):
        self.placed = instances(core_tcl)
        self.coa = coa_instances()

    def scope(self, net):
        """(cell, instance, local name) of a flat net, or None for an unnamed one"""
        if net.startswith("a_"):
            return None
        inst, dot, local = net.partition(".")
        if dot:
            cell = self.placed[inst][0]
            if cell == "coa_parts":
                return ("coa", inst[2:], local)
            return (cell, inst, local)
        coa = re.match(r"C(\d)_(\w+)$", net)
        if coa:
            return ("coa", coa.group(1), coa.group(2))
        return ("core", "", net)

    def pin(self, scope, net):
        """the name of flat net in the cell of scope, if it is one of its pins there"""
        cell, inst, _ = scope
        if cell == "coa":
            coa = re.match(r"C(\d)_(\w+)$", net)
            if coa and coa.group(1) == inst:
                return coa.group(2)
            return self.coa[inst].get(net)
        if cell == "core":
            return None
        return self.placed[inst][1].get(net)


def wire_loads(extracted, core_tcl, threshold):
    owner = Owner(core_tcl)
    pairs = collections.defaultdict(float)   # (cell, instance, net, net) -> F
    grounds = collections.defaultdict(float)  # (cell, instance, net) -> F
    pins = {}  # (cell, instance, pin) -> the flat net on that pin, for a coupling lifted into a cell
    for line in open(extracted):
        if not line.startswith("C"):
            continue
        _, a, b, size = line.split()[:4]
        farads = number(size)
        if a in SUPPLIES and b in SUPPLIES:
            continue
        ends = [(net, owner.scope(net)) for net in (a, b) if net not in SUPPLIES]
        if len(ends) == 1:
            net, scope = ends[0]
            if scope:
                grounds[scope] += farads
            continue
        (na, sa), (nb, sb) = ends
        if sa and sb and sa[:2] == sb[:2]:
            pairs[sa[:2] + tuple(sorted((sa[2], sb[2])))] += farads
            continue
        lifted = None
        for inner, other in ((sa, nb), (sb, na)):
            if inner and inner[0] != "core":
                pin = owner.pin(inner, other)
                if pin and pin != inner[2]:
                    lifted = inner[:2] + tuple(sorted((inner[2], pin)))
                    pins[inner[:2] + (pin,)] = other
                    break
        if lifted:
            pairs[lifted] += farads
            continue
        for scope in (sa, sb):
            if scope:
                grounds[scope] += farads
    count = collections.Counter()
    for scope in {key[:2] for key in list(pairs) + list(grounds)}:
        count[scope[0]] += 1
    couplings = collections.defaultdict(float)
    for (cell, _, x, y), farads in pairs.items():
        couplings[(cell, x, y)] += farads / count[cell]
    loads = collections.defaultdict(lambda: collections.defaultdict(float))
    for (cell, instance, x, y), farads in pairs.items():
        if couplings[(cell, x, y)] >= threshold:
            loads[cell][(x, y)] += farads / count[cell]
            continue
        # a small coupling goes to VSS on each end; a pin's end belongs to the net outside
        for net in (x, y):
            flat = pins.get((cell, instance, net))
            grounds[owner.scope(flat) if flat else (cell, instance, net)] += farads
    for (cell, _, x), farads in grounds.items():
        loads[cell][(x, "VSS")] += farads / count[cell]
    return loads


def lines(loads):
    out = []
    for (x, y), farads in sorted(loads.items(), key=lambda item: (item[0][1] != "VSS", item[0])):
        femto = round(farads * 1e15)
        if femto < 1:
            continue
        name = f"Cwire_{x}" if y == "VSS" else f"Cwire_{x}_{y}"
        out.append((name, x, y, femto))
    return out


def write_spice(path, cell_lines):
    text = open(path).read()
    head, mark, rest = text.partition(MARK)
    if not mark:
        raise SystemExit(f"{path}: no line '{MARK}'")
    ends = rest.index("\n.ends")
    body = "".join(f"{name} {x} {y} {femto}f\n" for name, x, y, femto in cell_lines)
    open(path, "w").write(head + MARK + "\n" + NOTE + "\n" + body.rstrip("\n") + rest[ends:])


def write_schematic(path, cell_lines):
    # the note spans lines, so it goes first
    text = re.sub(r"(?ms)^T \{WIRE LOADS.*?\{\}\n?", "", open(path).read())
    text = "\n".join(line for line in text.splitlines()
                     if not re.search(r"\{name=(Cwire_\w+|lw\d+)\b", line))
    ys = [float(y) for y in re.findall(r"(?m)^[CN] (?:\{[^}]*\} )?-?[0-9.]+ (-?[0-9.]+)", text)]
    xs = [float(x) for x in re.findall(r"(?m)^[CN] (?:\{[^}]*\} )?(-?[0-9.]+) ", text)]
    x0, y0 = min(xs), max(ys) + 400
    out = [text, f"T {{{SCH_NOTE}}} {x0:g} {y0 - 200:g} 0 0 0.4 0.4 {{}}"]
    label = 0
    for index, (name, x, y, femto) in enumerate(cell_lines):
        cx, cy = x0 + 250 * (index % 10), y0 + 200 * (index // 10)
        out.append(f"C {{capa.sym}} {cx:g} {cy:g} 0 0 {{name={name} m=1 value={femto}f}}")
        for net, py in ((x, cy - 30), (y, cy + 30)):
            label += 1
            out.append(f"C {{lab_pin.sym}} {cx:g} {py:g} 0 0 {{name=lw{label} sig_type=std_logic lab={net}}}")
    open(path, "w").write("\n".join(out) + "\n")


def write_all(loads, root):
    """Rewrite the wire loads of every file under root."""
    for cell, path in SPICE_TARGETS.items():
        write_spice(os.path.join(root, path), lines(loads.get(cell, {})))
    for cell, path in SCHEMATIC_TARGETS.items():
        write_schematic(os.path.join(root, path), lines(loads.get(cell, {})))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("extracted")
    parser.add_argument("core_tcl")
    parser.add_argument("--threshold", type=float, default=5, help="smallest coupling kept, fF")
    parser.add_argument("--root", default=".", help="folder holding the files to rewrite")
    options = parser.parse_args()
    loads = wire_loads(options.extracted, options.core_tcl, options.threshold * 1e-15)
    write_all(loads, options.root)
    for cell in sorted(set(loads) - set(SPICE_TARGETS) - set(SCHEMATIC_TARGETS)):
        print(f"wireloads.py: the nets of {cell} take no wire loads")


if __name__ == "__main__":
    main()
