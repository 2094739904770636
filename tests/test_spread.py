import pytest

from glassbias import spread


def test_known_spread():
    mean, relative = spread.spread([-0.9e-6, -1.0e-6, -1.1e-6])
    assert mean == pytest.approx(1.0e-6)
    assert relative == pytest.approx(0.1)


def test_point_file_and_garbled_file(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 0 -1e-6 0 -1.2e-6\n")
    assert spread.read_point(good) == [-1e-6, -1.2e-6]
    bad = tmp_path / "bad.dat"
    bad.write_text(" 0 -1e-6 0 x\n")
    with pytest.raises(ValueError, match="not a row of numbers"):
        spread.read_point(bad)
    two = tmp_path / "two.dat"
    two.write_text(" 0 -1e-6 0 -1e-6\n 1 -1e-6 1 -1e-6\n")
    with pytest.raises(ValueError, match="2 rows"):
        spread.read_point(two)
