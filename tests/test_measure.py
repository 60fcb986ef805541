import csv
from pathlib import Path

import numpy as np
import pytest

from isegain import measure

CASES = Path(__file__).parent / "cases"


def load_staircase(name):
    with (CASES / f"staircase_{name}.csv").open() as handle:
        rows = list(csv.reader(handle))[2:]
    vin = [float(row[0]) for row in rows if row[0]]
    vout = [float(row[1]) for row in rows]
    return vin, vout


# GAIN ERROR ON KNOWN STAIRCASES
@pytest.mark.parametrize("name, expected", [
    ("error_0p100", 0.00100),
    ("error_0p200", 0.00200),
    ("error_0p050_offset", 0.00050),
    ("error_negative_0p030", -0.00030),
])
def test_known_error(name, expected):
    vin, vout = load_staircase(name)
    result = measure.gain_error(vin, vout, 0.2)
    assert result.signed == pytest.approx(expected, abs=1e-7)
    assert result.worst == pytest.approx(abs(expected), abs=1e-7)
    assert result.mean == pytest.approx(expected, abs=1e-7)
    assert len(result.pairs) == 10


def test_offset_does_not_leak_into_the_error():
    vin, vout = load_staircase("error_0p050_offset")
    with_offset = measure.gain_error(vin, vout, 0.2)
    plain = [0.0]
    for value in vin:
        plain.append(plain[-1] + 0.2 * (1 - 0.0005) * value)
    assert with_offset.worst == pytest.approx(measure.gain_error(vin, plain, 0.2).worst, abs=1e-9)


def test_inverting_stage_reads_as_a_huge_error():
    vin, vout = load_staircase("inverting")
    assert measure.gain_error(vin, vout, 0.2).worst == pytest.approx(2.0, abs=1e-6)


def test_wrong_ratio_is_seen():
    vin, vout = load_staircase("error_0p100")
    assert measure.gain_error(vin, vout, 0.1).signed == pytest.approx(1 - 2 * (1 - 0.001), abs=1e-7)


def worst_of(errors):
    """A staircase whose ten level pairs have the given errors, lowest pair first."""
    vin, vout = [], [0.0]
    pattern = [-1] * 5 + [1] * 10 + [-1] * 5
    level = 0
    for sign in pattern:
        low = min(level, level + sign)
        error = errors[low + 5]
        gain = 0.2 * (1 - error)
        vin.append(0.4 * sign)
        vout.append(vout[-1] + gain * 0.4 * sign)
        level += sign
    return measure.gain_error(vin, vout, 0.2)


def test_worst_is_picked_in_both_orders():
    errors = [0.0001, -0.0009, 0.0004, 0.0002, 0.0, 0.0003, -0.0001, 0.0005, 0.0002, 0.0001]
    forward, backward = worst_of(errors), worst_of(errors[::-1])
    assert forward.worst == pytest.approx(0.0009, abs=1e-9)
    assert forward.signed == pytest.approx(-0.0009, abs=1e-9)
    assert backward.worst == pytest.approx(0.0009, abs=1e-9)
    assert backward.signed == pytest.approx(-0.0009, abs=1e-9)


# GARBLED STAIRCASES
def test_missing_step_fails():
    vin, vout = load_staircase("error_0p100")
    with pytest.raises(measure.MeasurementError):
        measure.gain_error(vin[:-1], vout[:-1], 0.2)


def test_unpaired_staircase_fails():
    vin = [0.4] * 4
    vout = [0.0, 0.08, 0.16, 0.24, 0.32]
    with pytest.raises(measure.MeasurementError):
        measure.gain_error(vin, vout, 0.2)


def test_uneven_steps_fail():
    vin, vout = load_staircase("error_0p100")
    vin[3] *= 0.5
    with pytest.raises(measure.MeasurementError):
        measure.gain_error(vin, vout, 0.2)


def test_nan_sample_fails():
    vin, vout = load_staircase("error_0p100")
    vout[4] = float("nan")
    with pytest.raises(measure.MeasurementError):
        measure.gain_error(vin, vout, 0.2)


@pytest.mark.parametrize("alpha", [0.0, -0.2, float("nan")])
def test_bad_ratio_fails(alpha):
    vin, vout = load_staircase("error_0p100")
    with pytest.raises(measure.MeasurementError):
        measure.gain_error(vin, vout, alpha)


# CAPACITOR RATIO
def test_capacitor_ratio_takes_each_half():
    ratio = measure.capacitor_ratio(0.2e-12, [0.2e-12] * 5, 0.21e-12, [0.2e-12] * 4 + [0.25e-12])
    assert ratio == pytest.approx((0.2 / 1.0 + 0.21 / 1.05) / 2, rel=1e-12)


def test_capacitor_ratio_needs_every_value():
    with pytest.raises(measure.MeasurementError):
        measure.capacitor_ratio(0.2e-12, [0.2e-12] * 5, 0.2e-12, [])
    with pytest.raises(measure.MeasurementError):
        measure.capacitor_ratio(0.2e-12, [0.2e-12] * 4 + [float("nan")], 0.2e-12, [0.2e-12] * 5)


