"""The integrator model in Icarus: schedules as the stage bench drives them, runs, staircases and the model bench."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import code_sweep, measure, model_fit, stage
from .measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/cal_fsm.sv", "model/isegain_model.sv", "model/model_tb.sv")
PERIOD = 25e-9
STEPS = 20
VSTEP = 0.4
RUN_LIMIT_S = 600

# STAGE SCHEDULE
# Line n of a stimulus drives the phi1 that ends at the stage's rising CLK edge n, as benches/stage_body.spi
# does: reset released for edge RELEASE + 1, one-period clears, the staircase after CLEAR_WAIT zero transfers.
RELEASE = 8
CLEAR_WAIT = 4
FORCED_CLEAR = RELEASE + 90
CALIBRATED_CLEAR = RELEASE + 178
FORCED_CYCLES = 126
CALIBRATED_CYCLES = 244


def staircase_levels():
    return [-VSTEP] * 5 + [VSTEP] * 10 + [-VSTEP] * 5


def schedule(calibrate, code=16, cycles=None, clears=None, inputs=None):
    """Stimulus lines (rst_n, cal_en, trim_ovr, trim_in, clr, vin), one a cycle, line 1 first.

    Without calibration TRIM_OVR holds code from reset and one staircase follows the clear. With it, the
    search runs, a staircase follows the first clear after it, and a second one at TRIM_OVR = code follows
    a second clear, as the pre-calibration reading.
    """
    if calibrate:
        first = CALIBRATED_CLEAR
        override = first + CLEAR_WAIT + 23
        second = first + CLEAR_WAIT + 26
        clears = clears or (first, second)
        cycles = cycles or CALIBRATED_CYCLES
    else:
        override = 0
        clears = clears or (FORCED_CLEAR,)
        cycles = cycles or FORCED_CYCLES
    levels = dict(inputs or {})
    if inputs is None:
        for clear in clears:
            for index, level in enumerate(staircase_levels()):
                levels[clear + CLEAR_WAIT + index] = level
    lines = []
    for line in range(1, cycles + 1):
        lines.append((int(line > RELEASE), int(calibrate), int(line > override), code, int(line in clears),
                      levels.get(line, 0.0)))
    return lines


# RUNS
def compile_model(folder):
    """The model and its testbench built into folder; a missing Icarus or a compile error fails."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise MeasurementError("Icarus Verilog (iverilog, vvp) is not installed")
    target = Path(folder) / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(target), *(str(ROOT / name) for name in SOURCES)],
                          capture_output=True, text=True, timeout=RUN_LIMIT_S)
    if done.returncode != 0 or not target.exists():
        raise MeasurementError(f"the model did not compile: {done.stderr.strip()[:400]}")
    return target


def run(folder, name, parameters, lines, vvp=None, feedback=0.0):
    """Records of one model run: a column array each, from the testbench's table."""
    folder = Path(folder)
    vvp = vvp or compile_model(folder)
    model_fit.write_parameters(folder / f"{name}.parameters", parameters)
    with open(folder / f"{name}.stimulus", "w") as handle:
        for reset, enable, override, code, clear, level in lines:
            handle.write(f"{reset} {enable} {override} {code} {clear} {level:.9e}\n")
    records = folder / f"{name}.records"
    done = subprocess.run(["vvp", "-n", str(vvp), f"+parameters={folder / (name + '.parameters')}",
                           f"+stimulus={folder / (name + '.stimulus')}", f"+records={records}",
                           f"+feedback={feedback:.9g}"],
                          capture_output=True, text=True, timeout=RUN_LIMIT_S)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise MeasurementError(f"the model run {name} failed, see {folder / (name + '.log')}")
    return read_records(records, len(lines))


