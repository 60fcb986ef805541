import importlib.util
from pathlib import Path

import numpy as np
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


def edit_column(folder, name, change):
    """Rewrites one column of a written run, row by row, as change(time, value)."""
    lines = (folder / "stage.txt").read_text().splitlines()
    column = lines[0].split().index(name)
    rows = [lines[0]]
    for line in lines[1:]:
        values = line.split()
        values[column] = f"{change(float(values[0]), float(values[column])):.12e}"
        rows.append(" ".join(values))
    (folder / "stage.txt").write_text("\n".join(rows) + "\n")


def fails_after_edit(tmp_path, name, change, match):
    make_stage_run.write_run(tmp_path)
    edit_column(tmp_path, name, change)
    with pytest.raises(measure.MeasurementError, match=match):
        stage.figures(tmp_path)


# NOMINAL RUN
def test_nominal_figures(tmp_path):
    run, values = run_figures(tmp_path)
    assert values["gain_error_pct"] == pytest.approx(0.05, abs=1e-4)
    assert values["gain_error_signed_pct"] == pytest.approx(0.05, abs=1e-4)
    assert values["precal_error_pct"] == pytest.approx(1.0, abs=1e-4)
    assert values["precal_error_signed_pct"] == pytest.approx(-1.0, abs=1e-4)
    assert values["cal_done_cycles"] == pytest.approx(run.cal_done - 0.25, abs=0.05)
    assert values["gain_error_mean_pct"] == pytest.approx(0.05, abs=1e-4)
    assert values["gain_error_spread_pct"] == pytest.approx(0.0, abs=1e-4)
    assert values["clear_offset_step_mv"] == pytest.approx(1.0, abs=1e-6)
    assert values["clear_offset_step_precal_mv"] == pytest.approx(1.0, abs=1e-6)
    # 19 is not a palindrome, so a reversed bus reads 25
    assert values["cal_code"] == 19
    assert values["cal_fail"] == 0
    # Both virtual grounds drift 1 mV a period and VCMI ripples by 2 mV, so only the reading instant and
    # VCMI taken at that same instant give the offsets back.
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


# SETTLING AGAINST THE SETTLED VALUES
@pytest.mark.parametrize("wait", [2, 6])
def test_settling_reads_the_wait_it_finds(tmp_path, wait):
    _, values = run_figures(tmp_path, wait=wait, cycles=250, clears=[186, 214])
    assert values["bias_settle_us"] == pytest.approx(0.080 * 4.605, rel=0.05)
    assert values["cmfb_settle_us"] == pytest.approx(0.150 * 4.605, rel=0.1)


def test_one_second_time_constants_fail(tmp_path):
    # The nodes still creep in the quiet window, so they miss their 2 us rows and the margin
    _, values = run_figures(tmp_path, bias_tau={"v(xdut.vbn)": 1.0, "v(xdut.vbp)": 1.0},
                            cm_tau={"vocm": 1.0, "vorcm": 1.0})
    assert values["bias_settle_us"] > 2.0
    assert values["cmfb_settle_us"] > 2.0
    assert values["settle_margin_us"] < 0


def test_node_moving_in_the_wait_fails(tmp_path):
    # VOCM steps by 3 % in the middle of the wait after the first clear, 1.5 % from the median
    make_stage_run.write_run(tmp_path)
    edit_column(tmp_path, "vocm", lambda time, value: value * 1.03 if time >= 187.5 * PERIOD else value)
    with pytest.raises(measure.MeasurementError, match="not steady"):
        stage.figures(tmp_path)


@pytest.mark.parametrize("group, name", [("bias_tau", "v(xdut.vbn)"), ("bias_tau", "v(xdut.vbp)"),
                                         ("cm_tau", "vocm"), ("cm_tau", "vorcm")])
def test_node_outside_the_band_at_calibration_start_fails(tmp_path, group, name):
    # 0.6 us leaves 3.5 % of the step at calibration start but is settled in the wait after the first
    # clear, so it is read on into calibration and reaches the band after ln(100) time constants
    taus = {"bias_tau": {"v(xdut.vbn)": 80e-9, "v(xdut.vbp)": 60e-9}, "cm_tau": {"vocm": 150e-9, "vorcm": 120e-9}}
    taus[group][name] = 0.6e-6
    _, values = run_figures(tmp_path, **taus)
    figure = "bias_settle_us" if group == "bias_tau" else "cmfb_settle_us"
    # VBP falls from VDD to 0.72 V, so its band is reached after ln(0.48/0.0072) time constants
    constants = 4.200 if name == "v(xdut.vbp)" else 4.605
    assert values[figure] == pytest.approx(0.6 * constants, abs=0.05)
    assert values["settle_margin_us"] < 0


