"""dac_logic through the kit's stock OpenROAD flow, with its slack and its routed power at typical."""

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glassbias import stimulus  # noqa: E402

DESIGN = ROOT / "flow" / "dac_logic"
OUT = ROOT / "build" / "logic_flow"
WORK = OUT / "orfs"
RESULTS = WORK / "results" / "ihp-sg13g2" / "dac_logic" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "dac_logic" / "base"

TIMING = OUT / "timing.rpt"
PATHS = OUT / "paths.rpt"
POWER = OUT / "power.rpt"
POWER_MW = OUT / "power_mw.txt"
SUMMARY = OUT / "summary.txt"

# Sine periods in the activity window, after one period to reach its steady state
SINE_PERIODS = 4


class FlowError(Exception):
    pass


def run(command, log, environment=None):
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment, cwd=OUT).returncode
    if status != 0:
        raise FlowError(f"{command[0]} failed with status {status}, see {log}")


def orfs(target, cores, environment=None):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={WORK}", f"NUM_CORES={cores}", *target]


def sine_cycles():
    """Idle cycles, then the power bench's sine repeated, and the first cycle of the activity window."""
    codes = stimulus.schedule(stimulus.sine_codes() * (SINE_PERIODS + 1))
    return codes, len(codes) - SINE_PERIODS * len(stimulus.sine_codes())


def check_outputs(path, codes):
    """The routed netlist's lines, just before each edge, against the code taken one edge earlier."""
    lines = path.read_text().split("\n")[:-1]
    if len(lines) != len(codes):
        raise FlowError(f"{path} has {len(lines)} cycles, not {len(codes)}")
    # the first edge falls in reset
    for cycle, line in enumerate(lines[2:], start=2):
        fields = line.split()
        if len(fields) != 6 or fields[0] != str(cycle):
            raise FlowError(f"{path}: cannot read cycle {cycle}: {line!r}")
        therm, lsb = fields[1], fields[2]
        code = codes[cycle - 1]
        if therm.count("1") != code >> 4 or therm.count("0") != 15 - (code >> 4) or lsb != f"{code & 15:04b}":
            raise FlowError(f"{path}: cycle {cycle} gives therm {therm} lsb {lsb} for code {code}")


def activity(cycles_codes, dump_from):
    codes_file = OUT / "power_codes.hex"
    codes_file.write_text("".join(f"{code:02x}\n" for code in cycles_codes))
    cells = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "verilog" / "sg13g2_stdcell.v"
    run(["iverilog", "-g2012", "-o", str(OUT / "power_bench.vvp"), str(DESIGN / "power_bench.sv"), str(RESULTS / "6_final.v"), str(cells)], OUT / "iverilog.log")
    outputs = OUT / "power_outputs.txt"
    run(["vvp", "-n", str(OUT / "power_bench.vvp"), f"+codes={codes_file}", f"+outputs={outputs}", f"+vcd={OUT / 'power.vcd'}",
         f"+cycles={len(cycles_codes)}", f"+dump_from={dump_from}"], OUT / "vvp.log")
    check_outputs(outputs, cycles_codes)


def power_mw(path):
    """Total of report_power in mW, once every pin has its activity from the VCD."""
    text = path.read_text()
    annotated = unannotated = total = None
    for line in text.split("\n"):
        fields = line.split()
        if len(fields) == 2 and fields[0] == "vcd":
            annotated = int(fields[1])
        elif len(fields) == 2 and fields[0] == "unannotated":
            unannotated = int(fields[1])
        elif len(fields) == 6 and fields[0] == "Total":
            total = float(fields[4])
    if annotated is None or unannotated is None or total is None:
        raise FlowError(f"{path}: no activity annotation or no total power")
    if annotated == 0 or unannotated != 0:
        raise FlowError(f"{path}: {annotated} pins from the VCD and {unannotated} without activity")
    return total * 1e3


def metrics(name):
    path = LOGS / f"{name}.json"
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return json.loads(path.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--cores", type=int, default=2)
    arguments = parser.parse_args(argv)

    if not (ROOT / "build" / "rtl" / "centroid.svh").is_file():
        print("logic_flow: build/rtl/centroid.svh is missing, run make views", file=sys.stderr)
        return 1
    # A fresh work folder, so no stage is taken from an older RTL
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)
    start = time.monotonic()
    try:
        run(orfs(["finish"], arguments.cores), OUT / "flow.log")
        flow_seconds = time.monotonic() - start

        codes, dump_from = sine_cycles()
        activity(codes, dump_from)

        environment = dict(os.environ, LOGIC_FLOW_TIMING=str(TIMING), LOGIC_FLOW_PATHS=str(PATHS), LOGIC_FLOW_POWER=str(POWER), LOGIC_FLOW_VCD=str(OUT / "power.vcd"))
        run(orfs(["run", f"RUN_SCRIPT={DESIGN / 'report.tcl'}", "RUN_LOG_NAME_STEM=7_logic_flow"], arguments.cores), OUT / "report.log", environment)
        for report in (TIMING, PATHS, POWER):
            if not report.is_file():
                raise FlowError(f"{report} was not written")
        total = power_mw(POWER)

        final = metrics("6_report")
        route = metrics("5_2_route")
        lines = [
            f"cells = {final['finish__design__instance__count__stdcell']}",
            f"cell_area_um2 = {final['finish__design__instance__area__stdcell']:.1f}",
            f"core_area_um2 = {final['finish__design__core__area']:.1f}",
            f"die_area_um2 = {final['finish__design__die__area']:.1f}",
            f"route_drc_errors = {route['detailedroute__route__drc_errors']}",
            f"antenna_violating_nets = {route['detailedroute__antenna__violating__nets']}",
            *(f"{name}_{corner}_ns = {value}" for name, corner, value in map(str.split, TIMING.read_text().strip().split("\n"))),
            f"power_mw = {total:.4f}",
            f"flow_seconds = {flow_seconds:.0f}",
            f"total_seconds = {time.monotonic() - start:.0f}",
        ]
    except (FlowError, KeyError, OSError, ValueError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    SUMMARY.write_text("\n".join(lines) + "\n")
    # Last, since make takes this file for the whole flow
    POWER_MW.write_text(f"{total:.4f} mW, routed dac_logic at typical, full-scale sine at 100 MS/s\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
