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


def spread(result):
    """Largest minus smallest signed level-pair error of one staircase."""
    errors = [error for _, _, error in result.pairs]
    return max(errors) - min(errors)


def settling(time, columns, names, window, release, quiet, later):
    """Latest settling time of the named nodes, each against its median over the quiet instants.

    A node outside the band when calibration starts is read on through calibration to the end of the
    quiet window (the instants in later), so its settling time lands after calibration start.
    """
    if window.size < 10:
        raise measure.MeasurementError("fewer than 10 samples lie between reset release and calibration")
    if quiet.size < 2:
        raise measure.MeasurementError("the zero-input wait after the first clear holds fewer than 2 samples")
    latest = 0.0
    for name in names:
        signal = measure.column(columns, name)
        steady = measure.sample(time, signal, quiet)
        final = float(np.median(steady))
        if np.any(np.abs(steady - final) > BAND * abs(final)):
            raise measure.MeasurementError(f"{name} is not steady within {BAND:.0%} in the zero-input wait")
        instants = window
        levels = measure.sample(time, signal, instants)
        if abs(levels[-1] - final) > BAND * abs(final):
            instants = np.concatenate([window, later])
            levels = measure.sample(time, signal, instants)
        latest = max(latest, measure.settle_time(instants, levels, release, BAND, final=final))
    return latest


class Run:
    """The waveform and log of one stage run, with the sampling instants (rising CLK edges)."""

    def __init__(self, folder):
        self.columns = measure.read_columns(folder / "stage.txt")
        self.log = (folder / "run.log").read_text(errors="replace")
        if not os.environ.get("SIGNOFF_VDD"):
            raise measure.MeasurementError("SIGNOFF_VDD is not set, so the logic threshold is unknown")
        self.threshold = float(os.environ["SIGNOFF_VDD"]) / 2
        self.time = measure.column(self.columns, "time")
        self.clock = measure.column(self.columns, "v(clk)")
        samples = measure.crossings(self.time, self.clock, self.threshold, rising=True)
        self.falls = measure.crossings(self.time, self.clock, self.threshold, rising=False)
        if samples.size < 50:
            raise measure.MeasurementError("the run has fewer than 50 clock cycles")
        self.period = float(np.median(np.diff(samples)))
        self.samples = samples[samples > self.period]

    def at_samples(self, name, shift=0.0):
        return measure.sample(self.time, measure.column(self.columns, name), self.samples + shift)


def staircases(run):
    """Calibrated and override staircases, each with the output step of the first transfer after its clear,
    and the (clear, first step) sample indices of every clear that follows calibration."""
    # Logic levels at the sampling instants, and the clear phase in the phi1 before each
    done = run.at_samples("v(cal_done)") > run.threshold
    override = run.at_samples("v(trim_ovr)") > run.threshold
    clear_phase = run.at_samples("v(xdut.clrp)", -run.period / 4) > run.threshold
    vod = run.at_samples("vod")
    vid = run.at_samples("vid")
    size = run.samples.size

    # Staircases: the first run of STEPS nonzero input samples after each clear that follows calibration.
    # The first transfer after a clear rebuilds the virtual grounds' offset charge, so the staircase must
    # wait at least one zero-input transfer, and the wait after the first clear is the quiet window.
    moving = np.abs(vid) > 0.5 * np.max(np.abs(vid))
    clears = [index for index in range(1, size) if clear_phase[index] and done[index] and not clear_phase[index - 1]]
    calibrated, precal, waits = [], [], []
    for position, clear in enumerate(clears):
        stop = clears[position + 1] if position + 1 < len(clears) else size
        nonzero = np.nonzero(moving[clear:stop])[0]
        start = clear + int(nonzero[0]) if nonzero.size else stop
        waits.append((clear, start))
        if not nonzero.size:
            continue
        if start == clear:
            raise measure.MeasurementError(f"the staircase after the clear at sample {clear} starts in the first "
                                           "transfer after it")
        if start + STEPS >= size:
            continue
        if clear_phase[start + 1:start + STEPS + 1].any():
            raise measure.MeasurementError(f"a clear falls inside the staircase from sample {start}")
        if not moving[start:start + STEPS].all():
            raise measure.MeasurementError(f"the staircase from sample {start} has fewer than {STEPS} steps")
        if len(set(override[start:start + STEPS + 1])) > 1:
            raise measure.MeasurementError(f"the trim override changes inside the staircase from sample {start}")
        result = measure.gain_error(vid[start:start + STEPS], vod[start:start + STEPS + 1], logged(run.log, "alpha_sim"))
        offset_step = vod[clear + 1] - vod[clear]
        (precal if override[start] else calibrated).append((result, offset_step))
    return calibrated, precal, waits


