"""Figures of a whole `signoff run signoff/agrin_tick.toml`, for the budget and the datasheet.

The run leaves spec/values.csv (row, where, value, unit, netlist), one
folder of decks and logs a bench and point under spec/, and report.json
with the verdict and the hashes of the netlists and decks it read. A
missing file, row or figure is an error that names the run to make.
"""

import csv
import hashlib
import json
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from meas import deck

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "signoff" / "agrin_tick"
MAKE_IT = "run `signoff run signoff/agrin_tick.toml` (make signoff) first"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
CODE = re.compile(r"^\s*code\s*=\s*([0-9]+)\s*$", re.M)
# a run of the trim search, as meas.whole logs it
SEARCH_RUN = re.compile(r"^code ([0-9]+) at 27 C, 1\.2 V, ([0-9]+) periods: ([-+0-9.eE]+) MHz$", re.M)


class RunError(RuntimeError):
    pass


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def where(corner, temp=None, vdd=None):
    """The where column of a row at a corner and point, as in "tt temp=-40 vdd=1.08"."""
    text = corner
    if temp is not None:
        text += f" temp={temp:g}"
    if vdd is not None:
        text += f" vdd={vdd:g}"
    return text


def read_values(path):
    path = Path(path)
    if not path.exists():
        raise RunError(f"no {path}; {MAKE_IT}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [name.strip() for name in lines[0]] != COLUMNS:
        raise RunError(f"{path} does not start with the columns {','.join(COLUMNS)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(COLUMNS):
            raise RunError(f"{path}, line {number}: {len(line)} fields, {len(COLUMNS)} expected")
        row, place, value, unit, netlist = (field.strip() for field in line)
        try:
            number_value = float(value)
        except ValueError:
            raise RunError(f"{path}, line {number}: '{value}' is not a number") from None
        if not row or not place:
            raise RunError(f"{path}, line {number}: no row or no place")
        values.append(Value(row, place, number_value, unit, netlist))
    if not values:
        raise RunError(f"{path} holds no figures; {MAKE_IT}")
    return values


class Run:
    """One sign-off run of signoff/agrin_tick.toml, in its output folder."""

    def __init__(self, folder=FOLDER, values=None):
        self.folder = Path(folder)
        self.values_path = Path(values) if values else self.folder / "spec" / "values.csv"
        self.values = read_values(self.values_path)

    def value(self, row, place):
        """The figure of a row at one place; missing or not a number is an error."""
        found = [value for value in self.values if value.row == row and value.where == place]
        if not found:
            raise RunError(f"{self.values_path} holds no row {row} at {place}; {MAKE_IT}")
        if len(found) > 1:
            raise RunError(f"{self.values_path} holds row {row} at {place} {len(found)} times")
        if not math.isfinite(found[0].value):
            raise RunError(f"{self.values_path}: row {row} at {place} is {found[0].value}, the bench did not measure it")
        return found[0]

    def rows(self, row):
        found = [value for value in self.values if value.row == row]
        if not found:
            raise RunError(f"{self.values_path} holds no row {row}; {MAKE_IT}")
        return found

    def logs(self, bench, corner):
        logs = sorted((self.folder / "spec" / bench).glob(f"{corner}*/command.log"))
        logs = [log for log in logs if log.parent.name == corner or log.parent.name.startswith(f"{corner}_temp")]
        if not logs:
            raise RunError(f"no {bench} logs of {corner} under {self.folder / 'spec'}; {MAKE_IT}")
        return logs

    def code(self, bench, corner):
        """The trim code that a trim-search bench printed at every point of one corner."""
        codes = set()
        for log in self.logs(bench, corner):
            found = CODE.findall(log.read_text())
            if len(found) != 1:
                raise RunError(f"{log} prints {len(found)} trim codes, 1 expected")
            codes.add(int(found[0]))
        if len(codes) != 1:
            raise RunError(f"{bench} took codes {sorted(codes)} at {corner}, one code expected")
        return codes.pop()

    def figure(self, bench, corner, name):
        """A figure that a command bench printed at a corner's own point."""
        logs = [log for log in self.logs(bench, corner) if log.parent.name == corner]
        if len(logs) != 1:
            raise RunError(f"no {bench} log of {corner} at its own point under {self.folder / 'spec'}; {MAKE_IT}")
        found = deck.figures(logs[0].read_text())
        if name not in found or not math.isfinite(found[name]):
            raise RunError(f"{logs[0]} prints no {name}")
        return found[name]

    def search_mhz(self, bench, corner, code):
        """Frequency of a code at 27 C and 1.2 V in the trim search, from its longest run."""
        runs = set()
        for log in self.logs(bench, corner):
            for found, periods, mhz in SEARCH_RUN.findall(log.read_text()):
                if int(found) == code:
                    runs.add((int(periods), float(mhz)))
        if not runs:
            raise RunError(f"the {bench} logs of {corner} hold no search run of code {code}")
        longest = max(periods for periods, _ in runs)
        found = {mhz for periods, mhz in runs if periods == longest}
        if len(found) != 1:
            raise RunError(f"the {bench} logs of {corner} give code {code} {len(found)} frequencies")
        return found.pop()

    def view(self, bench):
        """extracted core or schematic, from the cells that the bench's runs included."""
        cells = sorted((self.folder / "spec" / bench).glob("*/cells.spice"))
        if not cells:
            raise RunError(f"no cells of bench {bench} under {self.folder / 'spec'}; {MAKE_IT}")
        extracted = {"extracted by Magic" in path.read_text() for path in cells}
        if len(extracted) != 1:
            raise RunError(f"bench {bench} ran the core both extracted and as schematic")
        return "extracted core" if extracted.pop() else "schematic"

    def report(self):
        path = self.folder / "report.json"
        if not path.exists():
            raise RunError(f"no {path}; {MAKE_IT}")
        return json.loads(path.read_text())

    def stale_inputs(self, root=ROOT):
        """Netlists and decks of the run whose hash differs from the file in the working tree now.

        Files under build/ are left out: Magic writes the time into every GDS
        that it draws, so a GDS drawn again from the same script differs.
        """
        inputs = self.report().get("inputs")
        if not inputs:
            raise RunError(f"{self.folder / 'report.json'} lists no inputs")
        differ = []
        for name, digest in sorted(inputs.items()):
            if name.startswith("build/"):
                continue
            path = root / name
            if not path.exists() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
                differ.append(name)
        return differ

    def label(self, commit):
        """How a page names the run, against the commit whose netlists it was compared with."""
        folder = self.folder.resolve()
        place = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
        text = f"`signoff run signoff/agrin_tick.toml` in `{place}`"
        stale = self.stale_inputs()
        if stale:
            return text + f", whose netlists differ from commit {commit} in {', '.join(stale)}"
        return text + f", whose netlists and decks equal those of commit {commit}"


def commit(root=ROOT):
    """Short hash of HEAD, marked when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        raise RunError(f"git rev-parse failed: {head.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with local changes" if dirty else "")
