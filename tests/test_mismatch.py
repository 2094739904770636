import pytest

from glassbias import mismatch

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(lines))
    return path


def sweep(dnl, inl):
    lines = []
    for row, values in (("dnl", dnl), ("dnl_stretch", dnl), ("inl", inl)):
        lines += [f"{row},ss_cold range_ma=1.0 sample {n},{value},LSB,schematic\n" for n, value in enumerate(values, 1)]
    return lines


def run(path, samples, capsys):
    code = mismatch.main([str(path), "--samples", str(samples)])
    out = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in out.splitlines())


def test_known_mean_spread_and_worst(tmp_path, capsys):
    code, figures = run(values_file(tmp_path, sweep([0.1, 0.3], [0.2, 0.4])), 2, capsys)
    assert code == 0
    assert float(figures["dnl_mean_lsb"]) == pytest.approx(0.2)
    assert float(figures["dnl_sigma_lsb"]) == pytest.approx(0.1414, abs=1e-4)
    assert float(figures["inl_worst_lsb"]) == pytest.approx(0.4)
    assert figures["inl_worst_sample"] == "2"


def test_worst_in_either_order():
    assert mismatch.summary({1: 0.5, 2: 0.2})[2:] == (0.5, 1)
    assert mismatch.summary({1: 0.2, 2: 0.5})[2:] == (0.5, 2)


def test_missing_sample_garbled_value_and_missing_file_fail(tmp_path, capsys):
    assert run(values_file(tmp_path, sweep([0.1, 0.3], [0.2, 0.4])), 3, capsys)[0] == 1
    garbled = sweep([0.1, 0.3], [0.2, 0.4])
    garbled[1] = "dnl,ss_cold range_ma=1.0 sample 2,0.3x,LSB,schematic\n"
    assert run(values_file(tmp_path, garbled), 2, capsys)[0] == 1
    assert mismatch.main([str(tmp_path / "none.csv"), "--samples", "2"]) == 1


def test_named_row_at_one_range(tmp_path, capsys):
    lines = [f"comparator_offset,ss_cold range_ma={r} sample {n},{v},mV,schematic\n"
             for r, values in (("1.0", [1.0, 3.0]), ("4.0", [2.0, -6.0])) for n, v in enumerate(values, 1)]
    path = values_file(tmp_path, lines)
    code = mismatch.main([str(path), "--samples", "2", "--rows", "comparator_offset", "--at", "range_ma=4.0", "--unit", "mv"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert float(figures["comparator_offset_range_ma_4_0_mean_mv"]) == pytest.approx(-2.0)
    assert float(figures["comparator_offset_range_ma_4_0_worst_mv"]) == pytest.approx(6.0)
    assert figures["comparator_offset_range_ma_4_0_worst_sample"] == "2"
    # both ranges at once give each sample twice
    assert mismatch.main([str(path), "--samples", "2", "--rows", "comparator_offset", "--unit", "mv"]) == 1
