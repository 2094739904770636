import pytest

from glassbias import centroid
from pathlib import Path

SOURCE = Path(__file__).parent.parent / "design" / "centroid.txt"


def test_every_cell_is_centred_and_complete():
    design = centroid.read(SOURCE)
    for index in range(centroid.UNARY):
        units = design.units(f"u{index:02d}")
        assert len(units) == 16
        assert sum(row for row, _ in units) / 16 == pytest.approx(7.5)
        assert sum(column for _, column in units) / 16 == pytest.approx(7.5)


def test_svh_slices_give_the_sequence():
    design = centroid.read(SOURCE)
    value = int(centroid.svh(design).split("'h")[1].split(";")[0], 16)
    assert [(value >> (4 * step)) & 15 for step in range(centroid.UNARY)] == design.sequence


def test_malformed_sequence_fails(tmp_path):
    text = SOURCE.read_text().replace("sequence u03", "sequence u04", 1)
    path = tmp_path / "centroid.txt"
    path.write_text(text)
    with pytest.raises(centroid.CentroidError, match="each of u00"):
        centroid.read(path)
