import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("logic_sim", ROOT / "benches" / "logic_sim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_output(failed_search=0, failed_code_path=0):
    cases = {"search": (216, failed_search), "range_change": (7, 0), "load_during_search": (5, 0),
             "cal_cut_short": (14, 0), "production_trim": (93, 0), "range_skew": (36, 0),
             "load_after_range_change": (37, 0), "range_code_3": (16, 0), "tester_access": (17, 0),
             "code_path": (4352, failed_code_path)}
    lines = [f"FAIL search: range 0, error 7.0%: code {index}, ideal 3" for index in range(failed_search)]
    lines += [f"FAIL code_path: D {index}: binary lines 0" for index in range(failed_code_path)]
    lines += [f"case {name} checks {checks} failures {failed}" for name, (checks, failed) in cases.items()]
    lines += [f"logic_sim.checks = {sum(checks for checks, _ in cases.values())}",
              f"logic_sim.failures = {failed_search + failed_code_path}"]
    return "\n".join(lines) + "\n"


def test_bench_counts():
    logic_sim = bench()
    assert logic_sim.parse_bench(bench_output()) == (0, 4793)
    assert logic_sim.parse_bench(bench_output(failed_search=3, failed_code_path=1)) == (4, 4793)


def test_bench_counts_that_disagree():
    logic_sim = bench()
    wrong_total = bench_output(failed_search=2).replace("logic_sim.failures = 2", "logic_sim.failures = 1")
    with pytest.raises(logic_sim.LogicSimError, match="disagree"):
        logic_sim.parse_bench(wrong_total)
    lost_line = bench_output(failed_search=2).replace("FAIL search: range 0, error 7.0%: code 1, ideal 3\n", "")
    with pytest.raises(logic_sim.LogicSimError, match="disagree"):
        logic_sim.parse_bench(lost_line)


def test_bench_garbled_and_cut_short():
    logic_sim = bench()
    with pytest.raises(logic_sim.LogicSimError, match="unparsed line"):
        logic_sim.parse_bench(bench_output() + "logic_bench.sv:300: $finish called\n")
    with pytest.raises(logic_sim.LogicSimError, match="code_path"):
        logic_sim.parse_bench(bench_output().replace("case code_path checks 4352 failures 0\n", ""))
    with pytest.raises(logic_sim.LogicSimError, match="production_trim"):
        logic_sim.parse_bench(bench_output().replace("case production_trim checks 93 failures 0\n", ""))
    with pytest.raises(logic_sim.LogicSimError, match="no logic_sim.failures"):
        logic_sim.parse_bench(bench_output().replace("logic_sim.failures = 0\n", ""))
    with pytest.raises(logic_sim.LogicSimError, match="twice"):
        logic_sim.parse_bench(bench_output() + "logic_sim.failures = 0\n")
    with pytest.raises(logic_sim.LogicSimError, match="range_skew"):
        logic_sim.parse_bench(bench_output().replace("case range_skew checks 36 failures 0\n", ""))
    with pytest.raises(logic_sim.LogicSimError, match="no check"):
        logic_sim.parse_bench(bench_output().replace("checks 7 failures", "checks 0 failures")
                              .replace("logic_sim.checks = 4793", "logic_sim.checks = 4786"))


def test_reset_counts():
    logic_sim = bench()
    assert logic_sim.parse_reset("logic_sim.reset_samples = 10\nlogic_sim.unknown_outputs = 0\n") == 0
    two = "UNKNOWN trim[0]\nUNKNOWN trim_done\nlogic_sim.reset_samples = 10\nlogic_sim.unknown_outputs = 2\n"
    assert logic_sim.parse_reset(two) == 2


def test_reset_garbled_and_missing():
    logic_sim = bench()
    with pytest.raises(logic_sim.LogicSimError, match="UNKNOWN lines"):
        logic_sim.parse_reset("UNKNOWN trim[0]\nlogic_sim.reset_samples = 10\nlogic_sim.unknown_outputs = 0\n")
    with pytest.raises(logic_sim.LogicSimError, match="no logic_sim.unknown_outputs"):
        logic_sim.parse_reset("logic_sim.reset_samples = 10\n")
    with pytest.raises(logic_sim.LogicSimError, match="no sample"):
        logic_sim.parse_reset("logic_sim.reset_samples = 0\nlogic_sim.unknown_outputs = 0\n")
    with pytest.raises(logic_sim.LogicSimError, match="unparsed line"):
        logic_sim.parse_reset("trim is x\nlogic_sim.reset_samples = 10\nlogic_sim.unknown_outputs = 0\n")
