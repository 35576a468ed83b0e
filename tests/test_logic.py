"""Readers of the logic bench and the flow reports"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / f"benches/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def logic():
    return load("logic")


@pytest.fixture(scope="module")
def flow():
    return load("flow")


def case(name):
    return (CASES / name).read_text()


# Logic bench runs

def test_clean_run(logic):
    assert logic.parse_run(case("logic_function_rtl.log"), "fx_ctrl", "function", "rtl") == (0, 0)


def test_faulty_run_counts(logic):
    assert logic.parse_run(case("logic_unknown_fault.log"), "fx_ctrl", "unknown", "gates") == (767, 2056)


def test_run_for_another_test_fails(logic):
    with pytest.raises(logic.BenchError, match="summary is for"):
        logic.parse_run(case("logic_function_rtl.log"), "fx_ctrl", "unknown", "rtl")
    with pytest.raises(logic.BenchError, match="summary is for"):
        logic.parse_run(case("logic_function_rtl.log"), "fx_ctrl", "function", "gates")


def test_cut_run_fails(logic):
    with pytest.raises(logic.BenchError, match="one summary line"):
        logic.parse_run(case("logic_cut.log"), "fx_ctrl", "function", "rtl")


def test_garbled_summary_fails(logic):
    with pytest.raises(logic.BenchError, match="unreadable"):
        logic.parse_run(case("logic_garbled.log"), "fx_ctrl", "function", "rtl")


def test_short_run_fails(logic):
    with pytest.raises(logic.BenchError, match="1104 checks"):
        logic.parse_run(case("logic_short.log"), "fx_ctrl", "function", "rtl")


def test_simulator_error_fails(logic):
    with pytest.raises(logic.BenchError, match="simulator reported"):
        logic.parse_run(case("logic_vvp_error.log"), "fx_ctrl", "function", "rtl")


def test_clean_pair_run(logic):
    assert logic.parse_run(case("logic_pair_unknown_gates.log"), "fx_pair", "unknown", "gates") == (0, 0)


def test_faulty_pair_run_counts(logic):
    # EN2 taken from DUAL alone: 6 checks and 17 output moves with EN low
    assert logic.parse_run(case("logic_pair_unknown_fault.log"), "fx_pair", "unknown", "rtl") == (23, 14)


def test_pair_run_read_as_the_other_decoder_fails(logic):
    with pytest.raises(logic.BenchError, match="summary is for fx_pair"):
        logic.parse_run(case("logic_pair_unknown_gates.log"), "fx_ctrl", "unknown", "gates")
    with pytest.raises(logic.BenchError, match="summary is for fx_ctrl"):
        logic.parse_run(case("logic_function_rtl.log"), "fx_pair", "function", "rtl")


def test_cut_pair_run_fails(logic):
    with pytest.raises(logic.BenchError, match="one summary line"):
        logic.parse_run(case("logic_pair_cut.log"), "fx_pair", "unknown", "gates")


def test_garbled_pair_summary_fails(logic):
    with pytest.raises(logic.BenchError, match="unreadable"):
        logic.parse_run(case("logic_pair_garbled.log"), "fx_pair", "unknown", "gates")


def test_pair_run_of_the_wrong_length_fails(logic):
    text = case("logic_pair_unknown_gates.log").replace("checks=13", "checks=12")
    with pytest.raises(logic.BenchError, match="12 checks made, 13 expected"):
        logic.parse_run(text, "fx_pair", "unknown", "gates")


def test_every_decoder_has_its_testbench(logic):
    for decoder in logic.DECODERS:
        for design in logic.DESIGNS:
            assert logic.sources(decoder, design)[0].is_file()


# Flow reports

def test_known_reports(flow):
    slow = flow.parse_report(case("flow_report_slow.log"), "slow", 9)
    fast = flow.parse_report(case("flow_report_fast.log"), "fast", 9)
    assert slow["setup_slack_ns"] == pytest.approx(6.1818)
    assert slow["hold_slack_ns"] == pytest.approx(12.5158)
    assert slow["antenna_nets"] == 0
    assert slow["electrical_violations"] == 0
    assert fast["setup_slack_ns"] == pytest.approx(7.2511)
    assert fast["hold_slack_ns"] == pytest.approx(12.2186)


def test_report_of_another_corner_fails(flow):
    with pytest.raises(flow.FlowError, match="for corner slow"):
        flow.parse_report(case("flow_report_slow.log"), "fast", 9)


def test_fast_report_lacks_the_layout_checks(flow):
    with pytest.raises(flow.FlowError, match="antenna_nets"):
        flow.parse_report(case("flow_report_fast.log"), "slow", 9)


def test_missing_line_fails(flow):
    with pytest.raises(flow.FlowError, match="hold_slack_ns"):
        flow.parse_report(case("flow_report_missing.log"), "slow", 9)


def test_garbled_line_fails(flow):
    with pytest.raises(flow.FlowError, match="setup_slack_ns is not a number"):
        flow.parse_report(case("flow_report_garbled.log"), "slow", 9)


def test_untimed_outputs_fail(flow):
    text = case("flow_report_slow.log").replace("setup_endpoints = 9", "setup_endpoints = 0")
    with pytest.raises(flow.FlowError, match="0 setup endpoints"):
        flow.parse_report(text, "slow", 9)
    text = case("flow_report_slow.log").replace("hold_slack_ns = 12.5158", "hold_slack_ns = 1e+30")
    with pytest.raises(flow.FlowError, match="no path"):
        flow.parse_report(text, "slow", 9)


def test_known_pair_reports(flow):
    slow = flow.parse_report(case("flow_pair_report_slow.log"), "slow", 3)
    fast = flow.parse_report(case("flow_pair_report_fast.log"), "fast", 3)
    assert slow["setup_slack_ns"] == pytest.approx(6.4290)
    assert slow["hold_slack_ns"] == pytest.approx(13.0901)
    assert slow["antenna_nets"] == 0
    assert fast["setup_slack_ns"] == pytest.approx(7.3382)
    assert fast["electrical_violations"] == 0
    assert flow.worst_slack(slow) == pytest.approx(6.4290)


def test_report_read_with_the_other_decoder_fails(flow):
    with pytest.raises(flow.FlowError, match="3 setup endpoints timed, not 9"):
        flow.parse_report(case("flow_pair_report_slow.log"), "slow", 9)
    with pytest.raises(flow.FlowError, match="9 setup endpoints timed, not 3"):
        flow.parse_report(case("flow_report_slow.log"), "slow", 3)


def test_cut_pair_report_fails(flow):
    with pytest.raises(flow.FlowError, match="setup_slack_ns"):
        flow.parse_report(case("flow_pair_report_cut.log"), "slow", 3)


def test_garbled_pair_report_fails(flow):
    with pytest.raises(flow.FlowError, match="unreadable report line"):
        flow.parse_report(case("flow_pair_report_garbled.log"), "fast", 3)


def test_every_decoder_has_its_flow_files(flow):
    for name in flow.PREFIXES:
        assert (flow.FLOW / name / "config.mk").is_file()
        assert (flow.FLOW / name / "constraint.sdc").is_file()
    assert [prefix for prefix in flow.PREFIXES.values()] == ["", "pair_"]


def test_worst_slack_in_both_orders(flow):
    assert flow.worst_slack(dict(setup_slack_ns=-0.2, hold_slack_ns=0.3)) == -0.2
    assert flow.worst_slack(dict(setup_slack_ns=0.3, hold_slack_ns=-0.2)) == -0.2


def test_drc_counts(flow):
    assert flow.count_drc("", "empty") == 0
    assert flow.count_drc(case("flow_drc_one.rpt"), "one") == 1
    assert flow.count_drc(case("flow_drc_one.rpt") * 2, "two") == 2


def test_garbled_drc_report_fails(flow):
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.count_drc(case("flow_drc_garbled.rpt"), "garbled")
    with pytest.raises(flow.FlowError, match="no violation entries"):
        flow.count_drc("\tsrcs: net:VSS net:net24\n", "headless")
