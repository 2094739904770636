"""Dynamic figures of a coherent sine record: SNDR, SFDR and THD by FFT, ENOB by sine fit.

The FFT figures follow "Analog-to-Digital Converter Testing", section 1.3, and
the record rules its section 2.2: a whole number of cycles that shares no
factor with the number of points. ENOB comes from the closed-form coherent
sine fit of section 2.4.2. The document treats a converter from analog to
digital, and the same definitions are applied here to a DAC's output record.
A coherent two-tone record gives the third-order intermodulation.
"""

import argparse
import cmath
import math
import sys
from pathlib import Path

BITS = 8
POINTS = 4096
CYCLES = 127
# bins left out on each side of the fundamental
GUARD = 3
HARMONICS = range(2, 7)
# two-tone record of the imd3 row
TONES = (121, 133)
# a coherent record has its neighbours of the fundamental at the noise floor
LEAKAGE_DBC = -40.0


class SpectrumError(ValueError):
    pass


def fft(values):
    """Radix-2 transform of a record whose length is a power of two."""
    count = len(values)
    if count & (count - 1):
        raise SpectrumError(f"{count} points, not a power of two")
    if count == 1:
        return [complex(values[0])]
    even, odd = fft(values[0::2]), fft(values[1::2])
    twiddle = [cmath.exp(-2j * math.pi * index / count) * odd[index] for index in range(count // 2)]
    return [even[index] + twiddle[index] for index in range(count // 2)] + \
           [even[index] - twiddle[index] for index in range(count // 2)]


def check_coherent(count, cycles):
    """Refuse a record whose cycles are not a whole number prime to the length."""
    if count < 8:
        raise SpectrumError(f"{count} points, too few for a spectrum")
    if abs(cycles - round(cycles)) > 1e-9:
        raise SpectrumError(f"{cycles:g} cycles in {count} points is not a whole number, so the sine leaks")
    cycles = int(round(cycles))
    if not 0 < cycles < count // 2:
        raise SpectrumError(f"{cycles} cycles lie outside the first Nyquist zone of {count} points")
    if math.gcd(cycles, count) != 1:
        raise SpectrumError(f"{cycles} cycles share a factor with {count} points, so the record repeats")
    return cycles


def bin_powers(record):
    """Single-sided power of each bin from 0 to M/2, in the record's unit squared."""
    count = len(record)
    spectrum = fft(record)
    powers = [abs(spectrum[0]) ** 2 / count ** 2]
    powers += [2 * abs(spectrum[index]) ** 2 / count ** 2 for index in range(1, count // 2)]
    powers.append(abs(spectrum[count // 2]) ** 2 / count ** 2)
    return powers


def alias(place, count):
    """Bin of a frequency in cycles a record, folded into the first Nyquist zone."""
    place %= count
    return count - place if place > count // 2 else place


def harmonic_bin(harmonic, cycles, count):
    """Bin of a harmonic after aliasing into the first Nyquist zone."""
    return alias(harmonic * cycles, count)


def worst_spur(powers, cycles):
    """Largest bin outside DC and the fundamental's guard, and where it is."""
    others = [index for index in range(1, len(powers)) if abs(index - cycles) > GUARD]
    index = max(others, key=lambda place: powers[place])
    return powers[index], index


def fft_figures(record, cycles):
    """SNDR, SFDR and THD in dB of one record with the given number of cycles."""
    count = len(record)
    cycles = check_coherent(count, cycles)
    powers = bin_powers(record)
    signal = powers[cycles]
    if not signal > 0:
        raise SpectrumError("the record has no power at its fundamental")
    check_leakage(powers, cycles)
    rest = sum(powers[index] for index in range(1, len(powers)) if abs(index - cycles) > GUARD)
    spur, spur_bin = worst_spur(powers, cycles)
    harmonics = sum(powers[harmonic_bin(harmonic, cycles, count)] for harmonic in HARMONICS)
    return {
        "sndr_db": 10 * math.log10(signal / rest) if rest > 0 else math.inf,
        "sfdr_dbc": 10 * math.log10(signal / spur) if spur > 0 else math.inf,
        "spur_bin": spur_bin,
        "thd_db": 10 * math.log10(harmonics / signal) if harmonics > 0 else -math.inf,
    }


def check_leakage(powers, cycles):
    """Refuse a tone whose neighbours are near it, as from a record of other cycles than stated."""
    for neighbour in (cycles - 1, cycles + 1):
        if 10 * math.log10(max(powers[neighbour], 1e-300) / powers[cycles]) > LEAKAGE_DBC:
            raise SpectrumError(f"bin {neighbour} is within {-LEAKAGE_DBC:g} dB of the tone, "
                                f"so the record does not hold {cycles} whole cycles")


def product_bins(first, second, count):
    """Bins of 2 f1 - f2 and 2 f2 - f1 in the first Nyquist zone."""
    return alias(2 * first - second, count), alias(2 * second - first, count)


def imd3_figures(record, tones=TONES):
    """Third-order intermodulation of a coherent two-tone record.

    imd3_dbc is the weaker tone over the larger of the products at 2 f1 - f2
    and 2 f2 - f1, in dB, so a product 60 dB below that tone gives 60.
    """
    count = len(record)
    first, second = (check_coherent(count, cycles) for cycles in tones)
    if first == second:
        raise SpectrumError(f"both tones lie at {first} cycles")
    products = product_bins(first, second, count)
    for product in products:
        if product <= GUARD or any(abs(product - tone) <= GUARD for tone in (first, second)):
            raise SpectrumError(f"a third-order product of {first} and {second} cycles falls on bin {product}, "
                                f"within {GUARD} bins of a tone or of DC")
    powers = bin_powers(record)
    weaker = min(powers[first], powers[second])
    if not weaker > 0:
        raise SpectrumError("the record has no power at one of its tones")
    for tone in (first, second):
        check_leakage(powers, tone)
    worst = max(powers[product] for product in products)
    return {
        "imd3_dbc": 10 * math.log10(weaker / worst) if worst > 0 else math.inf,
        "lower_dbc": 10 * math.log10(max(powers[products[0]], 1e-300) / weaker),
        "upper_dbc": 10 * math.log10(max(powers[products[1]], 1e-300) / weaker),
        "product_bins": products,
    }


def sine_fit(record, cycles):
    """Closed-form coherent fit: amplitudes of cosine and sine, offset and squared error."""
    count = len(record)
    cycles = check_coherent(count, cycles)
    angles = [2 * math.pi * cycles * index / count for index in range(count)]
    cosine = 2 / count * sum(value * math.cos(angle) for value, angle in zip(record, angles))
    sine = 2 / count * sum(value * math.sin(angle) for value, angle in zip(record, angles))
    offset = sum(record) / count
    error = sum(value * value for value in record) - count / 2 * (cosine ** 2 + sine ** 2 + 2 * offset ** 2)
    # rounding can leave a perfect fit a hair below zero
    return cosine, sine, offset, max(error, 0.0)


def fit_figures(record, cycles, lsb, bits=BITS):
    """ENOB from the fit's rms error against one LSB, and the fit's signal to error ratio in dB."""
    if not lsb > 0:
        raise SpectrumError("the LSB must be positive")
    count = len(record)
    cosine, sine, offset, error = sine_fit(record, cycles)
    if error <= 0:
        return {"enob": math.inf, "fit_sndr_db": math.inf, "amplitude": math.hypot(cosine, sine)}
    signal = (cosine ** 2 + sine ** 2) / 2
    return {
        "enob": bits - 0.5 * math.log2(12 * error / (lsb ** 2 * count)),
        "fit_sndr_db": 10 * math.log10(signal / (error / count)),
        "amplitude": math.hypot(cosine, sine),
    }


def worst(results):
    """Worst of each figure over several records: lowest SNDR, SFDR and ENOB, highest THD."""
    if not results:
        raise SpectrumError("no records")
    return {
        "sndr_db": min(result["sndr_db"] for result in results),
        "sfdr_dbc": min(result["sfdr_dbc"] for result in results),
        "thd_db": max(result["thd_db"] for result in results),
        "enob": min(result["enob"] for result in results),
    }


def read_record(path, points=POINTS):
    """Columns of a record file, one line a sample: the sample's index, then one value an output."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no record file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
        if any(not math.isfinite(value) for value in values):
            raise SpectrumError(f"{path}:{number}: a value is not finite")
        if rows and len(values) != len(rows[0]) + 1:
            raise SpectrumError(f"{path}:{number}: {len(values)} columns, the first row {len(rows[0]) + 1}")
        if len(values) < 2:
            raise SpectrumError(f"{path}:{number}: expected an index and at least one value")
        if values[0] != len(rows):
            raise SpectrumError(f"{path}:{number}: sample {values[0]:g}, expected {len(rows)}")
        rows.append(values[1:])
    if len(rows) != points:
        raise SpectrumError(f"{path}: {len(rows)} samples, expected {points}")
    return [[row[column] for row in rows] for column in range(len(rows[0]))]


def figures(records, cycles, lsb):
    """All figures of each record, and the worst over the records."""
    results = []
    for record in records:
        result = fft_figures(record, cycles)
        result.update(fit_figures(record, cycles, lsb))
        results.append(result)
    return results, worst(results)


def two_tone_figures(records, tones=TONES):
    """imd3_dbc of each record, and the worst over the records."""
    if not records:
        raise SpectrumError("no records")
    results = [imd3_figures(record, tones) for record in records]
    return results, min(result["imd3_dbc"] for result in results)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR, SFDR, THD and ENOB of a coherent sine record, "
                                                 "or the IMD3 of a two-tone record")
    parser.add_argument("record", help="file of index and one value an output, one line a sample")
    parser.add_argument("--lsb", type=float, help="one LSB in the record's unit, for a sine record")
    parser.add_argument("--cycles", type=float, default=CYCLES)
    parser.add_argument("--tones", type=float, nargs=2, help="cycles of the two tones of a two-tone record")
    parser.add_argument("--points", type=int, default=POINTS)
    arguments = parser.parse_args(argv)
    if (arguments.tones is None) == (arguments.lsb is None):
        parser.error("give --lsb for a sine record or --tones for a two-tone record")
    try:
        records = read_record(arguments.record, arguments.points)
        if arguments.tones:
            _, imd3 = two_tone_figures(records, arguments.tones)
            print(f"imd3_dbc = {imd3:.3f}")
            return 0
        _, result = figures(records, arguments.cycles, arguments.lsb)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name in ("sfdr_dbc", "sndr_db", "thd_db", "enob"):
        print(f"{name} = {result[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
