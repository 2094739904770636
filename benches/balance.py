"""Balance bench: CMP with CAL held high at the trim code nearest balance.

Runs once for each corner and sample from signoff, on the netlist that signoff
writes, in one ngspice run. The comparator input, the Kelvin tap of R_FS
against the top of R_REF, is read at trim codes 16 and 20 from the trim
bench's steer sweeps, and the code whose input lies nearest zero on the line
through them is held on the trim lines. A transient then starts with CAL low
and the cells on IOUTP, raises CAL at 100 ns, turns the cells onto the CAL bus
over the next 10 ns and runs to 1 us after CAL. From 400 ns after CAL to the
end the bench prints the transitions of CMP, the reversals among them and the
peak-to-peak swing of the comparator input.

The input is still settling there, and within a millivolt of balance the
comparator's second stage stays linear, so a comparator that decides may do so
once, late. Only a transition after the first one undoes a decision.
"""

import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from glassbias import wrdata  # noqa: E402

CODES = (16, 20)
CAL_NS = 100
STEER_NS = 10
SETTLE_NS = 400
# A maximum step of 5 ns costs a third of 1 ns. Before the layout's shields CMP
# toggled 11 and 10 times with the two, and with them the swing agreed to 1 uV.
MAX_STEP_NS = 5
END_NS = CAL_NS + 1000


class BenchError(Exception):
    pass


def control(vddd):
    lines = [f"save v(cmp) v(steer) {trim.SENSE} {trim.REFERENCE}"]
    for code in CODES:
        lines += [f"set trial_code = {code}"] + trim.set_code("trial_code", vddd) + trim.calibrate(f"code_{code}")
        lines += [f"let difference = ({trim.SENSE}[last] - {trim.REFERENCE}[last]) * 1000",
                  f"set input_{code} = $&difference", f"echo input_at_{code} = $&difference"]
    first, second = CODES
    lines += [f"let step = ($input_{second} - $input_{first}) / {second - first}",
              f"let nearest = floor({first} - $input_{first} / step + 0.5)",
              "if nearest < 0", "  let nearest = 0", "end",
              f"if nearest > {2 ** trim.BITS - 1}", f"  let nearest = {2 ** trim.BITS - 1}", "end",
              "set balance_code = $&nearest", "echo balance_code = $balance_code"]
    lines += trim.set_code("balance_code", vddd)
    # ngspice takes a source's dc level for the transient's operating point
    lines += ["alter VCAL dc = 0", "destroy all", f"tran 1n {END_NS}n 0 {MAX_STEP_NS}n",
              f"wrdata balance.dat v(cmp) {trim.SENSE}-{trim.REFERENCE}"]
    return "\n".join(lines)


def deck(range_ma, vddd):
    # CAL's dc level holds it high in the steer sweeps, as in the trim deck, and
    # the time functions raise CAL and steer the cells in the transient
    steer = f"VSTEER steer 0 dc 0 PWL(0 0 {CAL_NS}n 0 {CAL_NS + STEER_NS}n 1)"
    cal = f"VCAL cal_source 0 dc {{vddd}} PWL(0 0 {CAL_NS}n 0 {CAL_NS + 0.1:g}n {{vddd}})"
    return trim.deck(range_ma, vddd, "balance bench", control(vddd), steer, cal)


def read(text):
    """Inputs at the two codes, the code held, and the count of steer sweeps that stopped short"""
    values, _, sweeps = trim.echoes(text)
    unread = [name for name, levels in sweeps.items() if None in levels]
    if unread:
        raise BenchError(f"no steer level in a line of {unread[0]}")
    needed = [f"input_at_{code}" for code in CODES] + ["balance_code"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    for code in CODES:
        levels = sweeps.get(f"sweep_code_{code}")
        if not levels:
            raise BenchError(f"ngspice printed no sweep_code_{code}")
        if levels[-1] < 0.999:
            raise BenchError(f"the steer sweep of code {code} stopped at {levels[-1]:g} in all {len(levels)} attempts")
    short = sum(level < 0.999 for levels in sweeps.values() for level in levels)
    return values, short


def waveform(path, vddd):
    """Transitions of CMP, those after the first, and the peak-to-peak input from SETTLE_NS after CAL to the end"""
    rows = wrdata.read_rows(path, BenchError, "waveform")
    if any(len(row) != 4 for row in rows):
        raise BenchError(f"{path}: expected time, CMP, time and input on every row")
    if rows[-1][0] < END_NS * 1e-9 * (1 - 1e-6):
        raise BenchError(f"the transient ends at {rows[-1][0] * 1e9:.1f} ns, not {END_NS} ns")
    start = (CAL_NS + SETTLE_NS) * 1e-9
    kept = [row for row in rows if row[0] >= start]
    if len(kept) < 100:
        raise BenchError(f"{len(kept)} time points after {CAL_NS + SETTLE_NS} ns")
    levels = [row[1] > vddd / 2 for row in kept]
    transitions = sum(a != b for a, b in zip(levels, levels[1:]))
    inputs = [row[3] * 1000 for row in kept]
    return transitions, max(transitions - 1, 0), max(inputs) - min(inputs)


def main():
    folder = Path(trim.environment("SIGNOFF_DIR"))
    range_ma = float(trim.environment("SIGNOFF_RANGE_MA"))
    vddd = float(trim.environment("SIGNOFF_VDDD"))
    (folder / "balance.sp").write_text(deck(range_ma, vddd))
    run = subprocess.run(["ngspice", "-b", "balance.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "balance.log").write_text(run.stdout + run.stderr)
    try:
        values, short = read(run.stdout)
        problem = trim.check_log(run.stdout + run.stderr, short)
        if problem or (run.returncode and not short):
            raise BenchError(f"ngspice failed ({problem or f'exit {run.returncode}'})")
        transitions, reversals, swing = waveform(folder / "balance.dat", vddd)
    except BenchError as error:
        sys.exit(f"balance: {error}, see {folder / 'balance.log'}")
    print(f"sweeps_retried = {short}")
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    for code in CODES:
        print(f"input_at_{code}_mv = {values[f'input_at_{code}']:.3f}")
    print(f"balance_code = {int(round(values['balance_code']))}")
    print(f"cmp_transitions = {transitions}")
    print(f"cmp_reversals = {reversals}")
    print(f"input_swing_mv = {swing:.3f}")


if __name__ == "__main__":
    main()
