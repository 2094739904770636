import importlib.util
import re
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gradient_copy  # noqa: E402

from glassbias import gradient  # noqa: E402

# schematic instance of each kind in the drawn group
INSTANCES = {"I": "XMN0", "C": "XNC", "1": "XML1", "2": "XML2", "3": "XML3", "v": "XMC1", "w": "XMC2", "b": "XMB1"}


def layout():
    spec = importlib.util.spec_from_file_location("bias_mirror_layout", ROOT / "layout" / "bias_mirror.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def places(kind):
    rows = layout().read_placement()
    middle_row, middle_column = (len(rows) - 1) / 2, (len(rows[0]) - 1) / 2
    return [(column - middle_column, middle_row - row) for row, line in enumerate(rows)
            for column, each in enumerate(line) if each == kind]


def test_group_holds_each_unit_of_the_schematic():
    text = (ROOT / "spice" / "bias_mirror.spice").read_text()
    counts = Counter(kind for line in layout().read_placement() for kind in line)
    for kind, name in INSTANCES.items():
        found = re.search(rf"(?m)^{name} .* m=(\d+)", text)
        assert counts[kind] == int(found.group(1)), name
    assert set(counts) == set(INSTANCES) | {"D"}


def test_input_diode_and_copy_share_centroid_and_spread():
    diode, copy = places("I"), places("C")
    for power in ((1, 0), (0, 1), (2, 0), (0, 2), (1, 1)):
        moment = [sum(x ** power[0] * y ** power[1] for x, y in each) for each in (diode, copy)]
        assert moment[0] == pytest.approx(moment[1]), power
    assert sum(x for x, _ in diode) == 0 and sum(y for _, y in diode) == 0
    assert sorted(copy) == sorted((-x, -y) for x, y in diode)


@pytest.mark.parametrize("kind", ["1", "2", "3", "v", "b"])
def test_other_units_mirror_in_both_axes(kind):
    own = set(places(kind))
    assert own == {(-x, y) for x, y in own} == {(x, -y) for x, y in own}


def test_the_one_vbc_unit_sits_at_the_centre():
    assert places("w") == [(0, 0)]


def test_dummies_and_shorted_units_are_not_matched():
    flat = gradient.read_flat([
        "X0 input_tail iref vss vss sg13_hv_nmos w=4u l=4u",
        "X1 iref vbnc input_tail vss sg13_hv_nmos w=4u l=2u",
        "X2 vss vss vss vss sg13_hv_nmos w=4u l=4u",
        "X3 bias_p bias_p bias_p vss sg13_hv_nmos w=4u l=2u",
        "X4 vbp range_h leg_high_drain vss sg13_hv_nmos w=4u l=0.45u",
        "X5 vbnc bias_p vdda vdda sg13_hv_pmos w=4u l=2u",
    ])
    assert [device.name for device in flat if gradient_copy.matched(device)] == ["X0", "X1"]


def test_gradient_sources_follow_the_parameter():
    lines = ["X0 input_tail gradient_0 vss vss sg13_hv_nmos w=4u l=4u\nVGRADIENT_0 gradient_0 iref 0.0042", "X1 a b c d e"]
    assert gradient_copy.scaled_sources(lines) == [
        "X0 input_tail gradient_0 vss vss sg13_hv_nmos w=4u l=4u", "VGRADIENT_0 gradient_0 iref {gradient * 0.0042}", "X1 a b c d e"]


def test_currents_read_once_each():
    printed = "copy_gradient = 1.0002e-04\n\ncopy_flat = 1.0003e-04\n"
    assert gradient_copy.read_currents(printed) == {"copy_gradient": 1.0002e-04, "copy_flat": 1.0003e-04}
    with pytest.raises(ValueError, match="copy_flat printed 0 times"):
        gradient_copy.read_currents("copy_gradient = 1e-4\n")
    with pytest.raises(ValueError, match="copy_gradient printed 2 times"):
        gradient_copy.read_currents(printed + "copy_gradient = 1e-4\n")