def test_slow_node_is_judged_against_its_settled_value(tmp_path):
    # 0.4 us is 0.67 % off at calibration start, so it settles late in the window; against its value at
    # calibration start it would read about 0.2 us earlier
    _, values = run_figures(tmp_path, bias_tau={"v(xdut.vbn)": 0.4e-6, "v(xdut.vbp)": 60e-9})
    assert values["bias_settle_us"] == pytest.approx(0.4 * 4.605, abs=0.03)
    assert values["settle_margin_us"] == pytest.approx((80.5 - 0.25) * PERIOD * 1e6 - 0.4 * 4.605, abs=0.03)


def test_short_wait_fails(tmp_path):
    make_stage_run.write_run(tmp_path, make_stage_run.Run(wait=1))
    with pytest.raises(measure.MeasurementError, match="fewer than 2"):
        stage.figures(tmp_path)


# CLEAR AND ZERO-INPUT WAIT
def test_clear_step_before_the_staircase_leaves_the_gain(tmp_path):
    _, values = run_figures(tmp_path, clear_step=[0.007, -0.003])
    assert values["gain_error_pct"] == pytest.approx(0.05, abs=1e-4)
    assert values["precal_error_pct"] == pytest.approx(1.0, abs=1e-4)
    assert values["clear_offset_step_mv"] == pytest.approx(8.0, abs=1e-6)
    assert values["clear_offset_step_precal_mv"] == pytest.approx(-2.0, abs=1e-6)


def test_largest_clear_step_keeps_its_sign(tmp_path):
    _, values = run_figures(tmp_path, cycles=300, clears=[186, 212, 238], clear_step=[0.002, 0.0, -0.009],
                            staircases=[(0.0005, False), (-0.01, True), (0.0005, False)])
    assert values["clear_offset_step_mv"] == pytest.approx(-8.0, abs=1e-6)


@pytest.mark.parametrize("clear_step", [0.0, 0.007])
def test_old_schedule_fails(tmp_path, clear_step):
    # Without a wait the rebuilt offset charge lands on the first level pair
    make_stage_run.write_run(tmp_path, make_stage_run.Run(wait=0, clear_step=clear_step))
    with pytest.raises(measure.MeasurementError, match="first transfer"):
        stage.figures(tmp_path)


def test_clear_inside_the_staircase_fails(tmp_path):
    make_stage_run.write_run(tmp_path, make_stage_run.Run(cycles=260, clears=[186, 200, 230],
                                                          staircases=[(0.0005, False), (0.0005, False),
                                                                      (-0.01, True)]))
    with pytest.raises(measure.MeasurementError, match="inside the staircase"):
        stage.figures(tmp_path)


# LEVEL PAIRS AND STAIRCASE PICKS
BOWL = [0.0009, 0.0005, 0.0002, 0.0, -0.0001, -0.0001, 0.0, 0.0002, 0.0004, 0.0006]


