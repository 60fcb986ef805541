import importlib.util
from pathlib import Path

import pytest

from isegain import measure, stage

GENERATOR = Path(__file__).parent / "cases" / "make_stage_run.py"
spec = importlib.util.spec_from_file_location("make_stage_run", GENERATOR)
make_stage_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_stage_run)
PERIOD = make_stage_run.PERIOD


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


def run_figures(tmp_path, **settings):
    run = make_stage_run.write_run(tmp_path, make_stage_run.Run(**settings))
    return run, stage.figures(tmp_path)[0]


# NOMINAL RUN
def test_nominal_figures(tmp_path):
    run, values = run_figures(tmp_path)
    assert values["gain_error_pct"] == pytest.approx(0.05, abs=1e-4)
    assert values["gain_error_signed_pct"] == pytest.approx(0.05, abs=1e-4)
    assert values["precal_error_pct"] == pytest.approx(1.0, abs=1e-4)
    assert values["precal_error_signed_pct"] == pytest.approx(-1.0, abs=1e-4)
    assert values["cal_done_cycles"] == pytest.approx(run.cal_done - 0.25, abs=0.05)
    assert values["cal_code"] == 21
    assert values["cal_fail"] == 0
    assert values["vg_cm_main_mv"] == pytest.approx(6.0, abs=0.01)
    assert values["vg_cm_replica_mv"] == pytest.approx(-4.0, abs=0.01)


def test_settling_is_the_slowest_node(tmp_path):
    # 1% of a step from 0 settles in ln(100) time constants
    _, values = run_figures(tmp_path, bias_tau={"v(xdut.vbn)": 80e-9, "v(xdut.vbp)": 60e-9})
    assert values["bias_settle_us"] == pytest.approx(0.080 * 4.605, rel=0.05)
    assert values["cmfb_settle_us"] == pytest.approx(0.150 * 4.605, rel=0.1)


@pytest.mark.parametrize("taus", [(80e-9, 200e-9), (200e-9, 80e-9)])
def test_slowest_bias_in_either_order(tmp_path, taus):
    _, values = run_figures(tmp_path, bias_tau={"v(xdut.vbn)": taus[0], "v(xdut.vbp)": taus[1]})
    # VBP settles from VDD to 0.72 V, so its band is reached after ln(0.48/0.0072) time constants
    expected = max(taus[0] * 4.605, taus[1] * 4.2)
    assert values["bias_settle_us"] == pytest.approx(expected * 1e6, rel=0.1)


@pytest.mark.parametrize("taus", [(150e-9, 300e-9), (300e-9, 150e-9)])
def test_slowest_common_mode_in_either_order(tmp_path, taus):
    _, values = run_figures(tmp_path, cm_tau={"vocm": taus[0], "vorcm": taus[1]})
    assert values["cmfb_settle_us"] == pytest.approx(max(taus) * 4.605 * 1e6, rel=0.1)
    margin = (80.5 - 0.25) * PERIOD - max(values["bias_settle_us"], values["cmfb_settle_us"]) * 1e-6
    assert values["settle_margin_us"] == pytest.approx(margin * 1e6, abs=2e-3)


@pytest.mark.parametrize("errors", [(0.0008, -0.0003), (-0.0003, 0.0008)])
def test_worst_calibrated_staircase_in_either_order(tmp_path, errors):
    _, values = run_figures(tmp_path, cycles=300, clears=[186, 212, 238],
                            staircases=[(errors[0], False), (-0.01, True), (errors[1], False)])
    assert values["gain_error_pct"] == pytest.approx(0.08, abs=1e-4)
    assert values["gain_error_signed_pct"] == pytest.approx(0.08, abs=1e-4)


# WRONG RUNS
def test_swapped_sign_reads_as_a_large_error(tmp_path):
    _, values = run_figures(tmp_path, inverting=True)
    assert values["gain_error_pct"] == pytest.approx(200, abs=0.5)


def test_factor_of_two(tmp_path):
    _, values = run_figures(tmp_path, staircases=[(-1.0, False), (-0.01, True)])
    assert values["gain_error_pct"] == pytest.approx(100, abs=0.01)


def test_failed_calibration_is_flagged(tmp_path):
    _, values = run_figures(tmp_path, code=31, fail=True)
    assert values["cal_code"] == 31
    assert values["cal_fail"] == 1


def test_run_without_precal_staircase_fails(tmp_path):
    make_stage_run.write_run(tmp_path, make_stage_run.Run(staircases=[(0.0005, False), (0.0005, False)]))
    with pytest.raises(measure.MeasurementError):
        stage.figures(tmp_path)


def test_missing_column_fails(tmp_path):
    make_stage_run.write_run(tmp_path)
    text = (tmp_path / "stage.txt").read_text().replace("v(xdut.clrp)", "v(xdut.other)")
    (tmp_path / "stage.txt").write_text(text)
    with pytest.raises(measure.MeasurementError):
        stage.figures(tmp_path)


def test_garbled_log_fails(tmp_path):
    make_stage_run.write_run(tmp_path)
    (tmp_path / "run.log").write_text("alpha_sim = nan?\n")
    with pytest.raises(measure.MeasurementError):
        stage.figures(tmp_path)


def test_truncated_waveform_fails(tmp_path):
    make_stage_run.write_run(tmp_path)
    lines = (tmp_path / "stage.txt").read_text().splitlines()
    (tmp_path / "stage.txt").write_text("\n".join(lines[:len(lines) // 3]) + "\n")
    with pytest.raises(measure.MeasurementError):
        stage.figures(tmp_path)


def test_unknown_supply_fails(tmp_path, monkeypatch):
    make_stage_run.write_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(measure.MeasurementError):
        stage.figures(tmp_path)


# READ-OUT
def test_readout_figures_of_a_clean_run(tmp_path):
    run, values = run_figures(tmp_path)
    assert values["readout_disagreements"] == 0
    # edges at the shares of the period set by the generator, each read at half the supply
    assert values["readout_resolve_margin_ns"] == pytest.approx((0.104 - 0.08) * 25, abs=0.02)
    assert values["readout_hold_margin_ns"] == pytest.approx((0.104 - 0.012) * 25, abs=0.02)
    assert values["readout_release_margin_ns"] == pytest.approx((0.012 - 0.0072) * 25, abs=0.02)
    assert values["readout_settle_margin_ns"] == pytest.approx((0.06 - 0.012) * 25, abs=0.02)


@pytest.mark.parametrize("wrong", [0, 14])
def test_readout_counts_a_decision_against_its_input(tmp_path, wrong):
    held = [(-1) ** index * 1e-3 * (index + 1) for index in range(15)]
    decisions = [int(value > 0) for value in held]
    decisions[wrong] = 1 - decisions[wrong]
    _, values = run_figures(tmp_path, held=held, decisions=decisions)
    assert values["readout_disagreements"] == 1


def test_readout_in_the_dead_band_is_not_a_disagreement(tmp_path):
    held = [(-1) ** index * 1e-3 * (index + 1) for index in range(15)]
    held[3] = 0.2e-3
    decisions = [int(value > 0) for value in held]
    decisions[3] = 0
    _, values = run_figures(tmp_path, held=held, decisions=decisions)
    assert values["readout_disagreements"] == 0
