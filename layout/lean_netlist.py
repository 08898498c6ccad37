#!/usr/bin/env python3
"""Write the array's extracted netlist without its shorted dummies, for the whole-circuit benches.

The 68 dummies of the ring have drain, gate, source and body on vdd: they carry no current and their
junctions and gate lie between vdd and itself, but ngspice still evaluates each one at every time step
(fullscale at tt: 96 s of CPU time without them against 109 s, the same full scale to the last digit).
Every other line of Magic's netlist, its capacitors included, is kept as it is. signoff's LVS drops
shorted dummies too, so the netlist still matches the schematic.
Usage: python3 layout/lean_netlist.py build/extracted/lierz_array.spice build/extracted/lierz_array_lean.spice
"""
import sys


def shorted(line):
    # X<name> d g s b <model> ...: a kit MOS with its four terminals on one net
    words = line.split()
    return len(words) > 5 and words[0][0] in "Xx" and "fet" in words[5] and len(set(words[1:5])) == 1


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: lean_netlist.py EXTRACTED.spice LEAN.spice")
    lines = open(argv[0]).read().split("\n")
    if not any(line.lower().startswith(".subckt lierz_array ") for line in lines):
        sys.exit(f"lean_netlist.py: {argv[0]} holds no lierz_array subcircuit")
    if any(line.startswith("+") for line in lines):
        sys.exit(f"lean_netlist.py: {argv[0]} has continuation lines, which this script does not read")
    kept = [line for line in lines if not shorted(line)]
    dropped = len(lines) - len(kept)
    if dropped == 0:
        sys.exit(f"lean_netlist.py: no shorted dummy in {argv[0]}")
    kept.insert(1, f"* written by layout/lean_netlist.py from {argv[0]}: {dropped} shorted dummies dropped")
    open(argv[1], "w").write("\n".join(kept))
    print(f"lean_netlist.py: {dropped} shorted dummies dropped, {argv[1]} written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
