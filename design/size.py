"""Device sizing from the all-region inversion-level model.

The model is that of "Low Voltage Analog Circuit Design Techniques: A
Tutorial" (Yan and Sanchez-Sinencio), section 2.2, equations 1a to 1g. Its
parameters (slope factor n, specific current per square I_sq = mu n Cox
phi_t^2 / 2, and V_T taken at i_f = 3) are fitted to the kit's PSP models
by `python3 design/size.py --fit`, which sweeps V_GS on one device per
length and reads gm/I_D: n from the weak-inversion peak, and I_S where
n phi_t gm/I_D = 2/3 (i_f = 3, eq. 1a).
"""

import argparse
import math
import os
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "design" / "devices"
BOLTZMANN_Q = 8.617333e-5

# fitted at tt, 27 C, V_DS = 0.6 V, V_SB = 0 (design/size.py --fit)
PARAMS = {
    # (type, L um): (n, I_sq A, V_T V)
    ("n", 0.13): (1.373, 1.293e-07, 0.422),
    ("n", 0.25): (1.279, 1.719e-07, 0.322),
    ("n", 0.5): (1.238, 1.935e-07, 0.268),
    ("n", 1.0): (1.220, 2.082e-07, 0.240),
    ("n", 2.0): (1.213, 2.063e-07, 0.220),
    ("p", 0.13): (1.435, 8.439e-08, 0.450),
    ("p", 0.25): (1.301, 5.830e-08, 0.414),
    ("p", 0.5): (1.238, 5.543e-08, 0.392),
    ("p", 1.0): (1.210, 5.233e-08, 0.378),
    ("p", 2.0): (1.198, 5.170e-08, 0.372),
}


def thermal_voltage(temp_c=27.0):
    return BOLTZMANN_Q * (temp_c + 273.15)


def nearest(kind, length):
    lengths = sorted(l for (k, l) in PARAMS if k == kind)
    if not lengths:
        raise SystemExit(f"no fitted parameters for {kind}; run design/size.py --fit")
    best = min(lengths, key=lambda l: abs(math.log(l / length)))
    return PARAMS[(kind, best)]


def operating_point(kind, width, length, drain_current, temp_c=27.0):
    n, i_square, v_t = nearest(kind, length)
    phi = thermal_voltage(temp_c)
    i_s = i_square * width / length                                   # 1c
    i_f = drain_current / i_s                                         # 1b
    root = math.sqrt(1.0 + i_f)
    gm_id = 2.0 / (1.0 + root) / (n * phi)                            # 1a
    vdsat = phi * ((root - 1.0) + 4.0)                                # 1e
    vgs = v_t + n * phi * (root - 2.0 + math.log(root - 1.0))         # 1g
    return {"i_f": i_f, "gm_id": gm_id, "gm": gm_id * drain_current, "vdsat": vdsat, "vgs": vgs}


def load_devices():
    rows = []
    for path in sorted(DEVICES.glob("*.toml")):
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        for device in table.get("device", []):
            rows.append((path.stem, device))
    return rows


def table():
    print(f"{'block':10s} {'device':10s} {'type':5s} {'W um':>8s} {'L um':>6s} {'ID uA':>8s} "
          f"{'i_f':>8s} {'gm/ID':>7s} {'VDSsat':>7s} {'VGS':>6s}  role")
    for block, device in load_devices():
        width, length, current = device["w"], device["l"], device["id_ua"] * 1e-6
        point = operating_point(device["type"], width, length, current)
        print(f"{block:10s} {device['name']:10s} {device['type']:5s} {width:8.2f} {length:6.2f} "
              f"{device['id_ua']:8.2f} {point['i_f']:8.3g} {point['gm_id']:7.1f} "
              f"{point['vdsat']:7.3f} {point['vgs']:6.3f}  {device.get('role', '')}")


FIT_DECK = """fit {kind} {length}u
.lib {models}/cornerMOSlv.lib mos_tt
.temp 27
vd d 0 {vds}
vg g 0 0
xm d g 0 0 sg13_lv_{kind}mos w=10u l={length}u
.control
dc vg 0 1.2 0.002
let id = abs(i(vd))
let gm = deriv(id)
wrdata {out} v(g) id gm
.endc
.end
"""


def fit_one(kind, length, work):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    out = Path(work) / f"{kind}_{length}.txt"
    deck = Path(work) / f"{kind}_{length}.sp"
    sign = 1 if kind == "n" else -1
    deck.write_text(FIT_DECK.format(kind=kind, length=length, models=models, out=out,
                                    vds=0.6 * sign).replace("dc vg 0 1.2 0.002", f"dc vg 0 {1.2 * sign} {0.002 * sign}"))
    osdi = Path(models).parent / "osdi"
    (Path(work) / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi {osdi}/{name}\n" for name in
                                          ("psp103.osdi", "r3_cmc.osdi")))
    subprocess.run(["ngspice", "-b", deck.name], cwd=work, check=True, capture_output=True)
    points = []
    for line in out.read_text().split("\n"):
        fields = line.split()
        if len(fields) >= 6:
            points.append((abs(float(fields[0])), float(fields[3]), abs(float(fields[5]))))
    phi = thermal_voltage(27.0)
    ratio = [(vgs, drain, gm / drain) for vgs, drain, gm in points if drain > 1e-12]
    n = 1.0 / (phi * max(r for _, _, r in ratio))
    for vgs, drain, gm_id in ratio:
        if n * phi * gm_id <= 2.0 / 3.0:
            return n, drain / 3.0 * length / 10.0, vgs
    raise RuntimeError(f"{kind} L={length}: no point at i_f = 3")


def fit():
    with tempfile.TemporaryDirectory() as work:
        for kind in ("n", "p"):
            for length in (0.13, 0.25, 0.5, 1.0, 2.0):
                n, i_square, v_t = fit_one(kind, length, work)
                print(f'    ("{kind}", {length}): ({n:.3f}, {i_square:.3e}, {v_t:.3f}),')


def main(argv=None):
    parser = argparse.ArgumentParser(description="size devices from the inversion-level model")
    parser.add_argument("--fit", action="store_true", help="fit n, I_sq and V_T to the kit")
    args = parser.parse_args(argv)
    if args.fit:
        fit()
    else:
        table()
    return 0


if __name__ == "__main__":
    sys.exit(main())