def read_records(path, cycles):
    try:
        text = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"no model records: {error}") from error
    if not text:
        raise MeasurementError(f"{path} is empty")
    names = text[0].split()
    rows = []
    for number, line in enumerate(text[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"line {number} of {path} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"line {number} of {path}: {error}") from error
    if len(rows) != cycles:
        raise MeasurementError(f"{path} holds {len(rows)} cycles, not {cycles}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def staircases(records, alpha):
    """Gain error of every staircase in a run: the first STEPS nonzero inputs after each clear."""
    vin, vout, clear = records["vin"], records["vout"], records["clear"] > 0.5
    results = []
    starts = [index for index in range(1, vin.size) if vin[index] != 0 and vin[index - 1] == 0]
    for start in starts:
        if start + STEPS >= vin.size:
            raise MeasurementError(f"the staircase from cycle {start} runs past the end of the run")
        if clear[start:start + STEPS + 1].any():
            raise MeasurementError(f"a clear falls inside the staircase from cycle {start}")
        results.append((start, measure.gain_error(vin[start:start + STEPS], vout[start:start + STEPS + 1], alpha)))
    if not results:
        raise MeasurementError("the run holds no staircase")
    return results


def alpha_of(parameters):
    return parameters["c1"] / parameters["c2"]


def forced(folder, name, parameters, code, vvp=None):
    """Gain error of the model's one staircase at a forced code."""
    records = run(folder, name, parameters, schedule(False, code), vvp)
    found = staircases(records, alpha_of(parameters))
    if len(found) != 1:
        raise MeasurementError(f"a forced run holds one staircase, this one {len(found)}")
    return found[0][1]


def calibrate(folder, name, parameters, precal_code=16, vvp=None):
    """Code, CAL_FAIL, the calibrated staircase and the one at precal_code, from one calibrated run."""
    records = run(folder, name, parameters, schedule(True, precal_code), vvp)
    if records["cal_done"][-1] < 0.5:
        raise MeasurementError(f"the model's calibration did not finish in run {name}")
    found = staircases(records, alpha_of(parameters))
    if len(found) != 2:
        raise MeasurementError(f"a calibrated run holds two staircases, this one {len(found)}")
    return int(records["trim"][-1]), bool(records["cal_fail"][-1] > 0.5), found[0][1], found[1][1]


# IDEAL OTAS
def ideal(gain=100.0, alpha=0.2, pair2=1.0):
    """Every gain at gain, pair 2 at pair2 times pair 1, no parasitics and full settling."""
    values = {"vcal": 1.0, "c1": alpha * 1e-12, "c2": 1e-12, "cp": 0.0, "ctie": 0.0, "cplate": 0.0,
              "c1_replica": alpha * 1e-12, "c2_replica": 1e-12, "cp_replica": 0.0, "ctie_replica": 0.0, "cplate_replica": 0.0,
              "a3_exponent": 1.0, "offset_main": 0.0, "offset_replica": 0.0,
              "tau_main": 1e-12, "tau_replica": 1e-12, "transfer": PERIOD / 2, "threshold": 0.0, "noise": 0.0}
    for index in range(4):
        values[f"inverse_a1_{index}"] = 1 / gain if index == 0 else 0.0
        values[f"inverse_a2_{index}"] = 1 / gain if index == 0 else 0.0
        values[f"inverse_a3_{index}"] = 1 / gain if index == 0 else 0.0
    for code in range(32):
        values[f"dac_run_{code}"] = pair2
        values[f"dac_search_{code}"] = pair2
    return values


def transfer_error(records, alpha):
    """Gain error of the first transfer of the first staircase, taken from rest."""
    vin, vout = records["vin"], records["vout"]
    start = next((index for index in range(1, vin.size) if vin[index] != 0 and vin[index - 1] == 0), None)
    if start is None or abs(vout[start]) > 1e-9:
        raise MeasurementError("the run has no staircase that starts from rest")
    return 1 - (vout[start + 1] - vout[start]) / vin[start] / alpha


def ideal_figures(folder, vvp=None):
    """One transfer's gain error with ideal OTAs of gain 100 at alpha 0.2, without and with pair 2."""
    figures = {}
    for name, pair2 in (("uncompensated", 0.0), ("compensated", 1.0)):
        parameters = ideal(pair2=pair2)
        records = run(folder, f"ideal_{name}", parameters, schedule(False), vvp)
        figures[name] = transfer_error(records, alpha_of(parameters))
    return figures


def pair_errors(result):
    return {(low, high): error for low, high, error in result.pairs}


def difference(model, transistor):
    """Largest difference of the pair errors of two staircases, in percentage points."""
    left, right = pair_errors(model), pair_errors(transistor)
    if set(left) != set(right):
        raise MeasurementError("the model's and the transistors' staircases pair different levels")
    return max(abs(left[key] - right[key]) for key in left) * 100


# MODEL BENCH
def transistor_forced(folder, header, netlist, code):
    """The stage on transistors at a forced code: reset, settle wait, clear, one staircase."""
    place = Path(folder) / f"stage_code_{code:02d}"
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(code_sweep.deck(ROOT, header, netlist, code))
    if code_sweep.run(place) != 0:
        raise MeasurementError(f"ngspice failed on the forced-code stage, see {place / 'run.log'}")
    return stage.forced_staircase(place)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        parameters, _, _ = model_fit.fit(folder, header, netlist, vdd, PERIOD)
        parameters["noise"] = 0.0
        vvp = compile_model(folder)

        code, failed, _, _ = calibrate(folder, "calibration", parameters, vvp=vvp)
        model = forced(folder, "forced", parameters, code, vvp)
        transistor = transistor_forced(folder, header, netlist, code)
        diff_pp = difference(model, transistor)

        ideal_errors = ideal_figures(folder, vvp)
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    for (low, high), error in pair_errors(model).items():
        print(f"pair {low}:{high}: model {error * 100:+.4f} %, transistors {pair_errors(transistor)[(low, high)] * 100:+.4f} %")
    print(f"code = {code}")
    print(f"cal_fail = {int(failed)}")
    print(f"diff_pp = {diff_pp:.6g}")
    print(f"model_gain_error_pct = {model.worst * 100:.6g}")
    print(f"transistor_gain_error_pct = {transistor.worst * 100:.6g}")
    print(f"ideal_uncompensated_pct = {ideal_errors['uncompensated'] * 100:.6g}")
    print(f"ideal_compensated_pct = {ideal_errors['compensated'] * 100:.6g}")
    print(f"ideal_ratio = {ideal_errors['uncompensated'] / ideal_errors['compensated']:.6g}")


if __name__ == "__main__":
    main()
