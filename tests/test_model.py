import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from glassbias import linearity, spectrum  # noqa: E402

VDD, VDDD = 3.3, 1.2
STEP_NS = 0.005


def grid(stop=model.STOP_NS):
    return [index * STEP_NS for index in range(int(stop / STEP_NS) + 1)]


def edge(times, at, low, high, width=0.1):
    """A smooth edge from low to high centred on at"""
    return [low + (high - low) / (1 + math.exp(min(-(time - at) / (width / 4), 500))) for time in times]


def clock(times):
    levels = [VDDD] * len(times)
    for fall, rise in zip(model.CLOCK_FALLS, model.CLOCK_RISES):
        levels = [level - a + b for level, a, b in zip(levels, edge(times, fall, 0, VDDD), edge(times, rise, 0, VDDD))]
    return levels


def gates(times, on, off):
    """p and n gates of a channel that steers onto IOUTP at on and back at off"""
    p = [VDD - a + b for a, b in zip(edge(times, on, 0, VDD), edge(times, off, 0, VDD))]
    n = [a - b for a, b in zip(edge(times, on, 0, VDD), edge(times, off, 0, VDD))]
    return p, n


def drivers(times, switching):
    columns = {"v(dclk)": clock(times)}
    for cell, (on, off) in enumerate(switching):
        columns[f"v(swp{cell})"], columns[f"v(swn{cell})"] = gates(times, on, off)
    return columns


def test_crossings_and_integral_of_a_ramp():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 4.0, 0.0]
    assert model.crossings(times, values, 1.0) == [(0.5, 1), (2.75, -1)]
    assert model.crossing(times, values, 1.0, -1, 0, 3) == pytest.approx(2.75)
    assert model.crossing(times, values, 5.0, 1, 0, 3) is None
    # triangle area 1 + 3 + 2, and a part of the first segment
    assert model.integral(times, values, 0, 3) == pytest.approx(6.0)
    assert model.integral(times, values, 0.5, 1.0) == pytest.approx(0.75)


def test_delays_and_a_channel_on_the_falling_edge():
    times = grid()
    delays = [0.8 + 0.01 * cell for cell in range(model.CELLS)]
    switching = [(model.CLOCK_RISES[0] + delay, model.CLOCK_RISES[1] + delay + 0.05) for delay in delays]
    switching[7] = (model.CLOCK_FALLS[0] + 0.9, model.CLOCK_FALLS[1] + 0.95)
    columns = drivers(times, switching)
    edges = model.clock_edges(times, columns["v(dclk)"], VDDD)
    assert edges["rise_on"] == pytest.approx(model.CLOCK_RISES[0], abs=1e-3)
    channels = model.channel_delays(times, columns, edges, VDD)
    assert [channel["phase"] for channel in channels] == [int(cell == 7) for cell in range(model.CELLS)]
    assert channels[7]["delay_on"] == pytest.approx(0.9, abs=2e-3)
    assert channels[7]["delay_off"] == pytest.approx(0.95, abs=2e-3)
    assert channels[3]["delay_on"] == pytest.approx(0.83, abs=2e-3)
    assert channels[3]["delay_off"] == pytest.approx(0.88, abs=2e-3)


def test_a_channel_that_never_switches_fails():
    times = grid()
    switching = [(model.CLOCK_RISES[0] + 0.8, model.CLOCK_RISES[1] + 0.8)] * model.CELLS
    columns = drivers(times, switching)
    columns["v(swp5)"] = [VDD] * len(times)
    columns["v(swn5)"] = [0.0] * len(times)
    edges = model.clock_edges(times, columns["v(dclk)"], VDDD)
    with pytest.raises(model.BenchError, match="channel 5 did not switch"):
        model.channel_delays(times, columns, edges, VDD)


def step_outputs(times, up, down, swing, pole, glitch_on, glitch_off, glitch_time=0.05):
    """IOUTP and IOUTN of a full-scale step up at up and down at down, in mA"""
    def response(time, start):
        return 0.0 if time < start else 1 - math.exp(-(time - start) / pole)

    def pulse(time, start, charge):
        # an alpha pulse, which starts from zero, holds the charge
        return 0.0 if time < start else charge * (time - start) / glitch_time ** 2 * math.exp(-(time - start) / glitch_time)

    ioutp = [swing * (response(time, up) - response(time, down)) - pulse(time, up, glitch_on) + pulse(time, down, glitch_off)
             for time in times]
    ioutn = [swing * (1 - response(time, up) + response(time, down)) + pulse(time, up, glitch_off) - pulse(time, down, glitch_on)
             for time in times]
    return [ioutp, ioutn]


