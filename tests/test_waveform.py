import pytest

from glassbias import stimulus, waveform

LSB = 1e-3 / 255


def record(codes, level=lambda code: code * LSB, settle_ns=1.0, errors=None):
    """Ideal DAC outputs that reach each code settle_ns after its latching edge."""
    errors = errors or {}
    cycles = stimulus.schedule(codes)
    times, positive, negative = [0.0], [0.0], [255 * LSB]
    for cycle, code in enumerate(cycles):
        edge = stimulus.latching_edge_ns(cycle) * 1e-9
        value = level(code) + errors.get(cycle, 0.0) * LSB
        for time in (edge + 0.05e-9, edge + settle_ns * 1e-9, edge + 9.99e-9):
            times.append(time)
            start = positive[-1] if time < edge + settle_ns * 1e-9 else value
            positive.append(start)
            negative.append(255 * LSB - start)
    return times, [positive, negative]


def test_ideal_function_record_has_no_code_error():
    codes = stimulus.function_codes()
    times, outputs = record(codes)
    assert waveform.code_errors(times, outputs, codes, 1e-3)[0] == 0


def test_planted_code_error_is_counted_on_both_outputs():
    codes = stimulus.function_codes()
    times, outputs = record(codes, errors={20: 0.8})
    errors, worst = waveform.code_errors(times, outputs, codes, 1e-3)
    assert errors == 2
    assert worst == pytest.approx(0.8, abs=0.01)


def test_half_full_scale_counts_every_cycle():
    codes = stimulus.function_codes()
    times, outputs = record(codes, level=lambda code: code * LSB / 2)
    outputs[1] = [value / 2 for value in outputs[1]]
    checked = len(stimulus.schedule(codes)) - stimulus.FIRST_CYCLE + 1
    assert waveform.code_errors(times, outputs, codes, 1e-3)[0] == 2 * checked


def test_settling_time_of_a_known_step():
    codes = stimulus.settling_codes()
    times, outputs = record(codes, settle_ns=3.0)
    assert waveform.settling_ns(times, outputs, codes) == pytest.approx(3.0 - 0.05, abs=0.06)


def test_settling_is_measured_from_the_latching_edge_not_the_data_edge():
    codes = stimulus.settling_codes()
    times, outputs = record(codes, settle_ns=6.0)
    assert waveform.settling_ns(times, outputs, codes) == pytest.approx(6.0 - 0.05, abs=0.06)


def test_mean_of_a_ramp():
    assert waveform.mean([0, 1, 2], [0, 1, 2], 0, 2) == pytest.approx(1.0)
    assert waveform.mean([0, 1, 2], [2, 1, 0], 0.5, 1.5) == pytest.approx(1.0)


def test_truncated_record_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("0 1e-3 0 0\n1e-9 1e-3 1e-9 0\n")
    times, outputs = waveform.read_columns(path, 2)
    with pytest.raises(waveform.WaveformError, match="outside the record"):
        waveform.code_errors(times, outputs, stimulus.function_codes(), 1e-3)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("0 1e-3 0 0\n1e-9 nonsense 1e-9 0\n")
    with pytest.raises(waveform.WaveformError, match="not a row of numbers"):
        waveform.read_columns(path, 2)
    assert waveform.main(["settling", str(tmp_path / "absent.dat")]) == 1


def step_record(codes, glitches, base_ns=0.4):
    """Ideal outputs that take 1 ns to reach each code, with a pulse against the step.

    glitches maps (output, cycle) to the peak of a trapezoid in amperes. It
    rises over a quarter of base_ns and holds for half of it.
    """
    cycles = stimulus.schedule(codes)
    times, outputs = [0.0], [[0.0], [255 * LSB]]
    for cycle, code in enumerate(cycles):
        edge = stimulus.latching_edge_ns(cycle) * 1e-9
        base = base_ns * 1e-9
        times += [edge, edge + base / 4, edge + base * 3 / 4, edge + base, edge + base + 1e-9, edge + 9.99e-9]
        for index, level in enumerate((code * LSB, (255 - code) * LSB)):
            start = outputs[index][-1]
            top = start - (1 if level > start else -1) * glitches.get((index, cycle), 0.0)
            outputs[index] += [start, top, top, start, level, level]
    return times, outputs


