import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_control_logic_bench(tmp_path):
    binary = tmp_path / "osc_ctrl_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "osc_ctrl.sv"),
                    str(ROOT / "tests" / "rtl" / "osc_ctrl_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    found = re.search(r"^failures = (\d+)$", done.stdout, re.M)
    assert found, done.stdout
    assert int(found.group(1)) == 0, done.stdout
