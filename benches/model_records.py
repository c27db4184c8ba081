"""Model records kept out of CI, each with its own block runs at the bench's corner."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from braze_model import noise, psrr, records, ripple  # noqa: E402


def record_psrr(folder, header, netlist, environment):
    parameters = psrr.block_runs(folder, header, netlist, environment)
    return records.psrr_record(parameters)


def record_ripple(folder, header, netlist, environment):
    parameters = psrr.block_runs(folder, header, netlist, environment)
    return ripple.ripple_record(parameters)


def record_yield(folder, header, netlist, environment):
    parameters = records.yield_block_runs(folder, header, netlist, environment)
    return records.yield_record(parameters)


def record_noise(folder, header, netlist, environment):
    return noise.noise_record(noise.noise_run(folder, header, netlist, environment))


RECORDS = {"psrr": record_psrr, "ripple": record_ripple, "yield": record_yield, "noise": record_noise}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(RECORDS))
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        lines, figures = RECORDS[args.record](folder, header, netlist, dict(os.environ))
    except (psrr.SimulationError, subprocess.TimeoutExpired, KeyError, ValueError) as error:
        print(f"{args.record}: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    (folder / f"{args.record}_record.txt").write_text(text)
    sys.stdout.write(text)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
