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


def icarus(build_folder, name, sources, error):
    """Compiles sources into build_folder/name.vvp, runs it, keeps its output in name.log and returns it;
    a missing tool, a compile error or a failed run raises error."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise error(f"{tool} is not installed")
    build_folder = Path(build_folder)
    build_folder.mkdir(parents=True, exist_ok=True)
    program = build_folder / f"{name}.vvp"
    program.unlink(missing_ok=True)

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), *map(str, sources)],
                              capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    if compiled.returncode != 0 or not program.is_file():
        raise error(f"iverilog failed on {sources[0]}:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    (build_folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise error(f"vvp failed (exit {ran.returncode}):\n{ran.stdout}{ran.stderr}")
    return ran.stdout


def unknown_outputs(build_folder, rtl=RTL):
    """Samples after reset release in which any output of cal_fsm is x or z."""
    output = icarus(build_folder, "cal_fsm_reset_tb", [rtl, TESTBENCH], ResetTestError)
    if read_count(output, "samples") == 0:
        raise ResetTestError("the reset test took no sample")
    return read_count(output, "unknown_outputs")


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
