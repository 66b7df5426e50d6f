"""Table of the power-on clear runs.

    python3 -m meas.por --jobs              the runs of make por, one a line
    python3 -m meas.por [FOLDER]            the table of those runs under FOLDER (default build/review)

Each run folder holds the deck that meas.deck wrote, one log per try, the
figures it printed and its exit status. The table covers every run of the
list: a run whose folder, status or figures are missing counts as lost. The
exit status is 1 when a run is lost, failed, needed a second try or missed a
target of the block.
"""

import re
import sys
from pathlib import Path

from meas import deck

CASES = {0: "present", 1: "0 V", 2: "0.25 VDD", 3: "late"}

# corner, process, supply and temperature of each point: ss and ff at their
# own supplies, sf and fs at typical passives, at both temperature ends
POINTS = [("ss_cold", "ss", 1.08, -40), ("ss_cold", "ss", 1.08, 125), ("ff_hot", "ff", 1.32, -40),
          ("ff_hot", "ff", 1.32, 125), ("tt", "sf", 1.2, -40), ("tt", "sf", 1.2, 125),
          ("tt", "fs", 1.2, -40), ("tt", "fs", 1.2, 125), ("tt", "tt", 1.2, 27)]

# targets of the block
RISE = (0.85, 1.00)
HYSTERESIS = (20.0, 60.0)
LOWEST_VALID = 0.4
SETTLE = 300.0
IDD_TT = 1.0
# the clock leaves its band below about 0.887 V at ss, -40 C, so the clear
# must come above this on the 0.12 V/us fall
FALL_FAST_SS_COLD = 0.89

COLUMNS = [
    ("rise_10us_v", "10 us", "{:.3f}"),
    ("rise_1ms_v", "1 ms", "{:.3f}"),
    ("refok_1ms_v", "REFOK 1 ms", "{:.3f}"),
    ("rise_10ms_v", "10 ms", "{:.3f}"),
    ("fall_dip_v", "dip fall", "{:.3f}"),
    ("rise_dip_v", "dip rise", "{:.3f}"),
    ("hysteresis_mv", "hyst mV", "{:.1f}"),
    ("lowest_valid_v", "valid from", "{:.3f}"),
    ("settle_ns", "settle ns", "{:.0f}"),
    ("idd_ua", "on uA", "{:.3f}"),
    ("idd_off_na", "off nA", "{:.2f}"),
    ("fall_fast_v", "fast fall", "{:.3f}"),
]


def point(run):
    """Process, supply, temperature and VREF case of one run folder."""
    text = (run / "run.sp").read_text()
    found = re.search(r"^\* (\S+), (\S+) V, (\S+) C$", text, re.M)
    case = re.search(r"^\.param vrefcase=(\d+)$", text, re.M)
    if not found or not case:
        raise ValueError(f"{run}: no corner line or VREF case in run.sp")
    process = re.search(r"mos_(\w+)", text).group(1)
    return process, float(found.group(2)), float(found.group(3)), int(case.group(1)), found.group(1)


def folder_name(process, temp, case):
    return f"por-{process}-{temp:g}-vref{case}"


def jobs():
    """One line a run for make: corner, process, supply, temperature, VREF case and folder name."""
    return [f"{corner} {process} {vdd:g} {temp:g} {case} {folder_name(process, temp, case)}"
            for corner, process, vdd, temp in POINTS for case in CASES]


def result(run):
    """Figures of the last try and the number of tries; a failed or unfinished run has no figures."""
    logs = sorted(run.glob("run*.log"), key=lambda path: int(path.stem[3:] or 0))
    if not logs:
        return {}, 0
    status = run / "status"
    if not status.is_file() or status.read_text().strip() != "0":
        return {}, len(logs)
    text = logs[-1].read_text()
    # a stopped try still echoes its figures, from the part that ran
    if re.search(r"timestep too small|singular matrix|\berror\b", text, re.I):
        return {}, len(logs)
    found = deck.figures(text)
    if "fall_fast_v" not in found or "refok_1ms_v" not in found:
        found = {}
    return found, len(logs)


