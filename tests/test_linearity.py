from pathlib import Path

import pytest

from glassbias import linearity

CASES = Path(__file__).parent / "cases"
LSB = 3.921568e-6


def ideal():
    return [code * LSB for code in range(256)]


def test_planted_step_gives_its_dnl_at_its_code():
    outputs = linearity.read_sweep(CASES / "sweep_step_at_100.txt")
    dnl, inl = linearity.dnl_inl(outputs[0])
    # endpoint LSB grows by 0.5/255, so the step reads 1.5/(1 + 0.5/255) - 1
    assert dnl[99] == pytest.approx(0.497, abs=0.001)
    assert linearity.worst(dnl) == (pytest.approx(0.497, abs=0.001), 99)
    assert linearity.figures(outputs)["dnl_lsb"] == pytest.approx(0.497, abs=0.001)
    assert linearity.figures(outputs)["monotonic"] == 1


def test_endpoint_inl_of_a_bow():
    currents = [(code + 0.8 * (1 - ((code - 127.5) / 127.5) ** 2)) * LSB for code in range(256)]
    dnl, inl = linearity.dnl_inl(currents)
    assert inl[0] == 0 and inl[255] == pytest.approx(0, abs=1e-9)
    assert linearity.worst(inl)[0] == pytest.approx(0.8, abs=0.001)


@pytest.mark.parametrize("low, high", [(0.3, -0.45), (-0.45, 0.3)])
def test_unequal_errors_in_both_orders(low, high):
    currents = ideal()
    currents[50] += low * LSB
    currents[200] += high * LSB
    dnl, inl = linearity.dnl_inl(currents)
    larger_code = 50 if abs(low) > abs(high) else 200
    assert linearity.worst(inl) == (pytest.approx(0.45, abs=1e-6), larger_code)
    assert linearity.worst(dnl) == (pytest.approx(0.45, abs=1e-6), larger_code - 1)
    assert linearity.figures([currents])["inl_lsb"] == pytest.approx(0.45, abs=1e-6)


def test_worst_picks_larger_magnitude_in_both_orders():
    assert linearity.worst([0.2, -0.5, 0.1]) == (0.5, 1)
    assert linearity.worst([-0.5, 0.2, 0.1]) == (0.5, 0)
    assert linearity.worst([0.1, 0.2, -0.5]) == (0.5, 2)


def test_falling_output_and_a_missing_step():
    currents = ideal()
    currents[128] = currents[127]
    result = linearity.figures([currents, [-current for current in ideal()]])
    assert result["monotonic"] == 0
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=0.01)


def test_truncated_sweep_fails():
    with pytest.raises(linearity.SweepError, match="200 codes"):
        linearity.read_sweep(CASES / "sweep_truncated.txt")


def test_garbled_sweep_fails():
    with pytest.raises(linearity.SweepError, match="not a row of numbers"):
        linearity.read_sweep(CASES / "sweep_garbled.txt")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(linearity.SweepError, match="no sweep file"):
        linearity.read_sweep(tmp_path / "absent.txt")
    assert linearity.main([str(tmp_path / "absent.txt")]) == 1


def test_quarter_code_rows_are_left_out(tmp_path):
    rows = []
    for step in range(4 * 255 + 1):
        code = step / 4
        current = (code + (0.3 if step % 4 else 0)) * LSB
        rows.append(f"{code:g} {current:.9e} {code:g} {-current:.9e}")
    (tmp_path / "quarter.txt").write_text("\n".join(rows) + "\n")
    outputs = linearity.read_sweep(tmp_path / "quarter.txt")
    assert len(outputs[0]) == 256
    assert linearity.figures(outputs)["dnl_lsb"] == pytest.approx(0, abs=1e-6)


def test_a_skipped_whole_code_fails(tmp_path):
    rows = [f"{step / 4:g} {step / 4 * LSB:.9e}" for step in range(4 * 255 + 1) if step != 400]
    (tmp_path / "skipped.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(linearity.SweepError, match="expected 100"):
        linearity.read_sweep(tmp_path / "skipped.txt")
