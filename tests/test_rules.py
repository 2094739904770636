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
