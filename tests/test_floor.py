import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from isegain import measure

ROOT = Path(__file__).parent.parent
PERIOD = 25e-9


def bench_options():
    with (ROOT / "signoff/isegain.toml").open("rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def stage_options():
    """The options line of the whole-stage testbench, which adds to the configuration's."""
    lines = [line for line in (ROOT / "benches/stage_body.spi").read_text().splitlines()
             if line.lower().startswith(".options")]
    assert len(lines) == 1, "the stage testbench must set its options on one line"
    return lines[0].split(None, 1)[1]


def run_ideal(folder, options):
    deck = (ROOT / "tests/cases/ideal_integrator.sp").read_text()
    deck = deck.replace(".control", f".option {options}\n\n.control", 1)
    (folder / "ideal.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the measurement floor can't be taken")
    done = subprocess.run(["ngspice", "-b", "ideal.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"HOME": str(folder)})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    columns = measure.read_columns(folder / "ideal.txt")
    time = measure.column(columns, "time")
    edges = measure.crossings(time, measure.column(columns, "v(clk)"), 0.5)
    ends = edges[edges > 4 * PERIOD - 1e-12][:21] - 1e-12
    vout = measure.sample(time, measure.column(columns, "v(out)"), ends)
    vin = measure.sample(time, measure.column(columns, "v(in)"), ends[:20])
    return measure.gain_error(vin, vout, 0.2)


def test_floor_with_the_bench_options(tmp_path):
    result = run_ideal(tmp_path, bench_options())
    # A = 1e6 leaves (1 + alpha/2)/A = 1.1e-6 of true error; everything above it is the solver's.
    assert result.worst < 2e-5
    assert result.worst == pytest.approx(1.1e-6, abs=0.5e-6)
    assert np.isfinite(result.mean)


def test_floor_with_the_stage_options(tmp_path):
    result = run_ideal(tmp_path, f"{bench_options()} {stage_options()}")
    assert result.worst < 2e-5
    assert result.worst == pytest.approx(1.1e-6, abs=0.5e-6)