@pytest.mark.parametrize("glitch_on, glitch_off", [(0.02, 0.05), (0.05, 0.02)])
def test_step_glitch_charges_in_both_orders(glitch_on, glitch_off):
    times = grid()
    up, down = model.CLOCK_RISES[0] + 0.8, model.CLOCK_RISES[1] + 0.8
    outputs = step_outputs(times, up, down, 1.0, 0.1, glitch_on, glitch_off)
    edges = {"rise_on": model.CLOCK_RISES[0], "rise_off": model.CLOCK_RISES[1], "fall_off": model.CLOCK_FALLS[1]}
    channels = [{"on": up, "off": down}] * model.CELLS
    result = model.step_response(times, outputs, edges, channels)
    # the pole's share cancels in the difference, which is what makes distortion
    assert result["glitch_off_pc"] - result["glitch_on_pc"] == pytest.approx(glitch_off - glitch_on, abs=1e-3)
    assert result["full_scale_ma"] == pytest.approx(1.0, abs=1e-4)


def test_step_pole_without_glitch():
    times = grid()
    up, down = model.CLOCK_RISES[0] + 0.8, model.CLOCK_RISES[1] + 0.8
    outputs = step_outputs(times, up, down, 4.0, 0.12, 0.0, 0.0)
    edges = {"rise_on": model.CLOCK_RISES[0], "rise_off": model.CLOCK_RISES[1], "fall_off": model.CLOCK_FALLS[1]}
    result = model.step_response(times, outputs, edges, [{"on": up, "off": down}] * model.CELLS)
    assert result["pole_ns"] == pytest.approx(0.12, rel=0.01)
    assert result["glitch_on_pc"] == pytest.approx(0.0, abs=2e-3)
    assert result["glitch_off_pc"] == pytest.approx(0.0, abs=2e-3)


def test_a_step_that_falls_fails():
    times = grid()
    up, down = model.CLOCK_RISES[0] + 0.8, model.CLOCK_RISES[1] + 0.8
    ioutp, ioutn = step_outputs(times, up, down, 1.0, 0.1, 0.0, 0.0)
    edges = {"rise_on": model.CLOCK_RISES[0], "rise_off": model.CLOCK_RISES[1], "fall_off": model.CLOCK_FALLS[1]}
    with pytest.raises(model.BenchError, match="did not step"):
        model.step_response(times, [ioutn, ioutp], edges, [{"on": up, "off": down}] * model.CELLS)


