"""Mismatch of the untrimmed frequency at code 28, device by device.

    python3 -m meas.mismatch [--corner C] [--temp T] [--vdd V] [--run DIR] [--seeds N ...] [--top N]

benches/mismatch/sens.sp holds the V-to-I converter, the string at code 28
and the schematic core with both ramps charging into their meters. Every MOS
device of it is shifted in turn by one sigma of the kit's threshold and
mobility mismatch, each way, and the run gives both charging currents and
both comparators' static thresholds. A half period is taken as C times the
threshold over the current, so the frequency moves as the currents less the
thresholds. The resistors and capacitors are added from their area.

With --seeds the whole circuit runs at those seeds, with MOS mismatch
alone, and without mismatch, and each seed's frequency error is set beside
the sum of the table's sensitivities times the threshold and mobility that
the seed drew in each device.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from meas import deck, loops, raw, wave, whole

ROOT = deck.ROOT
TEMPLATE = ROOT / "benches" / "mismatch" / "sens.sp"
KIT_MISMATCH = deck.MODELS / "sg13g2_moslv_mismatch.lib"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PARAMETERS = {"delvto": 0.0, "factuo": 1.0}

# the threshold sweeps: coarse over the span any one device can reach, then
# fine around the coarse crossing
COARSE = (0.26, 0.34, 1e-3)
FINE_SPAN, FINE_STEP = 1.2e-3, 2e-5

# sigma of R or C times the square root of the area, in % um, from 40-seed
# runs of single kit pieces (rppd, rhigh) and the kit's capacitor mismatch
AREA_SIGMA = {"rppd": 2.0, "rhigh": 5.1, "cap_cmim": 1.0}
# the block whose devices carry a given path prefix
BLOCKS = (("xamp.", "V-to-I"), ("xstring.", "string"), ("xstart.", "start-up"), ("xcore.xmirror.", "mirror"),
          ("xcore.xcap", "tcap"), ("xcore.xcomp", "comparator"))


class MismatchError(RuntimeError):
    pass


@dataclass
class Device:
    path: str
    model: str
    w: float
    l: float

    @property
    def instance(self):
        return f"n.{self.path}.n{self.model}"

    def area_um2(self):
        return self.w * self.l * 1e12


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?[a-z]*", text.strip().lower())
    if not match:
        raise MismatchError(f"'{text}' is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def kit_sigmas(path=KIT_MISMATCH):
    """{(model, parameter): sigma times the square root of the area in um2} from the kit's library."""
    text = Path(path).read_text()
    found = {}
    for model in MOS:
        kit_name = model.replace("sg13_", "sg13g2_")
        for parameter in PARAMETERS:
            match = re.search(rf"(?im)^\s*\.param\s+{kit_name}_{parameter}_mm\s*=\s*(\S+)", text)
            if not match:
                raise MismatchError(f"{path} gives no {kit_name}_{parameter}_mm")
            found[model, parameter] = number(match.group(1))
    return found


