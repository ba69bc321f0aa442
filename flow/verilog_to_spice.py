#!/usr/bin/env python3
"""Sequencer netlist for ngspice"""

import argparse
import collections
import os
import re
import sys

SUBCKT = "espalto_seq"
PORTS = ["vdd", "vss", "tick", "pd", "rst_n", "tm_strobe", "chop_en", "rrl_en", "atest_en"]
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}

# Kit cells that synthesis may use, with their output pins
CELLS = {
    "sky130_fd_sc_hd__inv_1": {"Y"},
    "sky130_fd_sc_hd__buf_2": {"X"},
    "sky130_fd_sc_hd__nand2_1": {"Y"},
    "sky130_fd_sc_hd__nor2_1": {"Y"},
    "sky130_fd_sc_hd__and2_1": {"X"},
    "sky130_fd_sc_hd__or2_1": {"X"},
    "sky130_fd_sc_hd__a21oi_2": {"Y"},
    "sky130_fd_sc_hd__dfrtp_1": {"Q"},
    "sky130_fd_sc_hd__conb_1": {"HI", "LO"},
}

WIRE_LOAD = "5f"
WIRE_LOAD_WIDE = "10f"
WIDE_FANOUT = 3


class NetlistError(Exception):
    pass


def kit_ports(path):
    """Port order of each allowed cell, from the kit's own SPICE."""
    text = re.sub(r"\n\+", " ", open(path).read())
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", text):
        if match[1] in CELLS:
            ports[match[1]] = match[2].split()
    missing = sorted(set(CELLS) - set(ports))
    if missing:
        raise NetlistError(f"{path} has no .subckt for {', '.join(missing)}")
    return ports


def net_name(word):
    """A SPICE node for a Verilog net or bit."""
    word = word.strip()
    if word.startswith("\\"):
        word = word[1:]
    if re.fullmatch(r"\d*'[bhdo][0-9a-fA-FxXzZ_]+", word):
        raise NetlistError(f"constant {word} in the netlist; synthesis must tie it with a kit cell")
    if not re.fullmatch(r"[A-Za-z_$][\w$]*(\[\d+\])?", word):
        raise NetlistError(f"cannot map the connection {word!r}")
    return re.sub(r"\[(\d+)\]", r"_\1", word).replace("$", "_")


def read_verilog(path):
    """Ports, instances and aliases of the one module in a Yosys netlist."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", open(path).read(), flags=re.S)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if len(modules) != 1 or modules[0][0] != SUBCKT:
        raise NetlistError(f"{path} must hold exactly the module {SUBCKT}")
    _, header, body = modules[0]

    directions = {}
    for kind, width, names in re.findall(r"\b(input|output|inout)\s*(\[[^\]]*\])?\s*([^;]+);", body):
        if width:
            raise NetlistError(f"port bus {width} {names.strip()} is not expected")
        for name in names.split(","):
            directions[name.strip()] = kind
    header_ports = [name.strip() for name in header.split(",")]
    if sorted(header_ports) != sorted(PORTS[2:]) or sorted(directions) != sorted(PORTS[2:]):
        raise NetlistError(f"module ports {header_ports} differ from {PORTS[2:]}")
    if "inout" in directions.values():
        raise NetlistError("inout ports are not expected")

    aliases = [tuple(map(net_name, pair)) for pair in re.findall(r"\bassign\s+(\S+)\s*=\s*(\S+)\s*;", body)]
    if len(aliases) != len(re.findall(r"\bassign\b", body)):
        raise NetlistError("an assign statement is more than a plain alias")

    instances = []
    for cell, name, pins in re.findall(r"^\s*(\S+)\s+(\S+)\s*\((.*?)\);", body, re.S | re.M):
        if cell in ("input", "output", "wire", "assign", "inout", "reg"):
            continue
        if cell not in CELLS:
            raise NetlistError(f"instance {name} is of {cell}, which is not among the mapped kit cells")
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", pins):
            if net.strip():
                connections[pin] = net_name(net)
        instances.append((name.lstrip("\\"), cell, connections))
    return directions, aliases, instances


def merge_aliases(aliases):
    """Map each aliased net to one name, a port where there is one."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = root(left), root(right)
        if a == b:
            continue
        if a in PORTS and b in PORTS:
            raise NetlistError(f"ports {a} and {b} are one net")
        if a in PORTS:
            parent[b] = a
        else:
            parent[a] = b
    return root


