"""Largest terminal voltages of every hv MOS and npn13G2 in a transient, against the kit's safe-operating values."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy

from . import run

# PDK model cards: sg13_hv MOS 3.0 V on every terminal pair, npn13G2 1.6 V base-emitter and collector-emitter
LIMITS = {"sg13_hv_nmos": 3.0, "sg13_hv_pmos": 3.0, "npn13G2": 1.6}
PAIRS = {"sg13_hv_nmos": (("vgs", 1, 2), ("vgd", 1, 0), ("vds", 0, 2)),
         "sg13_hv_pmos": (("vgs", 1, 2), ("vgd", 1, 0), ("vds", 0, 2)),
         "npn13G2": (("vbe", 1, 2), ("vce", 0, 2))}


def logical_lines(path, seen=None):
    """Lines of a deck with continuations joined and project includes read in place."""
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return
    seen.add(path.resolve())
    text = path.read_text().splitlines()
    joined = []
    for line in text:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            name = Path(os.path.expandvars(match[1]))
            other = name if name.is_absolute() else path.parent / name
            if other.exists() and "/libs.tech/" not in str(other) and "/libs.ref/" not in str(other):
                yield from logical_lines(other, seen)
            continue
        yield line


def read_netlist(deck):
    """Subcircuit bodies and top-level instances of a deck."""
    subckts, top, current = {}, [], None
    for line in logical_lines(deck):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = subckts.setdefault(words[1].lower(), {"ports": ports, "body": []})
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            (current["body"] if current else top).append(words)
    return subckts, top


def flatten(subckts, instances, prefix, nets, devices):
    """Walks the hierarchy and lists each kit device with the full names of its terminal nets."""
    for words in instances:
        nodes = [word for word in words[1:] if "=" not in word]
        kind, nodes = nodes[-1], nodes[:-1]
        name = prefix + words[0].lower()
        full = [nets.get(node.lower(), prefix + node.lower()) if node != "0" else "0" for node in nodes]
        if kind.lower() in subckts:
            inner = subckts[kind.lower()]
            mapping = dict(zip(inner["ports"], full))
            mapping = {port.lower(): net for port, net in mapping.items()}
            flatten(subckts, inner["body"], name + ".", mapping, devices)
        elif kind in LIMITS:
            devices.append((name, kind, full))


def read_raw(path):
    """A binary ngspice raw file of one real transient plot, as names and a points by vectors array."""
    data = path.read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise ValueError(f"{path} is not a binary raw file")
    lines = head.decode().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [line.split()[1].lower() for line in lines[start:start + count]]
    values = numpy.frombuffer(body[:8 * count * points], dtype=numpy.float64).reshape(points, count)
    return names, values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="binary raw file of the transient, every node saved")
    parser.add_argument("--deck", default="run.sp", help="the deck that was simulated")
    parser.add_argument("--report", default="devices.txt")
    args = parser.parse_args(argv)
    try:
        raw, deck, report = (run.table_path(name) for name in (args.raw, args.deck, args.report))
        names, values = read_raw(raw)
        column = {re.sub(r"^v\((.*)\)$", r"\1", name): index for index, name in enumerate(names)}
        if "time" not in column:
            raise ValueError(f"{raw} holds no time vector")
        time = values[:, column["time"]]
        step = numpy.diff(time, prepend=time[0])
        subckts, top = read_netlist(deck)
        devices = []
        flatten(subckts, top, "", {}, devices)
        if not devices:
            raise ValueError(f"no hv MOS or npn13G2 found in {deck}")

        def voltage(net):
            if net == "0":
                return numpy.zeros_like(time)
            if net not in column:
                raise ValueError(f"net {net} was not saved")
            return values[:, column[net]]

        rows, over = [], {kind: 0 for kind in LIMITS}
        worst = {kind: 0.0 for kind in LIMITS}
        for name, kind, nets in devices:
            for pair, plus, minus in PAIRS[kind]:
                difference = numpy.abs(voltage(nets[plus]) - voltage(nets[minus]))
                peak = float(difference.max())
                lasting = float(step[difference > LIMITS[kind]].sum())
                worst[kind] = max(worst[kind], peak)
                if lasting > 0:
                    over[kind] += 1
                rows.append((peak / LIMITS[kind], name, kind, pair, peak, time[int(difference.argmax())], lasting))
    except (OSError, ValueError, StopIteration) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1

    rows.sort(reverse=True)
    with open(report, "w") as out:
        out.write("device kind pair peak_v at_us over_limit_us\n")
        for _, name, kind, pair, peak, at, lasting in rows:
            out.write(f"{name} {kind} {pair} {peak:.4f} {at * 1e6:.3f} {lasting * 1e6:.4f}\n")
    for _, name, kind, pair, peak, at, lasting in rows[:12]:
        print(f"# {name} {pair} {peak:.3f} V at {at * 1e6:.2f} us, {lasting * 1e6:.3f} us over {LIMITS[kind]} V")
    print(f"devices = {len(devices)}")
    print(f"mos_peak_v = {max(worst['sg13_hv_nmos'], worst['sg13_hv_pmos']):.4f}")
    print(f"npn_peak_v = {worst['npn13G2']:.4f}")
    print(f"mos_over = {over['sg13_hv_nmos'] + over['sg13_hv_pmos']}")
    print(f"npn_over = {over['npn13G2']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
