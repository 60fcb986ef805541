"""Plot of the signed gain error against the trim code, from the records of make code-sweep."""

import argparse
import csv
from pathlib import Path

CORNERS = ("tt_1v20_27", "ss_1v08_m40", "ss_1v08_85", "ff_1v32_85")


def read(path):
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    table = list(csv.DictReader(rows))
    if not table:
        raise SystemExit(f"{path} holds no codes")
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--records", type=Path, default=Path("doc/code_sweep"))
    parser.add_argument("--out", type=Path, default=Path("doc/code_sweep.png"))
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    drawn = 0
    for corner in CORNERS:
        path = arguments.records / f"{corner}.csv"
        if not path.exists():
            continue
        table = read(path)
        codes = [int(row["code"]) for row in table]
        axes.plot(codes, [float(row["mean_pct"]) for row in table], marker="o", label=f"{corner} mean")
        axes.plot(codes, [float(row["signed_pct"]) for row in table], marker="x", linestyle=":",
                  color=axes.lines[-1].get_color(), label=f"{corner} worst pair")
        drawn += 1
    if not drawn:
        raise SystemExit(f"no corner records in {arguments.records}")
    axes.axhline(0.15, color="grey", linewidth=0.8)
    axes.axhline(-0.15, color="grey", linewidth=0.8)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("gain error, %")
    axes.set_title("Stage gain error at forced codes (schematic)")
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
