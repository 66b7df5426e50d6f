"""Reset test of the control logic in Icarus, on the RTL and on the routed netlist.

    python3 -m meas.reset [--run FOLDER] [--netlist build/flow/osc_ctrl.v]
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
RTL = ROOT / "rtl" / "osc_ctrl.sv"
ROUTED = ROOT / "build" / "flow" / "osc_ctrl.v"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CYCLES = 40


class ResetError(RuntimeError):
    pass


def count_unknowns(run_dir, name, sources, cycles=CYCLES):
    """Unknown outputs of one view over 2 * cycles samples."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not Path(source).is_file():
            raise ResetError(f"{name}: no file {source}")
    binary = run_dir / f"reset_{name}.vvp"
    binary.unlink(missing_ok=True)

    # the kit's models give a "sorry" for each ifnone path that Icarus leaves
    # out; only the exit status and the binary tell a failed compile
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", f"-Preset_tb.CYCLES={cycles}",
                            "-o", str(binary), str(TESTBENCH), *map(str, sources)],
                           capture_output=True, text=True)
    (run_dir / f"reset_{name}.compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not binary.is_file():
        raise ResetError(f"{name}: iverilog failed:\n{build.stderr[-2000:]}")

    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (run_dir / f"reset_{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ResetError(f"{name}: vvp failed (exit {done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    samples = re.findall(r"^samples = (\d+)$", done.stdout, re.M)
    unknowns = re.findall(r"^unknown_outputs = (\d+)$", done.stdout, re.M)
    if len(samples) != 1 or len(unknowns) != 1:
        raise ResetError(f"{name}: no sample and unknown counts in the output:\n{done.stdout[-2000:]}")
    if int(samples[0]) != 2 * cycles:
        raise ResetError(f"{name}: {samples[0]} samples, expected {2 * cycles}")
    return int(unknowns[0])


def reset_counts(run_dir, netlist=ROUTED):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ResetError(f"no routed netlist {netlist}; make rtl writes it")
    return {
        "rtl": count_unknowns(run_dir, "rtl", [RTL]),
        "routed": count_unknowns(run_dir, "routed",
                                 [netlist, CELL_MODELS / "sg13g2_udp.v", CELL_MODELS / "sg13g2_stdcell.v"]),
    }


def unknown_outputs(run_dir, netlist=ROUTED):
    """Unknown outputs after the clear, RTL and routed netlist together."""
    return sum(reset_counts(run_dir, netlist).values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "reset"),
                        help="run folder (default $SIGNOFF_DIR, else build/reset)")
    parser.add_argument("--netlist", default=str(ROUTED), help="routed gate-level netlist")
    args = parser.parse_args(argv)
    try:
        counts = reset_counts(args.run, args.netlist)
    except ResetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for view, count in counts.items():
        print(f"unknown_outputs_{view} = {count}")
    print(f"unknown_outputs = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
