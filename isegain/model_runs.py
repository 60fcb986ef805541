"""Long model runs at one corner: gain error against the forced code, frequency response, the 5 mV ramp, the tie
under 3-sigma offsets and the wait after a clear."""

import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import model, model_fit
from .measure import MeasurementError

RESPONSE_CYCLES = 4000
RESPONSE_BINS = (10, 20, 40, 60, 80, 100, 127, 160, 200, 300, 400, 600, 800, 1000)
RESPONSE_SETTLE = 400
OUTPUT_AMPLITUDE = 0.3
INPUT_LIMIT = 0.4
RAMP_STEP = 0.005
TIE_CYCLES = 2000
# Offset difference between the two OTAs at 3 sigma, sigma near 7 mV
TIE_OFFSET = 0.021
# The filter's loop around the integrator, which keeps the main output near zero at DC
TIE_FEEDBACK = 1.0
TIE_CHOICES_FF = (0.0, 25.0, 50.0, 100.0)


def quiet(parameters):
    """The parameters without offsets, as the open integrator would otherwise integrate them off its swing."""
    values = dict(parameters)
    values["offset_main"] = 0.0
    values["offset_replica"] = 0.0
    values["noise"] = 0.0
    return values


def uncompensated(parameters):
    values = dict(parameters)
    for code in range(32):
        values[f"dac_run_{code}"] = 0.0
        values[f"dac_search_{code}"] = 0.0
    return values


def forced_lines(code, inputs, cycles):
    start = model.FORCED_CLEAR + model.CLEAR_WAIT
    return model.schedule(False, code, cycles=start + cycles,
                          inputs={start + index: level for index, level in enumerate(inputs)})


# FREQUENCY RESPONSE
def response(folder, parameters, code, vvp):
    """Magnitude (dB) and phase (degrees) of the integrator against the ideal alpha z^-1 / (1 - z^-1)."""
    alpha = model.alpha_of(parameters)
    rows = []
    for bin_index in RESPONSE_BINS:
        omega = 2 * math.pi * bin_index / RESPONSE_CYCLES
        amplitude = min(INPUT_LIMIT, OUTPUT_AMPLITUDE * 2 * math.sin(omega / 2) / alpha)
        total = RESPONSE_SETTLE + RESPONSE_CYCLES
        inputs = [amplitude * math.sin(omega * index) for index in range(total)]
        row = [bin_index / RESPONSE_CYCLES / model.PERIOD]
        for name, values in (("uncompensated", uncompensated(parameters)), ("compensated", parameters)):
            records = model.run(folder, f"response_{name}_{bin_index}", values, forced_lines(code, inputs, total + 1), vvp)
            start = model.FORCED_CLEAR + model.CLEAR_WAIT - 1 + RESPONSE_SETTLE
            vin = records["vin"][start:start + RESPONSE_CYCLES]
            vout = records["vout"][start:start + RESPONSE_CYCLES]
            phasor = np.exp(-1j * omega * np.arange(RESPONSE_CYCLES))
            measured = np.sum(vout * phasor) / np.sum(vin * phasor)
            ideal = alpha * cmath.exp(-1j * omega) / (1 - cmath.exp(-1j * omega))
            ratio = measured / ideal
            row += [20 * math.log10(abs(ratio)), math.degrees(cmath.phase(ratio))]
        rows.append(row)
    return rows


# RAMP
def ramp(folder, parameters, code, vvp):
    """Output ramped in 5 mV steps from 0 to +0.4 V, down to -0.4 V and back: the replica's lag and the step error."""
    alpha = model.alpha_of(parameters)
    steps = round(0.4 / RAMP_STEP)
    level = RAMP_STEP / alpha
    inputs = [-level] * steps + [level] * (2 * steps) + [-level] * steps
    found = {}
    for name, values in (("tie", parameters), ("no_tie", dict(parameters, ctie_replica=0.0, ctie=0.0))):
        records = model.run(folder, f"ramp_{name}", values, forced_lines(code, inputs, len(inputs) + 1), vvp)
        start = model.FORCED_CLEAR + model.CLEAR_WAIT - 1
        vout = records["vout"][start:start + len(inputs) + 1]
        replica = records["vout_replica"][start:start + len(inputs) + 1]
        step_error = 1 - np.diff(vout) / (alpha * np.array(inputs))
        found[name] = {"lag_mv": float(np.max(np.abs(replica - vout))) * 1000,
                       "step_error_pct": float(np.max(np.abs(step_error))) * 100,
                       "step_error_spread_pct": float(np.ptp(step_error)) * 100,
                       "output_peak_mv": float(np.max(np.abs(vout))) * 1000}
    return found


