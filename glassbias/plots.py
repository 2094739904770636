"""Plots of the datasheet, drawn from the folders of a sign-off run.

    python3 -m glassbias.plots --linearity RUN/linearity.dat --settling RUN/settling.dat
        --trim-steps RUNS --spectrum RECORD --output doc

Each plot names the run that it was drawn from in its title.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from glassbias import linearity, spectrum, waveform  # noqa: E402

SIZE = (6.4, 3.6)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plots: {path}")


def linearity_plot(sweep, title, path):
    outputs = linearity.read_sweep(sweep)
    rising = [current if current[-1] > current[0] else [-value for value in current] for current in outputs]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.8), sharex=True)
    for currents, name in zip(rising, ("IOUTP", "IOUTN")):
        dnl, inl = linearity.dnl_inl(currents)
        upper.plot(range(1, 256), dnl, linewidth=0.8, label=name)
        lower.plot(range(256), inl, linewidth=0.8, label=name)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.legend(fontsize=8)
    upper.set_title(title, fontsize=9)
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    save(figure, path)


def settling_plot(record, title, path):
    times, (ioutp, ioutn) = waveform.read_columns(record, 2)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot([time * 1e9 for time in times], [abs(value) * 1e3 for value in ioutp], linewidth=0.8, label="IOUTP")
    axis.plot([time * 1e9 for time in times], [abs(value) * 1e3 for value in ioutn], linewidth=0.8, label="IOUTN")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("current (mA)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, path)


def trim_steps(folder):
    """Full scale in mA at each trim code from the run logs of a trim_steps bench, by run"""
    codes = {}
    for log in sorted(Path(folder).glob("*/run.log")):
        found = {}
        for line in log.read_text().splitlines():
            match = re.fullmatch(r"full_scale_ma_trim(\d+) = (\S+)", line.strip())
            if match:
                found[int(match.group(1))] = float(match.group(2))
        if len(found) != 32:
            raise ValueError(f"{log}: {len(found)} of the 32 trim codes")
        codes[log.parent.name] = found
    if not codes:
        raise ValueError(f"{folder}: no run of the trim_steps bench")
    return codes


def trim_plot(folder, title, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for where, found in sorted(trim_steps(folder).items()):
        middle = found[16]
        axis.plot(range(32), [(found[code] / middle - 1) * 100 for code in range(32)], marker=".", linewidth=0.8, label=where)
    axis.set_xlabel("trim code")
    axis.set_ylabel("full scale against code 16 (%)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, path)


def spectrum_plot(record, title, path, sample_mhz=100.0):
    """Single-sided spectrum of the first output of a model record, in dB against the fundamental"""
    values = spectrum.read_record(record)[0]
    powers = spectrum.bin_powers(values)
    signal = powers[spectrum.CYCLES]
    frequencies = [index * sample_mhz / len(values) for index in range(1, len(powers))]
    levels = [10 * math.log10(max(power / signal, 1e-15)) for power in powers[1:]]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequencies, levels, linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power against the fundamental (dB)")
    axis.set_ylim(-120, 5)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plots of the datasheet")
    parser.add_argument("--linearity", nargs=2, metavar=("SWEEP", "TITLE"))
    parser.add_argument("--settling", nargs=2, metavar=("RECORD", "TITLE"))
    parser.add_argument("--trim-steps", nargs=2, metavar=("RUNS", "TITLE"))
    parser.add_argument("--spectrum", nargs=2, metavar=("RECORD", "TITLE"))
    parser.add_argument("--output", default="doc")
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)
    try:
        if arguments.linearity:
            linearity_plot(arguments.linearity[0], arguments.linearity[1], output / "linearity.png")
        if arguments.settling:
            settling_plot(arguments.settling[0], arguments.settling[1], output / "settling.png")
        if arguments.trim_steps:
            trim_plot(arguments.trim_steps[0], arguments.trim_steps[1], output / "trim_steps.png")
        if arguments.spectrum:
            spectrum_plot(arguments.spectrum[0], arguments.spectrum[1], output / "spectrum.png")
    except (ValueError, OSError, linearity.SweepError, spectrum.SpectrumError, waveform.WaveformError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
