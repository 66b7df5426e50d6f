import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "plot.py"
sys.path.insert(0, str(ROOT / "layout"))

import plot  # noqa: E402

METAL1 = (8, 0)
METAL4 = (50, 0)


def child(layout, name, texts):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 10, 10))
    for text, x, y in texts:
        cell.shapes(layout.layer(*METAL4)).insert(db.DText(text, x, y))
    return cell


def core_gds(path, with_mirror=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    cells = {
        "tcap": child(layout, "tcap", [("RAMP", 2, 3)]),
        "comp": child(layout, "comp", [("OUT", 5, 0)]),
    }
    uses = [("xcapa", "tcap", 0, 20), ("xcapb", "tcap", 100, 50),
            ("xcompa", "comp", 0, 0), ("xcompb", "comp", 100, 0)]
    if with_mirror:
        cells["mirror"] = child(layout, "mirror", [("OUTA", 1, 0.5), ("OUTB", 9, 0.5)])
        uses.append(("xmirror", "mirror", 40, 80))
    for use, name, x, y in uses:
        instance = top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(db.DVector(x, y))))
        instance.set_property(61, use)
    top.shapes(layout.layer(*METAL4)).insert(db.DText("ENI", -5, 30))
    layout.write(str(path))
    return path


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cells()[0]


def test_labels_at_pins(tmp_path):
    layout, top = read(core_gds(tmp_path / "core.gds"))
    found = {text: (round(point.x, 3), round(point.y, 3), height) for text, point, height in plot.labels(layout, top)}
    assert found["RAMPA"] == (2, 23, plot.NET_HEIGHT_UM)
    assert found["RAMPB"] == (102, 53, plot.NET_HEIGHT_UM)
    assert found["OUTA"] == (41, 80.5, plot.NET_HEIGHT_UM)
    assert found["OUTB"] == (49, 80.5, plot.NET_HEIGHT_UM)
    assert found["mirror"] == (45, 85, plot.CELL_HEIGHT_UM)
    assert found["tcap B"] == (105, 55, plot.CELL_HEIGHT_UM)
    assert found["ENI"] == (-5, 30, plot.NET_HEIGHT_UM)
    assert "OUT" not in found


def test_png_written(tmp_path):
    png = tmp_path / "core.png"
    result = subprocess.run([sys.executable, str(SCRIPT), str(core_gds(tmp_path / "core.gds")), str(png),
                             "--width", "200"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", header[16:24])
    assert width == 200
    assert height > 100


def test_missing_cell_label(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(core_gds(tmp_path / "core.gds", with_mirror=False)),
                             str(tmp_path / "core.png")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no label for" in result.stderr and "mirror" in result.stderr
    assert not (tmp_path / "core.png").exists()


def test_missing_gds(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds"), str(tmp_path / "core.png")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no GDS" in result.stderr
