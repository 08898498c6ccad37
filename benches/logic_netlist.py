#!/usr/bin/env python3
"""Writes the synthesised logic as the kit's transistor-level cells, for the power bench.

Reads the gate-level netlist that Yosys writes (build/logic/lierz_logic.v, sky130_fd_sc_hd cells) and
writes one .subckt of sky130_fd_sc_hd__* instances, each with the kit's SPICE port order (read from the
kit's sky130_fd_sc_hd.spice); VPWR and VPB go to vdd, VGND and VNB to vss. The kit's cells themselves are
not copied: a deck includes the kit's file, or signoff supplies them.

Ports of the subcircuit: vdd vss clk rst_n mode d0..d7 b0..b34 r0..r34.
The netlist has no clock tree: its clk pin is every flip-flop's clock, so a bench puts the clock root
in front of it (a kit clkbuf_8, as benches/logic.inc loads ckl).
Usage: python3 benches/logic_netlist.py NETLIST.v KIT.spice OUT.spice
"""
import re
import sys

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_ports(path):
    """Port order of every sky130_fd_sc_hd cell in the kit's SPICE file."""
    ports, text = {}, open(path).read().replace("\n+", " ")
    for match in re.finditer(r"(?im)^\.subckt\s+(sky130_fd_sc_hd__\w+)\s+([^\n]*)$", text):
        ports[match[1]] = [word for word in match[2].split() if "=" not in word]
    return ports


def net_name(text):
    """A Verilog net (b[3], \\lfsr[6] , _077_) as a SPICE node name (b3, lfsr_6, n077)."""
    text = text.strip().lstrip("\\").strip()
    if re.fullmatch(r"[bdr]\[\d+\]", text):
        return text[0] + text[2:-1]
    if re.fullmatch(r"_\d+_", text):
        return "n" + text[1:-1]
    if re.fullmatch(r"1'[bh]?0|1'[bh]?1", text):
        raise ValueError(f"constant {text} in the netlist: Yosys' hilomap should have tied it to a conb cell")
    return re.sub(r"[^\w]", "_", text).strip("_")


def convert(netlist, kit):
    text = re.sub(r"/\*.*?\*/", "", open(netlist).read(), flags=re.S)
    module = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if not module or module[1] != "lierz_logic":
        raise ValueError(f"{netlist}: no module lierz_logic")
    body = module[3]
    if re.search(r"^\s*assign\b", body, re.M):
        raise ValueError(f"{netlist}: assign statements left (Yosys' insbuf should have made them buffers)")
    ports = kit_ports(kit)
    lines, count = [], 0
    for cell, name, pins in re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", body, re.S | re.M):
        if cell not in ports:
            raise ValueError(f"{netlist}: {cell} is not in {kit}")
        conn = {pin: net_name(net) for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", pins)}
        nodes = []
        for port in ports[cell]:
            if port in POWER:
                nodes.append(POWER[port])
            elif port in conn and conn[port]:
                nodes.append(conn[port])
            else:
                nodes.append(f"nc_{net_name(name)}_{port.lower()}")  # an unused output (Q_N, LO)
        lines.append(f"x{net_name(name)} {' '.join(nodes)} {cell}")
        count += 1
    # Every instance line of the body must have been read.
    if count != len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s", body, re.M)):
        raise ValueError(f"{netlist}: some cell instances were not read")
    pins = ["vdd", "vss", "clk", "rst_n", "mode"] + [f"d{k}" for k in range(8)]
    pins += [f"b{j}" for j in range(35)] + [f"r{j}" for j in range(35)]
    head = ["* lierz_logic as the kit's transistor-level cells: written by benches/logic_netlist.py",
            f"* from {netlist}; {count} cells. The kit's sky130_fd_sc_hd SPICE file supplies the cells.",
            ".subckt lierz_logic " + pins[0]]
    for k in range(1, len(pins), 16):
        head.append("+ " + " ".join(pins[k:k + 16]))
    return "\n".join(head + lines + [".ends lierz_logic", ""])


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    out = convert(argv[0], argv[1])
    with open(argv[2], "w") as handle:
        handle.write(out)


if __name__ == "__main__":
    main(sys.argv[1:])