def test_static_sweep_file_must_be_whole(tmp_path):
    rows = [f"{code} {code / 255:.6e} {1 - code / 255:.6e}" for code in range(256)]
    (tmp_path / "whole.txt").write_text("\n".join(rows) + "\n")
    assert model.read_static(tmp_path / "whole.txt")[0][255] == pytest.approx(1.0)
    (tmp_path / "short.txt").write_text("\n".join(rows[:200]) + "\n")
    with pytest.raises(model.BenchError, match="expected codes"):
        model.read_static(tmp_path / "short.txt")
    rows[9] = "9 0.03x 0.9"
    (tmp_path / "garbled.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(model.BenchError, match="could not convert"):
        model.read_static(tmp_path / "garbled.txt")
    with pytest.raises(model.BenchError, match="no static sweep"):
        model.read_static(tmp_path / "absent.txt")


# The model itself in Icarus, on the views of make views

def nominal_rows():
    rows = [("fs_error_pct", 0, 0.0), ("trim_step_pct", 0, 0.5), ("conductance_ms", 0, 0.0), ("pole_ns", 0, 0.1),
            ("glitch_ns", 0, 0.1), ("glitch_on_pc", 0, 0.0), ("glitch_off_pc", 0, 0.0)]
    for cell in range(model.CELLS):
        rows += [("cell_ma", cell, model.UNITS[cell] / 255), ("delay_on_ns", cell, 1.0), ("delay_off_ns", cell, 1.0),
                 ("falling_phase", cell, 0), ("glitch_share", cell, model.UNITS[cell] / 255)]
    return rows


def simulate(folder, rows):
    model.write_parameters(folder / "parameters.txt", rows)
    model.run_model(folder, 1.0)
    static = model.read_static(folder / "model_static.txt")
    lsb = (static[0][-1] - static[0][0]) / 255
    _, dynamic = spectrum.figures(spectrum.read_record(folder / "model_record.txt"), spectrum.CYCLES, lsb)
    return static, dynamic


def test_ideal_model_gives_the_quantized_sine(tmp_path):
    static, dynamic = simulate(tmp_path, nominal_rows())
    # Each period holds a share (delay + pole) / period of the code before, an FIR filter on the codes.
    codes = model.sine_codes()
    share = (1.0 + 0.1) / model.PERIOD_NS
    filtered = [(1 - share) * codes[index] + share * codes[index - 1] for index in range(len(codes))]
    ideal = spectrum.fft_figures(filtered, spectrum.CYCLES)
    assert linearity.figures(static)["inl_lsb"] < 1e-3
    assert static[0][255] == pytest.approx(1.0, rel=1e-6)
    assert dynamic["sfdr_dbc"] == pytest.approx(ideal["sfdr_dbc"], abs=0.05)
    assert dynamic["sndr_db"] == pytest.approx(ideal["sndr_db"], abs=0.05)


def test_heavy_cell_and_early_channel(tmp_path):
    rows = nominal_rows()
    # unary channel 4 one unit heavy, and channel 9 latched on the falling edge
    rows = [(name, index, 17 / 255 if (name, index) == ("cell_ma", 4) else value) for name, index, value in rows]
    rows = [(name, index, 1 if (name, index) == ("falling_phase", 9) else value) for name, index, value in rows]
    static, dynamic = simulate(tmp_path, rows)

    weights = [17 if cell == 4 else units for cell, units in enumerate(model.UNITS)]
    sequence = [int(line.split("=")[1]) for line in (ROOT / "build/spice/centroid.spice").read_text().splitlines()
                if line.startswith(".param centroid_rank")]
    expected = []
    for code in range(256):
        on = [cell for cell in range(model.UNARY) if code >> 4 > sequence[cell]]
        on += [model.UNARY + bit for bit in range(4) if code >> bit & 1]
        expected.append(sum(weights[cell] for cell in on))
    assert linearity.figures(static)["inl_lsb"] == pytest.approx(linearity.figures([expected])["inl_lsb"], abs=1e-3)
    assert linearity.figures(static)["inl_lsb"] > 0.4
    assert dynamic["sfdr_dbc"] < 52


def test_garbled_parameter_file_fails(tmp_path):
    (tmp_path / "parameters.txt").write_text("cell_ma 0 0.06\npole_ns zero 0.1\n")
    with pytest.raises(model.BenchError, match="vvp failed"):
        model.run_model(tmp_path, 1.0)


def test_step_charges_stop_at_the_next_clock_edge():
    # one sixteenth of the step leaves at the falling edge, as from a channel latched on that edge
    times = grid()
    up, down, early = model.CLOCK_RISES[0] + 0.8, model.CLOCK_RISES[1] + 0.8, model.CLOCK_FALLS[1] + 0.9

    def response(time, start, pole=0.1):
        return 0.0 if time < start else 1 - math.exp(-(time - start) / pole)

    ioutp = [response(time, up) - response(time, early) / 16 - 15 / 16 * response(time, down) for time in times]
    ioutn = [1 - value for value in ioutp]
    edges = {"rise_on": model.CLOCK_RISES[0], "rise_off": model.CLOCK_RISES[1], "fall_off": model.CLOCK_FALLS[1]}
    result = model.step_response(times, [ioutp, ioutn], edges, [{"on": up, "off": down}] * model.CELLS)
    assert abs(result["glitch_on_pc"]) < 1e-3 and abs(result["glitch_off_pc"]) < 1e-3


# Major carry, the model against the transistors

def carry_waveform(up_dip, down_bump, lsb=1 / 255):
    """IOUTP of 127, 128, 127 latched at 0, 10 and 20 ns, in mA, with a triangle against each step

    Each triangle, 1 ns wide of height h and holding h / 2 pC, ends as the level steps.
    """
    times = [index * 0.01 for index in range(3001)]

    def triangle(time, start, height):
        return max(0.0, height * (1 - abs(time - start - 0.5) / 0.5))

    values = []
    for time in times:
        level = 127 * lsb if time < 11.2 or time >= 21.2 else 128 * lsb
        values.append(level - triangle(time, 10.2, up_dip) + triangle(time, 20.2, down_bump))
    return times, values


@pytest.mark.parametrize("up_dip, down_bump", [(0.02, 0.006), (0.006, 0.02)])
def test_carry_levels_and_charges_in_both_orders(up_dip, down_bump):
    times, ioutp = carry_waveform(up_dip, down_bump)
    up, down = model.carry_steps(times, ioutp, [0.0, 10.0, 20.0])
    assert up["level_ma"] == pytest.approx(128 / 255, abs=1e-9)
    assert down["level_ma"] == pytest.approx(127 / 255, abs=1e-9)
    assert up["charge_pc"] == pytest.approx(up_dip / 2, rel=1e-3)
    assert down["charge_pc"] == pytest.approx(down_bump / 2, rel=1e-3)


def test_carry_excursions_with_the_step_are_not_counted():
    # a dip on the falling step and a bump on the rising one go with the step
    times, ioutp = carry_waveform(-0.02, -0.02)
    up, down = model.carry_steps(times, ioutp, [0.0, 10.0, 20.0])
    assert up["charge_pc"] == pytest.approx(0.0, abs=1e-9)
    assert down["charge_pc"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_carry_comparison_takes_the_worst_step(order):
    lsb = 1 / 255
    transistor = [{"level_ma": 128 * lsb, "charge_pc": 0.1}, {"level_ma": 127 * lsb, "charge_pc": 0.002}]
    # 0.02 LSB and 0.6 of 0.03 pC on the first step, 0.04 LSB and 0.8 of the 0.01 pC floor on the second
    ours = [{"level_ma": 128.02 * lsb, "charge_pc": 0.118}, {"level_ma": 126.96 * lsb, "charge_pc": 0.010}]
    level, charge = model.carry_comparison([transistor[index] for index in order], [ours[index] for index in order], lsb)
    assert level == pytest.approx(0.04, abs=1e-9)
    assert charge == pytest.approx(0.8, abs=1e-9)
    level, charge = model.carry_comparison(transistor, [ours[0], {"level_ma": 127 * lsb, "charge_pc": -0.02}], lsb)
    assert charge == pytest.approx(2.2, abs=1e-9)


def test_carry_waveform_file_must_be_whole(tmp_path):
    times, ioutp = carry_waveform(0.02, 0.0)
    rows = [f"{time:.4f} {value:.12e} {1 - value:.12e}" for time, value in zip(times, ioutp)]
    (tmp_path / "whole.txt").write_text("\n".join(rows) + "\n")
    assert len(model.read_carry(tmp_path / "whole.txt")[0]) == len(times)
    (tmp_path / "short.txt").write_text("\n".join(rows[:2000]) + "\n")
    with pytest.raises(model.BenchError, match="does not span"):
        model.read_carry(tmp_path / "short.txt")
    rows[99] = "0.9900 5.0e-0x 0.5"
    (tmp_path / "garbled.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(model.BenchError, match="could not convert"):
        model.read_carry(tmp_path / "garbled.txt")
    with pytest.raises(model.BenchError, match="no carry waveform"):
        model.read_carry(tmp_path / "absent.txt")


@pytest.mark.parametrize("late", ["on", "off"])
def test_model_carry_charge_of_a_late_unary_channel(tmp_path, late):
    # the binary cells leave (or arrive) 1 ns before unary channel 0 arrives (or leaves),
    # so IOUTP runs 15 LSB against the step for 1 ns, less a few pole times
    rows = [(name, index, 0.01 if name in ("pole_ns", "glitch_ns") else value) for name, index, value in nominal_rows()]
    early, slow = ("delay_off_ns", "delay_on_ns") if late == "on" else ("delay_on_ns", "delay_off_ns")
    rows = [(name, index, 0.5 if (name == early and index >= model.UNARY) else 1.5 if (name, index) == (slow, 0) else value)
            for name, index, value in rows]
    model.write_parameters(tmp_path / "parameters.txt", rows)
    model.run_model(tmp_path, 1.0)
    times, ioutp = model.read_carry(tmp_path / "model_carry.txt")
    up, down = model.carry_steps(times, ioutp, [0.0, 10.0, 20.0])
    against, other = (up, down) if late == "on" else (down, up)
    assert against["charge_pc"] == pytest.approx(15 / 255 * 1.0, rel=0.01)
    assert other["charge_pc"] == pytest.approx(0.0, abs=1e-6)
    assert up["level_ma"] == pytest.approx(128 / 255, rel=1e-6)
    assert down["level_ma"] == pytest.approx(127 / 255, rel=1e-6)


def ramp_gate(times, fall, fall_ns, rise, rise_ns):
    """IOUTP gate falling linearly from VDD over fall_ns and rising back over rise_ns"""
    def level(time):
        if time < fall:
            return VDD
        if time < fall + fall_ns:
            return VDD * (1 - (time - fall) / fall_ns)
        if time < rise:
            return 0.0
        return VDD * min((time - rise) / rise_ns, 1.0)
    return [level(time) for time in times]


def test_conduction_levels_of_a_slow_fall_and_a_fast_rise():
    times = grid()
    fall, rise = model.CLOCK_RISES[0] + 0.5, model.CLOCK_RISES[1] + 0.5
    columns = {"v(dclk)": clock(times)}
    for cell in range(model.CELLS):
        columns[f"v(swp{cell})"] = ramp_gate(times, fall, 1.0, rise, 0.2)
    # IOUTP takes the current 0.8 ns into the fall and drops it 0.05 ns into the rise
    ioutp = step_outputs(times, fall + 0.8, rise + 0.05, 1.0, 0.04, 0.0, 0.0)[0]
    edges = model.clock_edges(times, columns["v(dclk)"], VDDD)
    on, off = model.conduction_levels(times, columns, ioutp, edges, VDD, 0.04)
    assert on == pytest.approx(0.2 * VDD, abs=0.02)
    assert off == pytest.approx(0.25 * VDD, abs=0.02)
    channels = model.channel_delays(times, columns, edges, VDD, (on, off))
    assert channels[0]["delay_on"] == pytest.approx(fall + 0.8 - edges["rise_on"], abs=0.01)
    assert channels[0]["delay_off"] == pytest.approx(rise + 0.05 - edges["rise_off"], abs=0.01)


def test_conduction_levels_need_a_full_scale_step():
    times = grid()
    columns = {"v(dclk)": clock(times)}
    for cell in range(model.CELLS):
        columns[f"v(swp{cell})"] = ramp_gate(times, model.CLOCK_RISES[0] + 0.5, 1.0, model.CLOCK_RISES[1] + 0.5, 0.2)
    edges = model.clock_edges(times, columns["v(dclk)"], VDDD)
    with pytest.raises(model.BenchError, match="middle of the full-scale step"):
        model.conduction_levels(times, columns, [0.0] * len(times), edges, VDD, 0.04)


def test_conduction_levels_with_a_channel_on_the_falling_edge():
    times = grid()
    fall, rise = model.CLOCK_RISES[0] + 0.5, model.CLOCK_RISES[1] + 0.5
    columns = {"v(dclk)": clock(times)}
    for cell in range(model.CELLS):
        columns[f"v(swp{cell})"] = ramp_gate(times, fall, 1.0, rise, 0.2)
    columns["v(swp7)"] = ramp_gate(times, model.CLOCK_FALLS[0] + 0.5, 1.0, model.CLOCK_FALLS[1] + 0.5, 0.2)
    ioutp = step_outputs(times, fall + 0.8, rise + 0.05, 1.0, 0.04, 0.0, 0.0)[0]
    edges = model.clock_edges(times, columns["v(dclk)"], VDDD)
    on, off = model.conduction_levels(times, columns, ioutp, edges, VDD, 0.04)
    assert on == pytest.approx(0.2 * VDD, abs=0.02)
    assert off == pytest.approx(0.25 * VDD, abs=0.02)
    channels = model.channel_delays(times, columns, edges, VDD, (on, off))
    assert channels[7]["phase"] == 1
