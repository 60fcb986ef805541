import argparse
import csv
import math
import os
import re
import shlex
import sys
from pathlib import Path

import matplotlib
import numpy as np

from . import measure, stage

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

LIMIT_PCT = 0.15
FIGURE_SIZE = (6, 3.5)
DPI = 100
LARGEST_PNG = 100_000
CODES = 32

LEVEL_COLUMNS = ("corner", "low_mv", "high_mv", "error_pct")
CODE_COLUMNS = ("corner", "code", "signed_pct", "worst_pct")
SEED_COLUMNS = ("seed", "code", "gain_error_pct", "precal_pct", "cal_fail")
RESPONSE_COLUMNS = ("frequency_hz", "magnitude_db_uncompensated", "phase_deg_uncompensated",
                    "magnitude_db_compensated", "phase_deg_compensated")
STAGE_SOURCE = "stage bench on the schematic blocks with ota_core extracted"


class PlotError(Exception):
    """A table, run or output that can't be used."""


# TABLES
def number(text, where, name):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {name} = {text!r} is not a finite number")
    return value


def read_table(path, columns, text=()):
    """Rows of a CSV file as dictionaries of the named columns, numbers as floats.

    Lines that start with '#' are comments. Columns outside the list are ignored.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from None
    lines = [line for line in lines if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise PlotError(f"{path} holds no table")

    table = list(csv.reader(lines))
    header = [name.strip() for name in table[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")

    rows = []
    for index, fields in enumerate(table[1:], start=1):
        where = f"{path}, row {index}"
        if len(fields) != len(header):
            raise PlotError(f"{where} has {len(fields)} fields against {len(header)} columns")
        record = dict(zip(header, (field.strip() for field in fields)))
        row = {}
        for name in columns:
            if name in text:
                if not record[name]:
                    raise PlotError(f"{where}: {name} is empty")
                row[name] = record[name]
            else:
                row[name] = number(record[name], where, name)
        rows.append(row)
    if not rows:
        raise PlotError(f"{path} has a header but no rows")
    return rows


def whole(rows, name, path, low, high):
    for index, row in enumerate(rows, start=1):
        value = row[name]
        if value != int(value) or not low <= value <= high:
            raise PlotError(f"{path}, row {index}: {name} = {value:g} is not a whole number from {low} to {high}")
        row[name] = int(value)


def in_order(items):
    return list(dict.fromkeys(items))


# OUTPUT FILES
def place(path, write):
    """Writes a file through a temporary neighbour, so a failed write leaves no partial file behind."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.part")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise PlotError(f"can't write {path}: {error.strerror}") from None
    try:
        write(temporary)
        os.replace(temporary, path)
    except OSError as error:
        raise PlotError(f"can't write {path}: {error.strerror}") from None
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)


def save(figure, path):
    def write(temporary):
        figure.savefig(temporary, dpi=DPI, format="png")
        size = os.path.getsize(temporary)
        if size > LARGEST_PNG:
            raise PlotError(f"{path} would take {size} bytes, more than {LARGEST_PNG}")

    try:
        place(path, write)
    finally:
        plt.close(figure)


def limit_lines(axes):
    axes.axhline(0, color="black", linewidth=0.5)
    axes.axhline(LIMIT_PCT, color="grey", linewidth=0.8, linestyle="--")
    axes.axhline(-LIMIT_PCT, color="grey", linewidth=0.8, linestyle="--")


