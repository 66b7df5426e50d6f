#!/usr/bin/env python3
"""Write ip/rstring.spice, the Kelvin-connected trim string.

R(code) from the sensed tap to VSS is the base R0 plus the units below the
tap, code = 8 c + f with C[c] and F[f] one-hot. The force switch C[c] feeds
tap 8 c + 8, so every sensed tap lies in the current path and the sense mux
carries no current.

Each coarse group has its own unit, STEP times the string's resistance at
the group's first tap, so a step is at most STEP of R at every code and
the string spans (1 + 8 STEP)^8 from code 0 to the top of group 7. A fixed
unit would need the same relative step at code 0 and cover only
1 + 63 STEP. Every unit has the same length and takes its resistance from
its width, so the head share, the temperature coefficient and the move at
the resistor corners are the same for all of them. The length is the one
at which the units' heads give them the base's temperature coefficient,
so R has that coefficient at every code.

Resistances are computed from the kit's rppd and rhigh model cards at
typical (sheet resistance, width offset and the fixed head resistance at
each end), which is what law() gives the trim search.
"""

from pathlib import Path

OUT = Path(__file__).resolve().parent / "rstring.spice"

GROUPS = 8
FINE = 8
UNITS = GROUPS * FINE

# largest step, as a share of R at the first tap of each group. The units'
# fixed heads make them move less than the base at the resistor corners, so
# at res_bcs a step is about 4 % larger and still within 1 %.
STEP = 0.0095

# base R0 at typical, 27 C, and the temperature coefficient of every piece,
# which tilts R against the drift of the comparator and latch delays
BASE_OHMS = 9835.0
TC = -112e-6
BASE_SEGMENTS = 8
BASE_RPPD_WIDTH = 2.0
BASE_RHIGH_WIDTH = 4.0

# unit width at which the unit length is set, about the middle of the units
UNIT_WIDTH = 2.5

# kit model cards at typical: sheet resistance in Ohm, width offset in um,
# head resistance per end in Ohm um, and body and head TC in 1/K
RPPD = {"sheet": 260.0, "dw": 0.006, "head": 35.0, "tc_body": 170e-6, "tc_head": -950e-6}
RHIGH = {"sheet": 1360.0, "dw": -0.04, "head": 80.0, "tc_body": -2300e-6, "tc_head": -2300e-6}

# drawing grid of the lengths and widths, in um
GRID = 0.005

FORCE_SWITCH = {"w": 8.0, "l": 0.13, "ng": 2}
SENSE_SWITCH = {"w": 1.0, "l": 0.13, "ng": 1}

# wire estimates in fF: the force and sense lines run the length of the
# string, about 120 um each, and each coarse sense node spans one group
WIRE_FORCE = 18
WIRE_SENSE = 18
WIRE_GROUP = 3

# kit diffusion lengths, outer and shared
Z_OUTER = 0.34
Z_INNER = 0.38


def snap(value):
    return round(value / GRID) * GRID


def ohms(card, width, length):
    """Resistance of one piece, body and both heads."""
    return card["sheet"] * length / (width + card["dw"]) + 2.0 * card["head"] / width


def tc(card, width, length):
    body = card["sheet"] * length / (width + card["dw"])
    heads = 2.0 * card["head"] / width
    return (card["tc_body"] * body + card["tc_head"] * heads) / (body + heads)


def length_for(card, width, target):
    """Length of a piece of the given width and resistance."""
    return (target - 2.0 * card["head"] / width) * (width + card["dw"]) / card["sheet"]


def unit_length(coefficient=TC):
    """Length of an rppd unit whose heads (-950 ppm/K) pull its TC to coefficient."""
    body = (coefficient - RPPD["tc_head"]) / (RPPD["tc_body"] - coefficient)
    heads = 2.0 * RPPD["head"] / UNIT_WIDTH
    return snap(body * heads * (UNIT_WIDTH + RPPD["dw"]) / RPPD["sheet"])


UNIT_LENGTH = unit_length()


def base_pieces(total=BASE_OHMS, coefficient=TC):
    """Lengths of the rppd segments and the rhigh piece that give R0 and its TC.

    R0 = n Rp + Rh and R0 TC0 = n Rp TCp + Rh TCh, where TCp and TCh hold
    nearly still with the lengths, so two passes settle it.
    """
    segment = length_for(RPPD, BASE_RPPD_WIDTH, total / BASE_SEGMENTS)
    rhigh = 1.0
    for _ in range(4):
        tc_rppd = tc(RPPD, BASE_RPPD_WIDTH, segment)
        tc_rhigh = tc(RHIGH, BASE_RHIGH_WIDTH, rhigh)
        high_ohms = total * (coefficient - tc_rppd) / (tc_rhigh - tc_rppd)
        rhigh = length_for(RHIGH, BASE_RHIGH_WIDTH, high_ohms)
        segment = length_for(RPPD, BASE_RPPD_WIDTH, (total - high_ohms) / BASE_SEGMENTS)
    return {"w": BASE_RPPD_WIDTH, "l": snap(segment)}, {"w": BASE_RHIGH_WIDTH, "l": snap(rhigh)}


