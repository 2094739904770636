import pytest

from glassbias import reference_copy


def point(tmp_path, ratios):
    path = tmp_path / "copy_match.dat"
    path.write_text(" " + " ".join(f"0 {ratio!r}" for ratio in ratios) + "\n")
    return path


def test_known_spread(tmp_path, capsys):
    # eight pairs at 1 +- 1%, sample sigma 1% * sqrt(8/7)
    ratios = [0.99, 1.01] * 4
    assert reference_copy.main([str(point(tmp_path, ratios))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["copy_sigma_pct"]) == pytest.approx(1.0690, abs=1e-4)
    assert float(printed["copy_mean_ratio"]) == pytest.approx(1.0, abs=1e-6)
    assert printed["copy_pairs"] == "8"


def test_mean_is_kept_apart_from_spread():
    shifted = reference_copy.figures([1.02, 1.04] * 4)
    assert shifted["copy_mean_ratio"] == pytest.approx(1.03)
    assert shifted["copy_sigma_pct"] == pytest.approx(1.0690, abs=1e-4)


def test_a_copy_that_is_off_fails():
    with pytest.raises(ValueError, match="pair 3"):
        reference_copy.figures([1.0, 1.0, 1.0, 0.0, 1.0, 1.0, 1.0, 1.0])


def test_too_few_pairs_fail():
    with pytest.raises(ValueError, match="at least"):
        reference_copy.figures([1.0, 1.01])


def test_missing_and_garbled_files_fail(tmp_path):
    assert reference_copy.main([str(tmp_path / "none.dat")]) == 1
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" 0 1.0 0 x\n")
    assert reference_copy.main([str(garbled)]) == 1
