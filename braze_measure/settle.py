"""Start-up time: from the programmed 3.0 V crossing of vdda until VREF stays within 0.5% of final with calibration done."""
import argparse
import sys

from . import run, table, wave

BAND = 0.005
CROSSING_V = 3.0
VREF_WINDOW = (0.5, 0.7)


def crossing_time(t0, tramp, vdd, level=CROSSING_V):
    """The ramp's programmed crossing; the pin itself can sit below level at vdd = 3.0 V, so no measure of it is taken."""
    if not 0 < level <= vdd:
        raise ValueError(f"a ramp to {vdd:g} V never crosses {level:g} V")
    return t0 + tramp * level / vdd


def settled_time(times, vref, t_ready, final):
    """The later of ready and the last time VREF left the 0.5% band around final."""
    last_out = times[0]
    for time, value in zip(times, vref):
        if abs(value - final) > BAND * final:
            last_out = time
    if last_out >= times[-1]:
        raise ValueError("VREF is still outside its band at the end of the run")
    return max(t_ready, last_out)


def startup_us(columns, threshold, t0, tramp, vdd, final_window=2e-6):
    times = table.column(columns, "time")
    vref = table.column(columns, "vref")
    readies = wave.crossings(times, table.column(columns, "ready"), threshold)
    if not readies:
        raise ValueError(f"ready never rises through {threshold:g}")
    t_ready = readies[-1]  # a pulse of the random power-up state comes before the reset
    final = wave.mean(times, vref, times[-1] - final_window, times[-1])
    if not VREF_WINDOW[0] <= final <= VREF_WINDOW[1]:
        raise ValueError(f"final VREF {final:.4f} V lies outside {VREF_WINDOW[0]} to {VREF_WINDOW[1]} V")
    if times[-1] - t_ready < 2 * final_window:
        raise ValueError("the run ends too soon after ready to know VREF's final value")
    return (settled_time(times, vref, t_ready, final) - crossing_time(t0, tramp, vdd)) * 1e6, final


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table with time, vref and ready")
    parser.add_argument("--vddd", help="default: SIGNOFF_VDDD")
    parser.add_argument("--vdd", help="default: SIGNOFF_VDD")
    parser.add_argument("--t0", default="1u", help="ramp start, as the deck's t0")
    parser.add_argument("--tramp", help="ramp time from 0 to vdd (default: SIGNOFF_TRAMP)")
    args = parser.parse_args(argv)
    try:
        columns = table.read(run.table_path(args.table))
        result, final = startup_us(columns, run.condition("vddd", args.vddd) / 2, run.number(args.t0),
                                   run.condition("tramp", args.tramp), run.condition("vdd", args.vdd))
    except ValueError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"t_ready_us = {result:.3f}")
    print(f"vref_final_v = {final:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