def forced_staircase(folder):
    """Gain error of the one staircase of a forced-code run (CAL_EN low, TRIM_OVR high from reset)."""
    calibrated, precal, _ = staircases(Run(folder))
    if calibrated or len(precal) != 1:
        raise measure.MeasurementError(f"a forced-code run holds one override staircase, this one {len(precal)} "
                                       f"and {len(calibrated)} calibrated")
    return precal[0][0]


def figures(folder):
    run = Run(folder)
    columns, time, clock, threshold = run.columns, run.time, run.clock, run.threshold
    samples, falls, period = run.samples, run.falls, run.period
    calibrated, precal, waits = staircases(run)
    if not calibrated or not precal:
        raise measure.MeasurementError("the run holds no calibrated or no pre-calibration staircase")

    values = {}

    # Read-out: every strobe against the latch input held before it
    found = readout.strobes(time, clock, measure.column(columns, "v(xdut.stb)"), measure.column(columns, "pred"),
                            measure.column(columns, "v(xdut.decision)"), threshold)
    values["readout_disagreements"] = readout.disagreements(found)
    for name, value in readout.margins(time, columns, threshold, prefix="xdut.").items():
        values[f"readout_{name}_margin_ns"] = value * 1e9

    worst = max((result for result, _ in calibrated), key=lambda result: result.worst)
    values["gain_error_pct"] = worst.worst * 100
    values["gain_error_signed_pct"] = worst.signed * 100
    values["gain_error_mean_pct"] = worst.mean * 100
    values["gain_error_spread_pct"] = max(spread(result) for result, _ in calibrated) * 100
    before = max((result for result, _ in precal), key=lambda result: result.worst)
    values["precal_error_pct"] = before.worst * 100
    values["precal_error_signed_pct"] = before.signed * 100

    # Offset charge rebuilt by the first transfer after each clear, the largest of each kind
    values["clear_offset_step_mv"] = max((step for _, step in calibrated), key=abs) * 1000
    values["clear_offset_step_precal_mv"] = max((step for _, step in precal), key=abs) * 1000

    # Calibration
    release = measure.crossings(time, measure.column(columns, "v(rst_n)"), threshold)
    finished = measure.crossings(time, measure.column(columns, "v(cal_done)"), threshold)
    if not release.size or not finished.size:
        raise measure.MeasurementError("the run has no reset release or no calibration done")
    values["cal_done_cycles"] = measure.cycles_between(release[0], finished[0], period)
    values["cal_code"] = measure.bus_code([measure.sample(time, measure.column(columns, bit), [time[-1]])[0]
                                           for bit in TRIM_BITS], threshold)
    values["cal_fail"] = float(measure.sample(time, measure.column(columns, "v(cal_fail)"), [time[-1]])[0] > threshold)

    # Settling from reset release, and the replica's output common mode against the main's
    # Each node is read at the sampling instants, where the switches are still, and judged against its
    # settled value in the zero-input wait after the first clear that follows calibration, where the trim
    # code is final.
    started = measure.crossings(time, measure.column(columns, "v(xdut.cal_sel)"), threshold)
    if not started.size:
        raise measure.MeasurementError("the calibration never selected its steps")
    window = samples[(samples > release[0]) & (samples < started[0])]
    clear, start = waits[0]
    quiet = samples[clear:start]
    later = samples[(samples >= started[0]) & (samples <= quiet[-1])]
    bias = settling(time, columns, BIAS_NODES, window, release[0], quiet, later)
    cmfb = settling(time, columns, ("vocm", "vorcm"), window, release[0], quiet, later)
    values["cm_difference_mv"] = float(np.median(measure.sample(time, measure.column(columns, "vorcm"), quiet)
                                                 - measure.sample(time, measure.column(columns, "vocm"), quiet))) * 1000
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
