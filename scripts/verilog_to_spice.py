#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# verilog_to_spice.py    Gate netlist to a SPICE subcircuit
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}

# Pins that may be left open, because they are outputs of the kit's cells
OUTPUT_PINS = {"Q", "Q_N", "X", "Y", "HI", "LO", "COUT", "SUM", "GCLK"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit subcircuits
# ------------------------------------------------------------------------------

def read_kit_ports(path):
    ports = {}
    lines = Path(path).read_text().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            words = line.split()
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                words += lines[index][1:].split()
            pins = [word for word in words[2:] if "=" not in word]
            ports[words[1]] = pins
        index += 1
    return ports


# ------------------------------------------------------------------------------
# Structural Verilog
# ------------------------------------------------------------------------------

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def net_name(expression):
    expression = expression.strip()
    if re.fullmatch(r"\d+'[bhdo][0-9a-fA-FxXzZ_]+", expression):
        raise NetlistError(f"constant {expression} left in the netlist (tie cells expected)")
    match = re.fullmatch(rf"({IDENTIFIER})\s*(?:\[(\d+)\])?", expression)
    if not match:
        raise NetlistError(f"connection not understood: {expression}")
    name = match.group(1).lstrip("\\")
    if match.group(2) is not None:
        name = f"{name}[{match.group(2)}]"
    return name


def parse_module(text, module):
    text = strip_comments(text)
    match = re.search(rf"\bmodule\s+{module}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if not match:
        raise NetlistError(f"module {module} not found")
    body = match.group(2)

    directions = {}
    for statement in body.split(";"):
        statement = statement.strip()
        head = re.match(r"(input|output|inout)\b(.*)", statement, flags=re.S)
        if head:
            words = head.group(2).replace("wire", " ").strip()
            if "[" in words:
                raise NetlistError(f"bus port not supported: {statement}")
            for name in words.split(","):
                directions[name.strip()] = head.group(1)

    instances = []
    aliases = []
    for statement in re.split(r";", body):
        statement = " ".join(statement.split())
        if not statement or re.match(r"(input|output|inout|wire|reg)\b", statement):
            continue
        assign = re.fullmatch(r"assign (.+?) = (.+)", statement)
        if assign:
            aliases.append((net_name(assign.group(1)), net_name(assign.group(2))))
            continue
        cell = re.fullmatch(rf"({IDENTIFIER}) ({IDENTIFIER}) \((.*)\)", statement)
        if not cell:
            raise NetlistError(f"statement not understood: {statement[:80]}")
        pins = {}
        for pin, expression in re.findall(rf"\.({IDENTIFIER})\s*\(([^()]*)\)", cell.group(3)):
            if expression.strip():
                pins[pin] = net_name(expression)
        instances.append((cell.group(1), cell.group(2).lstrip("\\"), pins))
    return directions, instances, aliases


# ------------------------------------------------------------------------------
# Net names
# ------------------------------------------------------------------------------

def merge_aliases(aliases, directions):
    parent = {}

    def find(name):
        while parent.get(name, name) != name:
            name = parent[name]
        return name

    for left, right in aliases:
        left_root, right_root = find(left), find(right)
        if left_root == right_root:
            continue
        if left_root in directions and right_root in directions:
            raise NetlistError(f"ports {left_root} and {right_root} are shorted (buffer expected)")
        if right_root in directions:
            left_root, right_root = right_root, left_root
        parent[right_root] = left_root
    return find


def spice_net(name, port_map):
    if name in port_map:
        return port_map[name]
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
    # Yosys numbers its own nets (_01_), and a bare number could read as ground
    if not name[:1].isalpha():
        name = "n" + name
    return name


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def convert(verilog, kit_spice, module, ports, origin, async_set_nets=()):
    kit_ports = read_kit_ports(kit_spice)
    directions, instances, aliases = parse_module(Path(verilog).read_text(), module)
    find = merge_aliases(aliases, directions)

    port_map = {}
    subckt_ports = []
    for entry in ports:
        spice_name, _, verilog_name = entry.partition("=")
        verilog_name = verilog_name or spice_name
        subckt_ports.append(spice_name)
        if spice_name in ("VDD", "VSS"):
            continue
        if verilog_name not in directions:
            raise NetlistError(f"port {verilog_name} is not a port of {module}")
        port_map[verilog_name] = spice_name
    missing = set(directions) - set(port_map)
    if missing:
        raise NetlistError(f"ports without a subcircuit pin: {sorted(missing)}")

    lines = []
    drivers = {}
    spice_names = {}
    for cell, name, pins in instances:
        if cell not in kit_ports:
            raise NetlistError(f"cell {cell} ({name}) has no subcircuit in {kit_spice}")
        nodes = []
        for pin in kit_ports[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in pins:
                net = find(pins[pin])
                node = spice_net(net, port_map)
                if spice_names.setdefault(node, net) != net:
                    raise NetlistError(f"nets {net} and {spice_names[node]} both map to {node}")
                nodes.append(node)
                if pin in OUTPUT_PINS:
                    drivers[net] = (cell, set(pins))
            elif pin in OUTPUT_PINS:
                nodes.append(spice_net(f"open_{name}_{pin}", {}))
            else:
                raise NetlistError(f"input {pin} of {name} ({cell}) is not connected")
        unknown = set(pins) - set(kit_ports[cell])
        if unknown:
            raise NetlistError(f"{name} ({cell}) connects pins the kit does not have: {sorted(unknown)}")
        instance = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        lines.append(f"X{instance} {' '.join(nodes)} {cell}")

    for net in async_set_nets:
        cell, pins = drivers.get(find(net), (None, set()))
        if cell is None or "SET_B" not in pins:
            raise NetlistError(f"{net} is not driven by a flip-flop with asynchronous set (found {cell})")

    header = [
        f"* Generated by scripts/verilog_to_spice.py from {origin}; do not edit.",
        f"* {len(lines)} sky130_fd_sc_hd instances, ports in the order of {Path(kit_spice).name}",
        "",
        f".subckt {module} {' '.join(subckt_ports)}",
    ]
    return "\n".join(header + lines + [".ends", ""])


def main():
    parser = argparse.ArgumentParser(description="Write a gate netlist as a SPICE subcircuit of kit cells")
    parser.add_argument("verilog")
    parser.add_argument("output")
    parser.add_argument("--kit-spice", required=True)
    parser.add_argument("--module", required=True)
    parser.add_argument("--ports", nargs="+", required=True, help="SPICE=verilog pairs in subcircuit order")
    parser.add_argument("--origin", default=None)
    parser.add_argument("--async-set", nargs="*", default=[], help="nets that must come from an async-set flip-flop")
    args = parser.parse_args()

    try:
        text = convert(args.verilog, args.kit_spice, args.module, args.ports,
                       args.origin or args.verilog, args.async_set)
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
