import os
import subprocess
import sys
from pathlib import Path

import pytest

from isegain import fsm

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


# PARSING
def test_clean_output_has_no_failure():
    assert fsm.read_failures((CASES / "fsm_clean.log").read_text()) == (0, [])


def test_failure_lines_are_counted():
    failures, failed = fsm.read_failures((CASES / "fsm_failures.log").read_text())
    assert failures == 2
    assert failed == ["FAIL majority_22: trim 2, expected 22", "FAIL majority_9: trim 1, expected 9"]


@pytest.mark.parametrize("case", ["fsm_miscounted.log", "fsm_garbled.log", "fsm_truncated.log"])
def test_garbled_or_missing_line_raises(case):
    with pytest.raises(fsm.FsmBenchError):
        fsm.read_failures((CASES / case).read_text())


def test_missing_simulator_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(fsm.fsm_reset.shutil, "which", lambda tool: None)
    with pytest.raises(fsm.FsmBenchError, match="not installed"):
        fsm.run_bench(tmp_path)


# REAL BENCH
def test_bench_passes_on_the_rtl(tmp_path):
    ran = subprocess.run([sys.executable, "-m", "isegain.fsm"], cwd=ROOT, capture_output=True, text=True,
                         timeout=300, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert ran.returncode == 0, ran.stderr
    assert ran.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