# TIE
def tie(folder, parameters, code, vvp):
    """Zero input for 2000 transfers with the OTAs' offsets 3 sigma apart, at each tie capacitor, the
    output fed back to the input as the filter's loop does."""
    rows = []
    for ctie_ff in TIE_CHOICES_FF:
        values = dict(parameters, offset_main=0.0, offset_replica=TIE_OFFSET,
                      ctie=ctie_ff * 1e-15, ctie_replica=ctie_ff * 1e-15)
        records = model.run(folder, f"tie_{ctie_ff:.0f}", values, forced_lines(code, [0.0] * TIE_CYCLES, TIE_CYCLES), vvp,
                            feedback=TIE_FEEDBACK)
        start = model.FORCED_CLEAR
        difference = records["vout_replica"][start:] - records["vout"][start:]
        rows.append((ctie_ff, float(np.max(np.abs(difference))) * 1000, float(difference[-1]) * 1000,
                     float(np.max(np.abs(records["vout_replica"][start:]))) * 1000))
    return rows


# CLEAR WAIT
def clear_wait(folder, parameters, code, vvp, waits=(1, 2, 4, 60)):
    """Gain error of the staircase after a clear against the zero-input transfers before it, with offsets."""
    found = {}
    for wait in waits:
        start = model.FORCED_CLEAR + wait
        inputs = {start + index: level for index, level in enumerate(model.staircase_levels())}
        lines = model.schedule(False, code, cycles=start + model.STEPS + 4, inputs=inputs)
        records = model.run(folder, f"wait_{wait}", parameters, lines, vvp)
        (_, result), = model.staircases(records, model.alpha_of(parameters))
        found[wait] = result
    return found


def code_sweep(folder, parameters, vvp):
    """Signed and worst gain error of one staircase at every forced code, noise off."""
    return [(code, model.forced(folder, f"code_{code}", parameters, code, vvp)) for code in range(32)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        parameters, _, _ = model_fit.fit(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd,
                                         model.PERIOD)
        parameters["noise"] = 0.0
        vvp = model.compile_model(folder)
        code, _, _, _ = model.calibrate(folder, "calibration", parameters, vvp=vvp)
        codes = code_sweep(folder, quiet(parameters), vvp)
        rows = response(folder, quiet(parameters), code, vvp)
        ramps = ramp(folder, quiet(parameters), code, vvp)
        ties = tie(folder, parameters, code, vvp)
        # 3-sigma offsets of opposite sign, as the clear must cope with
        waits = clear_wait(folder, dict(parameters, offset_main=TIE_OFFSET / 2, offset_replica=-TIE_OFFSET / 2),
                           code, vvp)
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"model runs failed: {error}", file=sys.stderr)
        sys.exit(1)

    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    with open(folder / "response.csv", "w") as table:
        table.write("frequency_hz,magnitude_db_uncompensated,phase_deg_uncompensated,"
                    "magnitude_db_compensated,phase_deg_compensated\n")
        for row in rows:
            table.write(",".join(f"{value:.6g}" for value in row) + "\n")
    with open(folder / "codes.csv", "w") as table:
        table.write("corner,code,signed_pct,worst_pct,mean_pct\n")
        for forced_code, result in codes:
            table.write(f"{corner},{forced_code},{result.signed * 100:.5f},{result.worst * 100:.5f},"
                        f"{result.mean * 100:.5f}\n")
    with open(folder / "ramp_tie.md", "w") as notes:
        notes.write(f"Model at {corner}, code {code} from the model's calibration, fitted by isegain.model_runs.\n\n")
        notes.write("| run | replica lag, max (mV) | step error, max (%) | step error spread (%) | output peak (mV) |\n")
        notes.write("|---|---|---|---|---|\n")
        for name, found in ramps.items():
            notes.write(f"| ramp, {name.replace('_', ' ')} | {found['lag_mv']:.3f} | {found['step_error_pct']:.4f} | "
                        f"{found['step_error_spread_pct']:.4f} | {found['output_peak_mv']:.1f} |\n")
        notes.write("\n| Ctie (fF) | Vo' - Vo, max (mV) | Vo' - Vo, last (mV) | replica output, max (mV) |\n")
        notes.write("|---|---|---|---|\n")
        for ctie_ff, largest, last, peak in ties:
            notes.write(f"| {ctie_ff:.0f} | {largest:.2f} | {last:.2f} | {peak:.1f} |\n")
        notes.write("\n| zero-input transfers after the clear | gain error, worst (%) | mean (%) |\n|---|---|---|\n")
        for wait, result in waits.items():
            notes.write(f"| {wait} | {result.worst * 100:.4f} | {result.mean * 100:+.4f} |\n")

    print(f"code = {code}")
    null = min(codes, key=lambda item: item[1].worst)
    print(f"null_code = {null[0]}")
    print(f"null_gain_error_pct = {null[1].worst * 100:.6g}")
    for row in rows:
        print(f"at {row[0] / 1e6:.3f} MHz: uncompensated {row[1]:+.4f} dB {row[2]:+.4f} deg, "
              f"compensated {row[3]:+.4f} dB {row[4]:+.4f} deg")
    for name, found in ramps.items():
        print(f"ramp_{name}_lag_mv = {found['lag_mv']:.6g}")
        print(f"ramp_{name}_step_error_pct = {found['step_error_pct']:.6g}")
    for ctie_ff, largest, last, peak in ties:
        print(f"tie_{ctie_ff:.0f}ff_difference_mv = {largest:.6g}")
    for wait, result in waits.items():
        print(f"wait_{wait}_gain_error_pct = {result.worst * 100:.6g}")


if __name__ == "__main__":
    main()
