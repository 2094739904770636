import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "layout" / "rules.py"


def generator():
    spec = importlib.util.spec_from_file_location("make_rule_layouts", ROOT / "tests/cases/make_rule_layouts.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return generator().write_all(tmp_path_factory.mktemp("rules"))


@pytest.mark.parametrize("name", list(generator().CASES))
def test_each_layout_gives_its_figure(cases, name):
    path, figure, value = cases[name]
    code, figures = run(path)
    assert code == 0
    # the tie distance reads at most 0.12% high, from the polygon that stands in for a disk
    assert figures[figure] == pytest.approx(value, abs=0.002 + 0.0013 * abs(value))


def test_broken_and_kept_rules_differ_in_sign(cases):
    assert run(cases["tie_far"][0])[1]["nplus_tie_margin_um"] < 0
    assert run(cases["tie_near"][0])[1]["nplus_tie_margin_um"] > 0
    assert run(cases["tie_strip"][0])[1]["nplus_tie_margin_um"] < 0
    assert run(cases["metal1_very_wide"][0])[1]["metal1_wide_space_margin_um"] > 0


def test_missing_and_garbled_files_fail(tmp_path):
    code, figures = run(tmp_path / "none.gds")
    assert code != 0 and not figures
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n")
    code, figures = run(garbled)
    assert code != 0 and not figures


def test_check_fails_on_a_broken_rule_only(cases):
    for name, broken in (("tie_far", True), ("tie_near", False)):
        result = subprocess.run([sys.executable, str(SCRIPT), "--check", str(cases[name][0])], capture_output=True, text=True)
        assert result.returncode == (2 if broken else 0), name


def check_currents(path):
    return subprocess.run([sys.executable, str(SCRIPT), "--check", "--currents", "--block", "cell_array", str(path)], capture_output=True, text=True)


@pytest.mark.parametrize("name", list(generator().CURRENT_CASES))
def test_current_density_names_each_fault(cases, name):
    path, faults = cases[name]
    result = check_currents(path)
    lines = [line for line in result.stderr.splitlines() if line.startswith("rules: current density: ")]
    assert len(lines) == len(faults), result.stderr
    for words, line in zip(faults, sorted(lines)):
        for word in words:
            assert word in line, line
    assert result.returncode == (2 if faults else 0), result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(figures["current_faults"]) == len(faults)
    assert int(figures["current_paths"]) > 40


@pytest.mark.parametrize("name", list(generator().UNJUDGED_CASES))
def test_current_density_fails_where_it_cannot_judge(cases, name):
    path, error = cases[name]
    result = check_currents(path)
    assert result.returncode == 1 and error in result.stderr and not result.stdout


def test_current_density_fails_on_missing_garbled_and_unlabelled_files(tmp_path, cases):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n")
    for path, words in ((tmp_path / "none.gds", "no such GDS file"), (garbled, "unreadable"),
                        (cases["tie_near"][0], "no labelled net")):
        result = check_currents(path)
        assert result.returncode == 1 and words in result.stderr and not result.stdout, path


def test_current_table_reads_the_process_specification():
    spec = importlib.util.spec_from_file_location("rules", SCRIPT)
    rules = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(rules)
    # section 2.15: 0.6 mA up to 0.3 um of Metal2, 2 mA/um above; 0.36 mA and 1 mA/um on Metal1
    assert rules.capacity_ma("metal2", 0.3) == pytest.approx(0.6)
    assert rules.capacity_ma("metal2", 2.6) == pytest.approx(5.2)
    assert rules.capacity_ma("metal1", 0.36) == pytest.approx(0.36)
    assert rules.capacity_ma("metal1", 1.0) == pytest.approx(1.0)
    assert rules.capacity_ma("topmetal1", 2.0) == pytest.approx(30.0)
    assert rules.required_width_um("metal2", 5.0, 0.001) == pytest.approx(2.5)
    assert rules.required_width_um("metal2", 0.27, 0.001) == pytest.approx(0.2)
    assert rules.required_width_um("metal1", 0.5, 0.001) == pytest.approx(0.5)
    assert rules.UNIT_MA * 255 == pytest.approx(4.28)
