import math
from pathlib import Path

import pytest

from glassbias import spectrum

CASES = Path(__file__).parent / "cases"
POINTS = 4096
CYCLES = 127


def sine(cycles=CYCLES, amplitude=1.0, offset=0.0, phase=0.0, points=POINTS):
    return [offset + amplitude * math.sin(2 * math.pi * cycles * index / points + phase) for index in range(points)]


def tone(bin_, amplitude, points=POINTS):
    return [amplitude * math.cos(2 * math.pi * bin_ * index / points + 0.7) for index in range(points)]


def quantized(phase=0.0):
    return [round(value) for value in sine(amplitude=127.5, offset=127.5, phase=phase)]


@pytest.mark.parametrize("phase", [0.0, 0.3])
def test_ideal_quantized_sine_gives_ideal_snr(phase):
    record = quantized(phase)
    by_fft = spectrum.fft_figures(record, CYCLES)
    by_fit = spectrum.fit_figures(record, CYCLES, lsb=1.0)
    # 6.02 N + 1.76 dB at 8 bits, section 1.2 of the reference
    assert by_fft["sndr_db"] == pytest.approx(49.9, abs=0.1)
    assert by_fit["fit_sndr_db"] == pytest.approx(49.9, abs=0.1)
    assert abs(by_fft["sndr_db"] - by_fit["fit_sndr_db"]) < 0.1
    assert by_fit["enob"] == pytest.approx(8.0, abs=0.05)
    assert abs((by_fft["sndr_db"] - 1.76) / 6.02 - by_fit["enob"]) < 0.1 / 6.02


def test_known_harmonics():
    # second harmonic at -50 dBc, third at -60 dBc, no noise
    record = [a + b + c for a, b, c in zip(sine(amplitude=2.0), tone(2 * CYCLES, 2.0 * 10 ** (-50 / 20)), tone(3 * CYCLES, 2.0 * 10 ** (-60 / 20)))]
    result = spectrum.fft_figures(record, CYCLES)
    assert result["sfdr_dbc"] == pytest.approx(50.0, abs=0.01)
    assert result["spur_bin"] == 2 * CYCLES
    assert result["thd_db"] == pytest.approx(10 * math.log10(1e-5 + 1e-6), abs=0.01)
    assert result["sndr_db"] == pytest.approx(-result["thd_db"], abs=0.01)


def test_harmonics_alias_into_the_first_zone():
    # the 17th harmonic of bin 127 lies at 2159 and folds to 4096 - 2159
    assert spectrum.harmonic_bin(17, CYCLES, POINTS) == 1937
    assert spectrum.harmonic_bin(5, 1001, POINTS) == 1001 * 5 - 4096


def test_fit_of_a_known_sine_keeps_amplitude_phase_and_offset():
    angles = [2 * math.pi * CYCLES * index / POINTS for index in range(POINTS)]
    record = [3 * math.cos(angle) - 2 * math.sin(angle) + 1 for angle in angles]
    cosine, sine_, offset, error = spectrum.sine_fit(record, CYCLES)
    assert (cosine, sine_, offset) == (pytest.approx(3), pytest.approx(-2), pytest.approx(1))
    assert error == pytest.approx(0, abs=1e-6)


def test_fit_error_against_the_lsb():
    # an rms error of one LSB costs log2(sqrt(12)) = 1.79 bits
    noise = [(-1) ** index for index in range(POINTS)]
    record = [value + error for value, error in zip(sine(amplitude=127.5, offset=127.5), noise)]
    assert spectrum.fit_figures(record, CYCLES, lsb=1.0)["enob"] == pytest.approx(8 - 0.5 * math.log2(12), abs=1e-6)
    assert spectrum.fit_figures(record, CYCLES, lsb=2.0)["enob"] == pytest.approx(9 - 0.5 * math.log2(12), abs=1e-6)


@pytest.mark.parametrize("first, second", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_unequal_spurs_in_both_orders(first, second):
    record = [a + b + c for a, b, c in zip(sine(), tone(300, first), tone(900, second))]
    result = spectrum.fft_figures(record, CYCLES)
    assert result["sfdr_dbc"] == pytest.approx(20 * math.log10(1 / 3e-3), abs=0.01)
    assert result["spur_bin"] == (900 if second > first else 300)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_over_records_in_both_orders(order):
    results = [{"sndr_db": 45.0, "sfdr_dbc": 60.0, "thd_db": -70.0, "enob": 7.2},
               {"sndr_db": 48.0, "sfdr_dbc": 55.0, "thd_db": -58.0, "enob": 7.6}]
    assert spectrum.worst([results[index] for index in order]) == {"sndr_db": 45.0, "sfdr_dbc": 55.0, "thd_db": -58.0, "enob": 7.2}


def test_bins_beside_the_fundamental_are_left_out():
    # a tone two bins from the fundamental is inside the guard, one at four is not
    record = [a + b for a, b in zip(sine(), tone(CYCLES + 2, 1e-2))]
    assert spectrum.fft_figures(record, CYCLES)["sfdr_dbc"] > 200
    record = [a + b for a, b in zip(sine(), tone(CYCLES + 4, 1e-2))]
    assert spectrum.fft_figures(record, CYCLES)["sfdr_dbc"] == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("cycles", [127.5, 128])
def test_records_that_leak_or_repeat_are_refused(cycles):
    record = sine(cycles)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.fft_figures(record, cycles)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.fit_figures(record, cycles, lsb=1.0)


def test_a_record_of_other_cycles_than_stated_is_refused():
    with pytest.raises(spectrum.SpectrumError, match="whole cycles"):
        spectrum.fft_figures(sine(127.5), CYCLES)


def test_truncated_record_file_fails():
    with pytest.raises(spectrum.SpectrumError, match="1000 samples, expected 4096"):
        spectrum.read_record(CASES / "record_truncated.txt")
    assert spectrum.main([str(CASES / "record_truncated.txt"), "--lsb", "1"]) == 1


def test_garbled_and_missing_record_files_fail(tmp_path):
    rows = [f"{index} {code}" for index, code in enumerate(quantized())]
    rows[77] = "77 1.2e-0x"
    (tmp_path / "garbled.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(spectrum.SpectrumError, match="not a row of numbers"):
        spectrum.read_record(tmp_path / "garbled.txt")
    rows[77] = "78 100"
    (tmp_path / "skipped.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(spectrum.SpectrumError, match="expected 77"):
        spectrum.read_record(tmp_path / "skipped.txt")
    with pytest.raises(spectrum.SpectrumError, match="no record file"):
        spectrum.read_record(tmp_path / "absent.txt")


def test_record_file_round_trip(tmp_path, capsys):
    rows = [f"{index} {code} {255 - code}" for index, code in enumerate(quantized())]
    (tmp_path / "record.txt").write_text("\n".join(rows) + "\n")
    outputs = spectrum.read_record(tmp_path / "record.txt")
    assert len(outputs) == 2 and outputs[1][5] == 255 - outputs[0][5]
    assert spectrum.main([str(tmp_path / "record.txt"), "--lsb", "1"]) == 0
    assert "sndr_db = 49.9" in capsys.readouterr().out
