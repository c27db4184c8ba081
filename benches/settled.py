"""Runs an AC deck at the operating point that a power-up transient of the same circuit settles to.

The whole reference has a zero-current state and a cold DC solve of it does not converge, so
the circuit is first powered up from all nodes at zero and every node's end voltage becomes a
.nodeset of the deck's own analysis. Figures are the deck's; --post adds a measurement step.
"""
import argparse
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sim"))
import assemble  # noqa: E402

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SETTLE = 40e-6
KEEP_FROM = 39.5e-6


def split(deck):
    """The deck's circuit (without title) and its control section."""
    body = list(assemble.lines(Path(deck).resolve()))[1:]
    circuit, control, inside = [], [], False
    for line in body:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        if inside:
            control.append(line)
        elif word != ".end":
            circuit.append(line)
        if word.startswith(".endc"):
            inside = False
    if not control:
        raise RuntimeError(f"{deck} has no control section")
    return circuit, control


def simulate(folder, name, text, minutes):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted)", log):
        raise RuntimeError(f"{name}: ngspice failed, see {folder / name}.log")
    return log


def end_voltages(raw):
    """Last point of every node voltage in an ASCII raw file."""
    header, values = raw.read_text().split("Values:", 1)
    count = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", header)[1])
    names = {}
    for line in header.split("Variables:", 1)[1].splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].isdigit():
            names[int(words[0])] = (words[1], words[2])
    if len(names) != count:
        raise ValueError(f"{raw}: {len(names)} variables listed of {count}")
    numbers = values.split()
    if len(numbers) % (count + 1):
        raise ValueError(f"{raw}: the values do not fill whole points")
    last = numbers[-count:]
    return {names[index][0]: float(value) for index, value in enumerate(last) if names[index][1] == "voltage"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--post", help="measurement command run in the run folder after the deck")
    parser.add_argument("--minutes", type=float, default=15)
    args = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    includes = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}"]
    if not re.search(r"(?im)^\.subckt sg13g2_buf_1\b", netlist.read_text()):
        includes.append(f".include {STDCELLS}")
    try:
        circuit, control = split(args.deck)
        settle = ["* power-up to the operating point", *includes, *circuit, ".options method=gear reltol=1e-3",
                  ".control", "set filetype=ascii", f"tran 20n {SETTLE} {KEEP_FROM} uic", "write settle.raw", ".endc", ".end", ""]
        simulate(folder, "settle", "\n".join(settle), args.minutes)
        nodes = end_voltages(folder / "settle.raw")
        nodesets = [f".nodeset v({name[2:-1] if name.startswith('v(') else name})={value:.6g}"
                    for name, value in nodes.items() if "#" not in name]
        analysis = ["* analysis at the settled point", *includes, *circuit, *nodesets, *control, ".end", ""]
        log = simulate(folder, "analysis", "\n".join(analysis), args.minutes)
    except (RuntimeError, subprocess.TimeoutExpired, ValueError, IndexError) as error:
        print(f"settled: {error}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(line + "\n" for line in log.splitlines() if re.match(r"^\w+ = \S", line)))
    if args.post:
        done = subprocess.run(shlex.split(args.post), cwd=ROOT, text=True, capture_output=True, env=os.environ)
        sys.stdout.write(done.stdout)
        sys.stderr.write(done.stderr)
        return done.returncode
    return 0


if __name__ == "__main__":
    sys.exit(main())
