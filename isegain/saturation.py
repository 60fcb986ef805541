import os
import re
import subprocess
import sys
from pathlib import Path

CELL = "ota_core"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
OFFSETS_MV = (0, 20, -20)
SWINGS_MV = (400, -400)
QUANTITIES = ("vds", "vdss", "gm", "ids")

# Open-loop gain of the main pair 1 at the same operating point: output over the gate
# difference that the AC source leaves across the pair, so the DC stand-in loop cancels out.
GAIN = ["ac lin 1 10k 10k", "let gain = db((v(omp)-v(omn))/(v(vgmn)-v(vgmp)))", "print gain"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The core's ports as the deck below wires them.
CORE_NODES = "vdd 0 vgmp vgmn vgrp vgrn vcmi omp omn orp orn vbn vbnc vbp vbpc vcmfbm vcmfbr tail2"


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
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    lines = [
        "saturation margins of the OTA core",
        f".include {header}",
        f".include {stdcells}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 10u",
        "rref vdd iref 100meg",
        "vhigh high 0 {vdd}",
        "xenb enb high vdd 0 sg13g2_inv_1",
        "xen en enb vdd 0 sg13g2_inv_1",
        "xbias vdd 0 iref en enb vbn vbnc vbp vbpc vbcm vcmi vcm vcalp vcaln bias",
        f"xcore {CORE_NODES} {CELL}",
        # The trim DAC at code 16 is stood in for by 62.5 tail units.
        "xdac1 tail2 vbn 0 0 sg13_lv_nmos w=62u l=1u ng=62 ad=11.78p as=12.08p pd=85.56u ps=88.16u",
        "xdac2 tail2 vbn 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u",
        # Steady state of the SC CMFB: VCMFB = VBCM + (output CM - VCM).
        "bcmm vcmfbm 0 v=v(vbcm)+(v(omp)+v(omn))/2-v(vcm)",
        "bcmr vcmfbr 0 v=v(vbcm)+(v(orp)+v(orn))/2-v(vcm)",
        # Virtual grounds at the shifted input CM, differential output nulled as the feedback would.
        "vshift vcmis vcmi dc 0",
        "vswing swing 0 dc 0",
        "bgmp drivep 0 v=v(vcmis)+0.5*(v(omp)-v(omn)-v(swing))",
        "vgain vgmp drivep dc 0 ac 1",
        "bgmn vgmn 0 v=v(vcmis)-0.5*(v(omp)-v(omn)-v(swing))",
        "bgrp vgrp 0 v=v(vcmis)+0.5*(v(orp)-v(orn)-v(swing))",
        "bgrn vgrn 0 v=v(vcmis)-0.5*(v(orp)-v(orn)-v(swing))",
        ".control",
    ]
    for offset in OFFSETS_MV:
        lines += [f"alter vshift dc={offset / 1000}", "op", f"echo case cm {offset}", "print i(vdd)"]
        lines += [f"print {probe}" for probe in probes]
        lines += GAIN
    lines.append("alter vshift dc=0")
    for swing in SWINGS_MV:
        lines += [f"alter vswing dc={swing / 1000}", "op", f"echo case swing {swing}", "print i(vdd)"]
        lines += [f"print {probe}" for probe in probes]
        lines += GAIN
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def margins(text, found):
    """Worst |Vds| - |Vdsat| per kind of case, the least open-loop gain, pair-1 gm and supply current by OTA."""
    runs = re.split(r"(?m)^case ", text)[1:]
    if len(runs) != len(OFFSETS_MV) + len(SWINGS_MV):
        raise ValueError(f"expected {len(OFFSETS_MV) + len(SWINGS_MV)} operating points, read {len(runs)}")

    worst, gm_main, supply, gains = {}, [], {}, {}
    for run in runs:
        kind, millivolts = run.split()[:2]
        values = {name.lower(): float(value) for name, value in re.findall(rf"(?m)^(\S+)\s*=\s*({NUMBER})\s*$", run)}
        if "gain" not in values:
            raise ValueError(f"no gain at {kind} {millivolts} mV")
        gains[kind] = min(gains.get(kind, 1e9), values["gain"])
        for path, model, nets in found:
            key = f"@n.{path}.n{model}"
            try:
                vds, vdss, gm, ids = (values[f"{key}[{quantity}]"] for quantity in QUANTITIES)
            except KeyError:
                raise ValueError(f"no operating point for {path} at {kind} {millivolts} mV") from None
            margin = abs(vds) - abs(vdss)
            if kind not in worst or margin < worst[kind][0]:
                worst[kind] = (margin, path, millivolts)
            if kind == "cm" and millivolts == "0":
                # Pair 1 of the main OTA is the pair whose gates are the main virtual grounds.
                if nets[1] in ("vgmp", "vgmn"):
                    gm_main.append(gm)
                # Every supply current of the core enters through a PMOS source on VDD.
                if "pmos" in model and nets[2] == "vdd":
                    owner = path.split(".")[1] if path.count(".") >= 2 else "core"
                    supply[owner] = supply.get(owner, 0) + abs(ids)
    if set(worst) != {"cm", "swing"}:
        raise ValueError("the log lacks the common-mode or the swing cases")
    return worst, gains, gm_main, supply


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
        worst, gains, gm_main, supply = margins(done.stdout, found)
    except ValueError as error:
        sys.exit(f"{error}; see {folder / 'saturation.log'}")

    margin, path, millivolts = worst["cm"]
    print(f"worst device {path} at {int(millivolts):+d} mV of input CM")
    print(f"margin_mv = {margin * 1000:.2f}")
    margin, path, millivolts = worst["swing"]
    print(f"worst device {path} at {int(millivolts):+d} mV of differential output")
    print(f"swing_margin_mv = {margin * 1000:.2f}")
    print(f"a2_db = {gains['cm']:.3f}")
    print(f"a2_swing_db = {gains['swing']:.3f}")
    if gm_main:
        print(f"gm_main_ms = {min(gm_main) * 1000:.4f}")
    print(f"idd_core_ma = {sum(supply.values()) * 1000:.4f}")
    for owner in ("xmain", "xreplica"):
        if owner in supply:
            print(f"idd_{owner[1:]}_ma = {supply[owner] * 1000:.4f}")


if __name__ == "__main__":
    main()
