import math

import pytest

from isegain import saturation

NETLIST = """
.subckt ota_core VDD VSS VGMP VGMN VGRP VGRN VCMI OUTMP OUTMN OUTRP OUTRN VBN VBNC VBPC VCMFBM VCMFBR TAIL2
xmain VDD VSS VGMN VGMP OUTMP OUTMN VBN half
xreplica VDD VSS VGRN VGRP OUTRP OUTRN VBN half
.ends ota_core
.subckt half VDD VSS INP INN OUTP OUTN VBN
xm1 fold INP tail VSS sg13_lv_nmos w=1u l=0.13u
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm1b foldb INN tail VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm2 OUTP VBN VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xc1 OUTP VSS cparasitic c=1f
.ends half
.subckt bias VDD VSS
.ends bias
"""

# Bars of the proposed rows
SWING_MARGIN_MIN_MV = 0
A1_SWING_MIN_DB = 36
GAIN_DROOP_MAX_PCT = 15
GAIN_MATCH_MAX_PCT = 1

CASES = [("cm", offset, 0) for offset in saturation.OFFSETS_MV] + [("swing", main, replica) for main, replica in saturation.SWINGS_MV]


def found_devices(netlist=NETLIST):
    subcircuits = saturation.read_subcircuits(netlist)
    return saturation.devices(subcircuits, "ota_core", "xcore", saturation.CORE_NODES.split())


def log(cases=CASES, vdsat=None, vds=None, gm=None, gain_main=None, gain_replica=None, cm_replica=0.6, skip=None, found=None):
    """An ngspice log with one block per case: every device at Vds = 0.3 V and Vdsat = 0.1 V unless
    the per-case dictionaries give other values, gains of 40 dB, both output common modes at 0.6 V."""
    found = found or found_devices()
    text = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for case in cases:
        kind, main, replica = case
        text.append(f"case {kind} {main} {replica}")
        text.append("i(vdd) = -1.200000e-03")
        if kind == "cm":
            main = replica = 0
        text.append(f"v(omp) = {0.6 + main / 2000:.6e}")
        text.append(f"v(omn) = {0.6 - main / 2000:.6e}")
        text.append(f"v(orp) = {cm_replica + replica / 2000:.6e}")
        text.append(f"v(orn) = {cm_replica - replica / 2000:.6e}")
        for index, (path, model, _) in enumerate(found):
            values = {
                "vds": (vds or {}).get(case, [0.3] * len(found))[index],
                "vdss": (vdsat or {}).get(case, [0.1] * len(found))[index],
                "gm": (gm or {}).get(case, [1.6e-3] * len(found))[index],
                "ids": 1e-4,
            }
            for quantity, value in values.items():
                if (path, quantity) != skip:
                    text.append(f"@n.{path}.n{model}[{quantity}] = {value:.6e}")
        for name, table in (("gain_main", gain_main), ("gain_replica", gain_replica)):
            if (case, name) != skip:
                text.append(f"{name} = {(table or {}).get(case, 40.0):.6e}")
    return "\n".join(text) + "\n"


def measure(text, found=None):
    result = saturation.margins(text, found or found_devices())
    return result, saturation.swing_figures(result)


# HIERARCHY
def test_devices_are_found_through_the_hierarchy():
    found = found_devices()
    assert [path for path, _, _ in found] == [
        "xcore.xmain.xm1", "xcore.xmain.xm1b", "xcore.xmain.xm2",
        "xcore.xreplica.xm1", "xcore.xreplica.xm1b", "xcore.xreplica.xm2",
    ]
    path, model, nets = found[0]
    assert model == "sg13_lv_nmos"
    # Gate of the main pair sits on the core's VGMN port; inner nets keep their instance path.
    assert nets == ["xcore.xmain.fold", "vgmn", "xcore.xmain.tail", "0"]
    assert found[2][2][2] == "vdd"


def test_deck_sweeps_every_case():
    deck = saturation.deck("header.spice", "cells.spice", ["@n.xcore.xmain.xm1.nsg13_lv_nmos[vds]"])
    for kind, main, replica in CASES:
        assert f"echo case {kind} {main} {replica}" in deck
    assert f"echo case swing 400 {400 + saturation.DISPLACEMENT_MV}" in deck


