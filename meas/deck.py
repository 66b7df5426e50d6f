"""Run one ngspice deck at one corner, outside signoff.

The deck is written as for signoff: a title line, no model or cell lines,
the supply from {vdd}, figures echoed as "name = value". The header that
signoff would write (corner libraries, temperature, seed, vdd) is added
here, and the leaf cells of signoff/agrin_tick.toml are included.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "agrin_tick.toml"
LIMITS = ROOT / "signoff" / "agrin_tick.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class DeckError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"]}


def corner(name):
    """A corner of the limits, or a process name that exactly one corner uses."""
    table = corners()
    if name in table:
        return table[name]
    by_process = [point for point in table.values() if point.get("process") == name]
    if len(by_process) == 1:
        return by_process[0]
    processes = ", ".join(sorted({point["process"] for point in table.values()}))
    raise DeckError(f"unknown corner '{name}'; the corners are {', '.join(table)} (or by process: {processes})")


# "schematic", or "extracted" for the drawn cells' netlists that
# signoff extract writes under build/extracted
VIEW = {"name": "schematic"}


def leaf_cells():
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    paths = []
    for cell in config.get("cell", []):
        if VIEW["name"] == "extracted" and cell.get("layout"):
            path = ROOT / "build" / "extracted" / f"{cell['name']}.spice"
            if not path.exists():
                raise DeckError(f"no extracted netlist {path}; run make gds and signoff extract signoff/core.toml core")
            paths.append(path)
            continue
        schematic = cell["schematic"]
        for name in [schematic] if isinstance(schematic, str) else schematic:
            path = ROOT / name
            # a cell not yet written fails in ngspice as an unknown subcircuit
            if path.exists() and path not in paths:
                paths.append(path)
    return paths


def spice_options():
    with open(CONFIG, "rb") as handle:
        options = tomllib.load(handle).get("spice", {}).get("options", "")
    return f".options {options}\n" if options else ""


def header(point, temp, vdd, seed=None):
    process = point.get("process", "tt")
    res = point.get("res", "typ")
    cap = point.get("cap", "typ")
    tail = "_mismatch" if seed is not None else ""
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{tail}",
        f".lib {MODELS}/cornerRES.lib res_{res}{tail}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{tail}",
        f".option seed={seed if seed is not None else 1}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n" + spice_options()


def absolute_includes(body):
    def fix(match):
        path = match.group(2)
        if not os.path.isabs(path):
            path = str(ROOT / path)
        return f"{match.group(1)}{path}"

    return re.sub(r"(?im)^(\s*\.include\s+)(\S+)", fix, body)


def spiceinit(run):
    init = [f"osdi {KIT}/libs.tech/ngspice/osdi/{name}" for name in OSDI]
    (Path(run) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" + "\n".join(init) + "\n")


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")


def with_process(point, process):
    """The corner with its MOS section replaced, for the skewed processes sf and fs."""
    if process is None:
        return point
    if process not in PROCESSES:
        raise DeckError(f"unknown process '{process}'; the processes are {', '.join(PROCESSES)}")
    return dict(point, name=f"{point['name']}-{process}", process=process)


def with_passives(point, passives):
    """The corner with both resistor and capacitor sections at one passive corner."""
    if passives is None:
        return point
    if passives not in PASSIVES:
        raise DeckError(f"unknown passive corner '{passives}'; the passive corners are {', '.join(PASSIVES)}")
    return dict(point, name=f"{point['name']}-res_cap_{passives}", res=passives, cap=passives)


def write(deck, run, corner_name="tt", vdd=None, temp=None, seed=None, params=(), process=None,
          passives=None):
    point = with_passives(with_process(corner(corner_name), process), passives)
    vdd = point["vdd"] if vdd is None else vdd
    temp = point["temp"] if temp is None else temp
    text = Path(deck).read_text()
    title, _, body = text.partition("\n")
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    cells = "".join(f".include {path}\n" for path in [STDCELLS, *leaf_cells()])
    extra = "".join(f".param {param}\n" for param in params)
    # a parameter given here replaces the deck's own default
    for param in params:
        name = param.partition("=")[0].strip()
        body = re.sub(rf"(?im)^\.param\s+{re.escape(name)}\s*=.*$", "", body)
    out = run / "run.sp"
    out.write_text(f"{title}\n* {point['name']}, {vdd} V, {temp} C\n"
                   + header(point, temp, vdd, seed) + cells + extra + absolute_includes(body))
    spiceinit(run)
    return out


def print_figures(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# step ceiling and integration method of each try; Gear comes first because
# with the extracted core the trapezoidal rule stopped in 41 of 175
# whole-circuit runs, and each of the 40 run again with Gear went through
TRIES = (("1n", "gear"), ("0.7n", "gear"), ("0.5n", "gear"), ("1n", "trap"), ("0.5n", "trap"))


def tries(folder, text, timeout=3600):
    """Run a deck in folder and return ngspice's output.

    ngspice has stopped at switching edges of the whole circuit with
    "timestep too small" (see doc/failures.md), and such a deck ran with
    another step ceiling or method. A stopped run is repeated with the next
    try, each try keeps its own deck and log, and CI counts the repeats. A
    deck without a tran line runs once.
    """
    folder = Path(folder)
    title, _, body = text.partition("\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    has_tran = re.search(r"(?im)^tran\s", body) is not None
    for attempt, (ceiling, method) in enumerate(TRIES if has_tran else TRIES[:1]):
        name = f"run{attempt}" if attempt else "run"
        if has_tran:
            deck_text = f"{title}\n.options method={method}\n" + re.sub(r"(?im)^tran\s+\S+", f"tran {ceiling}", body)
        else:
            deck_text = text
        (folder / f"{name}.sp").write_text(deck_text)
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                                  capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise DeckError(f"{folder}: ngspice ran past {timeout} s") from error
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        bad = [line for line in log.splitlines()
               if re.search(r"\berror\b|timestep too small|singular matrix", line, re.I)]
        if done.returncode == 0 and not bad:
            if attempt:
                print(f"{folder.name}: ran at try {attempt + 1}, a {ceiling} step ceiling and {method}",
                      file=sys.stderr)
            return done.stdout
        reason = bad[0].strip() if bad else f"exit {done.returncode}"
        if not any("timestep too small" in line.lower() for line in bad):
            break
        # the ngspice line itself stays in the try's log: signoff reads it as a failed run
        print(f"{folder.name}: try {attempt + 1} stopped early ({ceiling} step ceiling, {method})",
              file=sys.stderr)
    raise DeckError(f"ngspice failed ({reason}); see {folder}/{name}.log")


def run(deck, run_dir, corner_name="tt", vdd=None, temp=None, seed=None, params=(), timeout=3600,
        process=None, passives=None):
    path = write(deck, run_dir, corner_name, vdd, temp, seed, params, process, passives)
    try:
        output = tries(path.parent, path.read_text(), timeout)
    except DeckError as error:
        raise DeckError(f"{deck} at {corner_name}: {error}") from error
    return figures(output)


def point_arguments(parser, run_default):
    """The options that pick a corner, a point in it and the view, shared by the benches' command lines."""
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--process", help="MOS process in place of the corner's own (tt, ss, ff, sf, fs)")
    parser.add_argument("--passives", help="resistor and capacitor corner in place of the corner's own (typ, bcs, wcs)")
    parser.add_argument("--extracted", action="store_true", help="the drawn cells as extracted")
    parser.add_argument("--run", help=f"run folder (default {run_default})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", nargs="?")
    parser.add_argument("--check", action="store_true", help="only check the corner name")
    point_arguments(parser, "build/run/DECK-CORNER")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, more .params")
    args = parser.parse_args(argv)
    if args.extracted:
        VIEW["name"] = "extracted"
    if args.check or not args.deck:
        try:
            with_passives(with_process(corner(args.corner), args.process), args.passives)
        except DeckError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    run_dir = args.run or ROOT / "build" / "run" / f"{Path(args.deck).stem}-{args.corner}"
    try:
        found = run(args.deck, run_dir, args.corner, args.vdd, args.temp, args.seed, args.param,
                    process=args.process, passives=args.passives)
    except DeckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
