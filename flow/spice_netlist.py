"""Write the routed gate-level netlist of the control logic as a SPICE subcircuit.

Each instance connects in the order of the kit's own SPICE subcircuit, read
from the kit's netlist, so the Verilog pin order never matters.
"""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_SPICE = KIT_CELLS / "spice" / "sg13g2_stdcell.spice"
KIT_VERILOG = KIT_CELLS / "verilog" / "sg13g2_stdcell.v"
SUPPLIES = {"VDD", "VSS"}
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
BIT = rf"{IDENTIFIER}(?:\s*\[\d+\])?"


class NetlistError(Exception):
    pass


def kit_ports(path):
    ports = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.I)
        if match:
            ports[match.group(1)] = match.group(2).split()
    return ports


def kit_outputs(path):
    """Output pins of each cell, from the kit's Verilog models."""
    outputs = {}
    for name, body in re.findall(r"^\s*module\s+(\w+)\b(.*?)^\s*endmodule", Path(path).read_text(), re.M | re.S):
        outputs[name] = {pin.strip() for line in re.findall(r"^\s*output\s+([^;]+);", body, re.M)
                         for pin in line.split(",")}
    return outputs


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\bendmodule\b", "endmodule;", text)
    return [part.strip() for part in text.split(";") if part.strip()]


def bit_name(text):
    """A net or port bit as written in Verilog, spaces removed; an escaped
    name keeps its backslash, so it never meets a bus bit of the same text."""
    return re.sub(r"\s+", "", text)


class Netlist:
    def __init__(self, text, top):
        self.top = top
        self.ports = {}          # name -> list of bit names, index ascending
        self.instances = []      # (name, cell, {pin: bit})
        self.aliases = {}        # bit -> bit, from assign statements
        self.parse(statements(text))

    def parse(self, parts):
        inside = False
        for part in parts:
            words = part.split(None, 1)
            keyword = words[0]
            if keyword == "module":
                name = re.match(r"module\s+(\S+?)\s*\(", part)
                inside = bool(name) and name.group(1) == self.top
                if not inside and name is None:
                    raise NetlistError(f"unparsed module header: {part[:60]}")
                continue
            if keyword == "endmodule":
                inside = False
                continue
            if not inside:
                continue
            if keyword in ("input", "output"):
                self.declare(part)
            elif keyword in ("wire", "inout"):
                if keyword == "inout":
                    raise NetlistError(f"inout port in the logic: {part}")
            elif keyword == "assign":
                match = re.fullmatch(rf"assign\s+({BIT})\s*=\s*({BIT})", part)
                if not match:
                    raise NetlistError(f"unparsed assign: {part}")
                self.aliases[bit_name(match.group(1))] = bit_name(match.group(2))
            else:
                self.instance(part)
        if not self.ports:
            raise NetlistError(f"no module {self.top} with ports")

    def declare(self, part):
        match = re.fullmatch(r"(input|output)\s*(?:\[(\d+):(\d+)\])?\s*(.+)", part, re.S)
        if not match:
            raise NetlistError(f"unparsed declaration: {part}")
        high, low = match.group(2), match.group(3)
        for name in match.group(4).split(","):
            name = bit_name(name)
            if high is None:
                self.ports[name] = [name]
            else:
                first, last = sorted((int(high), int(low)))
                self.ports[name] = [f"{name}[{index}]" for index in range(first, last + 1)]

    def instance(self, part):
        match = re.fullmatch(rf"(\S+)\s+({IDENTIFIER})\s*\((.*)\)", part, re.S)
        if not match:
            raise NetlistError(f"unparsed statement: {part[:80]}")
        cell, name, body = match.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", body):
            net = net.strip()
            if not net:
                continue
            if not re.fullmatch(BIT, net):
                raise NetlistError(f"{name}: pin {pin} is tied to '{net}', not a net")
            pins[pin] = bit_name(net)
        self.instances.append((bit_name(name), cell, pins))


