"""Parameters of the integrator model from block simulations of the core, trim DAC, networks and read-out."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .measure import MeasurementError

LEVELS_MV = (-400, -300, -200, -100, 0, 100, 200, 300, 400)
# Mismatch moves the offsets and the trim currents, hardly the gain's curvature, so a mismatch sample
# reads three levels.
SAMPLE_LEVELS_MV = (-400, 0, 400)
RATIO_CODES = (0, 16, 31)
FREQUENCY = 10e6
BOLTZMANN = 1.380649e-23
RUN_LIMIT_S = 1800
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Phase lines frozen in phi2, as the transfer sees the networks.
PHI2 = {"p1": 0, "p1b": 1, "p1e": 0, "p1eb": 1, "p2": 1, "p2b": 0, "p2e": 1, "p2eb": 0, "sin": 0, "sinb": 1,
        "scp": 0, "scpb": 1, "scn": 0, "scnb": 1, "clr": 0, "clrb": 1, "rst": 0, "rstb": 1}
PHASES = " ".join(PHI2)
CAPACITORS = {
    "c1p": "xnetm.xc1_p", "c1n": "xnetm.xc1_n", "tiep": "xnetm.xctie_p", "tien": "xnetm.xctie_n",
    "c1rp": "xnetr.xc1_p", "c1rn": "xnetr.xc1_n", "tierp": "xnetr.xctie_p", "tiern": "xnetr.xctie_n",
    **{f"c2p{unit}": f"xnetm.xc2_p{unit}" for unit in range(1, 6)},
    **{f"c2n{unit}": f"xnetm.xc2_n{unit}" for unit in range(1, 6)},
    **{f"c2rp{unit}": f"xnetr.xc2_p{unit}" for unit in range(1, 6)},
    **{f"c2rn{unit}": f"xnetr.xc2_n{unit}" for unit in range(1, 6)},
}


def stdcells():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def biased_deck(title, header, netlist):
    """A deck's first lines: its title, the corner's header, the kit's cells and the netlist, the supply, the
    10 uA reference and the bias block enabled."""
    return [
        title,
        f".include {header}",
        f".include {stdcells()}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 10u",
        "rref vdd iref 100meg",
        "vhigh high 0 {vdd}",
        "xenb enb high vdd 0 sg13g2_inv_1",
        "xen en enb vdd 0 sg13g2_inv_1",
        "xbias vdd 0 iref en enb vbn vbnc vbp vbpc vbcm vcmi vcm vcalp vcaln bias",
    ]


def code_lines(code, search, vdd):
    return [f"alter vbit{bit} dc={((code >> bit) & 1) * vdd}" for bit in range(5)] + [f"alter vsearch dc={int(search) * vdd}"]


# BLOCK DECK
def block_deck(header, netlist, vdd, levels=LEVELS_MV):
    """Both OTAs held at output levels by a DC servo, with the trim DAC, both networks and the read-out's input."""
    lines = [
        *biased_deck("integrator model figures: gains, offsets, capacitors and trim currents", header, netlist),
        "xcore vdd 0 vgmp vgmn vgrp vgrn vcmi omp omn orp orn vbn vbnc vbpc vcmfbm vcmfbr tail2 ota_core",
        "vtail tail2 dactail dc 0",
        "xdac vdd 0 dactail vbn bit0 bit1 bit2 bit3 bit4 search trim_dac",
        *(f"vbit{bit} bit{bit} 0 dc {{vdd*{(16 >> bit) & 1}}}" for bit in range(5)),
        "vsearch search 0 dc 0",
        *(f"v{name} {name} 0 dc {{vdd*{level}}}" for name, level in PHI2.items()),
        f"xnetm vdd 0 vcm vcm vcalp vcaln vcm vcmi vgmp vgmn omp omn vcmi vcmi vcmi vcmi {PHASES} sc_network",
        f"xnetr vdd 0 vcm vcm vcalp vcaln vcm vcmi vgrp vgrn orp orn omp omn orp orn {PHASES} sc_network",
        # The read-out's first pair loads the main virtual ground as it tracks.
        "xpre vdd 0 vgmp vgmn prep pren vbn vbp vdd vdd 0 vdd cal_preamp",
        # Steady state of the SC CMFB: VCMFB = VBCM + (output CM - VCM).
        "bcmm vcmfbm 0 v=v(vbcm)+(v(omp)+v(omn))/2-v(vcm)",
        "bcmr vcmfbr 0 v=v(vbcm)+(v(orp)+v(orn))/2-v(vcm)",
        # Each differential output held at its level by its virtual grounds, as the feedback would hold it.
        # The drive is limited to +-0.1 V, because Newton otherwise finds a second solution with the gates
        # beyond the rails and the output at its other end.
        "vswingm swingm 0 dc 0",
        "vswingr swingr 0 dc 0",
        "bservom servom 0 v=max(-0.1, min(0.1, v(omp)-v(omn)-v(swingm)))",
        "bservor servor 0 v=max(-0.1, min(0.1, v(orp)-v(orn)-v(swingr)))",
        "bgmp drivegmp 0 v=v(vcmi)+0.5*v(servom)",
        "vgainmp vgmp drivegmp dc 0 ac 0",
        "bgmn drivegmn 0 v=v(vcmi)-0.5*v(servom)",
        "vgainmn drivegmn vgmn dc 0 ac 0",
        "bgrp drivegrp 0 v=v(vcmi)+0.5*v(servor)",
        "vgainrp vgrp drivegrp dc 0 ac 0",
        "bgrn drivegrn 0 v=v(vcmi)-0.5*v(servor)",
        "vgainrn drivegrn vgrn dc 0 ac 0",
        # Output clamps, open until the capacitance analysis makes them 1 F.
        *(f"cclamp{node} {node} 0 1e-18" for node in ("omp", "omn", "orp", "orn")),
        ".control",
        "op",
        "echo case capacitors",
        *(f"print @c.{path}.c1[capacitance]" for path in CAPACITORS.values()),
        "print v(vcalp) v(vcaln) v(vcm) v(vcmi)",
    ]

    def gains(label):
        # Pair 1 of each OTA driven in antiphase, then the replica's virtual ground, which is also pair 2's input.
        return [
            f"echo case {label}",
            "print v(omp)-v(omn) v(orp)-v(orn) v(vgmp)-v(vgmn) v(vgrp)-v(vgrn) i(vtail) v(tail2)",
            "alter vgainmp acmag=0.5", "alter vgainmn acmag=0.5",
            "ac lin 1 10k 10k",
            "print real(v(omp)-v(omn)) real(v(vgmp)-v(vgmn)) real(v(vgrp)-v(vgrn))",
            "alter vgainmp acmag=0", "alter vgainmn acmag=0",
            "alter vgainrp acmag=0.5", "alter vgainrn acmag=0.5",
            "ac lin 1 10k 10k",
            "print real(v(orp)-v(orn)) real(v(omp)-v(omn)) real(v(vgmp)-v(vgmn)) real(v(vgrp)-v(vgrn))",
            "alter vgainrp acmag=0", "alter vgainrn acmag=0",
        ]

    # One operating point a level: the gains are read against the level reached, which finite gain
    # leaves about 1 % short.
    for level in levels:
        lines += [f"alter vswingm dc={level / 1000}", f"alter vswingr dc={level / 1000}", "op", *gains(f"level {level}")]
    lines += ["alter vswingm dc=0", "alter vswingr dc=0"]
    for code in RATIO_CODES:
        lines += [*code_lines(code, False, vdd), "op", *gains(f"code {code}")]

    # Capacitance of each virtual ground at 10 MHz with the outputs held, networks in phi2
    lines += [*(f"alter cclamp{node} = 1" for node in ("omp", "omn", "orp", "orn")), "op",
              "alter vgainmp acmag=0.5", "alter vgainmn acmag=0.5", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "echo case load main", "print imag(i(vgainmp)) real(v(vgmp)-v(vgmn))",
              "alter vgainmp acmag=0", "alter vgainmn acmag=0",
              "alter vgainrp acmag=0.5", "alter vgainrn acmag=0.5", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "echo case load replica", "print imag(i(vgainrp)) real(v(vgrp)-v(vgrn))",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_deck(header, netlist, vdd, tail_voltage):
    """The trim DAC alone on the bias block, its output held where the pair-2 tail sits, at every code."""
    lines = [
        *biased_deck("integrator model figures: trim currents", header, netlist),
        f"vtail tail 0 dc {tail_voltage:.9g}",
        "xdac vdd 0 tail vbn bit0 bit1 bit2 bit3 bit4 search trim_dac",
        *(f"vbit{bit} bit{bit} 0 dc 0" for bit in range(5)),
        "vsearch search 0 dc 0",
        ".control",
    ]
    for search in (False, True):
        lines.append(f"echo case dac {int(search)}")
        for code in range(32):
            lines += [*code_lines(code, search, vdd), "op", "print i(vtail)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# SAMPLED PLATE CHARGE
# The replica's tie plate that joins its virtual ground in phi2 samples the replica's output in phi1, so
# its switches' junctions and channel charge carry a charge that follows the output level into the
# virtual ground every transfer; C2 alone, with no switch on its plates, carries none. A network of each
# copy runs on the stage's own phases with its virtual grounds held at VCMI and its outputs at a level,
# and the charge that one period leaves in the virtual grounds is read at three levels. The main copy's
# tie plates sit at VCMI, as in the stage.
PLATE_LEVELS_MV = (-400, 0, 400)
PLATE_PERIODS = 4


def plate_deck(header, netlist, vdd, period, references):
    """references: VCALP, VCALN, VCM and VCMI from the block deck, held by sources. With the bias block in
    the deck, Newton found operating points with VCM below ground at some output levels."""
    lines = [
        "integrator model figures: charge that the output level leaves in the virtual grounds a period",
        f".include {header}",
        f".include {stdcells()}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        *(f"v{name} {name} 0 dc {value:.9g}" for name, value in references.items()),
        f"vclk clk 0 pulse(0 {{vdd}} {period / 2:g} 50p 50p {period / 2 - 50e-12:g} {period:g})",
        "xclk vdd 0 clk 0 0 0 0 0 p1 p1b p1e p1eb p2 p2b p2e p2eb sin sinb scp scpb scn scnb clrp clrpb az2 az3 stb rdb"
        " clock_phases",
        "vrst rst 0 dc 0",
        "vrstb rstb 0 dc {vdd}",
        # Outputs at VCM plus or minus half the level, every virtual ground held at VCMI through an ammeter.
        "eout outx 0 vcm 0 1",
        "vlevelp outp outx dc 0",
        "vleveln outx outn dc 0",
        *(f"e{node} {node}x 0 vcmi 0 1\nvq{node} {node}x {node} dc 0" for node in ("gmp", "gmn", "grp", "grn")),
        "xnetm vdd 0 vcm vcm vcalp vcaln vcm vcmi gmp gmn outp outn vcmi vcmi vcmi vcmi"
        " p1 p1b p1e p1eb p2 p2b p2e p2eb sin sinb scp scpb scn scnb clrp clrpb rst rstb sc_network",
        "xnetr vdd 0 vcm vcm vcalp vcaln vcm vcmi grp grn outp outn outp outn outp outn"
        " p1 p1b p1e p1eb p2 p2b p2e p2eb sin sinb scp scpb scn scnb clrp clrpb rst rstb sc_network",
        ".control",
    ]
    start, stop = (PLATE_PERIODS - 1) * period, PLATE_PERIODS * period
    for level in PLATE_LEVELS_MV:
        lines += [f"alter vlevelp dc={level / 2000:g}", f"alter vleveln dc={level / 2000:g}",
                  f"tran 20p {stop:g} 0 50p",
                  f"echo case plate {level}"]
        lines += [f"meas tran q{node} integ i(vq{node}) from={start:g} to={stop:g}" for node in ("gmp", "gmn", "grp", "grn")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_plates(log):
    """Parasitic capacitance of each copy that samples the output level in phi1 and gives it to the
    virtual ground in phi2: minus the slope of the differential charge a period against the level."""
    charges = {}
    for level in PLATE_LEVELS_MV:
        part = re.search(rf"(?ms)^case plate {level}\s*$(.*?)(?=^case |\Z)", log)
        if not part:
            raise MeasurementError(f"the plate deck printed no case plate {level}")
        found = {name: float(value) for name, value in re.findall(rf"(?m)^(q\w+)\s*=\s*({NUMBER})", part.group(1))}
        if set(found) != {"qgmp", "qgmn", "qgrp", "qgrn"}:
            raise MeasurementError(f"the plate deck printed {sorted(found)} at level {level}")
        charges[level] = (found["qgmp"] - found["qgmn"], found["qgrp"] - found["qgrn"])
    levels = np.array(PLATE_LEVELS_MV) / 1000
    main = -np.polyfit(levels, [charges[level][0] for level in PLATE_LEVELS_MV], 1)[0]
    replica = -np.polyfit(levels, [charges[level][1] for level in PLATE_LEVELS_MV], 1)[0]
    return main, replica


def read_dac(log):
    """Tail current of every code, outside the search and in it."""
    table = dict(cases(log))
    dac = {}
    for search in (0, 1):
        currents = [value for name, value in table.get(f"dac {search}", []) if name == "i(vtail)"]
        if len(currents) != 32:
            raise MeasurementError(f"the DAC deck printed {len(currents)} currents in case dac {search}, not 32")
        for code, current in enumerate(currents):
            dac[(search, code)] = current
    return dac


# With the bench's 1 GOhm shunts, Newton met NaN in its first step on mismatch samples 7 and 28 at
# tt_1v20_27 (model_cal), and the KLU solver converged there; tau moved by under 0.001 ns on sample 7.
# On samples 18 and 39 KLU ended at the false operating point that the bench stops on, and the default
# sparse solver converged. The loop bench runs with KLU and, where that fails, once more with the default
# solver; the bench's own operating-point check judges both runs.
LOOP_OPTIONS = (".option klu",)
LOOP_FALLBACK = ()


def bench_deck(header, netlist, bench, options=()):
    """A bench deck of the project on the netlist that signoff prepared, its title line kept first."""
    text = (Path("benches") / bench).read_text().splitlines()
    return "\n".join([text[0], f".include {header}", f".include {stdcells()}", f".include {netlist}", *options,
                      *text[1:]]) + "\n"


def simulate_loop(folder, header, netlist):
    """The loop bench with KLU, and with the default solver where the KLU run fails."""
    try:
        return simulate(folder, "model_loop", bench_deck(header, netlist, "loop.sp", LOOP_OPTIONS))
    except MeasurementError as first:
        try:
            return simulate(folder, "model_loop_sparse", bench_deck(header, netlist, "loop.sp", LOOP_FALLBACK))
        except MeasurementError as second:
            raise MeasurementError(f"{first}; with the default solver: {second}") from None


def simulate(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=RUN_LIMIT_S)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", log):
        raise MeasurementError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    return log


# READING THE LOGS
def cases(log):
    """Printed values of each 'case' section, by lower-case name, in order."""
    found = []
    for part in re.split(r"(?m)^case ", log)[1:]:
        label, _, body = part.partition("\n")
        values = []
        for line in body.splitlines():
            printed = re.fullmatch(r"\s*(\S.*?)\s*=\s*(\S+)\s*", line)
            if not printed:
                continue
            name, text = printed.groups()
            if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
                raise MeasurementError(f"{name} reads {text!r} in case {label.strip()}")
            values.append((name.strip().lower().replace(" ", ""), float(text)))
        found.append((label.strip(), values))
    return found


def pick(values, name, label):
    """The first value printed under name in a case."""
    for key, value in values:
        if key == name.replace(" ", ""):
            return value
    raise MeasurementError(f"case {label} has no {name}")


def logged(log, name):
    # ngspice prefixes a vector of an earlier plot with the plot's name (noise4.decision_noise_uv).
    found = re.findall(rf"(?m)^\s*(?:\w+\.)*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log)
    if not found:
        raise MeasurementError(f"the log has no value of {name}")
    return float(found[-1])


def gain_case(values, label):
    """A1, A2, A3 and the DC state of one case; each AC print holds its analysis' differential values."""
    get = lambda name: pick(values, name, label)
    printed = [value for name, value in values if name.startswith("real(")]
    if len(printed) != 7:
        raise MeasurementError(f"case {label} has {len(printed)} AC values, not 7")
    # The first AC drives the main pair 1: the replica does not move, so the main output over the
    # pair-1 input is A2. The second drives the replica's virtual ground, which also drives pair 2.
    main_out_1, main_in_1, _, replica_out, main_out_2, main_in_2, replica_in = printed
    if min(abs(main_in_1), abs(replica_in)) < 1e-6:
        raise MeasurementError(f"case {label}: an AC drive did not reach its pair")
    a2 = -main_out_1 / main_in_1
    a1 = -replica_out / replica_in
    a3 = -(main_out_2 + a2 * main_in_2) / replica_in
    return {"a1": a1, "a2": a2, "a3": a3, "vo": get("v(omp)-v(omn)"), "vor": get("v(orp)-v(orn)"),
            "v1": get("v(vgmp)-v(vgmn)"), "v1r": get("v(vgrp)-v(vgrn)"), "tail": get("i(vtail)"),
            "tail_voltage": get("v(tail2)")}


def read_blocks(log, levels_mv=LEVELS_MV):
    """Capacitors, gains against level and code, DAC currents and virtual-ground loads from the block deck."""
    found = cases(log)
    labels = [label for label, _ in found]
    expected = (["capacitors"] + [f"level {level}" for level in levels_mv] + [f"code {code}" for code in RATIO_CODES]
                + ["load main", "load replica"])
    if labels != expected:
        raise MeasurementError(f"the block deck printed the cases {labels[:5]}..., not the expected ones")
    table = dict(found)
    capacitors = {name: pick(table["capacitors"], f"@c.{path}.c1[capacitance]", "capacitors")
                  for name, path in CAPACITORS.items()}
    references = {name: pick(table["capacitors"], f"v({name})", "capacitors") for name in ("vcalp", "vcaln", "vcm", "vcmi")}
    vcal = references["vcalp"] - references["vcaln"]
    levels = [gain_case(table[f"level {level}"], f"level {level}") for level in levels_mv]
    codes = {code: gain_case(table[f"code {code}"], f"code {code}") for code in RATIO_CODES}
    loads = {}
    for side in ("main", "replica"):
        values = table[f"load {side}"]
        current = [value for name, value in values if name.startswith("imag(")]
        drive = [value for name, value in values if name.startswith("real(")]
        if len(current) != 1 or len(drive) != 1 or abs(drive[0]) < 1e-3:
            raise MeasurementError(f"the load case of the {side} virtual ground is incomplete")
        # The drive puts +0.5 on one side, so a side's capacitance is its current over 2 pi f times 0.5.
        loads[side] = abs(current[0]) / (2 * math.pi * FREQUENCY * abs(drive[0]) / 2)
    return {"capacitors": capacitors, "vcal": vcal, "references": references, "levels": levels, "codes": codes,
            "loads": loads}


# FIT
def inverse_gain_fit(outputs, gains):
    """Cubic of 1/A against the differential output level."""
    outputs, gains = np.asarray(outputs, dtype=float), np.asarray(gains, dtype=float)
    if np.any(gains <= 1):
        raise MeasurementError(f"a gain of {gains.min():.3g} is not an amplifier's")
    if outputs.size >= 5:
        return np.polynomial.polynomial.polyfit(outputs, 1 / gains, 3)
    if outputs.size < 3:
        raise MeasurementError(f"{outputs.size} levels can't give the gain's fall over the swing")
    return np.append(np.polynomial.polynomial.polyfit(outputs, 1 / gains, 2), 0.0)


def parameters(blocks, loop_log, period, levels_mv=LEVELS_MV):
    """Model parameters from the block figures and the loop bench's time constants."""
    cap = blocks["capacitors"]
    c2p = sum(cap[f"c2p{unit}"] for unit in range(1, 6))
    c2n = sum(cap[f"c2n{unit}"] for unit in range(1, 6))
    c2rp = sum(cap[f"c2rp{unit}"] for unit in range(1, 6))
    c2rn = sum(cap[f"c2rn{unit}"] for unit in range(1, 6))
    alpha = (cap["c1p"] / c2p + cap["c1n"] / c2n) / 2
    alpha_replica = (cap["c1rp"] / c2rp + cap["c1rn"] / c2rn) / 2
    c2, c2_replica = (c2p + c2n) / 2, (c2rp + c2rn) / 2
    ctie, ctie_replica = (cap["tiep"] + cap["tien"]) / 2, (cap["tierp"] + cap["tiern"]) / 2
    c1, c1_replica = alpha * c2, alpha_replica * c2_replica
    # The phi2 load of each virtual ground holds the switched plates, which leave it in phi1.
    cplate, cplate_replica = blocks["plates"]
    cp = blocks["loads"]["main"] - c1 - c2 - ctie - cplate
    cp_replica = blocks["loads"]["replica"] - c1_replica - c2_replica - ctie_replica - cplate_replica
    if cp < 0 or cp_replica < 0:
        raise MeasurementError(f"a virtual ground reads less than its capacitors ({cp * 1e15:.1f}, {cp_replica * 1e15:.1f} fF)")

    levels = blocks["levels"]
    inverse_a1 = inverse_gain_fit([case["vor"] for case in levels], [case["a1"] for case in levels])
    inverse_a2 = inverse_gain_fit([case["vo"] for case in levels], [case["a2"] for case in levels])
    inverse_a3 = inverse_gain_fit([case["vo"] for case in levels], [case["a3"] for case in levels])

    # Pair 2 against its tail current: A3/A2 at three codes, as a power of the current
    codes = blocks["codes"]
    ratios = np.array([codes[code]["a3"] / codes[code]["a2"] for code in RATIO_CODES])
    currents = np.array([codes[code]["tail"] for code in RATIO_CODES])
    exponent, _ = np.polyfit(np.log(currents / currents[1]), np.log(ratios / ratios[1]), 1)
    middle = blocks["dac"][(0, 16)]
    dac_run = [blocks["dac"][(0, code)] / middle for code in range(32)]
    dac_search = [blocks["dac"][(1, code)] / middle for code in range(32)]

    # Offsets referred to each pair 1, from the level-0 case
    zero = levels[levels_mv.index(0)]
    offset_replica = zero["v1r"] + np.polynomial.polynomial.polyval(0, inverse_a1) * zero["vor"]
    offset_main = zero["v1"] + inverse_a2[0] * zero["vo"] + zero["a3"] / zero["a2"] * zero["v1r"]

    # Transfer phase: half a period less both non-overlap gaps and the edges, about 0.5 ns each
    values = {
        "vcal": blocks["vcal"], "c1": c1, "c2": c2, "cp": cp, "ctie": ctie, "cplate": cplate,
        "c1_replica": c1_replica, "c2_replica": c2_replica, "cp_replica": cp_replica, "ctie_replica": ctie_replica,
        "cplate_replica": cplate_replica,
        "a3_exponent": exponent, "offset_main": offset_main, "offset_replica": offset_replica,
        "tau_main": logged(loop_log, "tau_main_ns") * 1e-9, "tau_replica": logged(loop_log, "tau_replica_ns") * 1e-9,
        "transfer": period / 2 - 1e-9,
    }
    for index in range(4):
        values[f"inverse_a1_{index}"] = inverse_a1[index]
        values[f"inverse_a2_{index}"] = inverse_a2[index]
        values[f"inverse_a3_{index}"] = inverse_a3[index]
    for code in range(32):
        values[f"dac_run_{code}"] = dac_run[code]
        values[f"dac_search_{code}"] = dac_search[code]
    return values


def decision_noise(noise_log, values, temperature):
    """Noise of one decision: the read-out's .noise estimate with its frozen auto-zero sample, and the
    kT/C sampled on each virtual ground (C2 and Cp) twice, for the main and, through pair 2, the replica."""
    readout = logged(noise_log, "decision_noise_uv") * 1e-6
    kelvin = temperature + 273.15
    ota = 4 * BOLTZMANN * kelvin / (values["c2"] + values["cp"])
    return math.sqrt(readout ** 2 + ota), readout, math.sqrt(ota)


def fit(folder, header, netlist, vdd, period, with_noise=False, levels_mv=LEVELS_MV):
    """Runs the decks side by side, one ngspice process each: the block deck, the loop bench and, for
    decision noise, the read-out noise bench at once, then, as soon as the block deck is read, the DAC and
    plate decks, which take its tail voltage and references, beside the loop bench still running."""
    with ThreadPoolExecutor(max_workers=5) as pool:
        futures = {"blocks": pool.submit(simulate, folder, "model_blocks", block_deck(header, netlist, vdd, levels_mv)),
                   "loop": pool.submit(simulate_loop, folder, header, netlist)}
        if with_noise:
            futures["noise"] = pool.submit(simulate, folder, "model_noise", bench_deck(header, netlist, "preamp_noise.sp"))
        blocks = read_blocks(futures["blocks"].result(), levels_mv)
        tail_voltage = blocks["levels"][levels_mv.index(0)]["tail_voltage"]
        futures["dac"] = pool.submit(simulate, folder, "model_dac", dac_deck(header, netlist, vdd, tail_voltage))
        futures["plates"] = pool.submit(simulate, folder, "model_plates",
                                        plate_deck(header, netlist, vdd, period, blocks["references"]))
        logs = {name: future.result() for name, future in futures.items()}
    blocks["dac"] = read_dac(logs["dac"])
    blocks["plates"] = read_plates(logs["plates"])
    values = parameters(blocks, logs["loop"], period, levels_mv)
    return values, blocks, logs


def write_parameters(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.12e}\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        values, _, _ = fit(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                           float(os.environ["SIGNOFF_VDD"]), 25e-9)
    except MeasurementError as error:
        raise SystemExit(f"model fit failed: {error}")
    write_parameters(folder / "model.parameters", values)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
