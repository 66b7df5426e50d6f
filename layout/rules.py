"""Measure SG13G2's latch-up rule LU.b and its wide-metal spacing rules on a GDS cell."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
# the kit's DRC deck reads every rule value from this file (drc_rules['LU_b'] and so on);
# its tech_mod file is merged below it, so these values are the ones that apply
RULE_FILE = Path("rule_decks") / "sg13g2_tech_default.json"
PLACES_SHOWN = 20

# rule name, value key, width key, run key, layers
SPACINGS = [
    ("M1.e", "M1_e", "M1_e_w", "M1_e_cr", ["Metal1"]),
    ("M1.f", "M1_f", "M1_f_w", "M1_f_cr", ["Metal1"]),
    ("Mn.e", "Mn_e", "Mn_e_w", "Mn_e_cr", ["Metal2", "Metal3", "Metal4", "Metal5"]),
    ("Mn.f", "Mn_f", "Mn_f_w", "Mn_f_cr", ["Metal2", "Metal3", "Metal4", "Metal5"]),
    ("TM2.bR", "TM2_bR", "TM2_bR_w", "TM2_bR_cr", ["TopMetal2"]),
]
LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
          "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing",
          "Metal5.drawing", "TopMetal2.drawing"]


class RuleError(Exception):
    pass


def read_rules(deck):
    path = deck / RULE_FILE
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise RuleError(f"cannot read the rule values from {path}: {error}")
    keys = ["LU_b"] + [key for spacing in SPACINGS for key in spacing[1:4]]
    values = {}
    for key in keys:
        if key not in rules:
            raise RuleError(f"rule value {key} not found in {path}")
        try:
            values[key] = float(rules[key])
        except (TypeError, ValueError):
            raise RuleError(f"rule value {key} = {rules[key]!r} in {path} is not a number")
    return values


def read_layers(lyp):
    try:
        text = lyp.read_text()
    except OSError as error:
        raise RuleError(f"cannot read the layer map {lyp}: {error}")
    found = dict(re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+/\d+)</source>", text))
    layers = {}
    for name in LAYERS:
        if name not in found:
            raise RuleError(f"layer {name} not found in {lyp}")
        layers[name] = tuple(int(number) for number in found[name].split("/"))
    return layers


def report(rule, text, places, layout):
    print(f"{rule:7s} {text}: {len(places)} violation{'' if len(places) == 1 else 's'}")
    for box in places[:PLACES_SHOWN]:
        centre = box.center().to_dtype(layout.dbu)
        print(f"        at ({centre.x:.3f}, {centre.y:.3f})")
    if len(places) > PLACES_SHOWN:
        print(f"        and {len(places) - PLACES_SHOWN} more")
    return len(places)


def check(layout, cell, values, layers):
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layers[name])))

    def um(value):
        return round(value / layout.dbu)

    errors = 0

    # LU.b: N+ outside the n-well and P-well block, against p+ taps there
    outside = region("NWell.drawing") + region("PWell.block")
    activ = region("Activ.drawing")
    psd = region("pSD.drawing")
    nplus = activ - psd - region("nSD.block") - outside
    taps = (activ & psd) - outside
    reach = values["LU_b"]
    # taps grown by a polygon inscribed in a circle, which never overstates the reach
    corners = 64
    circle = db.Polygon([db.Point(um(reach * math.cos(2 * math.pi * k / corners)),
                                  um(reach * math.sin(2 * math.pi * k / corners)))
                         for k in range(corners)])
    far = nplus - taps.minkowski_sum(circle)
    errors += report("LU.b", f"N+ outside NWell within {reach:g} um of a substrate tie",
                     [polygon.bbox() for polygon in far.each()], layout)

    # wide-metal spacing: the parts wider than the limit against all of the
    # metal, over a projected run above the limit. Unlike the kit's deck the
    # check is not shielded, because the wide parts' own edges lie on the
    # metal's and would shield the space between two wide lines.
    for rule, space_key, width_key, run_key, names in SPACINGS:
        space, width, run = values[space_key], values[width_key], values[run_key]
        for name in names:
            metal = region(f"{name}.drawing")
            wide = metal.sized(-um(width / 2)).sized(um(width / 2))
            pairs = metal.separation_check(wide, um(space), metrics=db.Metrics.Projection,
                                           min_projection=um(run) + 1, shielded=False)
            label = rule if len(names) == 1 else f"M{name[-1]}{rule[2:]}"
            errors += report(label, f"space {space:g} um beside {name} wider than {width:g} um"
                             f" over a run above {run:g} um",
                             [pair.bbox() for pair in pairs.each()], layout)
    return errors


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--deck", type=Path, default=KIT / "drc",
                        help="the kit's KLayout DRC folder (default: under PDK_ROOT)")
    parser.add_argument("--layers", type=Path, default=KIT / "sg13g2.lyp",
                        help="the kit's layer map (default: under PDK_ROOT)")
    args = parser.parse_args()

    try:
        values = read_rules(args.deck)
        layers = read_layers(args.layers)
    except RuleError as error:
        sys.exit(f"rules: {error}")
    if not Path(args.gds).is_file():
        sys.exit(f"rules: no GDS at {args.gds}")
    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"rules: no cell {args.cell} in {args.gds}")

    errors = check(layout, cell, values, layers)
    if errors:
        sys.exit(f"rules: {errors} violations in {args.cell}")
    print(f"rules: {args.cell} is clean")


if __name__ == "__main__":
    main()