def test_reversed_charge_counts_only_the_part_above_zero():
    assert waveform.reversed_charge([0, 1, 2], [-1, 1, -1], 0, 2) == pytest.approx(0.5)
    assert waveform.reversed_charge([0, 1, 2], [1, -3, 1], 0, 2) == pytest.approx(0.25)


UP = stimulus.FIRST_CYCLE + 4
DOWN = stimulus.FIRST_CYCLE + 8


def test_glitch_of_a_known_trapezoid():
    codes = stimulus.settling_codes()
    times, outputs = step_record(codes, {(0, UP): 0.75e-3})
    charge, peak, where = waveform.glitch(times, outputs, codes)
    assert charge * 1e12 == pytest.approx(0.225, rel=0.02)
    assert peak * 1e3 == pytest.approx(0.75, rel=0.01)
    assert where == "ioutp, code 0 to 255"


def test_excursion_along_the_step_is_no_glitch():
    codes = stimulus.settling_codes()
    times, outputs = step_record(codes, {(0, UP): -0.75e-3, (1, DOWN): -0.5e-3})
    charge, peak, _ = waveform.glitch(times, outputs, codes)
    assert charge < 1e-18
    assert peak < 1e-9


@pytest.mark.parametrize("first, second", [((0, UP), (1, DOWN)), ((1, DOWN), (0, UP))])
def test_worst_glitch_in_both_orders(first, second):
    codes = stimulus.settling_codes()
    times, outputs = step_record(codes, {first: 0.3e-3, second: 0.6e-3})
    charge, peak, where = waveform.glitch(times, outputs, codes)
    assert charge * 1e12 == pytest.approx(0.18, rel=0.02)
    assert peak * 1e3 == pytest.approx(0.6, rel=0.01)
    assert where == ("ioutn, code 255 to 0" if second == (1, DOWN) else "ioutp, code 0 to 255")


def test_sequence_without_a_full_scale_step_fails():
    codes = [0] * 4 + [128] * 4
    times, outputs = step_record(codes, {})
    with pytest.raises(waveform.WaveformError, match="no full-scale step"):
        waveform.glitch(times, outputs, codes)


def test_garbled_settling_record_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("0 0 0 1e-3\n1e-9 0 1e-9\n")
    assert waveform.main(["settling", str(path)]) == 1


def overshoot_record(codes, peaks):
    """Ideal outputs that reach each code in 1 ns, then pass it by a pulse of peaks[(output, cycle)] amperes."""
    cycles = stimulus.schedule(codes)
    times, outputs = [0.0], [[0.0], [255 * LSB]]
    for cycle, code in enumerate(cycles):
        edge = stimulus.latching_edge_ns(cycle) * 1e-9
        times += [edge, edge + 1e-9, edge + 1.5e-9, edge + 2e-9, edge + 9.99e-9]
        for index, level in enumerate((code * LSB, (255 - code) * LSB)):
            start = outputs[index][-1]
            top = level + (1 if level > start else -1) * peaks.get((index, cycle), 0.0)
            outputs[index] += [start, level, top, level, level]
    return times, outputs


def test_overshoot_of_a_known_pulse():
    codes = stimulus.settling_codes()
    times, outputs = overshoot_record(codes, {(0, UP): 0.43e-3})
    up, down = waveform.overshoot(times, outputs, codes)
    assert up == pytest.approx(43.0, abs=0.1)
    assert down == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [((0, UP), (1, UP)), ((1, UP), (0, UP))])
def test_worst_overshoot_of_the_two_outputs_in_both_orders(first, second):
    codes = stimulus.settling_codes()
    times, outputs = overshoot_record(codes, {first: 0.1e-3, second: 0.24e-3, (1, DOWN): 0.05e-3})
    up, down = waveform.overshoot(times, outputs, codes)
    assert up == pytest.approx(24.0, abs=0.1)
    assert down == pytest.approx(5.0, abs=0.1)


def test_glitch_against_the_step_is_no_overshoot():
    codes = stimulus.settling_codes()
    times, outputs = step_record(codes, {(0, UP): 0.75e-3, (1, DOWN): 0.5e-3})
    up, down = waveform.overshoot(times, outputs, codes)
    assert up < 1e-6 and down < 1e-6


def test_overshoot_needs_both_full_scale_steps():
    codes = [0] * 4 + [255] * 4
    times, outputs = overshoot_record(codes, {})
    with pytest.raises(waveform.WaveformError, match="step up and one down"):
        waveform.overshoot(times, outputs, codes)