def inside(value, low, high):
    return low <= value <= high


def misses(figures, case, process, vdd, temp):
    """Names of the figures that miss a target of the block."""
    missed = []
    rises = [figures[name] for name in ("rise_10us_v", "rise_1ms_v", "rise_10ms_v")]
    if case == 0:
        missed += [name for name in ("rise_10us_v", "rise_1ms_v", "rise_10ms_v", "rise_dip_v")
                   if not inside(figures[name], *RISE)]
    if case in (0, 3) and not inside(figures["hysteresis_mv"], *HYSTERESIS):
        missed.append("hysteresis_mv")
    if case == 1 and not all(value != value for value in rises):
        missed.append("released without VREF")
    if case == 1 and figures["refok_1ms_v"] == figures["refok_1ms_v"]:
        missed.append("REFOK without VREF")
    if case == 0 and not figures["refok_1ms_v"] <= figures["rise_1ms_v"]:
        missed.append("REFOK after the release")
    if case == 2 and not all(value >= LOWEST_VALID for value in rises):
        missed.append("released below 0.4 V")
    if case == 3 and not all(value >= RISE[0] for value in rises):
        missed.append("released before VREF")
    if case == 3 and not figures["refok_1ms_v"] >= RISE[0]:
        missed.append("REFOK before VREF")
    if not figures["lowest_valid_v"] <= LOWEST_VALID:
        missed.append("lowest_valid_v")
    if case != 1 and not figures["settle_ns"] <= SETTLE:
        missed.append("settle_ns")
    if case != 1 and process == "ss" and temp == -40 and not figures["fall_fast_v"] >= FALL_FAST_SS_COLD:
        missed.append("fall_fast_v")
    if case == 1 and figures["fall_fast_v"] == figures["fall_fast_v"]:
        missed.append("released at full supply without VREF")
    if process == "tt" and temp == 27 and not figures["idd_ua"] <= IDD_TT:
        missed.append("idd_ua")
    return missed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "--jobs":
        print("\n".join(jobs()))
        return 0
    folder = Path(argv[0] if argv else "build/review")
    rows = []
    for _, process, vdd, temp in POINTS:
        for case in CASES:
            run = folder / folder_name(process, temp, case)
            if (run / "run.sp").is_file():
                found_process, vdd, temp, case, _ = point(run)
                if found_process != process:
                    raise ValueError(f"{run}: deck at process {found_process}")
                figures, tries = result(run)
            else:
                figures, tries = {}, 0
            rows.append(((process, temp, case), process, vdd, temp, case, figures, tries))
    rows.sort(key=lambda row: row[0])

    head = ["process", "VDD", "temp", "VREF"] + [label for _, label, _ in COLUMNS] + ["tries", "misses"]
    lines = []
    status = 0
    repeated = lost = 0
    for _, process, vdd, temp, case, figures, tries in rows:
        cells = [process, f"{vdd:g}", f"{temp:g}", CASES.get(case, str(case))]
        if figures:
            cells += [form.format(figures[key]) if figures[key] == figures[key] else "-"
                      for key, _, form in COLUMNS]
            missed = misses(figures, case, process, vdd, temp)
        else:
            cells += ["lost" if tries == 0 else "failed"] + [""] * (len(COLUMNS) - 1)
            missed = ["no figures"]
            lost += 1
        if tries > 1:
            repeated += 1
            missed.append("stopped at a try")
        cells += [str(tries), ", ".join(missed)]
        if missed:
            status = 1
        lines.append(cells)

    widths = [max(len(str(row[index])) for row in [head] + lines) for index in range(len(head))]
    print("  ".join(text.rjust(width) for text, width in zip(head, widths)).rstrip())
    for cells in lines:
        print("  ".join(text.rjust(width) for text, width in zip(cells, widths)).rstrip())
    print(f"{len(rows)} runs: {len(rows) - lost - repeated} at the first try, {repeated} repeated after a stop, "
          f"{lost} lost or failed")
    return status


if __name__ == "__main__":
    sys.exit(main())
