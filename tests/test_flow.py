import json
import re

import pytest

from sarcoilrelay import flow, logic


def test_flow_synthesises_the_sources_the_logic_bench_runs():
    text = flow.CONFIG.read_text()
    listed = re.search(r"VERILOG_FILES = \$\(addprefix \$\(RELAY_ROOT\)/rtl/,(.*?)\)\n", text,
                       re.S).group(1)
    names = [name.removesuffix(".sv") for name in listed.replace("\\", " ").split()]
    wanted = [name for name in logic.RTL if name != "deserialiser"]
    assert sorted(names) == sorted(wanted)
    assert re.search(r"^export DESIGN_NAME = relay_die$", text, re.M)


def test_sdc_times_the_logic_clock_with_the_derate():
    text = (flow.ROOT / "flow" / "relay_die.sdc").read_text()
    assert re.search(r"create_clock -name clk -period 2000 \[get_ports clk\]", text)
    assert "set_timing_derate -early 0.95" in text
    assert "set_timing_derate -late 1.05" in text
    timing = flow.TIMING.read_text()
    assert "set_timing_derate -early 0.95" in timing
    assert "set_timing_derate -late 1.05" in timing


def test_flow_repairs_at_both_corners():
    text = flow.CONFIG.read_text()
    assert re.search(r"^export CORNERS = slow fast$", text, re.M)


def test_deserialiser_flows_on_its_own_clocks():
    text = flow.CONFIGS["deserialiser"].read_text()
    assert re.search(r"^export DESIGN_NAME = deserialiser$", text, re.M)
    assert re.search(r"^export CORNERS = slow fast$", text, re.M)
    sdc = (flow.ROOT / "flow" / "deserialiser.sdc").read_text()
    assert re.search(r"create_clock -name bit_clock -period 250 \[get_ports bit_clock\]", sdc)
    assert re.search(r"create_clock -name clk -period 2000 \[get_ports clk\]", sdc)
    assert "set_false_path" not in sdc and "set_clock_groups" not in sdc
    assert "set_timing_derate -early 0.95" in sdc
    assert "set_timing_derate -late 1.05" in sdc


def test_timing_figures_are_read_and_a_missing_one_fails():
    text = "\n".join(f"{name} = {index}.5" for index, name in enumerate(flow.FIGURES))
    figures = flow.parse_figures(text)
    assert figures["setup_slack_ps"] == 0.5
    assert figures["capacitance_violations"] == len(flow.FIGURES) - 0.5
    with pytest.raises(ValueError, match="hold_slack_ps"):
        flow.parse_figures(text.replace("hold_slack_ps", "hold_slack"))


def checks_report(unconstrained=0, unclocked=0, section=""):
    return (f"unconstrained_endpoints = {unconstrained}\nunclocked_registers = {unclocked}\n"
            f"combinational_loops = 0\ncheck_setup begin\n{section}check_setup end\n")


UNCLOCKED = "Warning: There is 1 unclocked register/latch pin.\n  f2/CLK\n"
UNCONSTRAINED = "Warning: There are 2 unconstrained endpoints.\n  q\n  f2/D\n"


def test_a_clean_check_setup_reads_zero():
    assert flow.parse_checks(checks_report()) == dict.fromkeys(flow.CHECKS, 0)


def test_an_unclocked_register_is_counted():
    figures = flow.parse_checks(checks_report(2, 1, UNCLOCKED + UNCONSTRAINED))
    assert figures["unclocked_registers"] == 1
    assert figures["unconstrained_endpoints"] == 2


def test_a_missing_check_setup_report_or_count_fails():
    with pytest.raises(ValueError, match="no check_setup report"):
        flow.parse_checks(checks_report().replace("check_setup end\n", ""))
    with pytest.raises(ValueError, match="unclocked_registers"):
        flow.parse_checks(checks_report().replace("unclocked_registers = 0\n", ""))


def test_check_setup_disagreeing_or_unread_fails():
    with pytest.raises(ValueError, match="unclocked_registers = 0, but"):
        flow.parse_checks(checks_report(section=UNCLOCKED))
    with pytest.raises(ValueError, match="unread check_setup line"):
        flow.parse_checks(checks_report(section="Warning: There are 3 generated clocks.\n"))


def write_metrics(work, route, report):
    logs = flow.folders(work)["logs"]
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps(report))


ROUTE = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1}
REPORT = {"finish__design__instance__area__stdcell": 3447.3, "finish__design__core__area": 6025.6,
          "finish__design__instance__count__stdcell": 18377}


def test_routed_figures_from_the_flow_metrics(tmp_path):
    write_metrics(tmp_path, ROUTE, REPORT)
    figures = flow.routed_figures(tmp_path)
    assert figures == {"drc_violations": 3, "antenna_nets": 1, "cells": 18377,
                       "cell_area_um2": 3447.3, "core_area_um2": 6025.6}


def test_a_missing_metric_or_metrics_file_fails(tmp_path):
    write_metrics(tmp_path, {"detailedroute__route__drc_errors": 0}, REPORT)
    with pytest.raises(ValueError, match="antenna"):
        flow.routed_figures(tmp_path)
    with pytest.raises(ValueError, match="no metrics file"):
        flow.routed_figures(tmp_path / "elsewhere")
