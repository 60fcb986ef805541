import importlib.util
import struct
from pathlib import Path

import pytest

from isegain import plot_datasheet

CASES = Path(__file__).parent / "cases"
COMMANDS = ("levels", "codes", "seeds", "response")
MISSING = {"levels": "error_pct", "codes": "signed_pct", "seeds": "cal_fail", "response": "phase_deg_compensated"}
GARBLED = {"levels": "'0.03O00'", "codes": "'-'", "seeds": "'0.42%'", "response": "'1e'"}

GENERATOR = CASES / "make_stage_run.py"
spec = importlib.util.spec_from_file_location("make_stage_run", GENERATOR)
make_stage_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_stage_run)


def plot(command, table, out):
    origin = ["--from-table"] if command == "levels" else []
    plot_datasheet.main([command, *origin, "--table", str(table), "--out", str(out)])


def fails(capsys, command, table, out):
    with pytest.raises(SystemExit) as stop:
        plot(command, table, out)
    assert stop.value.code == 1
    return capsys.readouterr().err


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# GOOD TABLES
@pytest.mark.parametrize("command", COMMANDS)
def test_good_table_gives_one_small_png(tmp_path, command):
    out = tmp_path / f"{command}.png"
    plot(command, CASES / f"datasheet_{command}.csv", out)
    assert png_size(out) == (600, 350)
    assert out.stat().st_size < 100_000
    assert [path.name for path in tmp_path.iterdir()] == [out.name]


# BAD TABLES
@pytest.mark.parametrize("command", COMMANDS)
def test_missing_column_fails_without_png(tmp_path, capsys, command):
    error = fails(capsys, command, CASES / f"datasheet_{command}_missing_column.csv", tmp_path / "out.png")
    assert f"has no column {MISSING[command]}" in error
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("command", COMMANDS)
def test_garbled_number_fails_without_png(tmp_path, capsys, command):
    error = fails(capsys, command, CASES / f"datasheet_{command}_garbled.csv", tmp_path / "out.png")
    assert f"{GARBLED[command]} is not a number" in error
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("command", COMMANDS)
def test_missing_file_fails_without_png(tmp_path, capsys, command):
    error = fails(capsys, command, tmp_path / "absent.csv", tmp_path / "out.png")
    assert "can't read" in error
    assert not list(tmp_path.iterdir())


def test_failed_plot_keeps_the_previous_png(tmp_path, capsys):
    out = tmp_path / "codes.png"
    plot("codes", CASES / "datasheet_codes.csv", out)
    before = out.read_bytes()
    fails(capsys, "codes", CASES / "datasheet_codes_garbled.csv", out)
    assert out.read_bytes() == before
    assert [path.name for path in tmp_path.iterdir()] == [out.name]


def test_code_outside_the_trim_range_fails(tmp_path, capsys):
    table = tmp_path / "codes.csv"
    table.write_text("corner,code,signed_pct,worst_pct\ntt_1v20_27,16,0.04,0.04\ntt_1v20_27,32,-0.3,0.3\n")
    assert "code = 32 is not a whole number from 0 to 31" in fails(capsys, "codes", table, tmp_path / "out.png")


# STAGE RUNS
def test_supply_from_corner_name():
    assert plot_datasheet.supply("tt_1v20_27") == 1.2
    assert plot_datasheet.supply("ss_1v08_m40") == 1.08
    assert plot_datasheet.supply("ff_1v32_85") == 1.32
    with pytest.raises(plot_datasheet.PlotError, match="corner name"):
        plot_datasheet.supply("stage")


def test_levels_from_a_synthetic_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0")
    folder = tmp_path / "ss_1v08_85"
    # Unequal errors from the lowest pair up, so a reversed or rescaled level shows
    errors = [0.0004 * index - 0.001 for index in range(10)]
    make_stage_run.write_run(folder, make_stage_run.Run(staircases=[(errors, False), (-0.010, True)]))
    table, out = tmp_path / "datasheet" / "levels.csv", tmp_path / "levels.png"

    plot_datasheet.main(["levels", "--runs", str(folder), "--table", str(table), "--out", str(out)])

    assert table.read_text().startswith(f"# made by python -m isegain.plot_datasheet levels --runs {folder} ")
    rows = plot_datasheet.read_table(table, plot_datasheet.LEVEL_COLUMNS, text=("corner",))
    assert {row["corner"] for row in rows} == {"ss_1v08_85"}
    assert [(row["low_mv"], row["high_mv"]) for row in rows] == [(-400 + 80 * k, -320 + 80 * k) for k in range(10)]
    assert [row["error_pct"] for row in rows] == pytest.approx([error * 100 for error in errors], abs=1e-4)
    assert png_size(out) == (600, 350)


def test_run_folder_without_waveform_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0")
    folder = tmp_path / "tt_1v20_27"
    folder.mkdir()
    table, out = tmp_path / "levels.csv", tmp_path / "levels.png"
    with pytest.raises(SystemExit):
        plot_datasheet.main(["levels", "--runs", str(folder), "--table", str(table), "--out", str(out)])
    assert "stage.txt" in capsys.readouterr().err
    assert not table.exists() and not out.exists()
