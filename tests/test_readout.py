import numpy as np
import pytest

from isegain import measure, readout

VDD = 1.2


def square(time, rises, falls):
    """A logic line that is high from each rise to the next fall, with 20 ps edges."""
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level += np.clip((time - rise) / 20e-12 + 0.5, 0, 1) - np.clip((time - fall) / 20e-12 + 0.5, 0, 1)
    return VDD * level


def strobe_case(held_values, decisions):
    period = 25e-9
    time = np.arange(0, (len(held_values) + 1) * period, 5e-12)
    clock = square(time, [index * period for index in range(len(held_values) + 1)],
                   [index * period + period / 2 for index in range(len(held_values) + 1)])
    strobes = [index * period + 1.5e-9 for index in range(1, len(held_values) + 1)]
    strobe = square(time, strobes, [when + 3e-9 for when in strobes])
    held = np.zeros_like(time)
    decision = np.zeros_like(time)
    for index, when in enumerate(strobes):
        held[time >= when - 1e-9] = held_values[index]
        decision[time >= when + 0.5e-9] = VDD * decisions[index]
    return time, clock, strobe, held, decision


def test_strobes_read_input_and_decision():
    found = readout.strobes(*strobe_case([2e-3, -3e-3, 4e-3], [1, 0, 1]), VDD / 2)
    assert [item.decision for item in found] == [1, 0, 1]
    assert [item.held for item in found] == pytest.approx([2e-3, -3e-3, 4e-3])
    assert found[1].time == pytest.approx(2 * 25e-9 + 1.5e-9, abs=5e-12)


def test_decision_at_mid_supply_fails():
    time, clock, strobe, held, decision = strobe_case([2e-3, -3e-3], [1, 0])
    decision[:] = VDD / 2
    with pytest.raises(measure.MeasurementError):
        readout.strobes(time, clock, strobe, held, decision, VDD / 2)


def test_run_without_strobe_fails():
    time, clock, strobe, held, decision = strobe_case([2e-3], [1])
    with pytest.raises(measure.MeasurementError):
        readout.strobes(time, clock, np.zeros_like(strobe), held, decision, VDD / 2)


@pytest.mark.parametrize("held, decided, count", [
    ([2e-3, -3e-3], [1, 0], 0),
    ([2e-3, -3e-3], [0, 0], 1),
    ([2e-3, -3e-3], [1, 1], 1),
    ([2e-3, -3e-3], [0, 1], 2),
    ([0.3e-3, -0.3e-3], [0, 1], 0),
])
def test_disagreements(held, decided, count):
    found = [readout.Strobe(0.0, value, decision) for value, decision in zip(held, decided)]
    assert readout.disagreements(found) == count


@pytest.mark.parametrize("decisions, expected", [
    ([0, 0, 1, 1, 1], -5.0),
    ([0, 0, 0, 1, 1], 5.0),
    ([0, 0, 0, 0, 1], 15.0),
    ([1, 1, 1, 1, 1], -25.0),
    ([0, 0, 0, 0, 0], 25.0),
])
def test_threshold(decisions, expected):
    assert readout.threshold([-20, -10, 0, 10, 20], decisions) == pytest.approx(expected)


@pytest.mark.parametrize("decisions", [[0, 1, 0, 1, 1], [1, 1, 0, 0, 0]])
def test_threshold_that_does_not_turn_once_fails(decisions):
    with pytest.raises(measure.MeasurementError):
        readout.threshold([-20, -10, 0, 10, 20], decisions)


def test_threshold_needs_a_rising_sweep():
    with pytest.raises(measure.MeasurementError):
        readout.threshold([10, 0, -10], [0, 0, 1])


def margin_case(order):
    """One auto-zero cycle and one strobe cycle with the read-out edges at the given times after CLK."""
    period = 25e-9
    time = np.arange(0, 3 * period, 5e-12)
    rises = [0.0, period, 2 * period]
    columns = {"time": time, "v(clk)": square(time, rises, [when + period / 2 for when in rises])}
    columns["v(hold)"] = square(time, [when + order["hold"] for when in rises], [when + 8e-9 for when in rises])
    columns["v(p1e)"] = VDD - square(time, [when + order["p1e"] for when in rises], [when + 15e-9 for when in rises])
    columns["v(az2)"] = VDD - square(time, [period + order["az2"]], [period + 15e-9])
    columns["v(az3)"] = VDD - square(time, [period + order["az3"]], [period + 15e-9])
    columns["v(stb)"] = square(time, [2 * period + order["stb"]], [2 * period + 4e-9])
    columns["v(xlatch.latchp)"] = square(time, [2 * period + order["resolved"]], [2 * period + 4e-9])
    columns["v(xlatch.latchn)"] = np.zeros_like(time)
    return time, columns


ORDER = {"az2": 0.2e-9, "hold": 0.3e-9, "az3": 1.5e-9, "stb": 1.5e-9, "resolved": 2.0e-9, "p1e": 2.6e-9}


def test_margins_of_a_good_order():
    time, columns = margin_case(ORDER)
    found = readout.margins(time, columns, VDD / 2)
    assert found["resolve"] == pytest.approx(0.6e-9, abs=10e-12)
    assert found["hold"] == pytest.approx(2.3e-9, abs=10e-12)
    assert found["release"] == pytest.approx(0.1e-9, abs=10e-12)
    assert found["settle"] == pytest.approx(1.2e-9, abs=10e-12)


@pytest.mark.parametrize("change, name", [
    ({"resolved": 2.9e-9}, "resolve"),
    ({"hold": 2.8e-9, "az3": 3.0e-9}, "hold"),
    ({"az2": 0.4e-9}, "release"),
    ({"az3": 0.25e-9}, "settle"),
])
def test_margins_of_a_wrong_order_go_negative(change, name):
    time, columns = margin_case(ORDER | change)
    assert readout.margins(time, columns, VDD / 2)[name] < 0


def test_margins_with_a_missing_line_fail():
    time, columns = margin_case(ORDER)
    del columns["v(az3)"]
    with pytest.raises(measure.MeasurementError):
        readout.margins(time, columns, VDD / 2)


# BENCH FIGURES
def write_readout(folder, held_values, decisions):
    time, clock, strobe, held, decision = strobe_case(held_values, decisions)
    data = np.column_stack([time, clock, strobe, decision, held, np.zeros_like(time)])
    np.savetxt(folder / "readout.txt", data, header="time v(clk) v(stb) v(decision) v(prep) v(pren)", comments="")


def test_threshold_bench_reads_the_turn(tmp_path):
    write_readout(tmp_path, [-3e-3, -2e-3, -1e-3, 1e-3, 2e-3, 3e-3], [0, 0, 0, 1, 1, 1])
    values, found = readout.threshold_figures(tmp_path, VDD)
    # The sweep runs -30 to +20 uV, so the decisions turn between -10 and 0
    assert values["threshold_uv"] == pytest.approx(-5)
    assert values["disagreements"] == 0
    assert len(found) == 6


def test_threshold_bench_with_a_missing_strobe_fails(tmp_path):
    write_readout(tmp_path, [-3e-3, -2e-3, -1e-3, 1e-3, 2e-3], [0, 0, 0, 1, 1])
    with pytest.raises(measure.MeasurementError, match="strobes"):
        readout.threshold_figures(tmp_path, VDD)
