"""Codes and gain errors of a bench's mismatch samples, as a markdown record and a table for the seeds plot."""

import argparse
import re
import sys
from pathlib import Path

from .measure import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# The stage prints cal_code, the model's calibration bench code; both print the rest alike.
CODE_NAMES = ("cal_code", "code")
FIGURES = ("precal_error_pct", "gain_error_pct", "cal_fail")
PRINTED = ("post.log", "command.log")


def printed_figures(folder):
    """The 'name = number' lines that a sample's post-processing or command printed, last one of each name."""
    for name in PRINTED:
        path = Path(folder) / name
        if path.exists():
            text = path.read_text(errors="replace")
            return {found.group(1): float(found.group(2))
                    for found in re.finditer(rf"(?m)^(\w+) = ({NUMBER})\s*$", text)}
    raise MeasurementError(f"{folder} holds none of {', '.join(PRINTED)}")


def sample_number(folder):
    found = re.search(r"_sample_(\d+)$", Path(folder).name)
    if not found:
        raise MeasurementError(f"{folder} is not a sample's run folder")
    return int(found.group(1))


def collect(bench_folder):
    """One row a sample folder: sample, code, pre- and post-calibration error, CAL_FAIL, or the reason it has none."""
    folders = sorted(Path(bench_folder).glob("*_sample_*"), key=sample_number)
    if not folders:
        raise MeasurementError(f"{bench_folder} holds no sample run")
    rows = []
    for folder in folders:
        try:
            figures = printed_figures(folder)
            code = next((figures[name] for name in CODE_NAMES if name in figures), None)
            missing = [name for name in FIGURES if name not in figures] + (["code"] if code is None else [])
            if missing:
                raise MeasurementError(f"no {', '.join(missing)}")
            rows.append({"sample": sample_number(folder), "code": int(code), "precal": figures["precal_error_pct"],
                         "error": figures["gain_error_pct"], "cal_fail": int(figures["cal_fail"]), "failed": ""})
        except MeasurementError as error:
            rows.append({"sample": sample_number(folder), "failed": str(error)})
    return rows


def record(rows, command, limit=0.15):
    done = [row for row in rows if not row["failed"]]
    lines = [f"Written by `{command}` through isegain.cal_sweep; one fixed-seed mismatch sample a row.", "",
             "| sample | code | before calibration (%) | after calibration (%) | CAL_FAIL | result |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        if row["failed"]:
            lines.append(f"| {row['sample']} | | | | | run gave no figures: {row['failed']} |")
            continue
        verdict = "meets 0.15 %" if row["error"] <= limit and not row["cal_fail"] else "misses"
        lines.append(f"| {row['sample']} | {row['code']} | {row['precal']:.4f} | {row['error']:.4f} | "
                     f"{row['cal_fail']} | {verdict} |")
    lines.append("")
    if done:
        worst = max(done, key=lambda row: row["error"])
        lines.append(f"{len(done)} of {len(rows)} samples gave figures. The worst error after calibration is "
                     f"{worst['error']:.4f} % (sample {worst['sample']}), {sum(row['error'] > limit for row in done)} "
                     f"samples exceed 0.15 %, and CAL_FAIL rose on {sum(row['cal_fail'] for row in done)}.")
    else:
        lines.append(f"None of the {len(rows)} samples gave figures.")
    return "\n".join(lines) + "\n"


def table(rows, source):
    lines = [f"# made by isegain.cal_sweep from {source}", "seed,code,gain_error_pct,precal_pct,cal_fail"]
    lines += [f"{row['sample']},{row['code']},{row['error']:.6g},{row['precal']:.6g},{row['cal_fail']}"
              for row in rows if not row["failed"]]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench_folder")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the record")
    parser.add_argument("--out", required=True, help="markdown record")
    parser.add_argument("--table", help="CSV for plot_datasheet seeds")
    arguments = parser.parse_args()
    try:
        rows = collect(arguments.bench_folder)
    except MeasurementError as error:
        print(f"cal_sweep: {error}", file=sys.stderr)
        sys.exit(1)
    Path(arguments.out).write_text(record(rows, arguments.command))
    if arguments.table:
        Path(arguments.table).write_text(table(rows, arguments.command))
    if any(row["failed"] for row in rows):
        print("cal_sweep: some samples gave no figures; see the record", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
