"""Regulated-cascode loop gains on the whole core, opened inside its netlist.

    python3 -m meas.loops [--corner C] [--temp T] [--vdd V] [--process P] [--passives R] [--extracted]
        [--quarter] [--run DIR]

The core's netlist (extracted, or the schematic flattened here with the
same net names) is opened at one cut for each run of benches/lg_rcasc.sp:
the gate of output A's cascode cut from its gain stage, the gate of the
reference side's cascode, and the reference cascode's drain cut from PB,
where the diode loop and the cascode loop close together. Each run feeds
the core from the V-to-I converter and string and injects across its cut,
in a folder of its own, and writes one raw file for each ramp level. The
worst phase margin over the breaks and levels is printed as pm_deg. Under
signoff the models, the cells and the point come from the SIGNOFF_*
variables. Only figures are printed on stdout.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from meas import deck, raw
from meas.whole import Setting

ROOT = deck.ROOT
TEMPLATE = ROOT / "benches" / "lg_rcasc.sp"
# kit devices and other leaves are never expanded
LEAF = re.compile(r"(?i)^(sg13_|cap_|rppd|rhigh|rsil)")

# the cut of each copy: the cascode's gate net, its source and drain nets,
# and the terminal that is cut (the gate, or the drain on PB)
CUTS = {
    "a": ("xmirror_ga", {"xmirror_xouta_x", "outa"}, "gate"),
    "r": ("xmirror_gref", {"xmirror_xref_x", "pb"}, "gate"),
    "p": ("xmirror_gref", {"xmirror_xref_x", "pb"}, "pb"),
}
# names of the breaks in the figures
BREAKS = {"a": "out_a", "r": "ref", "p": "pb"}
LEVELS = ("0.05", "0.35")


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
    """The core with one cut.

    A gate cut adds the ports of the gain stage's output net and GIN (the
    cascode gate); a cut on PB moves the cascode's terminal on PB to a new
    port PBD, and adds the gain stage's output net after it, so that both
    subcircuits have the same ports (ngspice checks the port count of an
    instance in the branch of an .if that is not taken). RAMPA is added as
    a port in both.
    """
    gate, channel, terminal = CUTS[side]
    out, cut = [], 0
    for line in lines:
        words = line.split()
        if words[0].lower().startswith("x") and "pmos" in line.lower():
            nodes, model, params = nodes_and_model(words)
            drain, grid, source, _ = nodes
            if grid.lower() == gate and {drain.lower(), source.lower()} == channel:
                if terminal == "gate":
                    nodes = [drain, "gin", source, nodes[3]]
                else:
                    nodes = ["pbd" if node.lower() == terminal else node for node in nodes[:3]] + [nodes[3]]
                cut += 1
                line = " ".join([words[0], *nodes, model, *params])
        out.append(line)
    if not cut:
        raise NetlistError(f"no cascode with its gate on {gate} and its channel on {sorted(channel)}")
    added = [gate, "gin"] if terminal == "gate" else ["pbd", gate]
    ports = " ".join([*core_ports, *added, "rampa"])
    return f".subckt core_open {ports}\n" + "\n".join(out) + "\n.ends core_open\n", cut


class LoopError(ValueError):
    pass


def set_param(body, name, value):
    """The deck's body with its .param NAME replaced; a deck without it is an error."""
    pattern = rf"(?im)^\.param\s+{name}\s*=.*$"
    if not re.search(pattern, body):
        raise NetlistError(f"the deck has no .param {name}")
    return re.sub(pattern, f".param {name}={value}", body)


