import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from glassbias import wiring

ROOT = Path(__file__).parent.parent


def generator():
    spec = importlib.util.spec_from_file_location("make_wiring_cases", ROOT / "tests/cases/make_wiring_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "glassbias.wiring", *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT)


def figures(stdout):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in stdout.splitlines()) if value}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return generator().write_all(tmp_path_factory.mktemp("wiring"))


@pytest.mark.parametrize("name", list(generator().LAYOUTS))
def test_drop_of_each_unit_follows_the_sheet_and_cut_resistances(cases, name):
    path, unit_ua, expected = cases[name]
    result = wiring.drops(path, unit_ua)
    assert set(result) == set(expected)
    for label, drop_mv in expected.items():
        assert result[label] == pytest.approx(drop_mv, rel=1e-3), label


def test_worst_and_spread_follow_the_far_unit_in_both_orders(cases):
    for name, far in (("near_and_far", "c01"), ("far_and_near", "c00")):
        path, unit_ua, _ = cases[name]
        result = run("drop", path, "--unit-ua", unit_ua)
        # a spread of 2.2 mV is over the 1 mV limit
        assert result.returncode == 2, result.stderr
        values = figures(result.stdout)
        assert values["worst_drop_mv"] == pytest.approx(32.6, rel=1e-3)
        assert values["least_drop_mv"] == pytest.approx(30.4, rel=1e-3)
        assert values["spread_mv"] == pytest.approx(2.2, rel=1e-2)
        row = next(line for line in result.stdout.splitlines() if line.startswith("r00"))
        assert row.split()[1 + int(far[1:])] == "32.600"


def test_small_spread_passes(cases):
    path, _, _ = cases["near_and_far"]
    result = run("drop", path, "--unit-ua", 100)
    assert result.returncode == 0 and figures(result.stdout)["spread_mv"] == pytest.approx(0.22, rel=1e-2)


@pytest.mark.parametrize("name", list(generator().BROKEN_LAYOUTS))
def test_a_layout_that_cannot_be_solved_fails(cases, name):
    path, error = cases[name]
    result = run("drop", path)
    assert result.returncode == 1 and error in result.stderr and not result.stdout


def test_missing_and_garbled_layouts_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n")
    for path, words in ((tmp_path / "none.gds", "no such GDS file"), (garbled, "unreadable")):
        result = run("drop", path)
        assert result.returncode == 1 and words in result.stderr and not result.stdout


@pytest.mark.parametrize("name", list(generator().SWEEPS))
def test_compare_gives_the_differences_and_judges_them(cases, name):
    plain, wired, (dnl, inl, full_scale), within = cases[name]
    result = run("compare", plain, wired)
    assert result.returncode == (0 if within else 2), result.stderr
    values = figures(result.stdout)
    assert values["difference_dnl_lsb"] == pytest.approx(dnl, abs=2e-4)
    assert values["difference_inl_lsb"] == pytest.approx(inl, abs=2e-4)
    assert values["difference_full_scale_pct"] == pytest.approx(full_scale, abs=2e-4)
    assert values["capacitance_full_scale_ma"] == pytest.approx(
        255 * 15.6e-3 * (1 + (0.08 / 255 if name == "dnl_down" else 0)), abs=1e-4)


def test_compare_fails_on_a_missing_or_garbled_sweep(cases, tmp_path):
    plain = cases["alike"][0]
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(plain.read_text()[:5000] + "\nnot numbers\n")
    for path in (tmp_path / "none.dat", garbled):
        result = run("compare", plain, path)
        assert result.returncode == 1 and not result.stdout, path
