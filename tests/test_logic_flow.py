import importlib.util
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("logic_flow_bench", "benches/logic_flow.py")
flow = load("logic_flow_script", "flow/logic_flow.py")

TIMING = """setup_slack slow {setup_slow}
hold_slack slow {hold_slow}
setup_slack fast {setup_fast}
hold_slack fast {hold_fast}
"""


def timing(tmp_path, **slack):
    path = tmp_path / "timing.rpt"
    path.write_text(TIMING.format(**slack))
    return path


def test_worst_slack_either_order(tmp_path):
    slow_worse = bench.read_timing(timing(tmp_path, setup_slow=1.5, hold_slow=0.4, setup_fast=3.0, hold_fast=0.2))
    assert bench.worst(slow_worse, "setup_slack") == 1.5
    assert bench.worst(slow_worse, "hold_slack") == 0.2
    fast_worse = bench.read_timing(timing(tmp_path, setup_slow=3.0, hold_slow=0.2, setup_fast=1.5, hold_fast=0.4))
    assert bench.worst(fast_worse, "setup_slack") == 1.5
    assert bench.worst(fast_worse, "hold_slack") == 0.2


def test_negative_slack_kept(tmp_path):
    slack = bench.read_timing(timing(tmp_path, setup_slow=-0.25, hold_slow=0.1, setup_fast=2.0, hold_fast=-0.05))
    assert bench.worst(slack, "setup_slack") == -0.25
    assert bench.worst(slack, "hold_slack") == -0.05


@pytest.mark.parametrize(
    "text",
    [
        "setup_slack slow 1.0\nhold_slack slow 0.1\nsetup_slack fast 1.0\n",
        "setup_slack slow 1.0\nhold_slack slow 0.1\nsetup_slack fast 1.0\nhold_slack fast nan?\n",
        "setup_slack slow 1.0\nhold_slack slow 0.1\nsetup_slack fast 1.0\nhold_slack fast 0.1\nhold_slack fast 0.2\n",
        "setup_slack slow 1.0\nhold_slack slow 0.1\nsetup_slack typical 1.0\nhold_slack fast 0.1\n",
        "worst slack max 1.0\n",
        "",
    ],
)
def test_garbled_timing_fails(tmp_path, text):
    path = tmp_path / "timing.rpt"
    path.write_text(text)
    with pytest.raises(bench.ReportError):
        bench.read_timing(path)


def test_route_violations_add_up(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}))
    assert bench.route_violations(path) == 5
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}))
    assert bench.route_violations(path) == 0


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors": 0}', '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": "0"}', "{"])
def test_garbled_route_fails(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(bench.ReportError):
        bench.route_violations(path)


def test_stale_or_missing_report_fails(tmp_path):
    source = tmp_path / "dac_logic.sv"
    report = tmp_path / "timing.rpt"
    source.write_text("module dac_logic; endmodule\n")
    report.write_text("")
    os.utime(source, (2000, 2000))
    os.utime(report, (1000, 1000))
    with pytest.raises(bench.ReportError, match="older"):
        bench.check_fresh([report], [source])
    os.utime(report, (3000, 3000))
    bench.check_fresh([report], [source])
    with pytest.raises(bench.ReportError, match="missing"):
        bench.check_fresh([tmp_path / "absent.rpt"], [source])


POWER = """vcd          {annotated}
unannotated     {unannotated}
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.000000e-04 1.000000e-06 2.000000e-08 2.010200e-04  60.0%
------------------------------------------------------------------------
Total                2.800000e-04 4.000000e-05 1.000000e-07 3.201000e-04 100.0%
                            87.5%        12.5%         0.0%
"""


def test_power_total_in_milliwatts(tmp_path):
    path = tmp_path / "power.rpt"
    path.write_text(POWER.format(annotated=1039, unannotated=0))
    assert flow.power_mw(path) == pytest.approx(0.3201)


@pytest.mark.parametrize("annotated, unannotated", [(0, 1039), (1000, 39)])
def test_power_without_full_activity_fails(tmp_path, annotated, unannotated):
    path = tmp_path / "power.rpt"
    path.write_text(POWER.format(annotated=annotated, unannotated=unannotated))
    with pytest.raises(flow.FlowError):
        flow.power_mw(path)


def test_power_without_total_fails(tmp_path):
    path = tmp_path / "power.rpt"
    path.write_text("\n".join(POWER.format(annotated=1039, unannotated=0).split("\n")[:6]))
    with pytest.raises(flow.FlowError):
        flow.power_mw(path)


def decoded(code):
    therm = "1" * (code >> 4) + "0" * (15 - (code >> 4))
    return f"{therm} {code & 15:04b} 0 10000 0"


def test_netlist_outputs_follow_the_code(tmp_path):
    codes = [0, 0, 200, 17, 255, 3]
    path = tmp_path / "outputs.txt"
    lines = [f"{cycle} {decoded(codes[cycle - 1] if cycle >= 2 else 0)}" for cycle in range(len(codes))]
    path.write_text("\n".join(lines) + "\n")
    flow.check_outputs(path, codes)

    # one binary bit swapped
    lines[3] = f"3 {decoded(200 ^ 0b1001)}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(flow.FlowError):
        flow.check_outputs(path, codes)


def test_truncated_outputs_fail(tmp_path):
    codes = [0, 0, 200, 17]
    path = tmp_path / "outputs.txt"
    path.write_text("".join(f"{cycle} {decoded(0)}\n" for cycle in range(3)))
    with pytest.raises(flow.FlowError):
        flow.check_outputs(path, codes)
