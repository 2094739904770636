import importlib.util
import math
from pathlib import Path

import pytest

from glassbias import gradient

ROOT = Path(__file__).parent.parent


def drawn():
    spec = importlib.util.spec_from_file_location("cell_array_layout", ROOT / "layout" / "cell_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_step_at_known_places():
    assert gradient.threshold_step_mv(1, 1, 15, 3, 30) == pytest.approx(10.5)
    assert gradient.threshold_step_mv(-1, -1, 15, 3, 30) == pytest.approx(-4.5)
    assert gradient.threshold_step_mv(0, 0, 15, 3, 30) == 0
    # along the rows alone at 0 degrees, half the corner to corner rise
    assert gradient.threshold_step_mv(1, 0, 15, 0, 0) == pytest.approx(7.5)
    assert gradient.threshold_step_mv(0, 1, 15, 0, 90) == pytest.approx(7.5)


def test_step_tells_the_axes_apart():
    along = 15 * (math.cos(math.radians(30)) - math.sin(math.radians(30))) / (2 * (math.cos(math.radians(30)) + math.sin(math.radians(30))))
    assert gradient.threshold_step_mv(1, -1, 15, 3, 30) == pytest.approx(3 + along)
    assert gradient.threshold_step_mv(-1, 1, 15, 3, 30) == pytest.approx(3 - along)


def test_normalise_puts_outermost_centres_at_one():
    units = [gradient.Unit("a", 10.0, 5.0, "u00"), gradient.Unit("b", 40.0, 5.0, "u00"), gradient.Unit("c", 25.0, 65.0, "u01")]
    places = gradient.normalise(units)
    assert places["a"] == pytest.approx((-1, -1))
    assert places["b"] == pytest.approx((1, -1))
    assert places["c"] == pytest.approx((0, 1))


def test_normalise_refuses_a_line_of_units():
    with pytest.raises(gradient.GradientError, match="every unit lies at y"):
        gradient.normalise([gradient.Unit("a", 0.0, 1.0, "u00"), gradient.Unit("b", 3.0, 1.0, "u00")])


@pytest.mark.parametrize("steps, worst", [({"a": 2.0, "b": -7.0}, 7.0), ({"a": -7.0, "b": 2.0}, 7.0), ({"a": 5.0, "b": -1.0}, 5.0)])
def test_largest_step_in_both_orders(steps, worst):
    assert gradient.largest_step(steps) == worst


def two_units(tmp_path, second_track_label="d_b2"):
    """Two drawn units, on the drain tracks of u01 and of b2"""
    layout = drawn()
    drawing = layout.Drawing()
    for column, (slot, name) in enumerate(((1, "d_u01"), (2, second_track_label))):
        x, y = layout.unit_origin(column, 1)
        layout.unit(drawing, x, y, "unit")
        drawing.via(1, x + layout.DRAIN_X, y + layout.TRACK_Y[slot])
        drawing.label(1, f"unit_r00c{column:02d}", x + layout.MID_X, y + layout.ACTIVE_H / 2)
        centre = y + layout.TRACK_Y[slot]
        drawing.box(layout.METAL[2], -1.0, centre - 0.1, 8.0, centre + 0.1)
        if name:
            drawing.label(2, name, -0.8, centre)
    path = tmp_path / "two.gds"
    drawing.layout.write(str(path))
    return layout, path


def test_units_read_from_a_drawing(tmp_path):
    layout, path = two_units(tmp_path)
    units = sorted(gradient.read_units(path), key=lambda unit: unit.label)
    assert [unit.cell for unit in units] == ["u01", "b2"]
    gate_x = sum(layout.SOURCE_GATE) / 2
    assert units[0].x == pytest.approx(gate_x)
    assert units[1].x == pytest.approx(layout.PITCH_X + gate_x)
    assert units[0].y == pytest.approx(layout.PITCH_Y + layout.ACTIVE_H / 2)


def test_drain_on_an_unlabelled_track_fails(tmp_path):
    _, path = two_units(tmp_path, second_track_label="")
    with pytest.raises(gradient.GradientError, match="unit_r00c01: drain joins 0"):
        gradient.read_units(path)


def test_missing_and_garbled_layouts_fail(tmp_path):
    with pytest.raises(gradient.GradientError):
        gradient.read_units(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a GDS stream\n")
    with pytest.raises(gradient.GradientError):
        gradient.read_units(garbled)


NETLIST = """.subckt cell_array vdda vss vbp vbc ioutp ioutn
X0 unit_r00c00 vbp vdda vdda sg13_hv_pmos ad=0.5p w=2.7u l=0.9u pre_layout=0
X1 d_u01 vbc unit_r00c00 vdda sg13_hv_pmos w=2.7u l=0.5u pre_layout=0
X2 vdda vbp xr00c01_mid vdda sg13_hv_pmos w=2.7u l=0.9u pre_layout=0
X3 xr00c01_mid vbc d_b2 vdda sg13_hv_pmos w=2.7u l=0.5u pre_layout=0
X4 vdda vdda vdda vdda sg13_hv_pmos w=2.7u l=0.9u pre_layout=0
X5 ioutp swp1 d_u01 vdda sg13_hv_pmos w=12u l=0.45u pre_layout=0
.ends cell_array""".split("\n")
UNITS = [gradient.Unit("unit_r00c00", 0.79, 5.75, "u01"), gradient.Unit("unit_r00c01", 3.79, 5.75, "b2")]


def test_sources_matched_by_label_and_by_cell():
    sources, cascodes = gradient.read_devices(NETLIST)
    assert [device.name for device in sources] == ["X0", "X2"]
    assert [device.name for device in cascodes] == ["X1", "X3"]
    matched = gradient.match(UNITS, sources, cascodes)
    assert {index: unit.label for index, unit in matched.items()} == {1: "unit_r00c00", 3: "unit_r00c01"}


def test_unit_on_another_cell_than_drawn_fails():
    units = [gradient.Unit("unit_r00c00", 0.79, 5.75, "b2"), gradient.Unit("unit_r00c01", 3.79, 5.75, "u01")]
    sources, cascodes = gradient.read_devices(NETLIST)
    with pytest.raises(gradient.GradientError):
        gradient.match(units, sources, cascodes)


def test_stress_puts_the_gate_above_vbp():
    sources, cascodes = gradient.read_devices(NETLIST)
    matched = gradient.match(UNITS, sources, cascodes)
    lines = gradient.stress(NETLIST, matched, {"unit_r00c00": 10.5, "unit_r00c01": -4.5})
    assert lines[1].split("\n")[0].split()[:4] == ["X0", "unit_r00c00", "gradient_unit_r00c00", "vdda"]
    # positive node first: v(gate) - v(vbp) = dV
    assert lines[1].split("\n")[1] == "VGRADIENT_unit_r00c00 gradient_unit_r00c00 vbp 0.0105"
    assert lines[3].split("\n")[1] == "VGRADIENT_unit_r00c01 gradient_unit_r00c01 vbp -0.0045"
    assert lines[5] == NETLIST[5]


def test_netlist_without_readable_length_fails():
    with pytest.raises(gradient.GradientError, match="no readable l="):
        gradient.read_devices(["X0 a vbp vdda vdda sg13_hv_pmos w=2.7u"])


def test_drawn_devices_read_at_their_gates(tmp_path):
    layout, path = two_units(tmp_path)
    drawn = gradient.read_drawn(path)
    sources = sorted((device for device in drawn if device.l_um == pytest.approx(0.9)), key=lambda device: device.x)
    assert len(sources) == 2
    # the bare units have no well or thick oxide, so their model is not checked here
    assert [device.w_um for device in sources] == pytest.approx([2.7, 2.7])
    gate_x = sum(layout.SOURCE_GATE) / 2
    assert [device.x for device in sources] == pytest.approx([gate_x, layout.PITCH_X + gate_x])
    # the internal node of the first unit carries its label
    assert "unit_r00c00" in sources[0].ends


FLAT = """X0 copy_low iref vss vss sg13_hv_nmos w=4u l=4u pre_layout=0
X1 input_tail iref vss vss sg13_hv_nmos w=4u l=4u pre_layout=0
X2 vss iref copy_low vss sg13_hv_nmos w=4u l=4000n pre_layout=0
X3 ref_top ref1 vss rppd w=6u l=18.23u pre_layout=0
X4 fs_sense first_minus tail vdda sg13_hv_pmos w=20u l=0.5u""".split("\n")


def drawn_device(model, gate, ends, x, y=0.0, w=4.0, l=4.0):
    return gradient.Drawn(model, w, l, gate, frozenset(ends), x, y)


def test_flat_lines_read_for_mos_and_rppd():
    flat = gradient.read_flat(FLAT)
    assert [device.name for device in flat] == ["X0", "X1", "X2", "X3", "X4"]
    assert flat[2].l_um == pytest.approx(4.0) and flat[2].ends == frozenset(("vss", "copy_low"))
    assert flat[3].model == "rppd" and flat[3].gate == "" and flat[3].ends == frozenset(("ref_top", "ref1"))
    assert flat[4].gate == "first_minus"


def test_pair_by_nets_and_counts():
    drawn = [drawn_device("sg13_hv_nmos", "iref", ("copy_low", "vss"), x) for x in (1.0, 9.0)]
    drawn.append(drawn_device("sg13_hv_nmos", "iref", ("input_tail", "vss"), 5.0))
    pairs = gradient.pair(drawn, gradient.read_flat(FLAT), lambda device: device.model == "sg13_hv_nmos")
    assert [(flat.name, place.x) for flat, place in pairs] == [("X0", 1.0), ("X1", 5.0), ("X2", 9.0)]
    with pytest.raises(gradient.GradientError, match="2 netlist and 1 drawn"):
        gradient.pair(drawn[1:], gradient.read_flat(FLAT), lambda device: device.model == "sg13_hv_nmos")


def test_places_scaled_to_one():
    devices = [drawn_device("rppd", "", ("a", "b"), x, y) for x, y in ((0.0, 2.0), (10.0, 2.0), (5.0, 6.0))]
    places = gradient.scaled_places(devices)
    assert [value for place in places for value in place] == pytest.approx([-1, -1, 1, -1, 0, 1])


def test_threshold_stress_signs_and_length_scaling():
    flat = gradient.read_flat(FLAT)
    nmos = (flat[0], None)
    pmos = (flat[4], None)
    lines = gradient.stress_threshold(FLAT, [nmos, pmos], [2.0, 3.0])
    # the NMOS gate 2 mV under iref, the PMOS gate 3 mV over first_minus
    assert lines[0].split("\n") == ["X0 copy_low gradient_0 vss vss sg13_hv_nmos w=4u l=4u pre_layout=0", "VGRADIENT_0 gradient_0 iref -0.002"]
    assert lines[4].split("\n")[1] == "VGRADIENT_1 gradient_1 first_minus 0.003"
    scaled = gradient.stress_length(FLAT, [(flat[3], None)], [1.0])
    assert scaled[3] == "X3 ref_top ref1 vss rppd w=6u l=18.4123u pre_layout=0"
    with pytest.raises(gradient.GradientError):
        gradient.stress_length(FLAT, [nmos], [1.0])


def test_places_of_one_row_lie_at_zero_across_it():
    devices = [drawn_device("rppd", "", ("a", "b"), x, 3.0) for x in (0.0, 5.0, 10.0)]
    places = gradient.scaled_places(devices)
    assert [value for place in places for value in place] == pytest.approx([-1, 0, 0, 0, 1, 0])
    with pytest.raises(gradient.GradientError, match="one place"):
        gradient.scaled_places([drawn_device("rppd", "", ("a", "b"), 1.0, 1.0)] * 2)
