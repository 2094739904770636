import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import balance  # noqa: E402

VDDD = 1.2
ECHOES = """sweep_code_16 = 0.125 1
input_at_16 = 0.280149
sweep_code_20 = 0.125 1
input_at_20 = 15.8038
balance_code = 16
"""


def write_record(path, cmp_level, input_mv, end_ns=balance.END_NS, step_ns=2.0):
    """wrdata rows of time, CMP, time and comparator input on a fixed step"""
    rows, time = [], 0.0
    while time <= end_ns + 1e-9:
        seconds = time * 1e-9
        rows.append(f"{seconds:.6e} {cmp_level(time):.4f} {seconds:.6e} {input_mv(time) * 1e-3:.6e}")
        time += step_ns
    path.write_text("\n".join(rows) + "\n")
    return path


def test_clean_run():
    values, short = balance.read(ECHOES)
    assert short == 0 and values["balance_code"] == 16 and values["input_at_20"] == pytest.approx(15.8038)


def test_retried_sweep_is_counted():
    values, short = balance.read(ECHOES.replace("sweep_code_20 = 0.125 1", "sweep_code_20 = 0.125 0.5\nsweep_code_20 = 0.0625 1"))
    assert short == 1


def test_missing_value_or_sweep_fails():
    with pytest.raises(balance.BenchError):
        balance.read(ECHOES.replace("balance_code = 16\n", ""))
    with pytest.raises(balance.BenchError):
        balance.read(ECHOES.replace("sweep_code_16 = 0.125 1\n", ""))


def test_sweep_short_in_every_attempt_fails():
    with pytest.raises(balance.BenchError):
        balance.read(ECHOES.replace("sweep_code_16 = 0.125 1", "sweep_code_16 = 0.125 0.5\nsweep_code_16 = 0.0625 0.75"))


def test_steady_decision(tmp_path):
    path = write_record(tmp_path / "balance.dat", lambda time: 0.0, lambda time: 0.3 + 0.1 * (time > 800))
    transitions, reversals, swing = balance.waveform(path, VDDD)
    assert (transitions, reversals) == (0, 0) and swing == pytest.approx(0.1, abs=1e-6)


def test_one_late_decision_is_no_reversal(tmp_path):
    path = write_record(tmp_path / "balance.dat", lambda time: VDDD * (time > 980), lambda time: 0.6)
    assert balance.waveform(path, VDDD)[:2] == (1, 0)


def test_toggling_is_counted(tmp_path):
    # a period of 110 ns, as the block showed before its reference was shielded
    path = write_record(tmp_path / "balance.dat", lambda time: VDDD * (int(time // 55) % 2), lambda time: 40.0 * (int(time // 55) % 2) - 20.0)
    transitions, reversals, swing = balance.waveform(path, VDDD)
    assert transitions == 11 and reversals == 10 and swing == pytest.approx(40.0)


def test_transitions_before_the_window_are_left_out(tmp_path):
    path = write_record(tmp_path / "balance.dat", lambda time: VDDD * (240 < time < 265), lambda time: 0.3)
    assert balance.waveform(path, VDDD)[:2] == (0, 0)


def test_short_or_garbled_record_fails(tmp_path):
    with pytest.raises(balance.BenchError):
        balance.waveform(write_record(tmp_path / "short.dat", lambda time: 0.0, lambda time: 0.3, end_ns=900), VDDD)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("1e-9 0.0 1e-9\n")
    with pytest.raises(balance.BenchError):
        balance.waveform(garbled, VDDD)
    with pytest.raises(balance.BenchError):
        balance.waveform(tmp_path / "missing.dat", VDDD)


def test_deck_holds_cal_low_at_the_transient_start():
    text = balance.control(VDDD)
    assert text.count("dc VSTEER") == len(balance.CODES)
    assert text.index("alter VCAL dc = 0") < text.index("tran ")
    assert text.index("set balance_code") < text.index("tran ")
