"""Logic bench and reset test of dac_logic in Icarus, figures failures and unknown_outputs.

Runs benches/logic_bench.sv around the real-number model and
benches/logic_reset.sv around dac_logic alone. Both print only lines of a few
fixed forms, so any other line, a missing case or figure, or counts that
disagree stop the bench with no figure.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/dac_logic.sv"
INCLUDE = ROOT / "build/rtl"
CASES = ("search", "range_change", "load_during_search", "cal_cut_short", "production_trim", "range_skew",
         "load_after_range_change", "range_code_3", "tester_access", "code_path")


class LogicSimError(ValueError):
    pass


def figures(lines, prefix):
    """Figures printed as 'logic_sim.NAME = N', each once"""
    values = {}
    for line in lines:
        match = re.fullmatch(rf"{prefix}\.(\w+) = (-?\d+)", line)
        if match:
            if match[1] in values:
                raise LogicSimError(f"{prefix}.{match[1]} printed twice")
            values[match[1]] = int(match[2])
    return values


def parse_bench(text):
    """Failures and checks of the logic bench"""
    lines = [line for line in text.splitlines() if line.strip()]
    fails, cases = 0, {}
    for line in lines:
        if re.fullmatch(r"FAIL \w+: .+", line):
            fails += 1
        elif match := re.fullmatch(r"case (\w+) checks (\d+) failures (\d+)", line):
            if match[1] in cases:
                raise LogicSimError(f"case {match[1]} reported twice")
            cases[match[1]] = (int(match[2]), int(match[3]))
        elif not re.fullmatch(r"logic_sim\.\w+ = -?\d+", line):
            raise LogicSimError(f"unparsed line from the logic bench: {line!r}")
    values = figures(lines, "logic_sim")
    for name in ("checks", "failures"):
        if name not in values:
            raise LogicSimError(f"the logic bench printed no logic_sim.{name}")
    if missing := [name for name in CASES if name not in cases]:
        raise LogicSimError(f"the logic bench did not finish the cases {', '.join(missing)}")
    if unknown := sorted(set(cases) - set(CASES)):
        raise LogicSimError(f"the logic bench reported unknown cases {', '.join(unknown)}")
    if any(checks == 0 for checks, _ in cases.values()):
        raise LogicSimError("a case of the logic bench made no check")
    if sum(checks for checks, _ in cases.values()) != values["checks"]:
        raise LogicSimError("the checks of the cases do not add up to logic_sim.checks")
    if not sum(failed for _, failed in cases.values()) == fails == values["failures"]:
        raise LogicSimError(f"{fails} FAIL lines, the cases and logic_sim.failures = {values['failures']} disagree")
    return values["failures"], values["checks"]


def parse_reset(text):
    """Output bits unknown after reset"""
    lines = [line for line in text.splitlines() if line.strip()]
    unknown = 0
    for line in lines:
        if re.fullmatch(r"UNKNOWN \w+(\[\d+\])?", line):
            unknown += 1
        elif not re.fullmatch(r"logic_sim\.\w+ = -?\d+", line):
            raise LogicSimError(f"unparsed line from the reset test: {line!r}")
    values = figures(lines, "logic_sim")
    for name in ("reset_samples", "unknown_outputs"):
        if name not in values:
            raise LogicSimError(f"the reset test printed no logic_sim.{name}")
    if values["reset_samples"] <= 0:
        raise LogicSimError("the reset test took no sample")
    if unknown != values["unknown_outputs"]:
        raise LogicSimError(f"{unknown} UNKNOWN lines against logic_sim.unknown_outputs = {values['unknown_outputs']}")
    return values["unknown_outputs"]


def simulate(folder, name, sources):
    """Compile and run one bench in Icarus, its output"""
    binary = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(INCLUDE), "-o", str(binary), *map(str, sources)],
                           capture_output=True, text=True)
    (folder / f"{name}_build.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        raise LogicSimError(f"iverilog failed on {name}, see {folder / (name + '_build.log')}")
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode or run.stderr.strip():
        raise LogicSimError(f"vvp failed on {name}, see {folder / (name + '.log')}")
    return run.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--model", type=Path, default=ROOT / "model/glassbias_model.sv")
    parser.add_argument("--out", type=Path, help="work folder, $SIGNOFF_DIR by default")
    options = parser.parse_args()
    folder = options.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        sys.exit("logic_sim: give --out or set SIGNOFF_DIR")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise LogicSimError(f"{tool} is not installed")
        if not (INCLUDE / "centroid.svh").is_file():
            raise LogicSimError(f"{INCLUDE / 'centroid.svh'} is missing, make views builds it")
        for needed in (options.model, RTL):
            if not needed.is_file():
                raise LogicSimError(f"{needed} is missing")
        failures, checks = parse_bench(simulate(folder, "logic_bench", [ROOT / "benches/logic_bench.sv", RTL, options.model]))
        unknown = parse_reset(simulate(folder, "logic_reset", [ROOT / "benches/logic_reset.sv", RTL]))
    except LogicSimError as error:
        sys.exit(f"logic_sim: {error}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