def elements(text):
    """Element lines of a netlist body outside any subcircuit, continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    depth, out = 0, []
    for line in lines:
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif depth == 0 and head and head[0] in "xrc":
            out.append(line)
    return out


def walk(lines, found, prefix="", devices=None, passives=None):
    """MOS devices and kit resistors and capacitors under the given element lines, with their paths."""
    devices = [] if devices is None else devices
    passives = [] if passives is None else passives
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        nodes, model, params = loops.nodes_and_model(words)
        name = f"{prefix}{words[0].lower()}"
        values = {key.lower(): value for key, _, value in (param.partition("=") for param in params)}
        if model.lower() in MOS:
            devices.append(Device(name, model.lower(), number(values["w"]), number(values["l"])))
        elif model.lower() in AREA_SIGMA:
            passives.append((name, model.lower(), nodes, number(values["w"]), number(values["l"])))
        elif model.lower() in found:
            walk(found[model.lower()][1], found, f"{name}.", devices, passives)
    return devices, passives


def block_of(path):
    for prefix, block in BLOCKS:
        if path.startswith(prefix):
            return block
    return "bench"


def measure_lines(key, half, sweep=True):
    """Control lines that op the circuit and sweep both thresholds, echoing them under key."""
    lines = ["op", "let ia = i(vrampa)", "let ib = i(vrampb)", f'echo "figure {key} ia $&ia"',
             f'echo "figure {key} ib $&ib"']
    for ramp, output, name in (("vrampa", "set", "tha"), ("vrampb", "rst", "thb")) if sweep else ():
        lines += [f"dc {ramp} {COARSE[0]} {COARSE[1]} {COARSE[2]}",
                  f"meas dc {name} when v({output})={half:g} rise=1",
                  f"let lo = {name} - {FINE_SPAN}", f"let hi = {name} + {FINE_SPAN}",
                  f"dc {ramp} $&lo $&hi {FINE_STEP}",
                  f"meas dc {name} when v({output})={half:g} rise=1",
                  f'echo "figure {key} {name} $&{name}"']
    return lines


def swept(device):
    """Whether a shift of the device is worth the threshold sweeps.

    Outside the comparators a device moves the thresholds only through their
    bias from PB. A one-sigma shift of the V-to-I converter's load moved
    them by 7 uV (0.002 % of a half period), so only the comparators' own
    devices are swept, and the others keep the nominal thresholds.
    """
    return block_of(device.path) == "comparator"


def control(devices, sigmas, vdd):
    """The .control section: the nominal circuit, then each device shifted by one sigma each way."""
    lines = [".control"] + measure_lines("nominal", 0.5 * vdd)
    for index, device in enumerate(devices):
        for parameter, nominal in PARAMETERS.items():
            sigma = sigmas[device.model, parameter] / math.sqrt(device.area_um2())
            for sign, label in ((+1, "up"), (-1, "down")):
                lines.append(f"alter @{device.instance}[{parameter}]={nominal + sign * sigma:.6g}")
                lines += measure_lines(f"{index}.{parameter}.{label}", 0.5 * vdd, swept(device))
            lines.append(f"alter @{device.instance}[{parameter}]={nominal:g}")
    return "\n".join(lines + [".endc", ".end", ""])


def collect(output):
    """{key: {figure: value}} from the run's echo lines; a failed measure fails the run."""
    failed = [line.strip() for line in output.splitlines() if "failed" in line.lower()]
    if failed:
        raise MismatchError(f"a measure failed: {failed[0]}")
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "figure":
            try:
                found.setdefault(words[1], {})[words[2]] = float(words[3])
            except ValueError as error:
                raise MismatchError(f"unreadable figure line '{line.strip()}'") from error
    return found


def period(figures, nominal=None):
    """C times the sum of both ramps' threshold over their current (C dropped).

    A run without sweeps takes the nominal run's thresholds.
    """
    if nominal is not None:
        figures = {"tha": nominal["tha"], "thb": nominal["thb"], **figures}
    for name in ("ia", "ib", "tha", "thb"):
        if name not in figures or not math.isfinite(figures[name]):
            raise MismatchError(f"no {name} in a shifted run")
    if not (figures["ia"] > 0 and figures["ib"] > 0):
        raise MismatchError("a ramp gets no charging current")
    return figures["tha"] / figures["ia"] + figures["thb"] / figures["ib"]


def sensitivities(found, devices, sigmas):
    """Each device's frequency change per sigma of threshold and of mobility, in %, from both shifts."""
    if "nominal" not in found:
        raise MismatchError("no nominal run")
    nominal = period(found["nominal"])
    reference = found["nominal"]
    rows = []
    for index, device in enumerate(devices):
        row = {"device": device, "block": block_of(device.path)}
        for parameter in PARAMETERS:
            change = {}
            for label in ("up", "down"):
                key = f"{index}.{parameter}.{label}"
                if key not in found:
                    raise MismatchError(f"no run of {device.path} with {parameter} {label}")
                change[label] = 100.0 * (nominal / period(found[key], None if swept(device) else reference) - 1.0)
            sigma = sigmas[device.model, parameter] / math.sqrt(device.area_um2())
            row[f"{parameter}_sigma"] = sigma
            row[f"{parameter}_pct"] = 0.5 * (change["up"] - change["down"])
        row["total_pct"] = math.hypot(row["delvto_pct"], row["factuo_pct"])
        rows.append(row)
    return rows