def margin(frequency, loop):
    """Phase margin, unity-gain frequency and DC gain of one loop gain.

    The phase is unwrapped from the lowest frequency, where a stable loop
    gain is positive. Every crossing of unity is judged and the worst
    margin is returned with its frequency, so that a loop which rises back
    above unity is not passed on its first crossing.
    """
    frequency = np.real(np.asarray(frequency))
    loop = np.asarray(loop, dtype=complex)
    if len(loop) < 2 or len(frequency) != len(loop):
        raise LoopError("fewer than two points")
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise LoopError("loop gain that is zero or not finite")
    if not np.all(np.diff(frequency) > 0):
        raise LoopError("frequencies that do not increase")
    gain_db = 20.0 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    above = gain_db > 0.0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) == 0:
        raise LoopError(f"no unity-gain crossing (gain {gain_db[0]:.1f} dB at {frequency[0]:g} Hz)")
    worst = None
    for index in crossings:
        share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        log_f = math.log10(frequency[index]) + share * (math.log10(frequency[index + 1]) - math.log10(frequency[index]))
        at = phase[index] + share * (phase[index + 1] - phase[index])
        pm = (180.0 + at + 180.0) % 360.0 - 180.0
        if worst is None or pm < worst[0]:
            worst = (pm, 10.0 ** log_f)
    return {"pm_deg": worst[0], "ugf_hz": worst[1], "dc_gain_db": float(gain_db[0])}


def figures(tables):
    """Figures of every break over the ramp levels, and the worst break.

    tables maps each break (a, r, p) to {level: {name: vector}} with the
    vectors frequency and loop. Each break gives its worst margin over the
    levels (with its UGF) and its lowest DC gain; pm_deg is the worst
    break's margin and ugf_mhz its UGF, dc_gain_db the lowest DC gain of all.
    """
    found = {}
    for side, name in BREAKS.items():
        if side not in tables:
            raise LoopError(f"no run of break {name}")
        results = []
        for level in LEVELS:
            if level not in tables[side]:
                raise LoopError(f"break {name} has no run at ramp {level} V")
            table = tables[side][level]
            try:
                results.append(margin(raw.trace(table, "frequency"), raw.trace(table, "loop")))
            except LoopError as error:
                raise LoopError(f"break {name} at ramp {level} V: {error}") from error
        worst = min(results, key=lambda result: result["pm_deg"])
        found[name] = (worst["pm_deg"], worst["ugf_hz"], min(result["dc_gain_db"] for result in results))
    out = {}
    for name, (pm, ugf, gain) in found.items():
        out[f"pm_{name}_deg"] = pm
        out[f"ugf_{name}_mhz"] = ugf / 1e6
        out[f"dc_gain_{name}_db"] = gain
    worst = min(found, key=lambda name: found[name][0])
    out["pm_deg"] = found[worst][0]
    out["ugf_mhz"] = found[worst][1] / 1e6
    out["dc_gain_db"] = min(gain for _, _, gain in found.values())
    return out


def read_tables(folder):
    """{level: table} of one break's run folder."""
    tables = {}
    for level in LEVELS:
        path = Path(folder) / f"loop_{level}.raw"
        if not path.exists():
            raise LoopError(f"no {path.name} in {folder}")
        tables[level] = raw.read(path)
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    deck.point_arguments(parser, "build/run/lg_rcasc-CORNER")
    parser.add_argument("--quarter", action="store_true", help="a quarter of the code-28 current")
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
        circuits = subcircuits(cells)
        if "core" not in circuits:
            raise NetlistError("the cells hold no subcircuit core")
        lines = flatten("core", circuits)
        title, _, body = TEMPLATE.read_text().partition("\n")
        body = set_param(body, "quarter", 1 if args.quarter else 0)
        tables = {}
        # one run for each cut: three opened copies in one deck left the
        # operating point unsolved at ss_cold, where each copy alone or any
        # two of them solved
        for side in CUTS:
            text, cut = opened(circuits["core"][0], lines, side)
            print(f"cut {BREAKS[side]}: {cut} devices opened", file=sys.stderr)
            run = folder / BREAKS[side]
            run.mkdir(parents=True, exist_ok=True)
            for level in LEVELS:
                (run / f"loop_{level}.raw").unlink(missing_ok=True)
            deck.spiceinit(run)
            cut_body = set_param(body, "cut", 1 if CUTS[side][2] == "gate" else 2)
            deck.tries(run, f"{title}\n{setting.header}{cells}\n{text}{deck.absolute_includes(cut_body)}")
            tables[side] = read_tables(run)
        results = figures(tables)
    except (deck.DeckError, NetlistError, LoopError, raw.RawError, OSError) as error:
        print(f"error: lg_rcasc: {error}", file=sys.stderr)
        return 1
    deck.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
