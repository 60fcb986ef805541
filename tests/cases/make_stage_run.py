"""Writes a synthetic whole-stage run (stage.txt and run.log) with known figures into a folder.

python3 tests/cases/make_stage_run.py FOLDER writes the nominal case; the tests call write_run() with
their own settings into a temporary folder, so no waveform is kept in the repository.
"""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

PERIOD = 25e-9
VDD = 1.2
ALPHA = 0.2
VSTEP = 0.4
PATTERN = [-1] * 5 + [1] * 10 + [-1] * 5

COLUMNS = ["v(clk)", "vod", "vid", "vocm", "vorcm", "vgmcm", "vgrcm", "v(xdut.vcmi)", "v(xdut.clrp)",
           "v(xdut.cal_sel)", "v(trim_ovr)", "v(cal_done)", "v(cal_fail)", "v(rst_n)", "v(vcm)",
           "v(xdut.vbn)", "v(xdut.vbp)", "v(xdut.vbnc)", "v(xdut.vbpc)", "v(xdut.vbcm)",
           "v(xdut.stb)", "pred", "v(xdut.decision)", "v(xdut.az2)", "v(xdut.az3)", "v(xdut.hold)", "v(xdut.p1e)",
           "v(xdut.xlatch.latchp)", "v(xdut.xlatch.latchn)",
           "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]

# Read-out events after each rising CLK edge, as shares of the period (25 ns): stage 2 released at
# 0.18 ns, hold at 0.3 ns, stage 3 released and latch strobed at 1.5 ns, latch nodes apart by half the
# supply at 2 ns, P1E falling at 2.6 ns.
AZ2_FALL, HOLD_RISE, STB_RISE, RESOLVED, P1E_FALL = 0.0072, 0.012, 0.06, 0.08, 0.104


@dataclass
class Run:
    cycles: int = 240
    release: int = 8
    cal_start: float = 80.5            # cycles after release: first calibration step selected
    cal_done: float = 172.5            # cycles after release: calibration done
    code: int = 19
    fail: bool = False
    # gain errors of the staircases, in order, one for all level pairs or ten from the lowest pair up;
    # True marks one taken with TRIM_OVR high, None a clear with no staircase
    staircases: list = field(default_factory=lambda: [(0.0005, False), (-0.010, True)])
    clears: list = field(default_factory=lambda: [186, 212])
    wait: int = 4                      # zero-input transfers after each clear; 0 is the old schedule
    offset: float = 0.001              # output offset step per transfer after a clear, V
    clear_step: object = 0.0           # offset charge rebuilt by the first transfer after a clear, V, or a list a clear
    clear_residue: float = -0.002      # output left by the clear, V
    inverting: bool = False
    bias_tau: dict = field(default_factory=lambda: {"v(xdut.vbn)": 80e-9, "v(xdut.vbp)": 60e-9})
    cm_tau: dict = field(default_factory=lambda: {"vocm": 150e-9, "vorcm": 120e-9})
    vg_cm_offset: tuple = (0.006, -0.004)
    vcmi_ripple: float = 0.002         # V, so that VCMI read at another instant gives another reference
    vg_cm_slope: float = 0.001         # V per period of both virtual grounds, zero at the reading instant
    # latch input before each strobe, V, and the decisions (None: the sign of that input)
    held: list = field(default_factory=lambda: [(-1) ** index * 1e-3 * (index + 1) for index in range(15)])
    decisions: list = None


def _settle(t, start, tau, final, initial=0.0):
    if t < start:
        return initial
    return final + (initial - final) * math.exp(-(t - start) / tau)


def _times(cycles):
    """Edges of CLK and each quarter and eighth of a cycle, enough for linear interpolation."""
    times = []
    for cycle in range(cycles):
        base = cycle * PERIOD
        for share in (0.0, 0.002, 0.006, 0.0072, 0.0084, 0.0108, 0.012, 0.0132, 0.058, 0.06, 0.062, 0.078, 0.08,
                      0.082, 0.102, 0.104, 0.106, 0.125, 0.25, 0.252, 0.375, 0.45, 0.5, 0.502, 0.6, 0.625, 0.75, 0.752,
                      0.875):
            times.append(base + share * PERIOD)
    times.append(cycles * PERIOD)
    return times


def write_run(folder, run=None):
    run = run or Run()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    release_time = run.release * PERIOD + PERIOD / 4
    ovr_windows = []

    # Output staircases: sample n is the rising edge n*T, the input moves at T/4 in phi2 and the output
    # moves in phi2 (0.08 T to 0.45 T), so at the rising edge both hold.
    levels = [0.0] * (run.cycles + 1)
    inputs = [0.0] * (run.cycles + 1)
    vout = 0.0
    clear_cycles = set(run.clears)
    steps = {}
    for clear, staircase in zip(run.clears, run.staircases):
        if staircase is None:
            continue
        error, override = staircase
        pairs = list(error) if isinstance(error, (list, tuple)) else [error] * 10
        level = 0
        for index in range(run.wait):
            steps[clear + index] = (0.0, 0.0)
        for index, sign in enumerate(PATTERN):
            steps[clear + run.wait + index] = (sign * VSTEP, pairs[min(level, level + sign) + 5])
            level += sign
        if override:
            ovr_windows.append(((clear - 2) * PERIOD + PERIOD / 4, (clear + run.wait + 22) * PERIOD + PERIOD / 4))
    gain_sign = -1 if run.inverting else 1
    for sample in range(run.cycles + 1):
        if sample in clear_cycles:
            vout = run.clear_residue
        levels[sample] = vout
        vin, error = steps.get(sample, (0.0, 0.0))
        inputs[sample] = vin
        vout += gain_sign * ALPHA * (1 - error) * vin + (run.offset if sample in steps else 0.0)
        if sample in clear_cycles:
            rebuilt = run.clear_step
            vout += rebuilt[run.clears.index(sample)] if isinstance(rebuilt, (list, tuple)) else rebuilt

    def at(values, t):
        # value sampled at the rising edge n*T holds from 0.45 T of cycle n-1 until 0.08 T of cycle n
        cycle = int(t // PERIOD)
        share = t / PERIOD - cycle
        now = values[min(cycle, run.cycles)]
        if share <= 0.08:
            return now
        following = values[min(cycle + 1, run.cycles)]
        if share >= 0.45:
            return following
        return now + (following - now) * (share - 0.08) / 0.37

    def stair(t):
        cycle = int(t // PERIOD)
        share = t / PERIOD - cycle
        return inputs[min(cycle + 1 if share > 0.25 else cycle, run.cycles)]

    # Decisions: auto-zero at the end of the third cycle of each six, strobe at the end of the sixth
    first = run.release + math.ceil(run.cal_start)
    strobe_cycles = [first + 6 * index + 6 for index in range(len(run.held))]
    zero_cycles = [cycle - 3 for cycle in strobe_cycles]
    decided = run.decisions or [int(value > 0) for value in run.held]

    def edge(share, at_share, rising):
        # a 50 ps edge centred on at_share
        position = (share - at_share) / 0.002 + 0.5
        level = min(max(position, 0.0), 1.0)
        return VDD * (level if rising else 1 - level)

    def readout(t):
        cycle = int(t // PERIOD)
        share = t / PERIOD - cycle
        done_strobes = [index for index, strobe in enumerate(strobe_cycles) if strobe < cycle or
                        (strobe == cycle and share >= RESOLVED + 0.002)]
        latest = done_strobes[-1] if done_strobes else None
        upcoming = [index for index, strobe in enumerate(strobe_cycles) if strobe >= cycle]
        values = {
            "v(xdut.hold)": edge(share, HOLD_RISE, True) if share < 0.3 else 0.0,
            "v(xdut.p1e)": edge(share, P1E_FALL, False) if share < 0.3 else edge(share, 0.6, True),
            "pred": run.held[upcoming[0]] if upcoming else 0.0,
            "v(xdut.decision)": VDD * decided[latest] if latest is not None else 0.0,
            "v(xdut.stb)": 0.0, "v(xdut.az2)": 0.0, "v(xdut.az3)": 0.0,
            "v(xdut.xlatch.latchp)": 0.0, "v(xdut.xlatch.latchn)": 0.0,
        }
        if cycle in strobe_cycles and share < 0.3:
            values["v(xdut.stb)"] = edge(share, STB_RISE, True) if share < 0.2 else 0.0
            side = "v(xdut.xlatch.latchp)" if decided[strobe_cycles.index(cycle)] else "v(xdut.xlatch.latchn)"
            values[side] = VDD * min(max((share - RESOLVED) / 0.004 + 0.5, 0.0), 1.0)
        if cycle in zero_cycles and share < 0.3:
            values["v(xdut.az2)"] = edge(share, AZ2_FALL, False)
            values["v(xdut.az3)"] = edge(share, STB_RISE, False)
        if cycle + 1 in zero_cycles and share >= 0.6:
            values["v(xdut.az2)"] = values["v(xdut.az3)"] = VDD
        return values

    # Virtual-ground reading: the first falling CLK edge (at 0.501 of a period) half a period after the
    # calibration starts
    reading = (math.ceil(run.release + run.cal_start + 0.5 - 0.501) + 0.501) * PERIOD

    bits = [(run.code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    rows = []
    for t in _times(run.cycles):
        cycle = int(t // PERIOD)
        share = t / PERIOD - cycle
        clock = VDD if (0.002 <= share <= 0.5) else 0.0
        # CLR phase: phi1 of the cycle before each clear sample
        clear = VDD if any(cycle == c - 1 and share >= 0.502 for c in run.clears) else 0.0
        done = VDD if t >= run.cal_done * PERIOD + run.release * PERIOD else 0.0
        override = VDD if any(start <= t < stop for start, stop in ovr_windows) else 0.0
        selected = VDD if t >= (run.release + run.cal_start) * PERIOD else 0.0
        reset = VDD if t >= release_time else 0.0
        vcm = _settle(t, release_time, 50e-9, VDD / 2)
        vcmi = _settle(t, release_time, 50e-9, 0.66) + (run.vcmi_ripple * math.sin(t / (0.43 * PERIOD))
                                                          if t >= release_time else 0.0)
        drift = run.vg_cm_slope * (t - reading) / PERIOD
        row = {
            "v(clk)": clock,
            "vod": at(levels, t),
            "vid": stair(t),
            "vocm": _settle(t, release_time, run.cm_tau["vocm"], 0.6),
            "vorcm": _settle(t, release_time, run.cm_tau["vorcm"], 0.6),
            "vgmcm": vcmi + run.vg_cm_offset[0] + drift,
            "vgrcm": vcmi + run.vg_cm_offset[1] + drift,
            "v(xdut.vcmi)": vcmi,
            "v(xdut.clrp)": clear,
            "v(xdut.cal_sel)": selected,
            "v(trim_ovr)": override,
            "v(cal_done)": done,
            "v(cal_fail)": VDD if run.fail and done else 0.0,
            "v(rst_n)": reset,
            "v(vcm)": vcm,
            "v(xdut.vbn)": _settle(t, release_time, run.bias_tau["v(xdut.vbn)"], 0.39),
            "v(xdut.vbp)": _settle(t, release_time, run.bias_tau["v(xdut.vbp)"], 0.72, VDD),
            "v(xdut.vbnc)": _settle(t, release_time, 40e-9, 0.62),
            "v(xdut.vbpc)": _settle(t, release_time, 40e-9, 0.51, VDD),
            "v(xdut.vbcm)": _settle(t, release_time, 40e-9, 0.40),
        }
        row.update(readout(t))
        for name, bit in zip(COLUMNS[-5:], bits):
            row[name] = VDD * bit if done else 0.0
        rows.append((t, [row[name] for name in COLUMNS]))

    with (folder / "stage.txt").open("w") as handle:
        handle.write(" ".join(["time"] + COLUMNS) + "\n")
        for t, values in rows:
            handle.write(" ".join(f"{value:.12e}" for value in [t] + values) + "\n")
    (folder / "run.log").write_text(f"synthetic stage run\nalpha_sim = {ALPHA:.10e}\n")
    return run


if __name__ == "__main__":
    write_run(sys.argv[1] if len(sys.argv) > 1 else ".")