def node_lines(nodes):
    """Control lines that echo the operating-point voltage of each node."""
    lines = []
    for index, node in enumerate(nodes):
        lines += [f"let node_{index} = v({node})", f'echo "node {node} $&node_{index}"']
    return lines


def string_nodes(passives):
    nodes = []
    for path, model, ends, _, _ in passives:
        if path.startswith("xstring.") and model != "cap_cmim":
            for end in ends[:2]:
                name = "0" if end.lower() == "vss" else f"xstring.{end.lower()}"
                if name != "0" and name not in nodes:
                    nodes.append(name)
    return nodes


def passive_rows(passives, voltages, sense):
    """Frequency sigma in % of each string piece below the sensed tap and of each timing capacitor.

    A string piece moves the current by its share of the sensed voltage, and
    each timing capacitor one half period.
    """
    rows = []
    for path, model, ends, w, l in passives:
        sigma = AREA_SIGMA[model] / math.sqrt(w * l * 1e12)
        if path.startswith("xstring."):
            top, bottom = (0.0 if end.lower() == "vss" else voltages[f"xstring.{end.lower()}"] for end in ends[:2])
            if max(top, bottom) > sense + 1e-6 or top == bottom:
                continue
            share = abs(top - bottom) / sense
        elif re.fullmatch(r"xcore\.xcap[ab]\.xcap", path):
            share = 0.5
        else:
            continue
        rows.append({"path": path, "model": model, "block": block_of(path), "w": w, "l": l,
                     "sigma_pct": sigma, "total_pct": share * sigma})
    return rows


def problems(log):
    """Lines of an ngspice log that fail a DC run."""
    return [line.strip() for line in log.splitlines()
            if re.search(r"\berror\b|abort|failed|timestep too small|iteration limit|singular matrix", line, re.I)]


def run_dc(folder, text):
    """Run a deck of the bench once and return ngspice's output.

    An error, an abort, a failed analysis or measure, a singular matrix, even
    one that gmin stepping got past, or a non-zero exit fails the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck.spiceinit(folder)
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(deck.KIT.parent))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = problems(log)
    if done.returncode != 0 or bad:
        raise MismatchError(f"ngspice failed ({bad[0] if bad else f'exit {done.returncode}'}); see {folder}/run.log")
    return done.stdout


OP_VALUE = re.compile(r"^(\S+) = (\S+)$")


def nodesets(output, per_line=6):
    """.nodeset lines for every node voltage of a 'print all' after an op.

    Branch currents and device quantities carry a '#' in their names.
    """
    found = []
    for line in output.splitlines():
        match = OP_VALUE.match(line.strip())
        if not match or "#" in match.group(1) or match.group(1).startswith("@"):
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MismatchError(f"unreadable operating point line '{line.strip()}'") from error
        found.append(f"v({match.group(1)})={value:.6g}")
    if not found:
        raise MismatchError("the operating point gave no node voltage")
    return [".nodeset " + " ".join(found[start:start + per_line]) for start in range(0, len(found), per_line)]


def circuit(setting):
    """The sensitivity deck's circuit text, its MOS devices and its passives."""
    from model import fit

    probe = fit.probe(setting.cells)
    found = loops.subcircuits(loops.included(setting.cells) + probe)
    title, _, body = TEMPLATE.read_text().partition("\n")
    devices, passives = walk(elements(body), found)
    if not devices:
        raise MismatchError(f"{TEMPLATE} holds no MOS device")
    text = f"{title}\n{setting.header}{setting.cells}{probe}{deck.absolute_includes(body)}"
    return text, devices, passives


