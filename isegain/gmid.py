"""gm/ID tables of the sg13_lv devices, swept in ngspice at the design corners."""

import argparse
import csv
import os
import shutil
import subprocess
from pathlib import Path

CORNERS = {
    "tt_1v20_27": ("tt", 1.20, 27),
    "ss_1v08_m40": ("ss", 1.08, -40),
    "ss_1v08_85": ("ss", 1.08, 85),
    "ff_1v32_85": ("ff", 1.32, 85),
}
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0)
WIDTH_UM = 4.0
VDS = (0.15, 0.3)
COLUMNS = ("ids", "gm", "gds", "cgg", "vth", "vdss")


def kit_models():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root, "ihp-sg13g2/libs.tech/ngspice")


def deck(device, corner, length, vds):
    process, vdd, temp = CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    instance = f"@n.xm1.nsg13_lv_{device}"
    probes = " ".join(f"{instance}[{name}]" for name in COLUMNS)
    source = "0" if device == "nmos" else "vdd"
    # PMOS is swept as Vsg from its source at VDD, so one grid serves both.
    gate = "vsw" if device == "nmos" else "vdd_minus_sw"
    lines = [
        f"gm/ID sweep {device} L={length}u {corner} Vds={vds}",
        f".lib {kit_models()}/models/cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"vsw vsw 0 0",
        f"egate vdd_minus_sw 0 vdd vsw 1" if device == "pmos" else "",
        f"vdrain d 0 {vds if sign > 0 else vdd - vds}",
        # Junctions of a single-finger device with 0.34 um of diffusion each side
        f"xm1 d {gate} {source} {source} sg13_lv_{device} w={WIDTH_UM}u l={length}u ng=1 "
        f"ad={WIDTH_UM * 0.34}p as={WIDTH_UM * 0.34}p pd={2 * WIDTH_UM + 0.68}u ps={2 * WIDTH_UM + 0.68}u",
        ".control",
        f"save {probes}",
        f"dc vsw 0 {vdd} 0.01",
        f"wrdata sweep.txt {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(line for line in lines if line) + "\n"


def run_one(folder, device, corner, length, vds):
    (folder / "sweep.sp").write_text(deck(device, corner, length, vds))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                            env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=300)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise RuntimeError(f"ngspice failed on {device} {corner} L={length}: {result.stdout[-500:]}{result.stderr[-500:]}")
    rows = []
    for line in (folder / "sweep.txt").read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        values = [float(word) for word in words]
        # wrdata writes the sweep value before every vector
        vgs, picked = values[0], values[1::2]
        rows.append((vgs, *picked))
    return rows


def build(out):
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_models() / ".spiceinit", out / ".spiceinit")
    table = out / "gmid.csv"
    with table.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "device", "l_um", "vds", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "vth", "vdsat"])
        for corner in CORNERS:
            for device in ("nmos", "pmos"):
                for length in LENGTHS_UM:
                    for vds in VDS:
                        for vgs, ids, gm, gds, cgg, vth, vdss in run_one(out, device, corner, length, vds):
                            ids, gm, gds, cgg = abs(ids), abs(gm), abs(gds), abs(cgg)
                            if ids < 1e-12:
                                continue
                            writer.writerow([corner, device, length, vds, round(vgs, 4), ids / WIDTH_UM, gm / ids,
                                             gm / gds if gds > 0 else "", gm / (6.2832 * cgg) / 1e9 if cgg > 0 else "",
                                             abs(vth), abs(vdss)])
    return table


def plot(table, picture):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = list(csv.DictReader(table.open()))
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for device, style in (("nmos", "-"), ("pmos", "--")):
        for length in (0.13, 0.3, 1.0):
            picked = [row for row in rows if row["corner"] == "tt_1v20_27" and row["device"] == device
                      and float(row["l_um"]) == length and float(row["vds"]) == 0.3]
            density = [float(row["id_per_um"]) * 1e6 for row in picked]
            axes[0].semilogx(density, [float(row["gm_id"]) for row in picked], style, label=f"{device} L={length} um")
            axes[1].semilogx(density, [float(row["gm_gds"]) for row in picked], style)
    axes[0].set_xlabel("ID/W (uA/um)")
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[1].set_xlabel("ID/W (uA/um)")
    axes[1].set_ylabel("gm/gds")
    axes[0].legend(fontsize=7)
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
        axis.set_xlim(0.01, 300)
    figure.suptitle("sg13_lv at tt, 27 C, |Vds| = 0.3 V (isegain.gmid)", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--plot", help="PNG of the typical-corner curves")
    arguments = parser.parse_args()
    table = build(Path(arguments.out))
    print(f"wrote {table}")
    if arguments.plot:
        plot(table, arguments.plot)
        print(f"wrote {arguments.plot}")


if __name__ == "__main__":
    main()
