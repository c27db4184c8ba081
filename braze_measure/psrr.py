"""Supply rejection from a supply step in a transient, by the spectrum of each waveform's increments."""
import argparse
import cmath
import math
import sys

from . import run, table

VNTOL = 1e-6  # ngspice's default absolute voltage tolerance
RESOLVED = 10  # a move under this many solver tolerances is only a floor
BAND = 10e3
POINTS_PER_DECADE = 20


def grid(low=10.0, high=10e6, per_decade=POINTS_PER_DECADE):
    """Frequencies from low to high at a fixed count a decade, each decade's points exact."""
    count = round(math.log10(high / low) * per_decade)
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def spectrum(times, values, freqs):
    """Fourier sum of the increments, each placed at the middle of its step.

    For a waveform that is flat before the first and after the last sample this is the spectrum of its
    derivative, so the ratio of two such spectra is the transfer between them whatever the edge's shape.
    """
    if len(times) != len(values) or len(times) < 3:
        raise ValueError("need at least three samples, as many times as values")
    steps = []
    for index in range(len(times) - 1):
        width = times[index + 1] - times[index]
        if width <= 0:
            raise ValueError("times must rise strictly")
        steps.append((0.5 * (times[index] + times[index + 1]), values[index + 1] - values[index]))
    return [sum(rise * cmath.exp(-2j * math.pi * freq * middle) for middle, rise in steps) for freq in freqs]


def mean(values):
    return sum(values) / len(values)


def tolerance(level, reltol):
    return reltol * abs(level) + VNTOL


def rejection_db(move, drive, floor_tol):
    """Rejection of one reading; a move under RESOLVED tolerances gives the floor that it proves."""
    if drive == 0:
        raise ValueError("the supply did not move")
    if abs(move) < RESOLVED * floor_tol:
        return 20 * math.log10(abs(drive) / (RESOLVED * floor_tol)), True
    return 20 * math.log10(abs(drive) / abs(move)), False


class Step:
    """One supply step: the baseline before it (time below zero) and the response after it."""

    def __init__(self, columns, lead=2e-6):
        since = table.column(columns, "since_step")
        keep = [index for index, time in enumerate(since) if time >= -lead]
        self.times = [since[index] for index in keep]
        if not self.times or self.times[0] >= 0:
            raise ValueError("the table has no samples before the step")
        if self.times[-1] <= 0:
            raise ValueError("the table has no samples after the step")
        self.columns = {name: [table.column(columns, name)[index] for index in keep] for name in ("vdda", "vreg", "vref")}
        end = self.times[-1]
        self.base = [index for index, time in enumerate(self.times) if time < 0]
        self.tail = [index for index, time in enumerate(self.times) if time >= end * 7 / 8]
        self.before_tail = [index for index, time in enumerate(self.times) if end * 6 / 8 <= time < end * 7 / 8]
        if len(self.base) < 2 or len(self.tail) < 2 or len(self.before_tail) < 2:
            raise ValueError("too few samples before the step or at the end of the window")

    def level(self, name, rows):
        return mean([self.columns[name][index] for index in rows])

    def move(self, name):
        """Settled move of one waveform, from the baseline to the window's last eighth."""
        return self.level(name, self.tail) - self.level(name, self.base)

    def settled(self, name, reltol):
        """True where the last two eighths of the window agree within the resolved tolerance."""
        drift = self.level(name, self.tail) - self.level(name, self.before_tail)
        return abs(drift) < RESOLVED * tolerance(self.level(name, self.tail), reltol)

    def spectrum(self, name, freqs):
        return spectrum(self.times, self.columns[name], freqs)


def readings(step, output, drive, freqs, reltol):
    """(frequency, dB, floor) pairs from DC (frequency 0) over the grid, for output against drive."""
    floor_tol = tolerance(step.level(output, step.tail), reltol)
    drive_move = step.move(drive)
    result = [(0.0, *rejection_db(step.move(output), drive_move, floor_tol))]
    for freq, out, into in zip(freqs, step.spectrum(output, freqs), step.spectrum(drive, freqs)):
        if into == 0:
            raise ValueError(f"the drive has no content at {freq:g} Hz")
        # the output's move that a step of the drive's settled size would give at this frequency
        move = abs(out / into) * drive_move
        result.append((freq, *rejection_db(move, drive_move, floor_tol)))
    return result


def lowest(points, fmax=BAND):
    return min(((db, floor) for freq, db, floor in points if freq <= fmax * (1 + 1e-9)), key=lambda pair: pair[0])


def at(points, freq):
    for point, db, floor in points:
        if abs(point - freq) <= 1e-9 * freq:
            return db, floor
    raise ValueError(f"{freq:g} Hz is not on the grid")


def figures(columns, reltol, freqs=None):
    freqs = freqs or grid()
    step = Step(columns)
    for name in ("vdda", "vreg", "vref"):
        if not step.settled(name, reltol):
            raise ValueError(f"{name} has not settled by the end of the window")
    vref = readings(step, "vref", "vdda", freqs, reltol)
    vreg = readings(step, "vreg", "vdda", freqs, reltol)
    core = readings(step, "vref", "vreg", freqs, reltol)
    return {
        "psrr_db": lowest(vref),
        "psrr_dc_db": vref[0][1:],
        "psrr_1mhz_db": at(vref, 1e6),
        "psrr_prereg_db": lowest(vreg),
        "psrr_core_db": lowest(core),
        "step_v": (step.move("vdda"), False),
        "vref_op_v": (step.level("vref", step.base), False),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table with since_step, vdda, vreg and vref")
    parser.add_argument("--reltol", type=float, required=True, help="the deck's reltol, which sets the floor")
    args = parser.parse_args(argv)
    try:
        results = figures(table.read(run.table_path(args.table)), args.reltol)
    except ValueError as error:
        print(f"psrr: {error}", file=sys.stderr)
        return 1
    for name, (value, floor) in results.items():
        print(f"{name} = {value:.6f}" if name.endswith("_v") else f"{name} = {value:.3f}")
        if floor:
            print(f"{name} is a floor, the least rejection that the run proves: the move is under {RESOLVED} solver tolerances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
