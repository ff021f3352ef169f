# ==============================================================================
# test_flow.py
# Known answers for the flow and counter power parsers
# ==============================================================================

# The reports under tests/cases/flow_* are excerpts of reports that
# flow/run.sh and the counter power bench wrote on earlier versions of the
# logic.

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import counter_power  # noqa: E402
import logic_flow  # noqa: E402
from logic_flow import FlowError  # noqa: E402

CORNERS      = (CASES / "flow_corners.rpt").read_text()
SDC          = (CASES / "flow_final.sdc").read_text()
POWER        = (CASES / "flow_counter_power.rpt").read_text()
DESIGN_POWER = (CASES / "flow_design_power.rpt").read_text()

ROUTE_METRICS = {
    "detailedroute__route__drc_errors__iter:0": 142,
    "detailedroute__route__drc_errors":         0,
    "detailedroute__antenna_diodes_count":      2,
    "detailedroute__antenna__violating__nets":  0,
}

NETLIST = """module adc_logic (az,
    cmp,
    column);
 output az;
 input [7:0] cmp;
 output [2:0] column;
"""


# ------------------------------------------------------------------------------
# Corner report
# ------------------------------------------------------------------------------

# worst group of each corner and check, and the clock's period
def test_corner_report_known_answers():
    found = logic_flow.parse_corner_report(CORNERS)
    assert found["clock_period_ns"] == pytest.approx(10.0)
    assert found["setup_slack_slow_ns"] == pytest.approx(-2.594)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.293)
    assert found["setup_slack_fast_ns"] == pytest.approx(3.909)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.118)


# a slack that is not a number fails
def test_corner_report_garbled_slack():
    garbled = CORNERS.replace("clk                                    0.118",
                              "clk                                    INF")
    with pytest.raises(FlowError, match="unparsed"):
        logic_flow.parse_corner_report(garbled)


# a corner's section that is missing fails
def test_corner_report_missing_section():
    cut = CORNERS.replace("== fast hold", "== fast holds")
    with pytest.raises(FlowError, match="fast hold"):
        logic_flow.parse_corner_report(cut)


# a section whose table has no rows fails
def test_corner_report_no_paths():
    start = CORNERS.index("== slow hold")
    end = CORNERS.index("== fast setup")
    empty = CORNERS[:start] + "== slow hold\nNo paths found.\n\n" + CORNERS[end:]
    with pytest.raises(FlowError):
        logic_flow.parse_corner_report(empty)


# a clock line that lost its period fails
def test_corner_report_garbled_clock():
    garbled = CORNERS.replace("clk                      10.00", "clk                      ?")
    with pytest.raises(FlowError, match="clocks"):
        logic_flow.parse_corner_report(garbled)


# ------------------------------------------------------------------------------
# SDC, metrics and netlist
# ------------------------------------------------------------------------------

# 5 % early and late
def test_derate_known_answer():
    assert logic_flow.parse_derate_pct(SDC) == pytest.approx(5.0)


# the smaller of the two derates counts
def test_derate_takes_the_smaller():
    uneven = SDC.replace("-late 1.0500", "-late 1.0300")
    assert logic_flow.parse_derate_pct(uneven) == pytest.approx(3.0)


# a derate line with no value, or no late derate at all, fails
def test_derate_garbled_or_missing():
    with pytest.raises(FlowError, match="unparsed"):
        logic_flow.parse_derate_pct(SDC.replace("-early 0.9500", "-early"))
    with pytest.raises(FlowError, match="no early and late"):
        logic_flow.parse_derate_pct(SDC.replace("set_timing_derate -late 1.0500\n", ""))


# DRC errors and antenna nets add up, the per-iteration counts do not
def test_route_violations():
    assert logic_flow.parse_route_violations(ROUTE_METRICS) == 0
    dirty = {**ROUTE_METRICS, "detailedroute__route__drc_errors": 3,
             "detailedroute__antenna__violating__nets": 1}
    assert logic_flow.parse_route_violations(dirty) == 4


# a metric that is missing or not a count fails
def test_route_violations_missing_or_garbled():
    missing = dict(ROUTE_METRICS)
    del missing["detailedroute__antenna__violating__nets"]
    with pytest.raises(FlowError, match="antenna"):
        logic_flow.parse_route_violations(missing)
    with pytest.raises(FlowError):
        logic_flow.parse_route_violations({**ROUTE_METRICS, "detailedroute__route__drc_errors": "N/A"})


# core area from the final metrics
def test_core_area():
    assert logic_flow.parse_core_area({"finish__design__core__area": 114500}) == pytest.approx(114500.0)
    with pytest.raises(FlowError):
        logic_flow.parse_core_area({"finish__design__die__area": 117180})


# column count from the width of the cmp bus
def test_columns():
    assert logic_flow.parse_columns(NETLIST) == 8
    with pytest.raises(FlowError):
        logic_flow.parse_columns(NETLIST.replace(" input [7:0] cmp;\n", ""))


# ------------------------------------------------------------------------------
# Counter power
# ------------------------------------------------------------------------------

# sum of the listed instances, negative leakage rows included
def test_instance_power_known_answer():
    total, rows = counter_power.parse_instance_power(POWER)
    assert rows == 6
    assert total == pytest.approx(2.7418505e-05, rel=1e-6)


# a row that lost a column fails
def test_instance_power_garbled_row():
    garbled = POWER.replace("5.645942e-06 timing", "timing")
    with pytest.raises(FlowError, match="unparsed"):
        counter_power.parse_instance_power(garbled)


# a row whose parts do not add up fails
def test_instance_power_does_not_add_up():
    wrong = POWER.replace("8.495750e-06", "9.495750e-06")
    with pytest.raises(FlowError, match="add up"):
        counter_power.parse_instance_power(wrong)


# a report without its table fails
def test_instance_power_empty():
    with pytest.raises(FlowError):
        counter_power.parse_instance_power("Error: no instances\n")


# each group's total of the whole logic's power report
def test_group_power_known_answers():
    groups = counter_power.parse_group_power(DESIGN_POWER)
    assert groups["Total"] == pytest.approx(2.63e-03)
    assert groups["Clock"] == pytest.approx(1.27e-03)


# a power report without its total fails
def test_group_power_missing_total():
    with pytest.raises(FlowError, match="Total"):
        counter_power.parse_group_power(DESIGN_POWER.replace("Total   ", "Summed  "))


# share of pins annotated from the VCD
def test_annotation():
    assert counter_power.parse_annotation("vcd         16433\nunannotated     2\n") == pytest.approx(16433 / 16435)
    with pytest.raises(FlowError, match="unparsed"):
        counter_power.parse_annotation("vcd 16433\nunannotated\n")
    with pytest.raises(FlowError, match="VCD"):
        counter_power.parse_annotation("unannotated 16435\n")


# ------------------------------------------------------------------------------
# Freshness of the results
# ------------------------------------------------------------------------------

# results count as fresh only for the inputs they were made from
def test_fresh_only_for_same_inputs(tmp_path):
    for name, text in (("rtl/a.sv", "module a; endmodule\n"), ("flow/config.mk", "X = 1\n")):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    manifest = tmp_path / "inputs.sha256"
    assert not logic_flow.is_fresh(tmp_path, manifest)
    manifest.write_text(logic_flow.digest(tmp_path, logic_flow.flow_inputs(tmp_path)))
    assert logic_flow.is_fresh(tmp_path, manifest)
    (tmp_path / "flow/config.mk").write_text("X = 2\n")
    assert not logic_flow.is_fresh(tmp_path, manifest)
