import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim  # noqa: E402

VALUES = """full_scale_untrimmed = 0.00101493
comparator_input_mv = 1.20255
ioutp_during_cal = 6.87077E-12
final_code = 13
full_scale_trimmed = 0.00100047
"""
TRIALS = "".join(f"cmp_trial_{bit} = {code} {level}\n" for bit, code, level in
                 ((4, 16, 1.2), (3, 8, 0.0), (2, 12, 0.0), (1, 14, 1.2), (0, 13, 0.0)))
FAILED_SWEEP = """Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
doAnalyses: DC:  Timestep too small;  vsteer = 0.75: trouble with node "iref"
 dc simulation(s) aborted
"""


def sweeps(first_reached=1.0):
    lines = [f"sweep_trial_4 = 0.125 {first_reached}"]
    if first_reached < 1:
        lines.append("sweep_trial_4 = 0.0625 1")
    lines += [f"sweep_trial_{bit} = 0.125 1" for bit in (3, 2, 1, 0)]
    return "\n".join(lines) + "\n"


def test_clean_run():
    values, trials, short = trim.read(VALUES + TRIALS + sweeps())
    assert short == 0 and values["final_code"] == 13
    assert trials[0] == (16, 1.2) and trials[-1] == (13, 0.0)
    assert trim.check_log(VALUES + TRIALS + sweeps(), short) is None


def test_retried_sweep_passes_with_its_errors():
    text = VALUES + TRIALS + sweeps(0.625)
    values, trials, short = trim.read(text)
    assert short == 1
    assert trim.check_log(text + FAILED_SWEEP, short) is None


def test_errors_without_a_retry_fail():
    text = VALUES + TRIALS + sweeps()
    assert trim.check_log(text + FAILED_SWEEP, 0) is not None


def test_other_error_fails():
    text = VALUES + TRIALS + sweeps(0.625)
    assert trim.check_log(text + FAILED_SWEEP + "Error: no such vector v(cmp)\n", 1) is not None


def test_sweep_short_in_every_attempt_fails():
    text = VALUES + TRIALS + sweeps().replace("sweep_trial_0 = 0.125 1", "sweep_trial_0 = 0.125 0.625\nsweep_trial_0 = 0.0625 0.75")
    with pytest.raises(SystemExit):
        trim.read(text)


def test_missing_sweep_or_value_fails():
    with pytest.raises(SystemExit):
        trim.read(VALUES + TRIALS + sweeps().replace("sweep_trial_0 = 0.125 1\n", ""))
    with pytest.raises(SystemExit):
        trim.read(VALUES.replace("final_code = 13\n", "") + TRIALS + sweeps())


def test_sweep_without_level_fails():
    with pytest.raises(SystemExit):
        trim.read(VALUES + TRIALS + sweeps() + "sweep_trial_4 = 0.125\n")


def test_final_sweep_only_at_code_zero():
    # the last kept trial's sweep holds the final readings, so a final sweep is unexpected
    with pytest.raises(SystemExit):
        trim.read(VALUES + TRIALS + sweeps() + "sweep_final = 0.125 1\n")
    none_kept = VALUES.replace("final_code = 13", "final_code = 0")
    trials = TRIALS.replace(" 0.0\n", " 1.2\n")
    with pytest.raises(SystemExit):
        trim.read(none_kept + trials + sweeps())
    values, _, short = trim.read(none_kept + trials + sweeps() + "sweep_final = 0.125 1\n")
    assert values["final_code"] == 0 and short == 0


def test_deck_sweeps_the_final_code_only_when_no_bit_is_kept():
    text = trim.control(1.2)
    assert text.count("dc VSTEER") == trim.BITS + 1
    assert text.index("if $search_code < 1") < text.index("sweep_final")
    assert "\nop\n" not in text
