"""Offset readback of the top bench: residual and raw amplifier offset, trim code and VREF after calibration."""
import argparse
import sys

from . import run, table, wave

VREF_WINDOW = (0.5, 0.7)  # a final VREF outside this is a false operating point, so nothing is read
SETTLE_AFTER_READY = 15e-6
READ_FOR = 5e-6
RAW_WINDOW = 1e-6
PART_LEAD = 0.5e-6  # cal parts the second stage one 2 MHz clock before hold opens the loop


def code_value(bits, threshold):
    """Signed trim code from code[5:0] levels, code[5] the sign (1 = negative)."""
    if len(bits) != 6:
        raise ValueError("the code has six bits")
    ones = [level > threshold for level in bits]
    magnitude = sum(1 << index for index, one in enumerate(ones[:5]) if one)
    return -magnitude if ones[5] else magnitude


def readback(columns, threshold):
    """Figures of one top run; raises ValueError where the run did not calibrate or settle."""
    times = table.column(columns, "time")
    vx, vy, vref = (table.column(columns, name) for name in ("vx", "vy", "vref"))
    difference = [x - y for x, y in zip(vx, vy)]

    # The logic powers up in a random state, so an output can pulse before the synchronised reset
    # takes hold. The calibration is the last rise of ready and the last rise of hold before it.
    readies = wave.crossings(times, table.column(columns, "ready"), threshold)
    if not readies:
        raise ValueError(f"ready never rises through {threshold:g}")
    t_ready = readies[-1]
    holds = [time for time in wave.crossings(times, table.column(columns, "hold"), threshold) if time < t_ready]
    if not holds:
        raise ValueError("hold never rose before ready")
    t_hold = holds[-1]
    start = t_ready + SETTLE_AFTER_READY
    stop = start + READ_FOR
    if stop > times[-1]:
        raise ValueError(f"the run ends {(times[-1] - t_ready) * 1e6:.1f} us after ready, short of {(stop - t_ready) * 1e6:.0f} us")

    vref_final = wave.mean(times, vref, start, stop)
    if not VREF_WINDOW[0] <= vref_final <= VREF_WINDOW[1]:
        raise ValueError(f"final VREF {vref_final:.4f} V lies outside {VREF_WINDOW[0]} to {VREF_WINDOW[1]} V")
    bits = [wave.value_at(times, table.column(columns, f"code{index}"), stop) for index in range(6)]
    return {
        "vref_v": vref_final,
        "offset_mv": abs(wave.mean(times, difference, start, stop)) * 1e3,
        "offset_raw_mv": wave.mean(times, difference, t_hold - PART_LEAD - RAW_WINDOW, t_hold - PART_LEAD) * 1e3,
        "code": code_value(bits, threshold),
        "t_ready_us": t_ready * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table with time, vx, vy, vref, hold, ready and code0 to code5")
    parser.add_argument("--vddd", help="logic supply, for the logic threshold (default: SIGNOFF_VDDD)")
    args = parser.parse_args(argv)
    try:
        figures = readback(table.read(run.table_path(args.table)), run.condition("vddd", args.vddd) / 2)
    except ValueError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"vref_v = {figures['vref_v']:.6f}")
    print(f"offset_mv = {figures['offset_mv']:.4f}")
    print(f"offset_raw_mv = {figures['offset_raw_mv']:.4f}")
    print(f"code = {figures['code']}")
    print(f"ready_us = {figures['t_ready_us']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
