import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cal_fsm.sv"
TESTBENCH = ROOT / "benches" / "logic" / "cal_fsm_reset_tb.sv"
TIMEOUT_SECONDS = 120


class ResetTestError(Exception):
    pass


def read_count(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.M)
    if len(found) != 1:
        raise ResetTestError(f"the reset test printed no single '{name} = N' line:\n{output}")
    return int(found[0])


def unknown_outputs(build_folder, rtl=RTL):
    """Samples after reset release in which any output of cal_fsm is x or z."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not installed")
    build_folder = Path(build_folder)
    build_folder.mkdir(parents=True, exist_ok=True)
    program = build_folder / "cal_fsm_reset_tb.vvp"
    program.unlink(missing_ok=True)

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), str(rtl), str(TESTBENCH)],
                              capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    if compiled.returncode != 0 or not program.is_file():
        raise ResetTestError(f"iverilog failed on {rtl}:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    (build_folder / "cal_fsm_reset_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ResetTestError(f"vvp failed (exit {ran.returncode}):\n{ran.stdout}{ran.stderr}")
    if read_count(ran.stdout, "samples") == 0:
        raise ResetTestError("the reset test took no sample")
    return read_count(ran.stdout, "unknown_outputs")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "rtl"
    try:
        count = unknown_outputs(folder)
    except (ResetTestError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    main()
