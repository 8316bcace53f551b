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


def test_timing_figures_are_read_and_a_missing_one_fails():
    text = "\n".join(f"{name} = {index}.5" for index, name in enumerate(flow.FIGURES))
    figures = flow.parse_figures(text)
    assert figures["setup_slack_ps"] == 0.5
    assert figures["capacitance_violations"] == len(flow.FIGURES) - 0.5
    with pytest.raises(ValueError, match="hold_slack_ps"):
        flow.parse_figures(text.replace("hold_slack_ps", "hold_slack"))


def write_metrics(work, route, report):
    logs = flow.folders(work)["logs"]
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps(report))


ROUTE = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1}
REPORT = {"finish__design__instance__area__stdcell": 3447.3, "finish__design__core__area": 6025.6}


def test_routed_figures_from_the_flow_metrics(tmp_path):
    write_metrics(tmp_path, ROUTE, REPORT)
    figures = flow.routed_figures(tmp_path)
    assert figures == {"drc_violations": 3, "antenna_nets": 1, "cell_area_um2": 3447.3,
                       "core_area_um2": 6025.6}


def test_a_missing_metric_or_metrics_file_fails(tmp_path):
    write_metrics(tmp_path, {"detailedroute__route__drc_errors": 0}, REPORT)
    with pytest.raises(ValueError, match="antenna"):
        flow.routed_figures(tmp_path)
    with pytest.raises(ValueError, match="no metrics file"):
        flow.routed_figures(tmp_path / "elsewhere")