# EVENTS AND SETTLING
def test_crossings_tell_the_edges_apart():
    time = np.linspace(0, 100e-9, 10001)
    clock = (np.sin(2 * np.pi * (time - 1e-9) / 25e-9) > 0).astype(float)
    rising = measure.crossings(time, clock, 0.5, rising=True)
    falling = measure.crossings(time, clock, 0.5, rising=False)
    assert rising[0] == pytest.approx(1e-9, abs=0.02e-9)
    assert falling[0] == pytest.approx(13.5e-9, abs=0.02e-9)
    assert rising[1] == pytest.approx(26e-9, abs=0.02e-9)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 5e-6, 50001)
    tau = 0.2e-6
    value = 0.5 * (1 - np.exp(-np.maximum(time - 1e-6, 0) / tau))
    expected = tau * np.log(100)
    assert measure.settle_time(time, value, 1e-6, 0.01) == pytest.approx(expected, abs=2e-9)


def test_settle_time_sees_a_late_excursion():
    time = np.linspace(0, 4e-6, 4001)
    value = np.full(time.size, 0.6)
    value[(time > 2e-6) & (time < 2.5e-6)] = 0.5
    assert measure.settle_time(time, value, 0.5e-6, 0.01) == pytest.approx(2.0e-6, abs=2e-9)


def test_settle_time_needs_a_settled_end():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, np.sin(time * 1e8) + 2, 0, 0.01, final=2.5)


def test_bus_code_is_msb_first():
    assert measure.bus_code([1.2, 0.0, 0.0, 1.2, 1.2], 0.6) == 19
    assert measure.bus_code([0.0, 0.0, 0.0, 0.0, 1.2], 0.6) == 1
    with pytest.raises(measure.MeasurementError):
        measure.bus_code([0.6, 0.0, 0.0, 0.0, 0.0], 0.6)


# WAVEFORM FILES
def test_read_columns_rejects_garbled_files(tmp_path):
    missing = tmp_path / "none.txt"
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(missing)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(ragged)
    words = tmp_path / "words.txt"
    words.write_text("time v(a)\n0 1\n1e-9 abc\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(words)
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1e-9 2\n")
    assert list(measure.read_columns(good)["v(a)"]) == [1.0, 2.0]
    with pytest.raises(measure.MeasurementError):
        measure.column(measure.read_columns(good), "v(b)")


# GUARDS AND INTERPOLATION
def test_crossings_interpolate_off_centre():
    time = np.array([0.0, 1.0, 3.0, 4.0, 5.0])
    signal = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, signal, 0.3, rising=True) == pytest.approx([1.6])
    assert measure.crossings(time, signal, 0.3, rising=False) == pytest.approx([4.7])
    assert measure.crossings(time, signal + 2, 2.8, rising=True) == pytest.approx([2.6])


def test_sample_interpolates_inside_the_waveform_alone():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 1.0, 3.0])
    assert list(measure.sample(time, signal, [0.0, 0.5, 1.5, 2.0])) == pytest.approx([0.0, 0.5, 2.0, 3.0])
    for instant in (-0.01, 2.01):
        with pytest.raises(measure.MeasurementError):
            measure.sample(time, signal, [1.0, instant])


