"""Flow report reading tests."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# Routing DRC

def test_drc_report_counts_each_violation():
    assert flow.route_drc_count(case("flow_route_drc.rpt")) == 3


def test_drc_report_empty_is_zero():
    assert flow.route_drc_count("") == 0


def test_route_log_takes_last_count():
    assert flow.route_log_violations(case("flow_route.log")) == 3


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_log_violations(case("flow_route_unfinished.log"))


# Antennas

def test_antennas_take_last_check():
    assert flow.antenna_violations(case("flow_route.log")) == (1, 2)


def test_antennas_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(case("flow_route_unfinished.log"))


# Slack

def test_slack_reads_sign_and_kind():
    text = case("flow_timing.log")
    assert flow.worst_slack(text, "max") == pytest.approx(-0.052)
    assert flow.worst_slack(text, "min") == pytest.approx(0.177)


def test_slack_unconstrained_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_timing_unconstrained.log"), "max")


def test_slack_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_timing_garbled.log"), "max")


def test_slack_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_route.log"), "min")


def test_slack_twice_fails():
    text = case("flow_timing.log") + case("flow_timing.log")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max")


# Worst over corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_summary_takes_worst_corner_in_either_order(order):
    first, second = order
    setup = {first: -0.2, second: 0.5}
    hold = {first: 0.3, second: 0.1}
    summary = flow.summarise(2, 1, setup, hold)
    assert summary["setup_slack_ns"] == -0.2
    assert summary["hold_slack_ns"] == 0.1
    assert summary["violations"] == 3


def test_summary_needs_matching_corners():
    with pytest.raises(flow.FlowError):
        flow.summarise(0, 0, {"slow": 1.0}, {"fast": 1.0})


# Block figures

def test_block_figures():
    figures = flow.block_figures(case("flow_block.log"))
    assert figures["cells"] == 683
    assert figures["width_um"] * figures["height_um"] == pytest.approx(15067.6, abs=0.1)


def test_block_figures_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.block_figures(case("flow_timing.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")


# Constraints against the logic's ports

def test_constraints_clock_every_clock_port_and_keep_them_apart():
    sdc = (ROOT / "flow" / "moltro_cal.sdc").read_text().replace("\\\n", " ")
    rtl = (ROOT / "rtl" / "moltro_cal.sv").read_text()
    header = rtl[rtl.index("module moltro_cal ("):rtl.index(");")]
    ports = re.findall(r"(input|output)\s+logic\s+(?:\[[^\]]+\]\s+)?(\w+)", header)
    clocks = {name for _, name in ports if name.endswith("clk")}
    assert clocks == {"refclk", "ring_clk", "probe_clk"}
    created = set(re.findall(r"create_clock -name (\w+) -period [\d.]+ \[get_ports (\w+)\]", sdc))
    assert {port for _, port in created} == clocks
    groups = re.search(r"set_clock_groups -asynchronous(.*)", sdc).group(1)
    assert set(re.findall(r"get_clocks (\w+)", groups)) == {name for name, _ in created}
    # every other port has its delay against REFCLK
    timed = " ".join(re.findall(r"set_(?:input|output)_delay .*", sdc))
    for _, name in ports:
        if name not in clocks:
            assert re.search(rf"\b{name}\b", timed), f"{name} has no delay in the constraints"


def test_probe_clock_is_above_the_probe():
    sdc = (ROOT / "flow" / "moltro_cal.sdc").read_text()
    period = float(re.search(r"create_clock -name probe_clk -period ([\d.]+)", sdc).group(1))
    # 1.2 times the probe's highest PCLK, 160 MHz
    assert period == pytest.approx(1e3 / (1.2 * 160), abs=0.01)
