from pathlib import Path

import numpy as np
import pytest

from isegain import model, model_fit
from isegain.measure import GainError, MeasurementError

ALPHA = 0.2
GAIN = 100.0


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def transfer(folder, parameters, vvp):
    records = model.run(folder, "transfer", parameters, model.schedule(False), vvp)
    return model.transfer_error(records, model.alpha_of(parameters))


# NULL CONDITION
def test_null_at_a_100(tmp_path, vvp):
    # A3/A1 = 1/(1 - e'), e' = 1/(beta' A1), beta' = 1/(1 + alpha): the first-order error cancels.
    parameters = model.ideal(GAIN, ALPHA)
    error_prime = (1 + ALPHA) / GAIN
    parameters["inverse_a3_0"] = (1 - error_prime) / GAIN
    nulled = transfer(tmp_path, parameters, vvp)
    plain = transfer(tmp_path, model.ideal(GAIN, ALPHA), vvp)
    assert abs(nulled) < plain / 50


def test_compensation_gains_about_83(tmp_path, vvp):
    uncompensated = transfer(tmp_path, model.ideal(GAIN, ALPHA, pair2=0.0), vvp)
    compensated = transfer(tmp_path, model.ideal(GAIN, ALPHA), vvp)
    assert uncompensated == pytest.approx((1 + ALPHA) / (GAIN + 1 + ALPHA), rel=1e-3)
    assert 75 < uncompensated / compensated < 95


def test_wrong_pair2_sign_doubles_the_error(tmp_path, vvp):
    uncompensated = transfer(tmp_path, model.ideal(GAIN, ALPHA, pair2=0.0), vvp)
    reversed_pair = transfer(tmp_path, model.ideal(GAIN, ALPHA, pair2=-1.0), vvp)
    assert reversed_pair == pytest.approx(2 * uncompensated, rel=0.05)


# SCHEDULES
def test_forced_schedule_holds_one_staircase_after_the_wait():
    lines = model.schedule(False, 9)
    assert len(lines) == model.FORCED_CYCLES
    moving = [number for number, line in enumerate(lines, start=1) if line[5] != 0]
    assert moving[0] == model.FORCED_CLEAR + model.CLEAR_WAIT
    assert len(moving) == model.STEPS
    assert [line[4] for line in lines].count(1) == 1
    assert all(line[3] == 9 and line[1] == 0 for line in lines)
    assert lines[model.RELEASE - 1][0] == 0 and lines[model.RELEASE][0] == 1


def test_calibrated_schedule_overrides_before_the_second_clear():
    lines = model.schedule(True)
    clears = [number for number, line in enumerate(lines, start=1) if line[4]]
    assert clears == [model.CALIBRATED_CLEAR, model.CALIBRATED_CLEAR + model.CLEAR_WAIT + 26]
    override = [number for number, line in enumerate(lines, start=1) if line[2]]
    assert clears[0] < override[0] < clears[1]


# RUNS
def test_linear_trim_calibrates_at_its_null(tmp_path, vvp):
    # Pair 2's current rises 1/62 of its code-16 value a code, so the null lies between codes 16 and 17.
    parameters = model.ideal()
    for code in range(32):
        parameters[f"dac_run_{code}"] = (0.75 + code / 62) / (0.75 + 16 / 62)
        parameters[f"dac_search_{code}"] = (0.75 + (code - 0.5) / 62) / (0.75 + 16 / 62)
    code, failed, calibrated, precal = model.calibrate(tmp_path, "calibration", parameters, precal_code=4, vvp=vvp)
    assert not failed
    assert code in (16, 17)
    assert calibrated.worst < 0.0005
    assert precal.worst > 5 * calibrated.worst


def test_garbled_records_fail(tmp_path):
    path = tmp_path / "bad.records"
    path.write_text("cycle vin vout\n0 0.0 0.0\n1 x 0.0\n")
    with pytest.raises(MeasurementError):
        model.read_records(path, 2)


def test_short_records_fail(tmp_path):
    path = tmp_path / "short.records"
    path.write_text("cycle vin vout\n0 0.0 0.0\n")
    with pytest.raises(MeasurementError):
        model.read_records(path, 2)


def test_missing_records_fail(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_records(tmp_path / "none.records", 2)


# AGREEMENT
def result(pairs):
    return GainError(max(abs(error) for _, _, error in pairs), 0.0, 0.0, pairs)


def test_difference_is_the_largest_pair_gap_in_points():
    first = result([(-1, 0, 0.0010), (0, 1, 0.0002)])
    second = result([(-1, 0, 0.0004), (0, 1, 0.0012)])
    assert model.difference(first, second) == pytest.approx(0.10)
    assert model.difference(second, first) == pytest.approx(0.10)


def test_difference_needs_the_same_pairs():
    with pytest.raises(MeasurementError):
        model.difference(result([(-1, 0, 0.001)]), result([(0, 1, 0.001)]))


def test_transfer_error_known_answer():
    records = {"vin": np.array([0.0, 0.4, 0.4]), "vout": np.array([0.0, 0.0, 0.0792])}
    assert model.transfer_error(records, ALPHA) == pytest.approx(0.01)


def test_transfer_error_needs_a_start_from_rest():
    records = {"vin": np.array([0.0, 0.4, 0.4]), "vout": np.array([0.0, 0.01, 0.0892])}
    with pytest.raises(MeasurementError):
        model.transfer_error(records, ALPHA)


# SAMPLED PLATES
CASES = Path(__file__).parent / "cases"


def test_plate_capacitance_is_minus_the_charge_slope():
    # The replica's differential charge falls by 16 fC over 0.8 V: 20 fF; the main's does not move.
    main, replica = model_fit.read_plates((CASES / "model_plates.log").read_text())
    assert main == pytest.approx(0.0, abs=1e-18)
    assert replica == pytest.approx(20e-15, rel=1e-6)


@pytest.mark.parametrize("name", ["model_plates_truncated.log", "model_plates_garbled.log"])
def test_plate_log_without_every_charge_fails(name):
    with pytest.raises(MeasurementError):
        model_fit.read_plates((CASES / name).read_text())


def test_replica_plate_leaks_its_share_of_the_level(tmp_path, vvp):
    # With ideal OTAs and no tie, the plate takes cplate/C2 of the replica's level each transfer.
    parameters = dict(model.ideal(1e6, ALPHA), cplate_replica=20e-15)
    records = model.run(tmp_path, "plate", parameters, model.schedule(False), vvp)
    start = next(index for index in range(1, records["vin"].size)
                 if records["vin"][index] != 0 and records["vin"][index - 1] == 0)
    main, replica = records["vout"], records["vout_replica"]
    assert replica[start + 1] == pytest.approx(main[start + 1], rel=1e-4)
    assert replica[start + 2] - main[start + 2] == pytest.approx(-0.02 * replica[start + 1], rel=1e-2)
