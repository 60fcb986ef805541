import pytest

from isegain import saturation

NETLIST = """
.subckt ota_core VDD VSS VGMP VGMN VGRP VGRN VCMI OUTMP OUTMN OUTRP OUTRN VBN VBNC VBP VBPC VCMFBM VCMFBR TAIL2
xmain VDD VSS VGMN VGMP OUTMP OUTMN VBN half
xreplica VDD VSS VGRN VGRP OUTRP OUTRN VBN half
.ends ota_core
.subckt half VDD VSS INP INN OUTP OUTN VBN
xm1 fold INP tail VSS sg13_lv_nmos w=1u l=0.13u
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm2 OUTP VBN VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xc1 OUTP VSS cparasitic c=1f
.ends half
.subckt bias VDD VSS
.ends bias
"""


def found_devices():
    subcircuits = saturation.read_subcircuits(NETLIST)
    return saturation.devices(subcircuits, "ota_core", "xcore", saturation.CORE_NODES.split())


def test_devices_are_found_through_the_hierarchy():
    found = found_devices()
    assert [path for path, _, _ in found] == ["xcore.xmain.xm1", "xcore.xmain.xm2", "xcore.xreplica.xm1", "xcore.xreplica.xm2"]
    path, model, nets = found[0]
    assert model == "sg13_lv_nmos"
    # Gate of the main pair sits on the core's VGMN port; inner nets keep their instance path.
    assert nets == ["xcore.xmain.fold", "vgmn", "xcore.xmain.tail", "0"]
    assert found[1][2][2] == "vdd"


def log(cases, margins, gain=40.0, skip=None):
    """An ngspice log with one block per case, each device at Vds = 0.3 V and the given Vdsat."""
    text = []
    for kind, millivolts in cases:
        text.append(f"case {kind} {millivolts}")
        text.append("i(vdd) = -1.200000e-03")
        for (path, model, _), vdsat in zip(found_devices(), margins[(kind, millivolts)]):
            key = f"@n.{path}.n{model}"
            for quantity, value in (("vds", 0.3), ("vdss", vdsat), ("gm", 1.6e-3), ("ids", 1e-4)):
                if (path, quantity) == skip:
                    continue
                text.append(f"{key}[{quantity}] = {value:.6e}")
        text.append(f"gain = {gain:.6e}")
    return "\n".join(text) + "\n"


CASES = [("cm", "0"), ("cm", "20"), ("cm", "-20"), ("swing", "400"), ("swing", "-400")]


def even(vdsat):
    return {case: [vdsat] * 4 for case in CASES}


def test_worst_margin_is_the_least_in_both_orders():
    for order in ([0.10, 0.25, 0.12, 0.31], [0.31, 0.12, 0.25, 0.10]):
        margins = even(0.1) | {("cm", "20"): order}
        worst, gains, gm_main, supply = saturation.margins(log(CASES, margins), found_devices())
        assert worst["cm"][0] == pytest.approx(0.3 - 0.31, abs=1e-9)
        assert worst["cm"][2] == "20"
        assert worst["swing"][0] == pytest.approx(0.2, abs=1e-9)


def test_gain_supply_and_gm():
    worst, gains, gm_main, supply = saturation.margins(log(CASES, even(0.1), gain=41.5), found_devices())
    assert gains["cm"] == pytest.approx(41.5)
    assert gm_main == [pytest.approx(1.6e-3)]
    assert supply == {"xmain": pytest.approx(1e-4), "xreplica": pytest.approx(1e-4)}


def test_missing_device_value_fails():
    with pytest.raises(ValueError):
        saturation.margins(log(CASES, even(0.1), skip=("xcore.xreplica.xm2", "vdss")), found_devices())


def test_missing_case_fails():
    with pytest.raises(ValueError):
        saturation.margins(log(CASES[:-1], even(0.1)), found_devices())


def test_garbled_value_fails():
    text = log(CASES, even(0.1)).replace("@n.xcore.xmain.xm1.nsg13_lv_nmos[vds] = 3.000000e-01", "@n.xcore.xmain.xm1.nsg13_lv_nmos[vds] = garbled", 1)
    with pytest.raises(ValueError):
        saturation.margins(text, found_devices())
