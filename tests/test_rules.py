import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
KIT_DRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
RULE_FILE = Path("rule_decks") / "sg13g2_tech_default.json"

ACTIV = (1, 0)
PSD = (14, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)
RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M3.e", "M4.e", "M5.e",
         "M2.f", "M3.f", "M4.f", "M5.f", "TM2.bR"]


def pair(layer, width_a, width_b, space, run, x=0.0, y=0.0):
    """Two parallel lines, side by side over the given run."""
    return [(layer, x, y, x + width_a, y + run),
            (layer, x + width_a + space, y, x + width_a + space + width_b, y + run)]


def tap(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


CASES = {
    "M1.e": pair(METAL1, 0.4, 0.16, 0.2, 2),
    # two wide lines, which the kit's deck does not see
    "M1.e wide pair": pair(METAL1, 0.4, 0.4, 0.2, 2),
    "M1.f": pair(METAL1, 12, 12, 0.5, 12),
    "M3.e": pair(METAL3, 0.5, 0.2, 0.22, 2),
    "M2.f": pair(METAL2, 12, 12, 0.5, 12),
    "TM2.bR": pair(TOPMETAL2, 6, 3, 4, 60),
    "LU.b": [(ACTIV, 0, 0, 1, 1)] + tap(25, 0),
}

CLEAN = (
    [(ACTIV, 0, 0, 1, 1)] + tap(10, 0)
    + pair(METAL1, 0.4, 0.16, 0.22, 2, y=20)
    # a run of exactly 1 um is not yet a run above 1 um
    + pair(METAL1, 0.4, 0.16, 0.2, 1, x=5, y=20)
    + pair(METAL1, 12, 12, 0.6, 12, y=30)
    + pair(METAL3, 0.5, 0.2, 0.24, 2, y=20)
    + pair(METAL3, 0.39, 0.2, 0.22, 2, x=5, y=20)
    + pair(METAL2, 12, 12, 0.6, 12, y=50)
    + pair(TOPMETAL2, 6, 3, 5, 60, x=40)
)


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(gds, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), "top", *options],
                          capture_output=True, text=True)


def counts(output):
    return {rule: int(count) for rule, count in re.findall(r"^(\S+) .*: (\d+) violations?$", output, re.M)}


def test_clean(tmp_path):
    result = run(write_gds(tmp_path / "clean.gds", CLEAN))
    assert result.returncode == 0, result.stdout + result.stderr
    assert counts(result.stdout) == {rule: 0 for rule in RULES}


@pytest.mark.parametrize("case", CASES)
def test_violation(tmp_path, case):
    rule = case.split()[0]
    result = run(write_gds(tmp_path / "case.gds", CASES[case]))
    assert result.returncode != 0
    found = counts(result.stdout)
    assert set(found) == set(RULES)
    assert found.pop(rule) >= 1, result.stdout
    assert not any(found.values()), result.stdout
    assert re.search(rf"^{re.escape(rule)} .*\n +at \(", result.stdout, re.M)


def test_far_part_of_long_nplus(tmp_path):
    # only the end of the strip beyond 20 um from the tap is reported
    gds = write_gds(tmp_path / "strip.gds", [(ACTIV, 0, 0, 30, 1)] + tap(-2, 0))
    result = run(gds)
    assert result.returncode != 0
    assert counts(result.stdout)["LU.b"] == 1
    x, _ = map(float, re.search(r"^LU\.b .*\n +at \(([-\d.]+), ([-\d.]+)\)", result.stdout, re.M).groups())
    assert 23 < x < 30


def test_missing_gds(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode != 0
    assert "no GDS" in result.stderr


def test_missing_cell(tmp_path):
    gds = write_gds(tmp_path / "clean.gds", CLEAN)
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "core"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no cell core" in result.stderr


def trimmed_deck(tmp_path, change):
    rules = json.loads((KIT_DRC / RULE_FILE).read_text())
    change(rules["drc_rules"])
    deck = tmp_path / "drc"
    (deck / RULE_FILE).parent.mkdir(parents=True)
    (deck / RULE_FILE).write_text(json.dumps(rules))
    return deck


def test_rule_missing_from_deck(tmp_path):
    deck = trimmed_deck(tmp_path, lambda rules: rules.pop("Mn_f"))
    result = run(write_gds(tmp_path / "clean.gds", CLEAN), "--deck", str(deck))
    assert result.returncode != 0
    assert "Mn_f not found" in result.stderr
    assert result.stdout == ""


def test_rule_not_a_number(tmp_path):
    deck = trimmed_deck(tmp_path, lambda rules: rules.update(LU_b="twenty"))
    result = run(write_gds(tmp_path / "clean.gds", CLEAN), "--deck", str(deck))
    assert result.returncode != 0
    assert "LU_b" in result.stderr and "not a number" in result.stderr
