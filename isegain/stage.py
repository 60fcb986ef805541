"""Figures of the whole-stage testbench, read from its waveform file and log."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, readout

BIAS_NODES = ("v(xdut.vbn)", "v(xdut.vbp)", "v(xdut.vbnc)", "v(xdut.vbpc)", "v(xdut.vbcm)", "v(xdut.vcmi)", "v(vcm)")
TRIM_BITS = ("v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)")
STEPS = 20
BAND = 0.01


def logged(log, name):
    """The last 'name = number' that the deck printed."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise measure.MeasurementError(f"the log has no value of {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise measure.MeasurementError(f"{name} = {found[-1]} is not a number") from None


def figures(folder):
    columns = measure.read_columns(folder / "stage.txt")
    log = (folder / "run.log").read_text(errors="replace")
    if not os.environ.get("SIGNOFF_VDD"):
        raise measure.MeasurementError("SIGNOFF_VDD is not set, so the logic threshold is unknown")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time = measure.column(columns, "time")
    clock = measure.column(columns, "v(clk)")
    threshold = vdd / 2

    samples = measure.crossings(time, clock, threshold, rising=True)
    falls = measure.crossings(time, clock, threshold, rising=False)
    if samples.size < 50:
        raise measure.MeasurementError("the run has fewer than 50 clock cycles")
    period = float(np.median(np.diff(samples)))
    samples = samples[samples > period]

    # Logic levels at the sampling instants, and the clear phase in the phi1 before each
    digital = {name: measure.sample(time, measure.column(columns, name), samples) > threshold
               for name in ("v(cal_done)", "v(trim_ovr)")}
    clear_phase = measure.sample(time, measure.column(columns, "v(xdut.clrp)"), samples - period / 4) > threshold
    done = digital["v(cal_done)"]
    override = digital["v(trim_ovr)"]
    vod = measure.sample(time, measure.column(columns, "vod"), samples)
    vid = measure.sample(time, measure.column(columns, "vid"), samples)

    calibrated, precal = [], []
    index = 1
    while index < samples.size - STEPS:
        if clear_phase[index] and done[index] and not clear_phase[index - 1]:
            if clear_phase[index + 1: index + STEPS + 1].any():
                raise measure.MeasurementError(f"a clear falls inside the staircase after sample {index}")
            result = measure.gain_error(vid[index:index + STEPS], vod[index:index + STEPS + 1], logged(log, "alpha_sim"))
            (precal if override[index] else calibrated).append(result)
            index += STEPS
        index += 1
    if not calibrated or not precal:
        raise measure.MeasurementError("the run holds no calibrated or no pre-calibration staircase")

    values = {}

    # Read-out: every strobe against the latch input held before it
    found = readout.strobes(time, clock, measure.column(columns, "v(xdut.stb)"), measure.column(columns, "pred"),
                            measure.column(columns, "v(xdut.decision)"), threshold)
    values["readout_disagreements"] = readout.disagreements(found)
    for name, value in readout.margins(time, columns, threshold, prefix="xdut.").items():
        values[f"readout_{name}_margin_ns"] = value * 1e9

    worst = max(calibrated, key=lambda result: result.worst)
    values["gain_error_pct"] = worst.worst * 100
    values["gain_error_signed_pct"] = worst.signed * 100
    values["gain_error_mean_pct"] = worst.mean * 100
    before = max(precal, key=lambda result: result.worst)
    values["precal_error_pct"] = before.worst * 100
    values["precal_error_signed_pct"] = before.signed * 100

    # Calibration
    release = measure.crossings(time, measure.column(columns, "v(rst_n)"), threshold)
    finished = measure.crossings(time, measure.column(columns, "v(cal_done)"), threshold)
    if not release.size or not finished.size:
        raise measure.MeasurementError("the run has no reset release or no calibration done")
    values["cal_done_cycles"] = measure.cycles_between(release[0], finished[0], period)
    values["cal_code"] = measure.bus_code([measure.sample(time, measure.column(columns, bit), [time[-1]])[0]
                                           for bit in TRIM_BITS], threshold)
    values["cal_fail"] = float(measure.sample(time, measure.column(columns, "v(cal_fail)"), [time[-1]])[0] > threshold)

    # Settling from reset release
    # Each node is read at the sampling instants, where the switches are still, and judged against its
    # value at the start of calibration, which is what calibration works with.
    started = measure.crossings(time, measure.column(columns, "v(xdut.cal_sel)"), threshold)
    if not started.size:
        raise measure.MeasurementError("the calibration never selected its steps")
    window = samples[(samples > release[0]) & (samples < started[0])]
    if window.size < 10:
        raise measure.MeasurementError("fewer than 10 samples lie between reset release and calibration")

    def settled(names):
        latest = 0.0
        for name in names:
            values = measure.sample(time, measure.column(columns, name), window)
            latest = max(latest, measure.settle_time(window, values, release[0], BAND, final=values[-1]))
        return latest

    bias = settled(BIAS_NODES)
    cmfb = settled(("vocm", "vorcm"))
    values["bias_settle_us"] = bias * 1e6
    values["cmfb_settle_us"] = cmfb * 1e6
    values["settle_margin_us"] = (started[0] - release[0] - max(bias, cmfb)) * 1e6

    # Virtual-ground common mode one transfer after the first calibration clear
    first = measure.first_after(falls, started[0] + period / 2)
    vcmi = measure.sample(time, measure.column(columns, "v(xdut.vcmi)"), [first])[0]
    for name, node in (("vg_cm_main_mv", "vgmcm"), ("vg_cm_replica_mv", "vgrcm")):
        values[name] = (measure.sample(time, measure.column(columns, node), [first])[0] - vcmi) * 1000
    return values, found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values, found = figures(folder)
    except measure.MeasurementError as error:
        print(f"stage measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
    for index, item in enumerate(found):
        print(f"strobe {index} at {item.time * 1e9:.1f} ns: latch input {item.held * 1e3:+.3f} mV, decision {item.decision}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
