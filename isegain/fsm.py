import os
import re
import subprocess
import sys
from pathlib import Path

from isegain import fsm_reset

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cal_fsm.sv"
MODEL = ROOT / "model" / "isegain_model.sv"
TESTBENCH = ROOT / "benches" / "logic" / "cal_fsm_tb.sv"
CASE_LINE = re.compile(r"^case \w+: expected \d+(?: \+-\d+)?, got \S+ in -?\d+ cycles$")


class FsmBenchError(Exception):
    pass


def read_failures(output):
    """Failed checks of the self-checking bench, and the lines that name them."""
    counts = re.findall(r"^failures = (\d+)$", output, re.M)
    if len(counts) != 1 or len(re.findall(r"^failures\b", output, re.M)) != 1:
        raise FsmBenchError("the bench printed no single 'failures = N' line")
    failures = int(counts[0])

    failed = re.findall(r"^FAIL .*$", output, re.M)
    if len(failed) != failures:
        raise FsmBenchError(f"the bench counted {failures} failures but printed {len(failed)} failure lines")

    # CASES
    cases = re.findall(r"^cases = (\d+)$", output, re.M)
    case_lines = re.findall(r"^case .*$", output, re.M)
    if len(cases) != 1 or int(cases[0]) == 0:
        raise FsmBenchError("the bench printed no single 'cases = N' line")
    bad = [line for line in case_lines if not CASE_LINE.match(line)]
    if bad:
        raise FsmBenchError(f"unreadable case line: {bad[0]}")
    if len(case_lines) != int(cases[0]):
        raise FsmBenchError(f"the bench counted {cases[0]} cases but printed {len(case_lines)} case lines")
    return failures, failed


def run_bench(build_folder, rtl=RTL):
    """Failures of the self-checking bench of cal_fsm around the model, and their lines."""
    return read_failures(fsm_reset.icarus(build_folder, "cal_fsm_tb", [rtl, MODEL, TESTBENCH], FsmBenchError))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "fsm"
    errors = []
    failures = unknown = None
    try:
        failures, failed = run_bench(folder)
        for line in failed:
            print(line)
    except (FsmBenchError, OSError, subprocess.TimeoutExpired) as error:
        errors.append(f"self-checking bench failed: {error}")
    try:
        unknown = fsm_reset.unknown_outputs(folder)
    except (fsm_reset.ResetTestError, OSError, subprocess.TimeoutExpired) as error:
        errors.append(f"reset test failed: {error}")

    # A figure beside a check that did not run could pass its row, so none is printed then.
    if errors:
        for error in errors:
            print(error, file=sys.stderr)
        sys.exit(1)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