def shifted(setting):
    """Run the sensitivity deck; returns the rows of the MOS devices and of the passives."""
    text, devices, passives = circuit(setting)
    sigmas = kit_sigmas()
    nodes = string_nodes(passives)
    lines = control(devices, sigmas, setting.vdd).splitlines()
    # the string's node voltages come with the nominal operating point
    lines[1:1] = ["op", "let sense_v = v(sense)", 'echo "node sense $&sense_v"'] + node_lines(nodes)
    # Every shifted op and sweep starts from the nominal op. From the deck's own
    # nodesets alone each one took gmin stepping, which now and then passed a
    # singular matrix on the way.
    start = run_dc(setting.run_dir / "op", text + ".control\nop\nprint all\n.endc\n.end\n")
    text += "\n".join(nodesets(start)) + "\n"
    output = run_dc(setting.run_dir / "shifts", text + "\n".join(lines) + "\n")
    voltages = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "node":
            voltages[words[1]] = float(words[2])
    missing = [node for node in ["sense", *nodes] if node not in voltages]
    if missing:
        raise MismatchError(f"no voltage of {', '.join(missing)}")
    rows = sensitivities(collect(output), devices, sigmas)
    return rows, passive_rows(passives, voltages, voltages["sense"])


def blocks(rows, passives):
    """Root sum of squares of the contributions in each block, largest first."""
    totals = {}
    for row in [*rows, *passives]:
        totals[row["block"]] = totals.get(row["block"], 0.0) + row["total_pct"] ** 2
    return dict(sorted(((block, math.sqrt(value)) for block, value in totals.items()),
                       key=lambda item: -item[1]))


def table(rows, passives, top):
    """The contributions as text, largest first: MOS devices, then resistors and capacitors."""
    out = [f"{'device':34} {'W x L um':>12} {'vt sigma':>9} {'freq %':>8} {'beta sigma':>10} {'freq %':>8} "
           f"{'total %':>8}"]
    for row in sorted(rows, key=lambda row: -row["total_pct"])[:top]:
        device = row["device"]
        size = f"{device.w * 1e6:g} x {device.l * 1e6:g}"
        out.append(f"{device.path:34} {size:>12} {1e3 * row['delvto_sigma']:6.2f} mV {row['delvto_pct']:+8.3f} "
                   f"{100 * row['factuo_sigma']:8.2f} % {row['factuo_pct']:+8.3f} {row['total_pct']:8.3f}")
    out += ["", f"{'piece':34} {'kind':>12} {'W x L um':>12} {'sigma %':>8} {'total %':>8}"]
    for row in sorted(passives, key=lambda row: -row["total_pct"])[:top]:
        size = f"{row['w'] * 1e6:g} x {row['l'] * 1e6:g}"
        out.append(f"{row['path']:34} {row['model']:>12} {size:>12} {row['sigma_pct']:8.3f} {row['total_pct']:8.3f}")
    return "\n".join(out)


# the seeds

def draws_control(devices, prefix):
    lines = [".control"]
    for device in devices:
        for parameter in PARAMETERS:
            lines.append(f"print @n.{prefix}{device.path}.n{device.model}[{parameter}]")
    # no analysis runs, so the batch run ends here rather than ask for one
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


DRAW = re.compile(r"^@n\.(\S+)\.n(sg13_lv_[np]mos)\[(\w+)\]\s*=\s*(\S+)\s*$")


def read_draws(output, prefix):
    found = {}
    for line in output.splitlines():
        match = DRAW.match(line.strip())
        if match and match.group(1).startswith(prefix):
            found[match.group(1)[len(prefix):], match.group(3)] = float(match.group(4))
    return found


def drawn(setting, devices, prefix="xdut."):
    """Threshold and mobility that the setting's seed draws in each device of the whole circuit.

    The deck is the frequency run's own, with its control section replaced, so
    the devices are parsed in the same order and draw the same values.
    """
    text = setting.osc_deck(whole.CODE, setting.temp, setting.vdd, whole.PERIODS)
    head, found, _ = text.partition(".control")
    if not found:
        raise MismatchError("the frequency deck has no control section")
    folder = setting.run_dir / "draws"
    folder.mkdir(parents=True, exist_ok=True)
    deck.spiceinit(folder)
    values = read_draws(deck.tries(folder, head + draws_control(devices, prefix)), prefix)
    missing = [f"{device.path}[{parameter}]" for device in devices for parameter in PARAMETERS
               if (device.path, parameter) not in values]
    if missing:
        raise MismatchError(f"no drawn value of {missing[0]} and {len(missing) - 1} more")
    return values


