"""Decisions and timing of the calibration read-out, read from a waveform file."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure

# The latch input is read this long before STB rises, after stages 2 and 3 have settled.
LEAD = 20e-12
# Latch inputs closer to zero than this are within the latch's own offset and decide either way. At
# the preamplifier's gain of about 25 it is 20 uV at the virtual ground, a third of a trim step.
DEAD_BAND = 0.5e-3


@dataclass
class Strobe:
    time: float      # STB rising edge
    held: float      # latch input (OUTP - OUTN) just before it
    decision: int    # latch output at the next falling CLK edge, where the logic takes it


def strobes(time, clock, strobe, held, decision, threshold):
    """Every strobe of the run with the value the latch saw and what it decided.

    A positive latch input must give decision 1, since the first stage inverts and the latch's
    positive input is the one that wins when it is higher.
    """
    rises = measure.crossings(time, strobe, threshold)
    falls = measure.crossings(time, clock, threshold, rising=False)
    if not rises.size:
        raise measure.MeasurementError("the run has no strobe")
    found = []
    for rise in rises:
        value = measure.sample(time, held, [rise - LEAD])[0]
        level = measure.sample(time, decision, [measure.first_after(falls, rise)])[0]
        if abs(level - threshold) < 0.4 * threshold:
            raise measure.MeasurementError(f"the decision after {rise:.4g} s sits at {level:.3f} V, neither low nor high")
        found.append(Strobe(float(rise), float(value), int(level > threshold)))
    return found


def disagreements(found, band=DEAD_BAND):
    """Decisions whose sign differs from the latch input held before the strobe, outside the dead band."""
    return sum(int(abs(item.held) > band and (item.held > 0) != bool(item.decision)) for item in found)


def threshold(differences, decisions):
    """Input difference at which the decisions turn from 0 to 1, from a sweep in rising order.

    A sweep that never turns gives the outer bound half a step beyond its end, which no limit
    inside the sweep can pass. A sweep that turns more than once is not a threshold.
    """
    differences = np.asarray(differences, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if differences.size < 2 or differences.shape != decisions.shape or np.any(np.diff(differences) <= 0):
        raise measure.MeasurementError("the sweep needs two or more rising differences, one decision each")
    turns = np.nonzero(np.diff(decisions))[0]
    step = float(np.min(np.diff(differences)))
    if not turns.size:
        return differences[0] - step / 2 if decisions[0] else differences[-1] + step / 2
    if turns.size > 1 or decisions[turns[0]] != 0:
        raise measure.MeasurementError(f"the decisions {decisions.tolist()} do not turn once from 0 to 1")
    return float((differences[turns[0]] + differences[turns[0] + 1]) / 2)


def margins(time, columns, threshold, prefix=""):
    """Least time from each read-out event to the next, over every strobe and auto-zero cycle.

    prefix names the instance that holds the read-out lines and the latch (xdut. in the stage bench).

    resolve: latch resolved (its nodes half a supply apart) to the fall of P1E
    hold: HOLD rising to the fall of P1E
    release: stage-2 auto-zero released to HOLD rising
    settle: HOLD rising to the release of stage 3
    """
    edges = {
        "clk": measure.crossings(time, measure.column(columns, "v(clk)"), threshold),
        "p1e": measure.crossings(time, measure.column(columns, f"v({prefix}p1e)"), threshold, rising=False),
        "hold": measure.crossings(time, measure.column(columns, f"v({prefix}hold)"), threshold),
        "stb": measure.crossings(time, measure.column(columns, f"v({prefix}stb)"), threshold),
        "az2": measure.crossings(time, measure.column(columns, f"v({prefix}az2)"), threshold, rising=False),
        "az3": measure.crossings(time, measure.column(columns, f"v({prefix}az3)"), threshold, rising=False),
    }
    split = np.abs(measure.column(columns, f"v({prefix}xlatch.latchp)") - measure.column(columns, f"v({prefix}xlatch.latchn)"))
    resolved = measure.crossings(time, split, threshold)
    if not edges["stb"].size or not edges["az3"].size:
        raise measure.MeasurementError("the run has no strobe or no auto-zero")

    def cycle_start(instant):
        earlier = edges["clk"][edges["clk"] <= instant]
        if not earlier.size:
            raise measure.MeasurementError(f"no rising CLK edge before {instant:.4g} s")
        return earlier[-1]

    found = {"resolve": [], "hold": [], "release": [], "settle": []}
    for rise in edges["stb"]:
        start = cycle_start(rise)
        p1e = measure.first_after(edges["p1e"], start)
        found["resolve"].append(p1e - measure.first_after(resolved, rise))
        found["hold"].append(p1e - measure.first_after(edges["hold"], start))
    for release in edges["az3"]:
        start = cycle_start(release)
        hold = measure.first_after(edges["hold"], start)
        found["release"].append(hold - measure.first_after(edges["az2"], start))
        found["settle"].append(release - hold)
    return {name: min(values) for name, values in found.items()}


# RANGE AND THRESHOLD BENCHES
# The range bench's decisions: +-60 uV at +-40 mV of offset and -30 uV after the change to +5 mV. The
# threshold bench sweeps equal inputs in both cycles at +5 mV.
RANGE_EXPECTED = (1, 0, 1, 0, 0)
SWEEP_UV = (-30, -20, -10, 0, 10, 20)


def read_strobes(folder, vdd, count):
    columns = measure.read_columns(folder / "readout.txt")
    time = measure.column(columns, "time")
    held = measure.column(columns, "v(prep)") - measure.column(columns, "v(pren)")
    found = strobes(time, measure.column(columns, "v(clk)"), measure.column(columns, "v(stb)"), held,
                    measure.column(columns, "v(decision)"), vdd / 2)
    if len(found) != count:
        raise measure.MeasurementError(f"the run has {len(found)} strobes, not {count}")
    return time, columns, found


def range_figures(folder, vdd):
    time, columns, found = read_strobes(folder, vdd, len(RANGE_EXPECTED))
    decided = [item.decision for item in found]
    values = {
        "range_errors": sum(int(got != want) for got, want in zip(decided, RANGE_EXPECTED)),
        "disagreements": disagreements(found),
    }
    gains = [abs(found[index].held - found[index + 1].held) / 120e-6 for index in (0, 2)]
    values["gain"] = min(gains)
    for name, value in margins(time, columns, vdd / 2).items():
        values[f"{name}_margin_ns"] = value * 1e9
    return values, found


def threshold_figures(folder, vdd):
    _, _, found = read_strobes(folder, vdd, len(SWEEP_UV))
    values = {
        "threshold_uv": threshold(SWEEP_UV, [item.decision for item in found]),
        "disagreements": disagreements(found),
    }
    return values, found


BENCHES = {"range": range_figures, "threshold": threshold_figures}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
            raise measure.MeasurementError(f"name the bench: one of {', '.join(BENCHES)}")
        if not os.environ.get("SIGNOFF_VDD"):
            raise measure.MeasurementError("SIGNOFF_VDD is not set")
        values, found = BENCHES[sys.argv[1]](folder, float(os.environ["SIGNOFF_VDD"]))
    except measure.MeasurementError as error:
        print(f"read-out measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
    for index, item in enumerate(found):
        print(f"strobe {index}: latch input {item.held * 1e3:+.3f} mV, decision {item.decision}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