# LEVEL PAIRS
def plot_levels(table, out, source):
    rows = read_table(table, LEVEL_COLUMNS, text=("corner",))

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in in_order(row["corner"] for row in rows):
        points = sorted(((row["low_mv"] + row["high_mv"]) / 2, row["error_pct"]) for row in rows if row["corner"] == corner)
        axes.plot(*zip(*points), marker="o", markersize=3, label=corner)
    limit_lines(axes)
    axes.set_xlabel("differential output at the pair's midpoint, mV")
    axes.set_ylabel("gain error, %")
    axes.set_title(f"Level pairs after calibration ({source})", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    save(figure, out)


def supply(corner):
    found = re.fullmatch(r"[a-z]+_(\d+)v(\d+)_\w+", corner)
    if not found:
        raise PlotError(f"can't read the supply from the corner name {corner!r}")
    return float(f"{found[1]}.{found[2]}")


def level_rows(corner, result, step):
    """One row per level pair of a staircase, with the levels as differential output in mV."""
    return [{"corner": corner, "low_mv": low * step * 1000, "high_mv": high * step * 1000, "error_pct": error * 100}
            for low, high, error in result.pairs]


def run_levels(folder):
    folder = Path(folder)
    corner = folder.resolve().name

    # stage.Run takes its logic threshold from SIGNOFF_VDD, which signoff sets only for a bench's own
    # post step, so the supply is read from the corner's name here.
    os.environ["SIGNOFF_VDD"] = str(supply(corner))
    try:
        run = stage.Run(folder)
        calibrated, _, _ = stage.staircases(run)
        if not calibrated:
            raise PlotError(f"{folder} holds no calibrated staircase")
        alpha = stage.logged(run.log, "alpha_sim")
        vid = run.at_samples("vid")
    except (measure.MeasurementError, OSError) as error:
        raise PlotError(f"{folder}: {error}") from None

    # The staircase that sets gain_error_pct, its levels in output steps of alpha times the input step
    result = max((result for result, _ in calibrated), key=lambda result: result.worst)
    moving = np.abs(vid) > 0.5 * np.max(np.abs(vid))
    step = alpha * float(np.median(np.abs(vid[moving])))
    return level_rows(corner, result, step)


def write_levels(table, rows, command):
    lines = [f"# made by {command}, {STAGE_SOURCE}", ",".join(LEVEL_COLUMNS)]
    lines += [f"{row['corner']},{row['low_mv']:.1f},{row['high_mv']:.1f},{row['error_pct']:.5f}" for row in rows]
    place(table, lambda temporary: Path(temporary).write_text("\n".join(lines) + "\n"))


# TRIM CODES
def plot_codes(table, out, source):
    rows = read_table(table, CODE_COLUMNS, text=("corner",))
    whole(rows, "code", table, 0, CODES - 1)

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in in_order(row["corner"] for row in rows):
        points = sorted((row["code"], row["signed_pct"], row["worst_pct"]) for row in rows if row["corner"] == corner)
        codes, signed, worst = zip(*points)
        line, = axes.plot(codes, signed, marker="o", markersize=3, label=corner)
        best = int(np.argmin(worst))
        axes.plot(codes[best], signed[best], marker="o", markersize=8, fillstyle="none", color=line.get_color())
    limit_lines(axes)
    axes.set_xlim(-0.5, CODES - 0.5)
    axes.set_xlabel("trim code (ring: least worst-pair error)")
    axes.set_ylabel("signed gain error, %")
    axes.set_title(f"Gain error against trim code ({source})", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    save(figure, out)


# MISMATCH SEEDS
def plot_seeds(table, out, source):
    rows = read_table(table, SEED_COLUMNS)
    whole(rows, "seed", table, 0, 2**31 - 1)
    whole(rows, "code", table, 0, CODES - 1)
    whole(rows, "cal_fail", table, 0, 1)
    rows.sort(key=lambda row: row["seed"])

    figure, (codes, errors) = plt.subplots(1, 2, figsize=FIGURE_SIZE, gridspec_kw={"width_ratios": [1, 1.4]})
    codes.hist([row["code"] for row in rows], bins=np.arange(-0.5, CODES), color="tab:blue", edgecolor="white")
    codes.set_xlim(-0.5, CODES - 0.5)
    codes.yaxis.set_major_locator(MaxNLocator(integer=True))
    codes.set_xlabel("calibrated code")
    codes.set_ylabel("seeds")

    seeds = [row["seed"] for row in rows]
    errors.plot(seeds, [row["precal_pct"] for row in rows], "x", color="grey", markersize=4, label="code 16")
    errors.plot(seeds, [row["gain_error_pct"] for row in rows], "o", color="tab:blue", markersize=3, label="calibrated")
    failed = [row for row in rows if row["cal_fail"]]
    if failed:
        errors.plot([row["seed"] for row in failed], [row["gain_error_pct"] for row in failed], "o", markersize=8,
                    fillstyle="none", color="tab:red", label="CAL_FAIL")
    errors.axhline(LIMIT_PCT, color="grey", linewidth=0.8, linestyle="--", label=f"{LIMIT_PCT} % limit")
    errors.set_ylim(bottom=min(0.0, *(row[name] for row in rows for name in ("gain_error_pct", "precal_pct"))))
    errors.set_xlabel("seed")
    errors.set_ylabel("gain error, %")
    errors.legend(fontsize=7)
    figure.suptitle(f"Calibration over mismatch seeds ({source})", fontsize=9)
    figure.tight_layout()
    save(figure, out)


# FREQUENCY RESPONSE
def plot_response(table, out, source):
    rows = read_table(table, RESPONSE_COLUMNS)
    for index, row in enumerate(rows, start=1):
        if row["frequency_hz"] <= 0:
            raise PlotError(f"{table}, row {index}: frequency_hz = {row['frequency_hz']:g} is not positive")
    rows.sort(key=lambda row: row["frequency_hz"])
    frequency = [row["frequency_hz"] for row in rows]

    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    for axes, quantity in ((magnitude, "magnitude_db"), (phase, "phase_deg")):
        for case in ("uncompensated", "compensated"):
            axes.semilogx(frequency, [row[f"{quantity}_{case}"] for row in rows], marker="o", markersize=2, label=case)
        axes.axhline(0, color="black", linewidth=0.5)
    magnitude.set_ylabel("magnitude error, dB", fontsize=8)
    phase.set_ylabel("phase error, deg", fontsize=8)
    phase.set_xlabel("frequency, Hz")
    magnitude.legend(fontsize=7)
    magnitude.set_title(f"Error against the ideal integrator ({source})", fontsize=9)
    figure.tight_layout()
    save(figure, out)


# COMMAND LINE
PLOTS = {
    "levels": (plot_levels, "schematic, ota_core extracted",
               "gain error of each level pair against output level, one line a corner"),
    "codes": (plot_codes, "model", "signed gain error against the trim code, one line a corner"),
    "seeds": (plot_seeds, "model", "calibrated code and gain error over the mismatch seeds"),
    "response": (plot_response, "model", "magnitude and phase error against the ideal integrator"),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m isegain.plot_datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, source, about) in PLOTS.items():
        command = commands.add_parser(name, help=about, description=about)
        if name == "levels":
            origin = command.add_mutually_exclusive_group(required=True)
            origin.add_argument("--runs", nargs="+", type=Path, metavar="FOLDER",
                                help="stage run folders, each named after its corner; writes --table first")
            origin.add_argument("--from-table", action="store_true", help="plot --table alone")
        command.add_argument("--table", type=Path, required=True, metavar="CSV")
        command.add_argument("--out", type=Path, required=True, metavar="PNG")
        command.add_argument("--source", default=source, help=f"origin of the figures, for the title (default: {source})")
    arguments = parser.parse_args(argv)

    plot = PLOTS[arguments.command][0]
    try:
        if arguments.command == "levels" and arguments.runs:
            rows = [row for folder in arguments.runs for row in run_levels(folder)]
            write_levels(arguments.table, rows, shlex.join(["python", "-m", "isegain.plot_datasheet", *argv]))
        plot(arguments.table, arguments.out, arguments.source)
    except PlotError as error:
        print(f"plot_datasheet {arguments.command}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