def predicted_pct(rows, values):
    """Frequency change in % that the sensitivities give for the drawn values."""
    total = 0.0
    for row in rows:
        path = row["device"].path
        for parameter, nominal in PARAMETERS.items():
            total += row[f"{parameter}_pct"] / row[f"{parameter}_sigma"] * (values[path, parameter] - nominal)
    return total


def mos_only(header):
    """The header with the resistor and capacitor libraries back at their corner without mismatch.

    The kit draws each resistor's sheet resistance as gauss(1, 1) standard
    deviations, about a mean of one sigma: over 20 seeds an rhigh piece of
    the string came out 0.9 % and an rppd one 0.17 % above its value without
    mismatch, and four seeds of the whole circuit ran 0.9 % slower on
    average than the table gave. The seeds check the MOS rows of the table
    alone; the passives are added to it from their area.
    """
    changed = re.sub(r"(?im)^(\.lib\s+\S*corner(?:RES|CAP)\.lib\s+\w+?)_mismatch\s*$", r"\1", header)
    if "_mismatch" not in changed or changed.count("_mismatch") == header.count("_mismatch"):
        raise MismatchError("the header has no MOS mismatch library with resistor and capacitor ones beside it")
    return changed


def seeds(corner_name, temp, vdd, run_dir, rows, numbers):
    """Measured and predicted frequency error of each seed against the run without mismatch."""
    devices = [row["device"] for row in rows]
    nominal = whole.Setting.local(corner_name, temp, vdd, None, Path(run_dir) / "nominal")
    base = nominal.frequency(whole.CODE, nominal.temp, nominal.vdd)["freq_hz"]
    found = []
    for seed in numbers:
        setting = whole.Setting.local(corner_name, temp, vdd, seed, Path(run_dir) / f"seed{seed}")
        setting.header = mos_only(setting.header)
        measured = setting.frequency(whole.CODE, setting.temp, setting.vdd)["freq_hz"]
        found.append({"seed": seed, "freq_mhz": measured / 1e6, "measured_pct": 100.0 * (measured / base - 1.0),
                      "predicted_pct": predicted_pct(rows, drawn(setting, devices))})
    return base, found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    deck.point_arguments(parser, "build/run/mismatch-CORNER")
    parser.add_argument("--seeds", type=int, nargs="*", default=[], help="whole-circuit seeds to check")
    parser.add_argument("--top", type=int, default=20, help="rows of the table")
    args = parser.parse_args(argv)
    if args.extracted:
        print("error: mismatch: the shifts address the schematic core's devices by name", file=sys.stderr)
        return 1
    run_dir = Path(args.run or ROOT / "build" / "run" / f"mismatch-{args.corner}")
    try:
        setting = whole.Setting.local(args.corner, args.temp, args.vdd, None, run_dir, args.process,
                                      args.passives)
        rows, passives = shifted(setting)
        print(table(rows, passives, args.top))
        by_block = blocks(rows, passives)
        for block, value in by_block.items():
            print(f"{block:12} {value:.3f} % sigma")
        figures = {"sigma_freq_pct": math.sqrt(sum(value ** 2 for value in by_block.values()))}
        if args.seeds:
            base, found = seeds(args.corner, args.temp, args.vdd, run_dir, rows, args.seeds)
            print(f"without mismatch {base / 1e6:.4f} MHz")
            for seed in found:
                print(f"seed {seed['seed']:2d}: {seed['freq_mhz']:.4f} MHz, {seed['measured_pct']:+.3f} % measured, "
                      f"{seed['predicted_pct']:+.3f} % from the table")
            figures["seed_error_max_pct"] = wave.worst([seed["measured_pct"] - seed["predicted_pct"]
                                                        for seed in found], 0.0)
    except (MismatchError, deck.DeckError, loops.NetlistError, raw.RawError, wave.WaveError, OSError,
            KeyError, ValueError) as error:
        print(f"error: mismatch: {error}", file=sys.stderr)
        return 1
    deck.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
