"""Signed gain error of the whole stage against the trim code, from forced-code runs side by side."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure, stage

CODES = (4, 8, 12, 16, 20, 24, 28)
# Reset release, the FSM's settle wait with CAL_EN low, the clear, its zero-input wait and one staircase.
CYCLES = 126
PERIOD = os.environ.get("ISEGAIN_PERIOD", "25n")
# A forced-code run takes about 12 CPU-minutes at tt_1v20_27; this bounds a hung run.
RUN_LIMIT_S = 4 * 3600


def deck(root, header, netlist, code):
    """The stage testbench at one forced code, on the netlist that signoff prepared."""
    body = []
    for line in (root / "benches/stage_body.spi").read_text().splitlines():
        found = re.match(r"(?i)\.include\s+\.\./spice/(\S+)", line)
        if found and found.group(1) != "isegain_stage.sp":
            continue
        if found:
            # Inlined, since its d_cosim model names the logic's build through $ROOT.
            body += (root / "spice" / found.group(1)).read_text().splitlines()
            continue
        body.append(line)
    # The stage's own kit cells (the read-out buffers) are in no block, so the whole cell library follows.
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    lines = [
        f"isegain_sc_integrator whole stage at code {code}, {CYCLES} cycles of {PERIOD}",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells}",
        f".param period={PERIOD}",
        f".param cycles={CYCLES}",
        f".param calibrate=0 forced_code={code}",
        *body,
        ".end",
    ]
    return "\n".join(lines).replace("$ROOT", str(root)) + "\n"


def run(folder):
    with (folder / "run.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=RUN_LIMIT_S)
    return done.returncode


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    codes = [int(code) for code in os.environ.get("ISEGAIN_CODES", ",".join(map(str, CODES))).split(",")]
    jobs = int(os.environ.get("ISEGAIN_JOBS", "4"))

    runs = []
    for code in codes:
        place = folder / f"code_{code:02d}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "run.sp").write_text(deck(root, header, netlist, code))
        runs.append(place)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run, runs))

    rows, failed = [], []
    for code, place, code_run in zip(codes, runs, results):
        if code_run != 0:
            failed.append(f"code {code}: ngspice exited with {code_run}, see {place / 'run.log'}")
            continue
        try:
            result = stage.forced_staircase(place)
        except measure.MeasurementError as error:
            failed.append(f"code {code}: {error}")
            continue
        rows.append((code, result))
        print(f"gain_error_code_{code}_pct = {result.worst * 100:.5f}")
        print(f"signed_code_{code}_pct = {result.signed * 100:.5f}")
        print(f"mean_code_{code}_pct = {result.mean * 100:.5f}")

    with (folder / "code_sweep.csv").open("w") as table:
        table.write("code,worst_pct,signed_pct,mean_pct,pairs_pct\n")
        for code, result in rows:
            pairs = " ".join(f"{low}:{high}:{error * 100:+.4f}" for low, high, error in result.pairs)
            table.write(f"{code},{result.worst * 100:.5f},{result.signed * 100:.5f},{result.mean * 100:.5f},{pairs}\n")
    for line in failed:
        print(line, file=sys.stderr)
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
