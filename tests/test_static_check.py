from pathlib import Path

import pytest

from glassbias import static_check, stimulus

CASES = Path(__file__).parent / "cases"
LSB = 1e-3 / 255
UNIT = ".subckt unit d g s b\nM1 d g s b nmos w=1u l=1u\n.ends unit\n"
ARRAY = ".subckt array out g\nX1 out g 0 0 unit\n.ends array\n"


def write_cells(folder, text=UNIT + ARRAY):
    """Netlist beside a data file, as signoff writes it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / static_check.CELLS).write_text(text)


def cycle_of(code):
    return stimulus.schedule(stimulus.function_codes()).index(code)


def write_sweep(path, offset=0.0):
    """Ideal sweep of both outputs, IOUTP shifted by offset LSB at every code."""
    rows = [f"{code} {(code + offset) * LSB:.12e} {code} {(255 - code) * LSB:.12e}\n" for code in range(256)]
    path.write_text("".join(rows))
    if not (path.parent / static_check.CELLS).exists():
        write_cells(path.parent)
    return path


def write_record(path, errors=None, stop_cycle=None):
    """Ideal clocked outputs, each cycle settled 1 ns after its latching edge.

    errors maps (output, cycle) to an error in LSB on that cycle's level.
    """
    errors = errors or {}
    cycles = stimulus.schedule(stimulus.function_codes())
    if stop_cycle is not None:
        cycles = cycles[:stop_cycle]
    rows, previous = [(0.0, 0.0, 255 * LSB)], (0.0, 255 * LSB)
    for cycle, code in enumerate(cycles):
        edge = stimulus.latching_edge_ns(cycle) * 1e-9
        level = (code * LSB + errors.get((0, cycle), 0.0) * LSB, (255 - code) * LSB + errors.get((1, cycle), 0.0) * LSB)
        rows += [(edge + 0.05e-9, *previous), (edge + 1e-9, *level), (edge + 9.99e-9, *level)]
        previous = level
    path.write_text("".join(f"{time:.12e} {positive:.12e} {time:.12e} {negative:.12e}\n" for time, positive, negative in rows))
    if not (path.parent / static_check.CELLS).exists():
        write_cells(path.parent)
    return path


def test_ideal_pair_has_no_difference(tmp_path):
    result = static_check.compare(1.0, write_sweep(tmp_path / "sweep.dat"), write_record(tmp_path / "record.dat"))
    assert all(abs(entry[0]) < 1e-6 for entry in result)


def test_known_offset_is_found_with_its_sign_size_and_code(tmp_path):
    sweep = write_sweep(tmp_path / "sweep.dat")
    errors = {(0, cycle_of(127)): 0.3, (1, cycle_of(65)): -0.2}
    positive, negative, both = static_check.compare(1.0, sweep, write_record(tmp_path / "record.dat", errors))
    assert positive == (pytest.approx(0.3, abs=1e-4), 127, cycle_of(127))
    assert negative == (pytest.approx(-0.2, abs=1e-4), 65, cycle_of(65))
    assert both == positive


def test_static_offset_reads_against_the_static_sweep(tmp_path):
    # a static sweep 0.25 LSB high reads as the clocked current 0.25 LSB low
    sweep = write_sweep(tmp_path / "sweep.dat", offset=0.25)
    positive, negative, both = static_check.compare(1.0, sweep, write_record(tmp_path / "record.dat"))
    assert positive[0] == pytest.approx(-0.25, abs=1e-3)
    assert abs(negative[0]) < 1e-6


@pytest.mark.parametrize("first, second", [(0.3, -0.45), (-0.45, 0.3)])
def test_unequal_misses_in_both_orders(tmp_path, first, second):
    sweep = write_sweep(tmp_path / "sweep.dat")
    errors = {(0, cycle_of(31)): first, (0, cycle_of(223)): second}
    positive, negative, both = static_check.compare(1.0, sweep, write_record(tmp_path / "record.dat", errors))
    code = 31 if abs(first) > abs(second) else 223
    assert positive == (pytest.approx(-0.45, abs=1e-4), code, cycle_of(code))
    assert both == positive


@pytest.mark.parametrize("first, second", [(0.12, -0.07), (-0.07, 0.12)])
def test_worst_of_both_outputs_in_both_orders(tmp_path, first, second):
    sweep = write_sweep(tmp_path / "sweep.dat")
    errors = {(0, cycle_of(95)): first, (1, cycle_of(159)): second}
    positive, negative, both = static_check.compare(1.0, sweep, write_record(tmp_path / "record.dat", errors))
    assert both == (positive if abs(first) > abs(second) else negative)
    assert both[0] == pytest.approx(0.12, abs=1e-4)


def test_main_prints_the_table_and_holds_the_limit(tmp_path, capsys):
    sweep = write_sweep(tmp_path / "sweep.dat")
    small = write_record(tmp_path / "small.dat", {(1, cycle_of(255)): 0.05})
    large = write_record(tmp_path / "large.dat", {(1, cycle_of(255)): -0.15})
    assert static_check.main(["--range", "1", str(sweep), str(small)]) == 0
    output = capsys.readouterr().out
    assert "| 1 mA | IOUTN | +0.0500 | 255 |" in output
    assert "worst_difference_lsb = 0.0500" in output
    assert static_check.main(["--range", "1", str(sweep), str(small), "--range", "1", str(sweep), str(large)]) == 1
    assert "worst_difference_lsb = 0.1500" in capsys.readouterr().out


def test_wrong_range_fails(tmp_path):
    sweep = write_sweep(tmp_path / "sweep.dat")
    record = write_record(tmp_path / "record.dat")
    with pytest.raises(static_check.CheckError, match="not the 4 mA range"):
        static_check.compare(4.0, sweep, record)


def test_missing_garbled_or_short_input_fails(tmp_path):
    sweep = write_sweep(tmp_path / "sweep.dat")
    record = write_record(tmp_path / "record.dat")
    garbled = tmp_path / "garbled.dat"
    lines = record.read_text().splitlines(keepends=True)
    lines[10] = lines[10].replace("e", "x", 1)
    garbled.write_text("".join(lines))
    short = write_record(tmp_path / "short.dat", stop_cycle=20)
    assert static_check.main(["--range", "1", str(tmp_path / "absent.dat"), str(record)]) == 1
    assert static_check.main(["--range", "1", str(sweep), str(tmp_path / "absent.dat")]) == 1
    assert static_check.main(["--range", "1", str(CASES / "sweep_garbled.txt"), str(record)]) == 1
    assert static_check.main(["--range", "1", str(CASES / "sweep_truncated.txt"), str(record)]) == 1
    assert static_check.main(["--range", "1", str(sweep), str(garbled)]) == 1
    assert static_check.main(["--range", "1", str(sweep), str(short)]) == 1
    assert static_check.main(["--range", "one", str(sweep), str(record)]) == 1


def test_first_and_last_checked_cycles_count(tmp_path):
    # the last idle cycle and the final cycle, as the function bench checks them
    sweep = write_sweep(tmp_path / "sweep.dat")
    first, last = stimulus.FIRST_CYCLE - 1, len(stimulus.schedule(stimulus.function_codes())) - 1
    errors = {(0, first): 0.2, (1, last): -0.3}
    positive, negative, both = static_check.compare(1.0, sweep, write_record(tmp_path / "record.dat", errors))
    assert positive == (pytest.approx(0.2, abs=1e-4), 0, first)
    assert negative == (pytest.approx(-0.3, abs=1e-4), 0, last)


def test_runs_of_different_netlists_fail(tmp_path):
    write_cells(tmp_path / "static")
    sweep = write_sweep(tmp_path / "static" / "sweep.dat")
    write_cells(tmp_path / "clocked", UNIT.replace("w=1u", "w=2u") + ARRAY + ".subckt driver a b\n.ends driver\n")
    record = write_record(tmp_path / "clocked" / "record.dat")
    with pytest.raises(static_check.CheckError, match="different unit"):
        static_check.compare(1.0, sweep, record)
    write_cells(tmp_path / "clocked", ARRAY)
    with pytest.raises(static_check.CheckError, match="lacks unit"):
        static_check.compare(1.0, sweep, record)
    (tmp_path / "clocked" / static_check.CELLS).unlink()
    assert static_check.main(["--range", "1", str(sweep), str(record)]) == 1
    write_cells(tmp_path / "clocked", UNIT + ARRAY + ".subckt driver a b\n.ends driver\n")
    assert static_check.same_cells(tmp_path / "static" / static_check.CELLS, tmp_path / "clocked" / static_check.CELLS) == ["array", "unit"]
