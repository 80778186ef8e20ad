#!/usr/bin/env python3
"""Mapped encoder netlist to a SPICE subcircuit of kit cells"""

import os
import re
import sys
from pathlib import Path

KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VPWR": "dvdd", "VPB": "dvdd", "VGND": "vss", "VNB": "vss"}
PORT_ORDER = ["dvdd", "vss", "clk", "rst_n", *(f"onehot{k}" for k in range(1, 32)), *(f"code{b}" for b in range(5))]


class NetlistError(Exception):
    pass


def kit_ports(path):
    ports = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    if not ports:
        raise NetlistError(f"no subcircuits in {path}")
    return ports


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def parse(text):
    """(module name, {port: (high, low) or None}, [(left, right)], [(cell, instance, {pin: net})])"""
    text = strip_comments(text)
    module = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise NetlistError("no module ... endmodule found")
    name, body = module[1], module[3]
    widths, ports = {}, [word.strip() for word in module[2].split(",") if word.strip()]
    assigns, instances = [], []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        declared = re.fullmatch(r"(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s*)?(\\?\S+)", statement)
        if declared:
            if declared[1] != "wire":
                high, low = int(declared[2] or 0), int(declared[3] or 0)
                widths[declared[4]] = (high, low) if declared[2] else None
            continue
        assigned = re.fullmatch(r"assign\s+(\S+)\s*=\s*(\S+)", statement)
        if assigned:
            assigns.append((assigned[1], assigned[2]))
            continue
        instance = re.fullmatch(r"(\w+)\s+(\\?\S+)\s*\((.*)\)", statement, re.S)
        if not instance:
            raise NetlistError(f"cannot read the statement: {statement[:80]}")
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", instance[3]))
        instances.append((instance[1], instance[2], pins))
    missing = [port for port in ports if port not in widths]
    if missing:
        raise NetlistError(f"ports without a direction: {missing}")
    return name, widths, assigns, instances


def node_name(net, widths):
    net = net.strip().lstrip("\\")
    if re.fullmatch(r"\d+'[bh][0-9a-fA-F]+", net):
        raise NetlistError(f"constant {net} is left in the netlist: map it to a tie cell")
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    if bit:
        return f"{bit[1]}{bit[2]}" if bit[1] in widths else f"{bit[1]}_{bit[2]}"
    if not re.fullmatch(r"[\w$.]+", net):
        raise NetlistError(f"cannot read the net {net}")
    if net in widths and widths[net]:
        raise NetlistError(f"a whole bus {net} is connected where one bit is expected")
    return net


def convert(verilog, kit):
    name, widths, assigns, instances = parse(verilog)
    if name != "encoder":
        raise NetlistError(f"the module is {name}, not encoder")

    # merge nets joined by assign
    alias = {}

    def root(node):
        while node in alias:
            node = alias[node]
        return node

    for left, right in assigns:
        left_node, right_node = root(node_name(left, widths)), root(node_name(right, widths))
        if left_node != right_node:
            port_nodes = set(PORT_ORDER)
            if left_node in port_nodes and right_node in port_nodes:
                raise NetlistError(f"assign joins two ports: {left} = {right}")
            keep, drop = (left_node, right_node) if left_node in port_nodes else (right_node, left_node)
            alias[drop] = keep

    lines = []
    for cell, instance, pins in instances:
        if cell not in kit:
            raise NetlistError(f"{instance} is a {cell}, which is not a cell of the kit")
        nodes = []
        for pin in kit[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins:
                nodes.append(root(node_name(pins[pin], widths)) if pins[pin] else f"{instance.strip(chr(92))}_{pin}_open")
            else:
                raise NetlistError(f"{instance} ({cell}) leaves its pin {pin} unconnected")
        extra = set(pins) - set(kit[cell])
        if extra:
            raise NetlistError(f"{instance} ({cell}) has pins that the kit cell lacks: {sorted(extra)}")
        lines.append(f"X{instance.strip(chr(92)).strip('_')} {' '.join(nodes)} {cell}")

    used = {node for line in lines for node in line.split()[1:-1]}
    absent = [port for port in PORT_ORDER[2:] if port not in used]
    if absent:
        raise NetlistError(f"ports that no cell uses: {absent}")
    return "\n".join([
        "* Generated by scripts/verilog_to_spice.py from the synthesised encoder, do not edit",
        f".subckt encoder {' '.join(PORT_ORDER)}",
        *lines,
        ".ends encoder",
        "",
    ])


def main(arguments):
    if len(arguments) != 2:
        print("usage: verilog_to_spice.py MAPPED.v OUT.spice", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    try:
        if not source.is_file():
            raise NetlistError(f"no file {source}")
        text = convert(source.read_text(), kit_ports(KIT_NETLIST))
    except NetlistError as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    print(f"verilog_to_spice: wrote {target} ({text.count(chr(10)) - 3} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
