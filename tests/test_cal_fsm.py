import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent


def test_clear_held_high_through_calibration(tmp_path):
    program = tmp_path / "clr_held.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), str(ROOT / "rtl" / "cal_fsm.sv"),
                    str(ROOT / "tests" / "cases" / "cal_fsm_clr_held_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=120, check=True)
    failures = re.search(r"^failures = (\d+)$", result.stdout, re.M)
    cycles = re.search(r"^done_cycles = (\d+)$", result.stdout, re.M)
    assert failures and cycles, result.stdout
    assert int(failures.group(1)) == 0, result.stdout
    # The exact count, so that any change of the schedule is seen; the cal_cycles row allows 200
    assert int(cycles.group(1)) == 173
