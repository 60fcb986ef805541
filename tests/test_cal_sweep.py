import pytest

from isegain import cal_sweep
from isegain.measure import MeasurementError


def sample(root, number, text, name="command.log"):
    folder = root / f"tt_1v20_27_sample_{number}"
    folder.mkdir()
    (folder / name).write_text(text)


def figures(code, precal, error, failed=0, code_name="code"):
    return f"seed = 1\n{code_name} = {code}\ncal_fail = {failed}\nprecal_error_pct = {precal}\ngain_error_pct = {error}\n"


def test_rows_in_sample_order(tmp_path):
    sample(tmp_path, 10, figures(17, 0.3, 0.05))
    sample(tmp_path, 2, figures(9, 0.2, 0.21, 0, "cal_code"), "post.log")
    rows = cal_sweep.collect(tmp_path)
    assert [row["sample"] for row in rows] == [2, 10]
    assert rows[0]["code"] == 9 and rows[0]["error"] == pytest.approx(0.21)
    assert rows[1]["precal"] == pytest.approx(0.3)


@pytest.mark.parametrize("order", [(0.21, 0.05), (0.05, 0.21)])
def test_worst_in_both_orders(tmp_path, order):
    for number, error in enumerate(order, start=1):
        sample(tmp_path, number, figures(16, 0.3, error))
    text = cal_sweep.record(cal_sweep.collect(tmp_path), "make cal-sweep")
    assert "worst error after calibration is 0.2100 %" in text
    assert "1 samples exceed 0.15 %" in text


def test_cal_fail_is_a_miss(tmp_path):
    sample(tmp_path, 1, figures(31, 0.3, 0.05, 1))
    text = cal_sweep.record(cal_sweep.collect(tmp_path), "make cal-sweep")
    assert "| 1 | 31 | 0.3000 | 0.0500 | 1 | misses |" in text


def test_garbled_sample_is_listed_not_dropped(tmp_path):
    sample(tmp_path, 1, figures(16, 0.3, 0.05))
    sample(tmp_path, 2, "code = 16\ngain_error_pct = nan-ish\n")
    rows = cal_sweep.collect(tmp_path)
    assert rows[1]["failed"]
    assert "run gave no figures" in cal_sweep.record(rows, "make cal-sweep")


def test_no_samples_fail(tmp_path):
    with pytest.raises(MeasurementError):
        cal_sweep.collect(tmp_path)
