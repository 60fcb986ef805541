import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .model_fit import biased_deck

CELL = "ota_core"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
OFFSETS_MV = (0, 20, -20)
QUANTITIES = ("vds", "vdss", "gm", "ids")

# SWING CASES
# Differential output levels of the main OTA, +-0.2 V per side at the ends. The replica sits at the
# same level, and at each end also 84 mV further out, its displacement by the tie residual at 3 sigma.
LEVELS_MV = (-400, -300, -200, -100, 0, 100, 200, 300, 400)
DISPLACEMENT_MV = 84
SWINGS_MV = tuple((level, level) for level in LEVELS_MV) + (
    (LEVELS_MV[-1], LEVELS_MV[-1] + DISPLACEMENT_MV),
    (LEVELS_MV[0], LEVELS_MV[0] - DISPLACEMENT_MV),
)

# Open-loop gains of pair 1 at the same operating point: output over the gate difference that the
# AC sources leave across the pair, so the DC stand-in loop cancels out. The two sources drive the
# gates in antiphase, since a common-mode drive turns into a differential output once the stacks
# are unbalanced by the swing. The replica's virtual grounds also drive the main's pair 2, so each
# OTA gets its own analysis.
GAIN = [
    "alter vgainmp acmag=0.5",
    "alter vgainmn acmag=0.5",
    "ac lin 1 10k 10k",
    "let gain_main = db((v(omp)-v(omn))/(v(vgmn)-v(vgmp)))",
    "print gain_main",
    "alter vgainmp acmag=0",
    "alter vgainmn acmag=0",
    "alter vgainrp acmag=0.5",
    "alter vgainrn acmag=0.5",
    "ac lin 1 10k 10k",
    "let gain_replica = db((v(orp)-v(orn))/(v(vgrn)-v(vgrp)))",
    "print gain_replica",
    "alter vgainrp acmag=0",
    "alter vgainrn acmag=0",
]
LEVELS = ["print v(omp) v(omn) v(orp) v(orn)"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The core's ports as the deck below wires them.
CORE_NODES = "vdd 0 vgmp vgmn vgrp vgrn vcmi omp omn orp orn vbn vbnc vbpc vcmfbm vcmfbr tail2"
MAIN_PAIR_GATES = ("vgmp", "vgmn")
LEVEL_TOLERANCE = 1e-3  # V of differential output


def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    subcircuits, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = {"ports": ports, "instances": []}
            # ngspice keeps the first definition, and so does this reader.
            subcircuits.setdefault(words[1].lower(), current)
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            tokens = [word.lower() for word in words]
            plain = [word for word in tokens if "=" not in word]
            current["instances"].append((plain[0], plain[-1], plain[1:-1]))
    return subcircuits


def devices(subcircuits, name, path, nets):
    """Every MOS device below subcircuit NAME, as (probe path, model, terminal nets)."""
    found = []
    body = subcircuits[name]
    local = dict(zip(body["ports"], nets))
    for instance, model, nodes in body["instances"]:
        mapped = [local.get(node, f"{path}.{node}") for node in nodes]
        if model in MOS_MODELS:
            found.append((f"{path}.{instance}", model, mapped))
        elif model in subcircuits:
            found += devices(subcircuits, model, f"{path}.{instance}", mapped)
    return found


def deck(header, netlist, probes):
    lines = [
        *biased_deck("saturation margins and output swing of the OTA core", header, netlist),
        f"xcore {CORE_NODES} {CELL}",
        # The trim DAC at code 16 is stood in for by 62.5 tail units.
        "xdac1 tail2 vbn 0 0 sg13_lv_nmos w=62u l=1u ng=62 ad=11.78p as=12.08p pd=85.56u ps=88.16u",
        "xdac2 tail2 vbn 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u",
        # Steady state of the SC CMFB: VCMFB = VBCM + (output CM - VCM).
        "bcmm vcmfbm 0 v=v(vbcm)+(v(omp)+v(omn))/2-v(vcm)",
        "bcmr vcmfbr 0 v=v(vbcm)+(v(orp)+v(orn))/2-v(vcm)",
        # Virtual grounds at the shifted input CM, each differential output held at its level as the feedback would.
        "vshift vcmis vcmi dc 0",
        "vswingm swingm 0 dc 0",
        "vswingr swingr 0 dc 0",
        # The negative-side AC sources are wired reversed, so equal magnitudes drive the pair in antiphase.
        "bgmp drivegmp 0 v=v(vcmis)+0.5*(v(omp)-v(omn)-v(swingm))",
        "vgainmp vgmp drivegmp dc 0 ac 0",
        "bgmn drivegmn 0 v=v(vcmis)-0.5*(v(omp)-v(omn)-v(swingm))",
        "vgainmn drivegmn vgmn dc 0 ac 0",
        "bgrp drivegrp 0 v=v(vcmis)+0.5*(v(orp)-v(orn)-v(swingr))",
        "vgainrp vgrp drivegrp dc 0 ac 0",
        "bgrn drivegrn 0 v=v(vcmis)-0.5*(v(orp)-v(orn)-v(swingr))",
        "vgainrn drivegrn vgrn dc 0 ac 0",
        ".control",
    ]

    def case(kind, main, replica):
        return [f"echo case {kind} {main} {replica}", "print i(vdd)", *LEVELS, *(f"print {probe}" for probe in probes), *GAIN]

    for offset in OFFSETS_MV:
        lines += [f"alter vshift dc={offset / 1000}", "op", *case("cm", offset, 0)]
    lines.append("alter vshift dc=0")
    for main, replica in SWINGS_MV:
        lines += [f"alter vswingm dc={main / 1000}", f"alter vswingr dc={replica / 1000}", "op"]
        # Each OTA's own finite gain leaves its output short of the level, the replica's by about
        # level/A, so a second operating point asks for that much more.
        lines += [
            f"let levelm = {2 * main / 1000} - (v(omp)-v(omn))",
            f"let levelr = {2 * replica / 1000} - (v(orp)-v(orn))",
            "alter vswingm dc = levelm",
            "alter vswingr dc = levelr",
            "op",
            *case("swing", main, replica),
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def margin(vds, vdss):
    """Vds - Vdsat in the device's own polarity.

    PSP prints both positive for a PMOS as for an NMOS in its forward direction, so a negative Vds is a
    device run backwards and counts against it, never as its magnitude."""
    return vds - abs(vdss)


def read_case(run):
    words = run.split()
    if len(words) < 3:
        raise ValueError("a case line lacks its levels")
    kind, main, replica = words[:3]
    if kind not in ("cm", "swing"):
        raise ValueError(f"unknown case kind {kind}")
    try:
        main, replica = int(main), int(replica)
    except ValueError:
        raise ValueError(f"unreadable levels in case {kind} {main} {replica}") from None
    values = {}
    for line in run.split("\n")[1:]:
        printed = re.fullmatch(r"(\S+)\s*=\s*(.*?)\s*", line)
        if not printed:
            continue
        name, text = printed.groups()
        if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
            raise ValueError(f"{name} reads {text!r} in case {kind} {main} {replica}")
        values[name.lower()] = float(text)
    return kind, main, replica, values


def value(values, name, where):
    if name not in values:
        raise ValueError(f"no {name} at {where}")
    return values[name]


def owner(path, nets):
    """The OTA a device belongs to: its instance under the core in the schematic, or the prefix of
    its inner net in the flat extracted netlist (xcore.xmain_foldp)."""
    parts = path.split(".")
    if len(parts) >= 3:
        return parts[1]
    inner = [net.split(".", 1)[1] for net in (nets[0], nets[2]) if net.startswith(parts[0] + ".")]
    return inner[0].split("_")[0] if inner else "core"


def margins(text, found):
    """Worst margins, gains, output common modes, pair-1 gm and supply current from the deck's log."""
    runs = re.split(r"(?m)^case ", text)[1:]
    expected = [("cm", offset, 0) for offset in OFFSETS_MV] + [("swing", main, replica) for main, replica in SWINGS_MV]
    cases = [read_case(run) for run in runs]
    if [case[:3] for case in cases] != expected:
        raise ValueError(f"expected the cases {expected}, read {[case[:3] for case in cases]}")

    result = {"worst": {}, "gain_main": {}, "gain_replica": {}, "cm_main": {}, "cm_replica": {}}
    gm_main, supply = [], {}
    for kind, main, replica, values in cases:
        where = f"{kind} {main} {replica} mV"
        key = (kind, main, replica)
        result["gain_main"][key] = value(values, "gain_main", where)
        result["gain_replica"][key] = value(values, "gain_replica", where)
        outputs = {node: value(values, f"v({node})", where) for node in ("omp", "omn", "orp", "orn")}
        result["cm_main"][key] = (outputs["omp"] + outputs["omn"]) / 2
        result["cm_replica"][key] = (outputs["orp"] + outputs["orn"]) / 2
        # A false operating point shows as an output off its level.
        levels = (outputs["omp"] - outputs["omn"], outputs["orp"] - outputs["orn"])
        targets = (main / 1000, replica / 1000) if kind == "swing" else (0, 0)
        if any(abs(level - target) > LEVEL_TOLERANCE for level, target in zip(levels, targets)):
            raise ValueError(f"outputs at {levels[0] * 1000:.1f} and {levels[1] * 1000:.1f} mV at {where}")
        for path, model, nets in found:
            probe = f"@n.{path}.n{model}"
            vds, vdss, gm, ids = (value(values, f"{probe}[{quantity}]", where) for quantity in QUANTITIES)
            least = margin(vds, vdss)
            # Dummies and neutralizing devices have source and drain on one node and carry no current.
            shorted = nets[0] == nets[2]
            if not shorted and (kind not in result["worst"] or least < result["worst"][kind][0]):
                result["worst"][kind] = (least, path, main, replica)
            if key == ("cm", 0, 0):
                # Pair 1 of the main OTA is the pair whose gates are the main virtual grounds.
                if nets[1] in MAIN_PAIR_GATES and not shorted:
                    gm_main.append((nets[1], gm))
                # Every supply current of the core enters through a PMOS source on VDD.
                if "pmos" in model and "vdd" in (nets[0], nets[2]):
                    supply[owner(path, nets)] = supply.get(owner(path, nets), 0) + abs(ids)
    if {gate for gate, _ in gm_main} != set(MAIN_PAIR_GATES):
        raise ValueError("no pair-1 device of the main OTA on one of its virtual grounds")
    if set(supply) != {"xmain", "xreplica"}:
        raise ValueError(f"supply current found for {sorted(supply)}, not for both OTAs")
    result["gm_main"] = min(gm for _, gm in gm_main)
    result["supply"] = supply
    return result


def swing_figures(result):
    """Least main gain, its largest fall from mid-scale and the largest main-to-replica mismatch."""
    main = {key: gain for key, gain in result["gain_main"].items() if key[0] == "swing"}
    middle = main[("swing", 0, 0)]
    falls = [100 * (1 - 10 ** ((gain - middle) / 20)) for gain in main.values()]
    equal = [key for key in main if key[1] == key[2]]
    mismatches = [100 * abs(10 ** ((main[key] - result["gain_replica"][key]) / 20) - 1) for key in equal]
    return min(main.values()), max(falls), max(mismatches)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    subcircuits = read_subcircuits(netlist.read_text(errors="replace"))
    if CELL not in subcircuits or "bias" not in subcircuits:
        sys.exit(f"{netlist} holds no {CELL} or no bias")

    found = devices(subcircuits, CELL, "xcore", CORE_NODES.split())
    if not found:
        sys.exit(f"no MOS device found in {CELL}")
    probes = []
    for path, model, _ in found:
        probes += [f"@n.{path}.n{model}[{quantity}]" for quantity in QUANTITIES]

    (folder / "saturation.sp").write_text(deck(header, netlist, probes))
    done = subprocess.run(["ngspice", "-b", "saturation.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "saturation.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^error", done.stdout + done.stderr):
        sys.exit(f"ngspice failed, see {folder / 'saturation.log'}")

    try:
        result = margins(done.stdout, found)
        least_gain, droop, mismatch = swing_figures(result)
    except ValueError as error:
        sys.exit(f"{error}; see {folder / 'saturation.log'}")

    least, path, main_level, _ = result["worst"]["cm"]
    print(f"worst device {path} at {main_level:+d} mV of input CM")
    print(f"margin_mv = {least * 1000:.2f}")
    least, path, main_level, replica_level = result["worst"]["swing"]
    print(f"worst device {path} with the main at {main_level:+d} mV and the replica at {replica_level:+d} mV")
    print(f"swing_margin_mv = {least * 1000:.2f}")
    print(f"a1_db = {result['gain_main'][('cm', 0, 0)]:.3f}")
    print(f"a1_swing_db = {least_gain:.3f}")
    print(f"replica_db = {result['gain_replica'][('cm', 0, 0)]:.3f}")
    print(f"replica_swing_db = {min(result['gain_replica'].values()):.3f}")
    print(f"gain_droop_pct = {droop:.3f}")
    print(f"gain_match_pct = {mismatch:.3f}")
    middle = ("cm", 0, 0)
    print(f"cm_main_v = {result['cm_main'][middle]:.4f}")
    print(f"gm_main_ms = {result['gm_main'] * 1000:.4f}")
    print(f"idd_core_ma = {sum(result['supply'].values()) * 1000:.4f}")
    for owner in ("xmain", "xreplica"):
        print(f"idd_{owner[1:]}_ma = {result['supply'][owner] * 1000:.4f}")


if __name__ == "__main__":
    main()
