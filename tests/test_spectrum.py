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


# Two-tone intermodulation

LOWER, UPPER = 2 * 121 - 133, 2 * 133 - 121


def two_tone(first=1.0, second=1.0, lower_dbc=None, upper_dbc=None, weaker=None):
    """Tones of 121 and 133 cycles, with products planted below the weaker tone (or below weaker)"""
    weaker = weaker if weaker is not None else min(first, second)
    parts = [sine(121, first), sine(133, second, phase=0.4)]
    if lower_dbc is not None:
        parts.append(tone(LOWER, weaker * 10 ** (lower_dbc / 20)))
    if upper_dbc is not None:
        parts.append(tone(UPPER, weaker * 10 ** (upper_dbc / 20)))
    return [sum(values) for values in zip(*parts)]


def test_products_alias_into_the_first_zone():
    assert spectrum.product_bins(121, 133, POINTS) == (109, 145)
    # 2 f2 - f1 of 1501 and 1901 lies at 2301 and folds to 4096 - 2301
    assert spectrum.product_bins(1501, 1901, POINTS) == (1101, 1795)


@pytest.mark.parametrize("lower, upper", [(-60, -66), (-66, -60)])
def test_worst_product_of_equal_tones_in_both_orders(lower, upper):
    result = spectrum.imd3_figures(two_tone(lower_dbc=lower, upper_dbc=upper), (121, 133))
    assert result["imd3_dbc"] == pytest.approx(60.0, abs=0.1)
    assert result["lower_dbc"] == pytest.approx(lower, abs=0.1)
    assert result["upper_dbc"] == pytest.approx(upper, abs=0.1)


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_unequal_tones_are_taken_against_the_weaker(first, second):
    # 60 dB below the weaker tone is 66 dB below the stronger
    record = two_tone(first, second, lower_dbc=-60, upper_dbc=-80)
    assert spectrum.imd3_figures(record, (121, 133))["imd3_dbc"] == pytest.approx(60.0, abs=0.1)


def test_quantized_two_tone_of_the_model_bench():
    codes = [round(127.5 + 63.75 * (math.sin(2 * math.pi * 121 * index / POINTS) + math.sin(2 * math.pi * 133 * index / POINTS)))
             for index in range(POINTS)]
    assert min(codes) == 0 and max(codes) == 255
    # quantization alone leaves the products far below the row's 52 dBc
    assert spectrum.imd3_figures(codes)["imd3_dbc"] > 60


@pytest.mark.parametrize("tones", [(121.5, 133), (121, 133.5)])
def test_two_tones_of_broken_cycles_are_refused(tones):
    record = [a + b for a, b in zip(sine(tones[0]), sine(tones[1]))]
    with pytest.raises(spectrum.SpectrumError, match="not a whole number"):
        spectrum.imd3_figures(record, tones)


def test_a_record_of_other_cycles_than_its_tones_is_refused():
    record = [a + b for a, b in zip(sine(121.5), sine(133))]
    with pytest.raises(spectrum.SpectrumError, match="whole cycles"):
        spectrum.imd3_figures(record, (121, 133))


@pytest.mark.parametrize("tones", [(101, 303), (303, 101), (101, 101)])
def test_a_product_on_a_tone_is_refused(tones):
    # 2 x 101 - 303 folds onto 101
    record = [a + b for a, b in zip(sine(tones[0]), sine(tones[1]))]
    with pytest.raises(spectrum.SpectrumError, match="falls on bin 101|both tones"):
        spectrum.imd3_figures(record, tones)


def test_truncated_two_tone_file_fails(capsys):
    with pytest.raises(spectrum.SpectrumError, match="1000 samples, expected 4096"):
        spectrum.read_record(CASES / "two_tone_truncated.txt")
    assert spectrum.main([str(CASES / "two_tone_truncated.txt"), "--tones", "121", "133"]) == 1
    assert "imd3_dbc" not in capsys.readouterr().out


def test_two_tone_file_round_trip(tmp_path, capsys):
    record = two_tone(lower_dbc=-60, upper_dbc=-66)
    rows = [f"{index} {value:.12e} {-value:.12e}" for index, value in enumerate(record)]
    (tmp_path / "two_tone.txt").write_text("\n".join(rows) + "\n")
    assert spectrum.main([str(tmp_path / "two_tone.txt"), "--tones", "121", "133"]) == 0
    assert "imd3_dbc = 60.0" in capsys.readouterr().out
