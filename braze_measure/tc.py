"""Box-method temperature coefficient of VREF."""
import argparse
import sys

from . import run, table

SPAN = (0.0, 110.0)


def box_tc_ppm(temps, vref, span=SPAN):
    """(largest - smallest VREF) / (mean VREF x temperature span), in ppm/C, over points that must cover the span."""
    if len(temps) != len(vref) or len(temps) < 3:
        raise ValueError("box TC needs at least three (temperature, VREF) pairs of equal count")
    if any(later <= earlier for earlier, later in zip(temps, temps[1:])):
        raise ValueError("temperatures must rise strictly")
    low, high = span
    if temps[0] > low + 0.01 or temps[-1] < high - 0.01:
        raise ValueError(f"the sweep {temps[0]:g} to {temps[-1]:g} C does not cover {low:g} to {high:g} C")
    inside = [value for temp, value in zip(temps, vref) if low - 0.01 <= temp <= high + 0.01]
    mean = sum(inside) / len(inside)
    if mean <= 0:
        raise ValueError("VREF must be positive")
    return (max(inside) - min(inside)) / (mean * (high - low)) * 1e6


def at(temps, values, temp):
    """Linear interpolation of a swept value at one temperature inside the sweep."""
    for (t0, v0), (t1, v1) in zip(zip(temps, values), zip(temps[1:], values[1:])):
        if t0 <= temp <= t1:
            return v0 + (v1 - v0) * (temp - t0) / (t1 - t0)
    raise ValueError(f"{temp:g} C lies outside the sweep")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table with columns temp-sweep (or temp) and v(vref)")
    parser.add_argument("--vref", default="v(vref)")
    args = parser.parse_args(argv)
    try:
        columns = table.read(run.table_path(args.table))
        scale = columns.get("temp-sweep", columns.get("temp"))
        if scale is None:
            raise table.TableError("no temperature column")
        vref = table.column(columns, args.vref)
        print(f"tc_ppm = {box_tc_ppm(scale, vref):.4f}")
        print(f"vref27_v = {at(scale, vref, 27.0):.6f}")
    except ValueError as error:
        print(f"tc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