def test_first_after_is_strictly_later():
    instants = np.array([1.0, 2.0, 3.0])
    assert measure.first_after(instants, 2.0) == 3.0
    assert measure.first_after(instants, 0.5) == 1.0
    with pytest.raises(measure.MeasurementError):
        measure.first_after(instants, 3.0)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_read_columns_rejects_values_that_are_not_finite(tmp_path, value):
    path = tmp_path / "wave.txt"
    path.write_text(f"time v(a)\n0 1\n1e-9 {value}\n2e-9 1\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(path)


def test_read_columns_rejects_time_running_backwards(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 1\n2e-9 1\n1e-9 1\n3e-9 1\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(path)


def test_read_columns_rejects_an_empty_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(path)


def test_column_names_ignore_case(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time V(A)\n0 1\n1e-9 2\n")
    assert list(measure.column(measure.read_columns(path), "v(a)")) == [1.0, 2.0]


def test_unpaired_step_among_pairs_fails():
    # up and back between levels 0 and 1, then a step down to -1 with no step back up
    with pytest.raises(measure.MeasurementError):
        measure.gain_error([0.4, -0.4, -0.4], [0.0, 0.08, 0.0, -0.08], 0.2)
    with pytest.raises(measure.MeasurementError):
        measure.gain_error([-0.4] * 4, [0.0, -0.08, -0.16, -0.24, -0.32], 0.2)


def test_step_twice_in_one_direction_fails():
    # 0 to 1, back, and 0 to 1 again
    with pytest.raises(measure.MeasurementError):
        measure.gain_error([0.4, -0.4, 0.4, -0.4], [0.0, 0.08, 0.0, 0.08, 0.0], 0.2)


def test_short_or_misaligned_staircase_fails():
    with pytest.raises(measure.MeasurementError):
        measure.gain_error([0.4], [0.0, 0.08], 0.2)
    with pytest.raises(measure.MeasurementError):
        measure.gain_error([0.4, -0.4], [0.0, 0.08], 0.2)
    with pytest.raises(measure.MeasurementError):
        measure.gain_error([0.0, 0.0], [0.0, 0.0, 0.0], 0.2)
    with pytest.raises(measure.MeasurementError):
        measure.gain_error([0.4, float("nan")], [0.0, 0.08, 0.0], 0.2)


def test_pair_gain_is_taken_against_the_input_steps():
    # 0.5 V up and 0.45 V back: a gain of 0.2 gives 0.1 V up and 0.09 V down, no error
    result = measure.gain_error([0.5, -0.45], [0.0, 0.1, 0.01], 0.2)
    assert result.worst == pytest.approx(0.0, abs=1e-12)
    assert result.pairs == [(0, 1, pytest.approx(0.0, abs=1e-12))]


def test_mean_is_over_every_pair():
    errors = [0.0001, -0.0009, 0.0004, 0.0002, 0.0, 0.0003, -0.0001, 0.0005, 0.0002, 0.0001]
    assert worst_of(errors).mean == pytest.approx(sum(errors) / 10, abs=1e-12)


def test_settle_time_needs_a_start_inside_and_a_final_value():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, np.ones(101), 2e-6, 0.01)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, np.zeros(101), 0, 0.01)
    assert measure.settle_time(time, np.ones(101), 0, 0.01) == 0.0


def test_settle_time_ignores_what_comes_before_the_start():
    time = np.linspace(0, 1e-6, 101)
    value = np.where(time < 0.3e-6, 0.0, 1.0)
    assert measure.settle_time(time, value, 0.5e-6, 0.01) == 0.0
    assert measure.settle_time(time, value, 0.1e-6, 0.01) == pytest.approx(0.2e-6, abs=1e-12)


def test_settle_time_takes_the_given_final_value_and_band():
    time = np.linspace(0, 1e-6, 101)
    value = np.where(time < 0.3e-6, 1.04, 1.0)
    assert measure.settle_time(time, value, 0, 0.01, final=1.0) == pytest.approx(0.3e-6, abs=1e-12)
    assert measure.settle_time(time, value, 0, 0.05, final=1.0) == 0.0
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, value, 0, 0.01, final=1.1)


def test_cycles_between_needs_order_and_a_period():
    assert measure.cycles_between(1e-6, 2e-6, 25e-9) == pytest.approx(40)
    for start, stop, period in ((2e-6, 1e-6, 25e-9), (1e-6, 1e-6, 25e-9), (1e-6, 2e-6, 0.0)):
        with pytest.raises(measure.MeasurementError):
            measure.cycles_between(start, stop, period)


def test_bus_code_rejects_a_bit_near_the_threshold():
    assert measure.bus_code([0.0, 0.0, 0.0, 1.2, 0.0], 0.6) == 2
    assert measure.bus_code([0.47, 0.0, 0.0, 0.0, 0.73], 0.6) == 1
    with pytest.raises(measure.MeasurementError):
        measure.bus_code([0.0, 0.0, 0.0, 0.0, 0.5], 0.6)


def test_capacitor_ratio_rejects_zero_and_negative_values():
    for value in (0.0, -0.2e-12):
        with pytest.raises(measure.MeasurementError):
            measure.capacitor_ratio(value, [0.2e-12] * 5, 0.2e-12, [0.2e-12] * 5)


def test_settle_time_counts_the_start_instant():
    time = np.linspace(0, 1e-6, 101)
    value = np.ones(101)
    value[50] = 1.1
    assert measure.settle_time(time, value, time[50], 0.01) == pytest.approx(0.01e-6, abs=1e-12)


def test_settle_time_back_in_band_at_the_last_sample():
    time = np.linspace(0, 1e-6, 101)
    value = np.ones(101)
    value[99] = 1.1
    assert measure.settle_time(time, value, 0, 0.01, final=1.0) == pytest.approx(1e-6, abs=1e-12)


def test_step_size_is_the_median_of_the_steps():
    # 0.35 V is 12.5 % below the median of 0.4 V but within 10 % of the mean of 0.3875 V
    with pytest.raises(measure.MeasurementError):
        measure.gain_error([0.4, 0.4, -0.4, -0.35], [0.0, 0.08, 0.16, 0.08, 0.01], 0.2)


def test_repeated_time_stamp_is_read(tmp_path):
    # equal stamps are kept, only time running backwards fails
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 0\n1e-9 0\n1e-9 1\n2e-9 1\n")
    assert list(measure.read_columns(path)["time"]) == [0.0, 1e-9, 1e-9, 2e-9]
