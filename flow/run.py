#!/usr/bin/env python3
"""Run the kit's stock OpenROAD flow on rtl/osc_ctrl.sv and time the routed design."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "osc_ctrl"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PLATFORM / "libs.ref/sg13g2_stdcell/lib"
CORNER_LIBS = {
    "slow": KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NETLIST = f"{DESIGN}.v"


class FlowError(Exception):
    pass


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "platforms" / PLATFORM / "config.mk").is_file():
        raise FlowError(f"no {PLATFORM} platform under {home} (set FLOW_HOME)")
    for tool in ("openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # the flow's Makefile reads its defaults with this Python, and a failure
    # there passes unnoticed inside make
    python = os.environ.get("PYTHON_EXE", "/usr/bin/python3")
    if subprocess.run([python, "-c", "import yaml"], capture_output=True).returncode != 0:
        raise FlowError(f"{python} (PYTHON_EXE) has no yaml module, which the flow needs")
    return home


def tail(path, lines=30):
    text = path.read_text(errors="replace").splitlines() if path.exists() else []
    return "\n".join(text[-lines:])


def run_flow(home, folder, cores):
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = folder / "flow.log"
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow failed (exit {done.returncode}), {log}:\n{tail(log)}")
    return work


def stage_dirs(work):
    suffix = Path(PLATFORM) / DESIGN / "base"
    return {kind: work / kind / suffix for kind in ("results", "reports", "logs")}


def need(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def route_violations(reports, logs):
    """Violations in the detailed router's report, checked against its log."""
    report = need(reports / "5_route_drc.rpt").read_text()
    count = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    if report.strip() and count == 0:
        raise FlowError(f"unparsed detailed-route report {reports / '5_route_drc.rpt'}")
    logged = re.findall(r"Number of violations = (\d+)", need(logs / "5_2_route.log").read_text())
    if not logged:
        raise FlowError("the detailed router's log gives no violation count")
    if int(logged[-1]) != count:
        raise FlowError(f"the detailed router's report lists {count} violations, its log {logged[-1]}")
    return count


def corner_slack(results, corner, folder):
    """Worst setup and hold slack at one Liberty corner, in its own session."""
    env = dict(os.environ,
               TIMING_LIB=str(need(CORNER_LIBS[corner])),
               TIMING_ODB=str(need(results / "6_final.odb")),
               TIMING_SDC=str(need(results / "6_final.sdc")),
               TIMING_SPEF=str(need(results / "6_final.spef")))
    log = folder / f"timing-{corner}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", str(FLOW / "timing.tcl")],
                              stdout=handle, stderr=subprocess.STDOUT, env=env)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"^\[?ERROR", text, re.M):
        raise FlowError(f"timing at the {corner} corner failed, {log}:\n{tail(log)}")
    slack = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^{check}_slack = (-?[0-9.]+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"no {check} slack in {log}")
        slack[check] = float(found[0])
    return slack


def write_netlist(results, folder):
    """The routed netlist with every instance, physical cells included."""
    path = folder / NETLIST
    script = folder / "netlist.tcl"
    script.write_text(f"read_db {need(results / '6_final.odb')}\nwrite_verilog {path}\n")
    log = folder / "netlist.log"
    with open(log, "w") as handle:
        done = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", str(script)],
                              stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not path.is_file():
        raise FlowError(f"writing the routed netlist failed, {log}:\n{tail(log)}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR); the flow works in its orfs/")
    parser.add_argument("--cores", type=int, default=2, help="threads for the flow's tools")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder and no SIGNOFF_DIR")
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / NETLIST).unlink(missing_ok=True)

    start = time.monotonic()
    try:
        home = flow_home()
        work = run_flow(home, folder, args.cores)
        dirs = stage_dirs(work)
        violations = route_violations(dirs["reports"], dirs["logs"])
        slacks = {corner: corner_slack(dirs["results"], corner, folder) for corner in CORNER_LIBS}
        write_netlist(dirs["results"], folder)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner, slack in slacks.items():
        print(f"setup_slack_{corner}_ns = {slack['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack['hold']:.4f}")
    print(f"setup_slack_ns = {min(slack['setup'] for slack in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(slack['hold'] for slack in slacks.values()):.4f}")
    print(f"route_violations = {violations}")
    print(f"flow {time.monotonic() - start:.0f} s in {folder}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