# WORST PICKS
@pytest.mark.parametrize("kind", ["cm", "swing"])
def test_worst_margin_is_the_least_in_both_orders(kind):
    case = ("cm", 20, 0) if kind == "cm" else ("swing", 400, 484)
    for order in ([0.10, 0.25, 0.12, 0.31, 0.1, 0.1], [0.31, 0.12, 0.25, 0.10, 0.1, 0.1]):
        result, _ = measure(log(vdsat={case: order}))
        least, path, main, replica = result["worst"][kind]
        assert least == pytest.approx(0.3 - 0.31, abs=1e-9)
        assert (main, replica) == case[1:]
        assert path == found_devices()[order.index(0.31)][0]


def test_swing_margin_fails_its_bar_at_the_displaced_replica():
    result, _ = measure(log(vds={("swing", -400, -484): [0.3, 0.3, 0.3, 0.3, 0.3, 0.08]}))
    least, path, _, replica = result["worst"]["swing"]
    assert least * 1000 < SWING_MARGIN_MIN_MV
    assert (path, replica) == ("xcore.xreplica.xm2", -484)


# DEVICE POLARITY
def test_pmos_margin_uses_the_printed_polarity():
    # PSP prints a forward PMOS with positive Vds and Vdsat, as the NMOS.
    assert saturation.margin(0.3, 0.1) == pytest.approx(0.2)
    assert saturation.margin(0.3, -0.1) == pytest.approx(0.2)


def test_pmos_run_backwards_fails():
    assert saturation.margin(-0.3, 0.1) == pytest.approx(-0.4)
    result, _ = measure(log(vds={("cm", 0, 0): [0.3, 0.3, -0.3, 0.3, 0.3, 0.3]}))
    least, path, _, _ = result["worst"]["cm"]
    assert least == pytest.approx(-0.4)
    assert path == "xcore.xmain.xm2"


# SHORTED DEVICES
NEUTRALIZED = NETLIST.replace("xm2 OUTP", "xn1 fold INN fold VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u\nxm2 OUTP")


def test_device_with_source_on_drain_is_no_worst_and_no_pair():
    found = found_devices(NEUTRALIZED)
    assert [path for path, _, _ in found][2] == "xcore.xmain.xn1"
    vds = {("cm", 0, 0): [0.3, 0.3, 0.0, 0.3] + [0.3] * 4}
    gm = {("cm", 0, 0): [1.6e-3, 1.6e-3, 1e-9, 1.6e-3] + [1.6e-3] * 4}
    result, _ = measure(log(vds=vds, gm=gm, found=found), found)
    least, path, _, _ = result["worst"]["cm"]
    assert least == pytest.approx(0.2)
    assert result["gm_main"] == pytest.approx(1.6e-3)


FLAT = """
.subckt ota_core VDD VSS VGMP VGMN VGRP VGRN VCMI OUTMP OUTMN OUTRP OUTRN VBN VBNC VBPC VCMFBM VCMFBR TAIL2
Xf0 xmain_fold VGMN xmain_tail VSS sg13_lv_nmos w=1u l=0.13u
Xf1 xmain_foldb VGMP xmain_tail VSS sg13_lv_nmos w=1u l=0.13u
Xf2 xmain_fold VBN VDD VDD sg13_lv_pmos w=2u l=0.13u
Xf3 xreplica_xota_fold VGRN xreplica_xota_tail VSS sg13_lv_nmos w=1u l=0.13u
Xf4 VDD VBN xreplica_xota_fold VDD sg13_lv_pmos w=2u l=0.13u
.ends ota_core
"""


def test_supply_is_owned_by_net_prefix_in_a_flat_netlist():
    found = found_devices(FLAT)
    assert [saturation.owner(path, nets) for path, _, nets in found] == ["xmain", "xmain", "xmain", "xreplica", "xreplica"]
    result, _ = measure(log(found=found), found)
    assert result["supply"] == {"xmain": pytest.approx(1e-4), "xreplica": pytest.approx(1e-4)}


