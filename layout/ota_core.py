import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota_core.gds")
DEVICES = OUT.with_name("ota_core_devices.gds")

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# DIMENSIONS (um)
GRID = 0.005
VIA = 0.19
STUB = 0.30                 # Metal2 stub width
TRACK = 0.30                # Metal3 track width
TRACK_PITCH = 2.0
COLUMN = 0.30               # Metal4 column width
COLUMN_PITCH = 2.0
UNIT_GAP = 1.0
TAP_GAP = 1.5
TAP_EVERY = 20.0            # latch-up: every device edge within 20 um of a tap
TOP_CLEAR = 1.2             # unit top to first top track
BOTTOM_CLEAR = 2.5          # unit bottom to first bottom track
ROW_GAP = 1.0

# DEVICE VARIANTS
# name: (PCell, width, length, fingers); a unit is one PCell instance, and the schematic's devices are
# built of whole units.
MOS = {
    "n_input": ("nmos", 36.0, 0.2, 8),          # half of a 72u input device
    "n_dummy": ("nmos", 9.0, 0.2, 2),
    "n_tail": ("nmos", 2.0, 1.0, 2),            # two tail units of 1u/1u
    "n_half": ("nmos", 0.5, 1.0, 1),            # half tail unit of code 16
    "n_cascode": ("nmos", 25.0, 0.2, 10),       # a quarter of xm5
    "n_sink": ("nmos", 80.0, 0.4, 16),          # a quarter of xm6
    "p_source": ("pmos", 96.0, 0.3, 10),        # an eighth of xm3, or the whole xm7
    "p_cascode": ("pmos", 80.0, 0.2, 8),        # a third of xm4
    "p_mirror": ("pmos", 88.785, 0.2, 9),       # xm8, 88.8u on a 5 nm finger grid
}
OTHER = {
    "c_source": ("cmim", {"w": "13u", "l": "13u"}),
    "r_load": ("rppd", {"w": "0.5u", "l": "160u", "b": 9}),
}
CAP_SIZE = 13.0
RES_TERMINALS = ((0.25, -0.28), (6.37, -0.33))   # rppd contact centres before the turn


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, top):
    """Vias from Metal2 up to Metal TOP at one point."""
    pads = {2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
    vias = {2: VIA2, 3: VIA3, 4: VIA4}
    for level in range(2, top + 1):
        square(cell, pads[level], x, y, 0.5)
        if level < top:
            square(cell, vias[level], x, y, VIA)


# UNITS
# Each unit draws itself at (x, y), its bottom edge on the row line, and returns its width, its height
# and its exits: (net, x, y, "up" or "down"), each a Metal2 point that a stub takes to a track.

def mos_unit(cell, library, variant, x, y, gate, source, drain):
    _, width, length, fingers = MOS[variant]
    finger = width / fingers
    pitch = length + 0.38
    unit_width = fingers * pitch + 0.3
    cell.add(gdstk.Reference(library[variant], (x, y)))

    # gate bar
    gate_left = x + 0.34
    gate_right = x + (fingers - 1) * pitch + 0.34 + length
    rect(cell, GATPOLY, gate_left, y + finger + 0.10, gate_right, y + finger + 0.46)
    contact = gate_left + 0.10
    while contact + 0.16 <= gate_right - 0.10:
        rect(cell, CONT, contact, y + finger + 0.20, contact + 0.16, y + finger + 0.36)
        contact += 0.36
    rect(cell, METAL1, gate_left, y + finger + 0.19, gate_right, y + finger + 0.50)

    # source bus below, drain strap over the fingers
    middle = y + round(finger / 2 / GRID) * GRID
    for k in range(fingers + 1):
        strip = x + k * pitch
        if k % 2 == 0:
            rect(cell, METAL1, strip + 0.07, y - 0.50, strip + 0.23, y)
        else:
            square(cell, METAL1, strip + 0.15, middle, 0.29)
            square(cell, VIA1, strip + 0.15, middle, VIA)
    rect(cell, METAL1, x, y - 0.80, x + unit_width, y - 0.50)
    rect(cell, METAL2, x, middle - 0.20, x + unit_width, middle + 0.20)

    gate_x = gate_left + 0.25
    square(cell, VIA1, gate_x, y + finger + 0.345, VIA)
    source_x = x + unit_width / 2
    square(cell, VIA1, source_x, y - 0.65, VIA)
    drain_x = max(x + unit_width - 0.45, gate_x + 0.65)
    exits = [(gate, gate_x, y + finger + 0.345, "up"), (drain, drain_x, middle, "up")]
    if source == drain:
        # source bus tied up to the drain strap, so one track serves both
        rect(cell, METAL2, source_x - STUB / 2, y - 0.80, source_x + STUB / 2, middle)
    else:
        exits.append((source, source_x, y - 0.65, "down"))
    return unit_width, finger + 0.5, exits


def tap_unit(cell, x, y, net, well):
    rect(cell, ACTIV, x, y, x + 1.0, y + 1.0)
    if not well:
        rect(cell, PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    for contact_y in (y + 0.20, y + 0.64):
        rect(cell, CONT, x + 0.42, contact_y, x + 0.58, contact_y + 0.16)
    rect(cell, METAL1, x + 0.35, y - 0.50, x + 0.65, y + 1.0)
    rect(cell, METAL1, x, y - 0.80, x + 1.0, y - 0.50)
    square(cell, VIA1, x + 0.5, y - 0.65, VIA)
    return 1.0, 1.0, [(net, x + 0.5, y - 0.65, "down")]


def resistor_unit(cell, library, x, y, first, second):
    """The meander lies on its side, both contacts at its left end, next to the columns."""
    shift = (x + 0.7, y + 6.82)
    cell.add(gdstk.Reference(library["r_load"], shift, rotation=-1.5707963267948966))
    exits = []
    for (along, across), net, way in zip(RES_TERMINALS, (first, second), ("up", "down")):
        px, py = shift[0] + across, shift[1] - along
        square(cell, VIA1, px, py, VIA)
        exits.append((net, px, py, way))
    return 162.0, 7.0, exits


def cap_unit(cell, library, x, y, top, bottom):
    """cmim with the bottom plate (Metal5) taken down below and the top plate (TopMetal1) up above."""
    plate = x + 0.6
    cell.add(gdstk.Reference(library["c_source"], (plate, y + 0.6)))
    middle = plate + CAP_SIZE / 2

    rect(cell, METAL5, middle - 0.5, y - 2.0, middle + 0.5, y + 0.1)
    stack(cell, middle, y - 1.5, 5)
    square(cell, VIA4, middle, y - 1.5, VIA)

    rect(cell, TOPMETAL1, middle - 0.82, y + 12.9, middle + 0.82, y + 17.0)
    rect(cell, METAL5, middle - 0.5, y + 15.1, middle + 0.5, y + 16.1)
    square(cell, TOPVIA1, middle, y + 15.6, 0.42)
    stack(cell, middle, y + 15.6, 5)
    square(cell, VIA4, middle, y + 15.6, VIA)
    return CAP_SIZE + 1.2, 17.0, [(bottom, middle, y - 1.5, "down"), (top, middle, y + 15.6, "up")]


# ROWS

def item_width(item):
    if item[0] == "mos":
        _, _, length, fingers = MOS[item[1]]
        return fingers * (length + 0.38) + 0.3
    return 162.0 if item[0] == "res" else CAP_SIZE + 1.2


def row(cell, library, y, items, well=None):
    """Draws ITEMS left to right on the line Y, with taps of the row's own kind (well: "VDD" in an
    NWell, "VSS" on the substrate, None for no taps) at both ends and so that no device edge lies more
    than TAP_EVERY um from one. Returns the row's height, exits and width."""
    x, exits, height, last_tap = 0.0, [], 1.0, 0.0

    def tap():
        nonlocal x, last_tap
        exits.extend(tap_unit(cell, x, y, well, well == "VDD")[2])
        last_tap = x + 1.0
        x += 1.0 + TAP_GAP

    if well:
        tap()
    for item in items:
        if well and x + item_width(item) - last_tap > 2 * TAP_EVERY - 10.0:
            x += TAP_GAP - UNIT_GAP
            tap()
        if item[0] == "mos":
            width, unit_height, unit_exits = mos_unit(cell, library, item[1], x, y, *item[2:])
        elif item[0] == "res":
            width, unit_height, unit_exits = resistor_unit(cell, library, x, y, *item[1:])
        else:
            width, unit_height, unit_exits = cap_unit(cell, library, x, y, *item[1:])
        exits.extend(unit_exits)
        height = max(height, unit_height)
        x += width + UNIT_GAP
    if well:
        x += TAP_GAP - UNIT_GAP
        tap()
    if well == "VDD":
        rect(cell, NWELL, -0.6, y - 0.6, x - TAP_GAP + 0.6, y + height - 0.5 + 0.6)
    return height, exits, x


def track_nets(exits):
    """Track order of a channel: the virtual grounds between two VSS shields, the folding nodes and
    outputs, then the rest."""
    present = {e[0] for e in exits}
    shielded = [net for net in SHIELDED if net in present]
    nets = ["VSS"] + shielded + ["VSS"] if shielded else []
    nets += [net for net in FAST if net in present]
    return nets + sorted(present - set(nets))


def channel(cell, exits, line, direction, columns, column_x):
    """One track per net at LINE, stepping away from the row, each reached by Metal2 stubs from its
    exits and run on Metal3 back to the net's Metal4 columns. Returns the tracks' far edge."""
    nets = track_nets(exits)
    step = TRACK_PITCH if direction == "up" else -TRACK_PITCH
    for index, net in enumerate(nets):
        track_y = line + index * step
        points = [e for e in exits if e[0] == net]
        for _, x, y, _ in points:
            low, high = sorted((y, track_y))
            rect(cell, METAL2, x - STUB / 2, low - 0.15, x + STUB / 2, high + 0.15)
            square(cell, VIA2, x, track_y, VIA)
        ends = [column_x[c] for c in columns[net]] + [x for _, x, _, _ in points]
        left, right = min(ends) - 0.3, max(ends) + 0.3
        rect(cell, METAL3, left, track_y - TRACK / 2, right, track_y + TRACK / 2)
        for c in columns[net]:
            square(cell, VIA3, column_x[c], track_y, VIA)
            column_spans.setdefault(c, []).append(track_y)
    return line + (len(nets) - 1) * step


column_spans = {}


def ota_rows(side, outp, outn, vcmfb, tail2=None):
    """Rows of one OTA as (items, well): its tail rows, output stack, current sources and cascodes.
    SIDE names its inner nets."""
    fold_p, fold_n = f"foldp_{side}", f"foldn_{side}"
    source_gate, source_drain = f"sourcegate_{side}", f"sourcedrain_{side}"
    sink_p, sink_n, tail1 = f"sinkp_{side}", f"sinkn_{side}", f"tail1_{side}"

    # tails: xm0 with xm9 spread through it, the replica's pair-2 tail interleaved with xm0
    tails = [("mos", "n_tail", "VBN", "VSS", tail1) for _ in range(31)]
    if tail2:
        second = [("mos", "n_tail", "VBN", "VSS", tail2) for _ in range(31)]
        tails = [unit for pair in zip(tails, second) for unit in pair]
        tails.insert(len(tails) // 2, ("mos", "n_half", "VBN", "VSS", tail2))
    stride = len(tails) // 5
    for k in range(5):
        tails.insert(stride // 2 + k * (stride + 1), ("mos", "n_tail", "VBN", "VSS", source_gate))

    # the replica's 68 tail units in two rows
    half = len(tails) // 2
    tail_rows = [(tails[:half], "VSS"), (tails[half:], "VSS")] if tail2 else [(tails, "VSS")]

    # output stack: cascodes and CMFB sinks, each pair interleaved ABAB BABA
    def interleave(variant, gate, a, b, units):
        pattern = "AB" * (units // 2) + "BA" * (units // 2)
        return [("mos", variant, gate, *(a if p == "A" else b)) for p in pattern]

    stack_row = interleave("n_cascode", "VBNC", (sink_p, outp), (sink_n, outn), 4)
    stack_row += interleave("n_sink", vcmfb, ("VSS", sink_p), ("VSS", sink_n), 4)

    # current sources around the mirror unit, cascodes around the mirror cascode
    sources = [("mos", "p_source", source_gate, "VDD", fold_p if k % 2 == 0 else fold_n) for k in range(8)]
    sources += [("mos", "p_source", source_gate, "VDD", source_drain)]
    sources += [("mos", "p_source", source_gate, "VDD", fold_n if k % 2 == 0 else fold_p) for k in range(8)]
    cascodes = [("mos", "p_cascode", "VBPC", *pins) for pins in
                ((fold_p, outp), (fold_n, outn), (fold_p, outp))]
    cascodes += [("mos", "p_mirror", "VBPC", source_drain, source_gate)]
    cascodes += [("mos", "p_cascode", "VBPC", *pins) for pins in
                 ((fold_n, outn), (fold_p, outp), (fold_n, outn))]
    return tail_rows, (stack_row, "VSS"), (sources, "VDD"), (cascodes, "VDD")


def input_rows():
    """Eight input devices of two units each in two rows, mirrored about the array's centre, main
    pair 2 beside replica pair 1 so the VGr gates meet, dummies at both ends; the eight neutralizing
    devices in a third row."""
    devices = {
        "main1a": ("VGMN", "tail1_main", "foldn_main"),
        "main1b": ("VGMP", "tail1_main", "foldp_main"),
        "main2a": ("VGRN", "TAIL2", "foldn_main"),
        "main2b": ("VGRP", "TAIL2", "foldp_main"),
        "replica1a": ("VGRN", "tail1_replica", "foldn_replica"),
        "replica1b": ("VGRP", "tail1_replica", "foldp_replica"),
        "replica2a": ("VCMI", "tail2_replica", "foldn_replica"),
        "replica2b": ("VCMI", "tail2_replica", "foldp_replica"),
    }
    first = ["main1a", "main2a", "replica1a", "replica2a", "replica2b", "replica1b", "main2b", "main1b"]
    dummy = ("mos", "n_dummy", "VSS", "VSS", "VSS")
    rows = []
    for order in (first, first[::-1][4:] + first[::-1][:4]):
        rows.append(([dummy] + [("mos", "n_input", *devices[name]) for name in order] + [dummy], "VSS"))

    # neutralizing devices, one unit each: the gate of an input device over the opposite folding node,
    # source and drain both there, in a third row of the same order so each sits in the same column
    # as its input device's first unit
    neutral = {
        "main1a": ("VGMN", "foldp_main"), "main1b": ("VGMP", "foldn_main"),
        "main2a": ("VGRN", "foldp_main"), "main2b": ("VGRP", "foldn_main"),
        "replica1a": ("VGRN", "foldp_replica"), "replica1b": ("VGRP", "foldn_replica"),
        "replica2a": ("VCMI", "foldp_replica"), "replica2b": ("VCMI", "foldn_replica"),
    }
    third = [("mos", "n_input", gate, fold, fold) for gate, fold in (neutral[name] for name in first)]
    rows.append(([dummy] + third + [dummy], "VSS"))
    return rows


# COLUMNS
# One Metal4 column per net at the left of the rows, VSS first, then the folding nodes and outputs.
# The virtual grounds have theirs at the right of the input rows, flanked by two more of VSS.
SHIELDED = ["VGMN", "VGMP", "VGRN", "VGRP", "VCMI"]
FAST = ["foldp_main", "foldn_main", "OUTMP", "OUTMN", "foldp_replica", "foldn_replica", "OUTRP", "OUTRN"]
PORTS = ["VDD", "VSS", "VGMP", "VGMN", "VGRP", "VGRN", "VCMI", "OUTMP", "OUTMN", "OUTRP", "OUTRN",
         "VBN", "VBNC", "VBPC", "VCMFBM", "VCMFBR", "TAIL2"]


def devices_library():
    variants = {name: (pcell, {"w": f"{w}u", "l": f"{l}u", "ng": ng}) for name, (pcell, w, l, ng) in MOS.items()}
    variants.update(OTHER)
    python = os.environ.get("PYTHON_EXE", "python3")
    script = Path(__file__).with_name("pcells.py")
    subprocess.run([python, str(script), str(DEVICES), json.dumps(variants)], check=True)
    cells = {c.name: c for c in gdstk.read_gds(str(DEVICES)).cells}
    return {name: cells[name] for name in variants}


def main():
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library = devices_library()
    top = gdstk.Cell("ota_core")

    # each OTA's outputs and folding nodes in adjacent rows, the inputs between the two OTAs
    main_tails, main_stack, main_sources, main_cascodes = ota_rows("main", "OUTMP", "OUTMN", "VCMFBM")
    replica_tails, replica_stack, replica_sources, replica_cascodes = ota_rows(
        "replica", "OUTRP", "OUTRN", "VCMFBR", tail2="tail2_replica")
    main_passives = ([("res", "OUTMP", "OUTMN"), ("cap", "sourcegate_main", "VDD")], None)
    replica_passives = ([("res", "OUTRP", "OUTRN"), ("cap", "sourcegate_replica", "VDD")], None)
    rows = main_tails + [main_passives, main_stack, main_cascodes, main_sources]
    rows += input_rows()
    rows += [replica_sources, replica_cascodes, replica_stack, replica_passives] + replica_tails

    # place rows bottom up, collecting each channel's exits
    y, placed = 0.0, []
    for items, well in rows:
        probe = gdstk.Cell("probe")
        height, exits, _ = row(probe, library, 0.0, items, well)
        bottom_nets = track_nets([e for e in exits if e[3] == "down"])
        top_nets = track_nets([e for e in exits if e[3] == "up"])
        y += BOTTOM_CLEAR + (len(bottom_nets) - 1) * TRACK_PITCH + ROW_GAP
        height, exits, width = row(top, library, y, items, well)
        placed.append((y, height, exits, width))
        y += height + TOP_CLEAR + (len(top_nets) - 1) * TRACK_PITCH + ROW_GAP

    nets = sorted({e[0] for _, _, exits, _ in placed for e in exits})
    order = ["VSS"] + FAST + [n for n in nets if n not in FAST + SHIELDED + ["VSS"]]
    column_x = {name: -3.0 - k * COLUMN_PITCH for k, name in enumerate(order)}
    inputs_right = max(width for _, _, exits, width in placed if any(e[0] in SHIELDED for e in exits))
    for k, name in enumerate(["VSS#0"] + SHIELDED + ["VSS#1"]):
        column_x[name] = inputs_right + 3.0 + k * COLUMN_PITCH
    columns = {net: [net] for net in nets}
    shielding = dict(columns, VSS=["VSS", "VSS#0", "VSS#1"])

    for row_y, height, exits, _ in placed:
        used = shielding if any(e[0] in SHIELDED for e in exits) else columns
        channel(top, [e for e in exits if e[3] == "up"], row_y + height + TOP_CLEAR, "up", used, column_x)
        channel(top, [e for e in exits if e[3] == "down"], row_y - BOTTOM_CLEAR, "down", used, column_x)

    # columns and port labels
    for name, spans in column_spans.items():
        x = column_x[name]
        low, high = min(spans) - 0.5, max(spans) + 0.5
        rect(top, METAL4, x - COLUMN / 2, low, x + COLUMN / 2, high)
        net = name.split("#")[0]
        if net in PORTS:
            rect(top, METAL4_PIN, x - COLUMN / 2, low, x + COLUMN / 2, high)
            top.add(gdstk.Label(net, (x, (low + high) / 2), layer=METAL4_TEXT[0], texttype=METAL4_TEXT[1]))
    missing = [p for p in PORTS if p not in nets]
    if missing:
        sys.exit(f"ota_core: ports without a net {missing}")

    gds = gdstk.Library("ota_core", unit=1e-6, precision=1e-9)
    gds.add(top, *top.dependencies(True))
    gds.write_gds(str(OUT))
    box = top.bounding_box()
    area = (box[1][0] - box[0][0]) * (box[1][1] - box[0][1])
    print(f"ota_core: {OUT}, {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um, {area:.0f} um2")


if __name__ == "__main__":
    main()