def base_ohms():
    segment, rhigh = base_pieces()
    return BASE_SEGMENTS * ohms(RPPD, segment["w"], segment["l"]) + ohms(RHIGH, rhigh["w"], rhigh["l"])


def unit_widths():
    """Width of each group's unit, for STEP of R at the group's first tap."""
    widths = []
    total = base_ohms()
    unit_per_width = ohms(RPPD, 1.0, UNIT_LENGTH)
    for _ in range(GROUPS):
        target = STEP * total
        # ohms() falls as 1/w but for the width offset, so solve for w
        width = unit_per_width / target
        for _ in range(4):
            width *= ohms(RPPD, width, UNIT_LENGTH) / target
        width = snap(width)
        widths.append(width)
        total += FINE * ohms(RPPD, width, UNIT_LENGTH)
    return widths


def law():
    """R at each code, 0 to 63, in Ohm at typical and 27 C."""
    resistance = [base_ohms()]
    for width in unit_widths():
        for _ in range(FINE):
            resistance.append(resistance[-1] + ohms(RPPD, width, UNIT_LENGTH))
    return resistance[:UNITS]


def junctions(width, fingers):
    """Source and drain areas and perimeters as the kit computes them."""
    finger = width / fingers
    if fingers % 2:
        area = finger * (Z_OUTER + (fingers - 1) / 2 * Z_INNER)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z_OUTER + (fingers - 1) / 2 * Z_INNER)
        return area, area, perimeter, perimeter
    inner = max(fingers - 2, 0) / 2
    source_area = finger * (2 * Z_OUTER + inner * Z_INNER)
    drain_area = finger * Z_INNER / 2 * fingers
    source_perimeter = 2 * (finger * (2 + inner) + 2 * Z_OUTER + inner * Z_INNER)
    drain_perimeter = (finger + Z_INNER) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


def nmos(name, drain, gate, source, size):
    source_area, drain_area, source_perimeter, drain_perimeter = junctions(size["w"], size["ng"])
    return (f"{name} {drain} {gate} {source} VSS sg13_lv_nmos w={size['w']:g}u l={size['l']:g}u "
            f"ng={size['ng']} as={source_area:.4g}p ad={drain_area:.4g}p "
            f"ps={source_perimeter:.4g}u pd={drain_perimeter:.4g}u")


def resistor(name, top, bottom, kind, size):
    return f"{name} {top} {bottom} VSS {kind} w={size['w']:g}u l={size['l']:g}u b=0"


def tap(index):
    return f"t{index}"


def netlist():
    coarse = [f"C{c}" for c in range(GROUPS)]
    fine = [f"F{f}" for f in range(FINE)]
    segment, rhigh = base_pieces()
    resistance = law()
    lines = [
        "* generated by ip/gen_rstring.py, do not edit by hand",
        f"* R0 {resistance[0]:.0f} Ohm, R(28) {resistance[28]:.0f} Ohm, R(63) {resistance[63]:.0f} Ohm "
        f"at typical, 27 C; steps of at most {100 * STEP:g} %",
        f".subckt rstring FORCE SENSE VSS {' '.join(coarse)} {' '.join(fine)}",
        "",
        "* base R0",
        resistor("xrh0", "b0", "VSS", "rhigh", rhigh),
    ]
    for index in range(BASE_SEGMENTS):
        top = tap(0) if index == BASE_SEGMENTS - 1 else f"b{index + 1}"
        lines.append(resistor(f"xrb{index}", top, f"b{index}", "rppd", segment))

    for group, width in enumerate(unit_widths()):
        lines += ["", f"* trim units of group {group}"]
        for unit in range(FINE * group, FINE * group + FINE):
            lines.append(resistor(f"xru{unit}", tap(unit + 1), tap(unit), "rppd", {"w": width, "l": UNIT_LENGTH}))

    lines += ["", "* force switches"]
    for c in range(GROUPS):
        lines.append(nmos(f"xmf{c}", "FORCE", coarse[c], tap(FINE * c + FINE), FORCE_SWITCH))

    lines += ["", "* sense mux, fine"]
    for c in range(GROUPS):
        for f in range(FINE):
            lines.append(nmos(f"xms{c}_{f}", f"g{c}", fine[f], tap(FINE * c + f), SENSE_SWITCH))

    lines += ["", "* sense mux, coarse"]
    for c in range(GROUPS):
        lines.append(nmos(f"xmc{c}", "SENSE", coarse[c], f"g{c}", SENSE_SWITCH))

    lines += ["", "* wire estimates"]
    lines.append(f"cw_force FORCE VSS {WIRE_FORCE}f")
    lines.append(f"cw_sense SENSE VSS {WIRE_SENSE}f")
    for c in range(GROUPS):
        lines.append(f"cw_g{c} g{c} VSS {WIRE_GROUP}f")

    lines += [".ends rstring", ""]
    return "\n".join(lines)


def main():
    OUT.write_text(netlist())


if __name__ == "__main__":
    main()