def build(verilog, kit_spice):
    ports = kit_ports(kit_spice)
    directions, aliases, instances = read_verilog(verilog)
    root = merge_aliases(aliases)

    drivers = collections.defaultdict(list)
    loads = collections.Counter()
    for name, direction in directions.items():
        if direction == "input":
            drivers[name].append("input port")
        else:
            loads[name] += 1

    lines = []
    for name, cell, connections in instances:
        unknown = set(connections) - set(ports[cell])
        if unknown:
            raise NetlistError(f"instance {name} of {cell} has pins {sorted(unknown)} that the kit cell lacks")
        nodes = []
        for pin in ports[cell]:
            if pin in SUPPLIES:
                if pin in connections:
                    raise NetlistError(f"instance {name} connects its supply pin {pin}")
                nodes.append(SUPPLIES[pin])
            elif pin in connections:
                net = root(connections[pin])
                nodes.append(net)
                if pin in CELLS[cell]:
                    drivers[net].append(f"{name}.{pin}")
                else:
                    loads[net] += 1
            elif pin in CELLS[cell]:
                nodes.append(f"{name}_{pin}_open")
            else:
                raise NetlistError(f"input {pin} of instance {name} ({cell}) is not connected")
        lines.append(f"x{name} {' '.join(nodes)} {cell}")

    nets = sorted(set(drivers) | set(loads))
    for net in nets:
        if len(drivers[net]) != 1:
            raise NetlistError(f"net {net} has {len(drivers[net])} drivers {drivers[net]}")
    for port in directions:
        if port not in nets:
            raise NetlistError(f"port {port} is connected to nothing")

    loads_lines = [f"Cw_{net} {net} vss {WIRE_LOAD_WIDE if loads[net] > WIDE_FANOUT else WIRE_LOAD}" for net in nets]
    used = collections.Counter(cell for _, cell, _ in instances)
    return lines, loads_lines, used, nets, loads


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="netlist of kit cells written by Yosys")
    parser.add_argument("spice", help="subcircuit to write")
    parser.add_argument("--kit-spice", default=os.path.expandvars(
        "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    args = parser.parse_args()

    try:
        print(f"verilog_to_spice: reading {args.verilog}")
        lines, loads_lines, used, nets, loads = build(args.verilog, args.kit_spice)
    except (NetlistError, OSError) as error:
        sys.exit(f"verilog_to_spice: {error}")

    for cell, count in sorted(used.items()):
        print(f"verilog_to_spice: {count:3d} {cell}")
    wide = sum(1 for net in nets if loads[net] > WIDE_FANOUT)
    print(f"verilog_to_spice: {sum(used.values())} cells, {len(nets)} nets, {wide} of them with fan-out above {WIDE_FANOUT}")

    text = [
        f"* {SUBCKT}, synthesised to kit cells",
        "",
        f".subckt {SUBCKT} {' '.join(PORTS)}",
        "",
        *lines,
        "",
        "* wire load estimates",
        f"* Every net gets {WIRE_LOAD}, and {WIRE_LOAD_WIDE} where it drives more than {WIDE_FANOUT} inputs.",
        *loads_lines,
        "",
        f".ends {SUBCKT}",
        "",
    ]
    with open(args.spice, "w") as out:
        out.write("\n".join(text))
    print(f"verilog_to_spice: wrote {args.spice}")


if __name__ == "__main__":
    main()
