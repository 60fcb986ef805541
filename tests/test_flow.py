from pathlib import Path

import pytest

from isegain import flow, fsm_reset

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


# VIOLATIONS
def test_clean_route_counts_no_violation():
    total, density = flow.count_violations(CASES / "flow_route_clean.json", CASES / "flow_router_clean.rpt",
                                           CASES / "flow_drc_clean.lyrdb")
    assert total == 0
    assert density == {"M1.j/k": 1, "TM1.c/d": 1}


def test_violations_add_up():
    total, density = flow.count_violations(CASES / "flow_route_violations.json",
                                           CASES / "flow_router_violations.rpt",
                                           CASES / "flow_drc_violations.lyrdb")
    # Two router errors, one antenna net and two Metal2 spacing markers.
    assert total == 5
    assert sum(density.values()) == 2


def test_router_report_must_agree_with_metrics():
    with pytest.raises(flow.FlowError, match="report 2"):
        flow.count_violations(CASES / "flow_route_clean.json", CASES / "flow_router_violations.rpt",
                              CASES / "flow_drc_clean.lyrdb")


@pytest.mark.parametrize("metrics, router_report, drc_database", [
    ("flow_route_garbled.json", "flow_router_clean.rpt", "flow_drc_clean.lyrdb"),
    ("flow_route_clean.json", "flow_router_garbled.rpt", "flow_drc_clean.lyrdb"),
    ("flow_route_clean.json", "flow_router_clean.rpt", "flow_drc_garbled.lyrdb"),
    ("flow_route_missing.json", "flow_router_clean.rpt", "flow_drc_clean.lyrdb"),
    ("flow_route_clean.json", "flow_router_clean.rpt", "flow_drc_missing.lyrdb"),
])
def test_garbled_or_missing_report_raises(metrics, router_report, drc_database):
    with pytest.raises(flow.FlowError):
        flow.count_violations(CASES / metrics, CASES / router_report, CASES / drc_database)


# TIMING
def test_clean_timing():
    assert flow.read_timing((CASES / "flow_sta_clean.log").read_text()) == (6.4793, 0.3869)


def test_negative_slack_is_read_as_negative():
    setup, hold = flow.read_timing((CASES / "flow_sta_negative.log").read_text())
    assert setup == 2.104
    assert hold == -0.0721


@pytest.mark.parametrize("case", ["flow_sta_garbled.log", "flow_sta_unconstrained.log"])
def test_garbled_or_unconstrained_timing_raises(case):
    with pytest.raises(flow.FlowError):
        flow.read_timing((CASES / case).read_text())


def test_timing_without_check_setup_raises():
    text = (CASES / "flow_sta_clean.log").read_text().replace("CHECK_SETUP_BEGIN\n", "")
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.read_timing(text)


def test_derate_read_back():
    assert flow.derate_pct((CASES / "flow_readback.sdc").read_text()) == 5


def test_derate_on_cells_only_leaves_nets_without_derate():
    assert flow.derate_pct((CASES / "flow_readback_cells_only.sdc").read_text()) == 0


# RESET
def test_reset_leaves_no_unknown_output(tmp_path):
    assert fsm_reset.unknown_outputs(tmp_path) == 0


def test_register_without_reset_is_seen(tmp_path):
    source = (ROOT / "rtl" / "cal_fsm.sv").read_text()
    reset_line = "      result       <= '0;\n"
    assert source.count(reset_line) == 1
    broken = tmp_path / "cal_fsm.sv"
    broken.write_text(source.replace(reset_line, ""))
    assert fsm_reset.unknown_outputs(tmp_path / "build", rtl=broken) > 0


def test_reset_test_fails_on_a_compile_error(tmp_path):
    broken = tmp_path / "cal_fsm.sv"
    broken.write_text((ROOT / "rtl" / "cal_fsm.sv").read_text().replace("endmodule", ""))
    with pytest.raises(fsm_reset.ResetTestError, match="iverilog failed"):
        fsm_reset.unknown_outputs(tmp_path / "build", rtl=broken)