# GAINS AND COMMON MODES
def test_gain_supply_and_gm():
    result, (least_gain, droop, mismatch) = measure(log())
    assert result["gain_main"][("cm", 0, 0)] == pytest.approx(40.0)
    assert result["gm_main"] == pytest.approx(1.6e-3)
    assert result["supply"] == {"xmain": pytest.approx(1e-4), "xreplica": pytest.approx(1e-4)}
    assert (least_gain, droop, mismatch) == (pytest.approx(40.0), pytest.approx(0.0), pytest.approx(0.0))


def test_swing_gain_is_the_least_and_fails_its_bar():
    low = {("swing", -400, -400): 35.0, ("swing", 400, 400): 45.0}
    _, (least_gain, _, _) = measure(log(gain_main=low))
    assert least_gain == pytest.approx(35.0)
    assert least_gain < A1_SWING_MIN_DB


def test_gain_droop_is_the_largest_fall_and_fails_its_bar():
    # 20 % down at -400 mV, 5 % down at +400 mV, 10 % up at +300 mV
    falls = {("swing", -400, -400): 40 + 20 * math.log10(0.8), ("swing", 400, 400): 40 + 20 * math.log10(0.95),
             ("swing", 300, 300): 40 + 20 * math.log10(1.1)}
    _, (_, droop, _) = measure(log(gain_main=falls))
    assert droop == pytest.approx(20.0, abs=1e-3)
    assert droop > GAIN_DROOP_MAX_PCT


def test_gain_match_is_the_largest_and_fails_its_bar():
    replica = {("swing", 200, 200): 40 - 20 * math.log10(1.02), ("swing", -200, -200): 40 + 20 * math.log10(1.005)}
    _, (_, _, mismatch) = measure(log(gain_replica=replica))
    assert mismatch == pytest.approx(2.0, abs=1e-3)
    assert mismatch > GAIN_MATCH_MAX_PCT


def test_gain_match_compares_equal_levels_only():
    # The replica's gain at its displaced level has no main gain at that level to compare with.
    _, (_, _, mismatch) = measure(log(gain_replica={("swing", 400, 484): 30.0}))
    assert mismatch == pytest.approx(0.0)


# FAILURES
def test_missing_pair_one_device_fails():
    netlist = NETLIST.replace("xm1b foldb INN tail", "xm1b foldb VBN tail")
    found = found_devices(netlist)
    with pytest.raises(ValueError, match="pair-1"):
        saturation.margins(log(found=found), found)


def test_missing_device_value_fails():
    with pytest.raises(ValueError):
        saturation.margins(log(skip=("xcore.xreplica.xm2", "vdss")), found_devices())


def test_missing_gain_fails():
    with pytest.raises(ValueError):
        saturation.margins(log(skip=(("swing", 400, 484), "gain_replica")), found_devices())


def test_missing_case_fails():
    with pytest.raises(ValueError):
        saturation.margins(log(cases=CASES[:-1]), found_devices())


def test_cases_out_of_order_fail():
    with pytest.raises(ValueError):
        saturation.margins(log(cases=CASES[:3] + CASES[4:] + CASES[3:4]), found_devices())


@pytest.mark.parametrize("bad", ["garbled", "nan", "inf"])
def test_unreadable_value_fails(bad):
    text = log().replace("@n.xcore.xmain.xm1.nsg13_lv_nmos[vds] = 3.000000e-01", f"@n.xcore.xmain.xm1.nsg13_lv_nmos[vds] = {bad}", 1)
    with pytest.raises(ValueError):
        saturation.margins(text, found_devices())


def test_output_off_its_level_fails():
    text = log().replace("case swing 300 300\ni(vdd) = -1.200000e-03\nv(omp) = 7.500000e-01", "case swing 300 300\ni(vdd) = -1.200000e-03\nv(omp) = 7.400000e-01", 1)
    assert text != log()
    with pytest.raises(ValueError, match="outputs at"):
        saturation.margins(text, found_devices())
