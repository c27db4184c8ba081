"""Supply rejection from an AC run with a unit source on the supply."""
import argparse
import math
import sys

from . import run, table


def rejection_db(gain):
    """Rejection in dB of one complex (or real) transfer from the supply to the output."""
    size = abs(gain)
    if size == 0:
        raise ValueError("a transfer of exactly zero has no rejection figure")
    return -20 * math.log10(size)


def lowest_db(freqs, gains, fmax=10e3, fmin=1.0):
    """Worst (lowest) rejection from DC (the sweep's first point, at fmin or below) up to fmax."""
    if len(freqs) != len(gains) or len(freqs) < 2:
        raise ValueError("need at least two (frequency, transfer) pairs of equal count")
    if any(later <= earlier for earlier, later in zip(freqs, freqs[1:])):
        raise ValueError("frequencies must rise strictly")
    if freqs[0] > fmin or freqs[-1] < fmax:
        raise ValueError(f"the sweep {freqs[0]:g} to {freqs[-1]:g} Hz does not cover {fmin:g} Hz to {fmax:g} Hz")
    return min(rejection_db(gain) for freq, gain in zip(freqs, gains) if freq <= fmax * (1 + 1e-9))


def at_db(freqs, gains, freq):
    """Rejection at one frequency, interpolated in log frequency and dB."""
    points = list(zip(freqs, gains))
    for (f0, g0), (f1, g1) in zip(points, points[1:]):
        if f0 <= freq <= f1:
            weight = math.log(freq / f0) / math.log(f1 / f0)
            return rejection_db(g0) + (rejection_db(g1) - rejection_db(g0)) * weight
    raise ValueError(f"{freq:g} Hz lies outside the sweep")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table of an AC run, frequency and complex outputs")
    parser.add_argument("--out", action="append", nargs=2, metavar=("FIGURE", "VECTOR"), required=True,
                        help="print FIGURE as the lowest rejection of VECTOR up to 10 kHz")
    parser.add_argument("--at", nargs=3, metavar=("FIGURE", "VECTOR", "HZ"), action="append", default=[])
    args = parser.parse_args(argv)
    try:
        columns = table.read(run.table_path(args.table))
        freqs = [value.real if isinstance(value, complex) else value for value in table.column(columns, "frequency")]
        for figure, vector in args.out:
            print(f"{figure} = {lowest_db(freqs, table.column(columns, vector)):.3f}")
        for figure, vector, hertz in args.at:
            print(f"{figure} = {at_db(freqs, table.column(columns, vector), float(hertz)):.3f}")
    except ValueError as error:
        print(f"psrr: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