def node_names(netlist, order):
    """SPICE nodes: port bits as name plus index, inner nets prefixed n_."""
    names = {}
    ports = []
    for name in order:
        if name not in netlist.ports:
            raise NetlistError(f"port {name} is not in module {netlist.top}")
        bits = netlist.ports[name]
        for index, bit in enumerate(bits):
            node = name if len(bits) == 1 else f"{name}{index}"
            names[bit] = node
            ports.append(node)
    missing = set(netlist.ports) - set(order)
    if missing:
        raise NetlistError(f"ports not placed in the order: {sorted(missing)}")
    return names, ports


def inner_node(bit):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", bit)


class Nodes:
    """SPICE node of each net bit; nets joined by assign share one node."""

    def __init__(self, netlist, names):
        self.names = names
        self.parent = {}
        for left, right in netlist.aliases.items():
            self.parent[self.find(left)] = self.find(right)
        self.joined = {}
        for bit in list(self.parent):
            self.joined.setdefault(self.find(bit), set()).add(bit)
        self.inner = {}
        self.used = set(names.values())

    def find(self, bit):
        while self.parent.get(bit, bit) != bit:
            bit = self.parent[bit]
        return bit

    def node(self, bit):
        root = self.find(bit)
        members = self.joined.get(root, {root}) | {root}
        ports = sorted(member for member in members if member in self.names)
        if len(ports) > 1:
            raise NetlistError(f"assign joins ports {' and '.join(ports)}")
        if ports:
            return self.names[ports[0]]
        if root not in self.inner:
            node = inner_node(min(members))
            if node in self.used:
                raise NetlistError(f"two nets map to node {node}")
            self.used.add(node)
            self.inner[root] = node
        return self.inner[root]


def convert(text, top, order, cells, outputs, source):
    netlist = Netlist(text, top)
    names, ports = node_names(netlist, order)
    nodes_of = Nodes(netlist, names)
    for bit in netlist.aliases:
        nodes_of.node(bit)
    body = []
    instances = set()
    dropped = {}
    for name, cell, pins in netlist.instances:
        if cell not in cells:
            raise NetlistError(f"{name}: {cell} is not a kit cell")

        # fill and decap cells have only supply pins and load nothing but the
        # ideal supplies of a run, so they are left out; antenna diodes keep
        # their signal pin and stay, because they load the net
        if all(pin in SUPPLIES for pin in cells[cell]):
            dropped[cell] = dropped.get(cell, 0) + 1
            continue

        nodes = []
        for pin in cells[cell]:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in pins:
                nodes.append(nodes_of.node(pins[pin]))
            elif pin in outputs.get(cell, ()):
                # an open output, as on the clock tree's dummy loads
                nodes.append(nodes_of.node(f"{name}.{pin}"))
            else:
                raise NetlistError(f"{name}: pin {pin} of {cell} is unconnected")
        extra = set(pins) - set(cells[cell])
        if extra:
            raise NetlistError(f"{name}: pins {sorted(extra)} are not in the kit's {cell}")
        instance = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if instance in instances:
            raise NetlistError(f"two instances map to {instance}")
        instances.add(instance)
        body.append(f"{instance} {' '.join(nodes)} {cell}")

    left_out = ", ".join(f"{count} {cell}" for cell, count in sorted(dropped.items())) or "none"
    lines = [f"* generated by flow/spice_netlist.py from {source}, the routed netlist that",
             f"* flow/run.py takes from the stock OpenROAD flow on rtl/osc_ctrl.sv; do not edit",
             f"* physical cells with no signal pin, left out: {left_out}",
             f".subckt {top} VDD VSS {' '.join(ports)}",
             *body,
             f".ends {top}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="routed Verilog netlist")
    parser.add_argument("output")
    parser.add_argument("--top", default="osc_ctrl")
    parser.add_argument("--ports", required=True, help="port names in subcircuit order")
    args = parser.parse_args(argv)
    try:
        text = convert(Path(args.netlist).read_text(), args.top, args.ports.split(),
                       kit_ports(KIT_SPICE), kit_outputs(KIT_VERILOG), args.netlist)
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
