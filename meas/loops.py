"""Regulated-cascode loop gains on the whole core, opened inside its netlist.

    python3 -m meas.loops [--corner C] [--temp T] [--vdd V] [--process P] [--passives R] [--extracted]
        [--run DIR]

The core's netlist (extracted, or the schematic flattened here with the
same net names) is copied twice. In one copy the gate of output A's cascode
is cut from its gain stage, in the other the gate of the reference side's
cascode, and benches/lg_rcasc.sp injects across each cut. Under
signoff the models, the cells and the point come from the SIGNOFF_*
variables. Only figures are printed on stdout.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from meas import deck
from meas.whole import Setting

ROOT = deck.ROOT
TEMPLATE = ROOT / "benches" / "lg_rcasc.sp"
# kit devices and other leaves are never expanded
LEAF = re.compile(r"(?i)^(sg13_|cap_|rppd|rhigh|rsil)")

# the cut of each copy: the cascode's gate net, its source and drain nets
CUTS = {
    "a": ("xmirror_ga", {"xmirror_xouta_x", "outa"}),
    "r": ("xmirror_gref", {"xmirror_xref_x", "pb"}),
}


class NetlistError(RuntimeError):
    pass


def included(text):
    """The text with each .include line replaced by the file it names."""
    def read(match):
        return Path(match.group(1)).read_text() + "\n"
    return re.sub(r"(?im)^\s*\.include\s+(\S+)\s*$", read, text)


def subcircuits(text):
    """{name: (ports, element lines)} with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    found, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            found[name] = ([port for port in words[2:] if "=" not in port], [])
        elif head == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(line)
    return found


def nodes_and_model(words):
    """An X line's nodes and subcircuit name; the name is the last word without '='."""
    plain = [index for index, word in enumerate(words) if "=" not in word]
    last = plain[-1]
    return words[1:last], words[last], words[last + 1:]


def flatten(name, found, prefix="", nets=None):
    """Element lines of subcircuit name, with inner nets and names prefixed as x1_n."""
    ports, lines = found[name]
    nets = nets or {port.lower(): port for port in ports}

    def net(node):
        key = node.lower()
        if key in nets:
            return nets[key]
        return "0" if key == "0" else f"{prefix}{node}".lower()

    out = []
    for line in lines:
        words = line.split()
        element = words[0]
        if element.lower().startswith("x"):
            nodes, model, params = nodes_and_model(words)
            if model.lower() in found and not LEAF.match(model):
                inner = found[model.lower()][0]
                if len(inner) != len(nodes):
                    raise NetlistError(f"{element} of {name} has {len(nodes)} nodes, {model} has {len(inner)} ports")
                mapping = {port.lower(): net(node) for port, node in zip(inner, nodes)}
                out += flatten(model.lower(), found, f"{prefix}{element}_".lower(), mapping)
                continue
            out.append(" ".join([f"{prefix}{element}", *map(net, nodes), model, *params]))
        elif element[0].lower() in "rcl":
            out.append(" ".join([f"{prefix}{element}", net(words[1]), net(words[2]), *words[3:]]))
        else:
            raise NetlistError(f"{element} of {name} is not an X, R, C or L element")
    return out


def opened(core_ports, lines, side):
    """The core with one cascode gate cut: ports GOUT (gain stage) and GIN (gate) added."""
    gate, channel = CUTS[side]
    out, cut = [], 0
    for line in lines:
        words = line.split()
        if words[0].lower().startswith("x") and "pmos" in line.lower():
            nodes, model, params = nodes_and_model(words)
            drain, grid, source, _ = nodes
            if grid.lower() == gate and {drain.lower(), source.lower()} == channel:
                nodes = [drain, "gin", source, nodes[3]]
                cut += 1
                line = " ".join([words[0], *nodes, model, *params])
        out.append(line)
    if not cut:
        raise NetlistError(f"no cascode with its gate on {gate} and its channel on {sorted(channel)}")
    ports = " ".join([*core_ports, gate, "gin", "rampa"])
    return f".subckt core_open_{side} {ports}\n" + "\n".join(out) + f"\n.ends core_open_{side}\n", cut


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    deck.point_arguments(parser, "build/run/lg_rcasc-CORNER")
    args = parser.parse_args(argv)
    try:
        if "SIGNOFF_HEADER" in os.environ:
            setting = Setting.from_signoff()
        else:
            if args.extracted:
                deck.VIEW["name"] = "extracted"
            folder = args.run or ROOT / "build" / "run" / f"lg_rcasc-{args.corner}"
            setting = Setting.local(args.corner, args.temp, args.vdd, None, folder, args.process, args.passives)
        folder = setting.run_dir
        folder.mkdir(parents=True, exist_ok=True)
        cells = included(setting.cells)
        found = subcircuits(cells)
        if "core" not in found:
            raise NetlistError("the cells hold no subcircuit core")
        lines = flatten("core", found)
        copies = ""
        for side in CUTS:
            text, cut = opened(found["core"][0], lines, side)
            copies += text
            print(f"cascode {side}: {cut} devices opened", file=sys.stderr)
        title, _, body = TEMPLATE.read_text().partition("\n")
        deck.spiceinit(folder)
        output = deck.tries(folder, f"{title}\n{setting.header}{cells}\n{copies}{deck.absolute_includes(body)}")
    except (deck.DeckError, NetlistError, OSError) as error:
        print(f"error: lg_rcasc: {error}", file=sys.stderr)
        return 1
    deck.print_figures(deck.figures(output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