def test_spread_of_a_bowl(tmp_path):
    _, values = run_figures(tmp_path, staircases=[(BOWL, False), (-0.01, True)])
    assert values["gain_error_pct"] == pytest.approx(0.09, abs=1e-4)
    assert values["gain_error_signed_pct"] == pytest.approx(0.09, abs=1e-4)
    assert values["gain_error_mean_pct"] == pytest.approx(sum(BOWL) * 10, abs=1e-4)
    assert values["gain_error_spread_pct"] == pytest.approx(0.10, abs=1e-4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_mean_and_spread_of_the_worst_staircase(tmp_path, order):
    calibrated = [(BOWL, False), (-0.0004, False)]
    _, values = run_figures(tmp_path, cycles=300, clears=[186, 212, 238],
                            staircases=[calibrated[order[0]], (-0.01, True), calibrated[order[1]]])
    assert values["gain_error_pct"] == pytest.approx(0.09, abs=1e-4)
    assert values["gain_error_mean_pct"] == pytest.approx(sum(BOWL) * 10, abs=1e-4)
    assert values["gain_error_spread_pct"] == pytest.approx(0.10, abs=1e-4)


@pytest.mark.parametrize("errors", [(-0.01, 0.003), (0.003, -0.01)])
def test_worst_precal_staircase_in_either_order(tmp_path, errors):
    _, values = run_figures(tmp_path, cycles=300, clears=[186, 212, 238],
                            staircases=[(0.0005, False), (errors[0], True), (errors[1], True)])
    assert values["precal_error_pct"] == pytest.approx(1.0, abs=1e-4)
    assert values["precal_error_signed_pct"] == pytest.approx(-1.0, abs=1e-4)


def test_override_changing_inside_a_staircase_fails(tmp_path):
    fails_after_edit(tmp_path, "v(trim_ovr)", lambda time, value: 1.2 if 200 * PERIOD <= time < 215 * PERIOD else value,
                     "override")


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


# GUARDS OF THE STAGE MEASUREMENT
def test_input_residue_in_the_wait_is_zero_input(tmp_path):
    # 50 mV left on the input during the wait is an eighth of a step, not a step
    make_stage_run.write_run(tmp_path)
    edit_column(tmp_path, "vid", lambda time, value: 0.05 if 186.3 * PERIOD <= time < 189.3 * PERIOD else value)
    assert stage.figures(tmp_path)[0]["gain_error_pct"] == pytest.approx(0.05, abs=1e-4)


def test_clear_with_no_staircase_is_passed_over(tmp_path):
    _, values = run_figures(tmp_path, cycles=250, clears=[186, 190, 216], staircases=[None, (0.0005, False), (-0.01, True)],
                            clear_step=[0.009, 0.002, 0.0])
    assert values["gain_error_pct"] == pytest.approx(0.05, abs=1e-4)
    assert values["clear_offset_step_mv"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("cycles, expected", [(255, 0.05), (262, 0.05), (263, 0.2)])
def test_staircase_cut_by_the_end_of_the_run_is_passed_over(tmp_path, cycles, expected):
    # the third staircase's last output is the rising edge of cycle 262, the last one of a 263-cycle run
    _, values = run_figures(tmp_path, cycles=cycles, clears=[186, 212, 238],
                            staircases=[(0.0005, False), (-0.01, True), (0.002, False)])
    assert values["gain_error_pct"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("second", [191, 210])
def test_clear_at_either_end_of_the_staircase_fails(tmp_path, second):
    make_stage_run.write_run(tmp_path, make_stage_run.Run(cycles=270, clears=[186, second, 240],
                                                          staircases=[(0.0005, False), None, (-0.01, True)]))
    with pytest.raises(measure.MeasurementError, match="inside the staircase"):
        stage.figures(tmp_path)


def test_staircase_ending_early_fails(tmp_path):
    fails_after_edit(tmp_path, "vid", lambda time, value: 0.0 if 207.3 * PERIOD <= time < 212 * PERIOD else value,
                     "fewer than 20 steps")


def test_largest_precal_clear_step(tmp_path):
    _, values = run_figures(tmp_path, cycles=300, clears=[186, 212, 238], clear_step=[0.0, -0.006, 0.002],
                            staircases=[(0.0005, False), (-0.01, True), (-0.01, True)])
    assert values["clear_offset_step_precal_mv"] == pytest.approx(-5.0, abs=1e-6)


@pytest.mark.parametrize("cal_start, fails", [(8.5, True), (9.5, True), (10.5, False)])
def test_calibration_too_soon_after_release(tmp_path, cal_start, fails):
    # fast bias and common mode, so that only the count of samples before calibration decides
    settings = dict(cal_start=cal_start, bias_tau={"v(xdut.vbn)": 20e-9, "v(xdut.vbp)": 20e-9},
                    cm_tau={"vocm": 20e-9, "vorcm": 20e-9})
    make_stage_run.write_run(tmp_path, make_stage_run.Run(**settings))
    if fails:
        with pytest.raises(measure.MeasurementError, match="fewer than 10"):
            stage.figures(tmp_path)
    else:
        assert stage.figures(tmp_path)[0]["gain_error_pct"] == pytest.approx(0.05, abs=1e-4)


def test_calibration_start_off_the_half_period(tmp_path):
    # CAL_SEL rising at 0.2 of a period: half a period later comes the falling edge of the next cycle
    _, values = run_figures(tmp_path, cal_start=80.2)
    assert values["vg_cm_main_mv"] == pytest.approx(6.0, abs=0.01)
    assert values["vg_cm_replica_mv"] == pytest.approx(-4.0, abs=0.01)


def test_run_without_calibration_select_fails(tmp_path):
    make_stage_run.write_run(tmp_path)
    edit_column(tmp_path, "v(xdut.cal_sel)", lambda time, value: 0.0)
    with pytest.raises(measure.MeasurementError, match="never selected"):
        stage.figures(tmp_path)


@pytest.mark.parametrize("log", ["synthetic stage run\n", "alpha_sim = 0.1\nalpha_sim = 0.2\n"])
def test_capacitor_ratio_from_the_log(tmp_path, log):
    make_stage_run.write_run(tmp_path)
    (tmp_path / "run.log").write_text(log)
    if "alpha_sim" in log:
        assert stage.figures(tmp_path)[0]["gain_error_pct"] == pytest.approx(0.05, abs=1e-4)
    else:
        with pytest.raises(measure.MeasurementError):
            stage.figures(tmp_path)


def test_main_prints_strobes_and_figures(tmp_path, monkeypatch, capsys):
    make_stage_run.write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stage.main()
    printed = capsys.readouterr().out
    assert "strobe 0 at 2376.5 ns" in printed
    assert "gain_error_pct = 0.05" in printed
    (tmp_path / "run.log").write_text("")
    with pytest.raises(SystemExit):
        stage.main()


# OUTPUT COMMON MODES
@pytest.mark.parametrize("shift", [0.008, -0.008])
def test_replica_common_mode_off_the_main(tmp_path, shift):
    make_stage_run.write_run(tmp_path)
    edit_column(tmp_path, "vorcm", lambda time, value: value + shift)
    values = stage.figures(tmp_path)[0]
    assert values["cm_difference_mv"] == pytest.approx(shift * 1000, abs=0.01)


def test_equal_common_modes(tmp_path):
    _, values = run_figures(tmp_path)
    assert values["cm_difference_mv"] == pytest.approx(0, abs=0.01)


# SETTLED VALUE, CLOCK PERIOD AND CLEAR EDGES
def test_settled_value_is_the_median_of_the_wait():
    # One of the four readings in the wait lies 0.9 % high; their mean would lift the band by 0.23 % and
    # the settling time by a quarter of a time constant
    tau = 0.2e-6
    time = np.linspace(0, 4e-6, 4001)
    columns = {"vocm": 0.6 * (1 - np.exp(-time / tau))}
    columns["vocm"][3400] = 0.6 * 1.009
    window, quiet, later = time[10:2000:10], time[[3100, 3200, 3300, 3400]], time[2000:3401:10]
    settled = stage.settling(time, columns, ["vocm"], window, 0.0, quiet, later)
    assert settled == pytest.approx(tau * np.log(100), abs=0.01e-6)


def test_clock_pause_leaves_the_period(tmp_path):
    # CLK stopped for ten cycles before reset release, so the edges lie 4 % further apart on average
    run = make_stage_run.write_run(tmp_path)
    edit_column(tmp_path, "v(clk)", lambda time, value: 0.0 if 20 * PERIOD <= time < 30 * PERIOD else value)
    values = stage.figures(tmp_path)[0]
    assert values["cal_done_cycles"] == pytest.approx(run.cal_done - 0.25, abs=0.05)
    assert values["gain_error_pct"] == pytest.approx(0.05, abs=1e-4)


def test_clear_held_two_samples_is_one_clear(tmp_path):
    # CLR also high in the phi1 after the first clear
    make_stage_run.write_run(tmp_path)
    edit_column(tmp_path, "v(xdut.clrp)",
                lambda time, value: make_stage_run.VDD if 186.5 * PERIOD < time < 187 * PERIOD else value)
    _, _, waits = stage.staircases(stage.Run(tmp_path))
    assert len(waits) == 2
    values = stage.figures(tmp_path)[0]
    assert values["gain_error_pct"] == pytest.approx(0.05, abs=1e-4)
    assert values["precal_error_pct"] == pytest.approx(1.0, abs=1e-4)


def test_clear_in_the_last_sample_is_passed_over(tmp_path):
    # the last sample of a 240-cycle run
    _, values = run_figures(tmp_path, clears=[186, 212, 239])
    assert values["gain_error_pct"] == pytest.approx(0.05, abs=1e-4)
    assert values["precal_error_pct"] == pytest.approx(1.0, abs=1e-4)
