"""Draws the datasheet's curves from the tables of a finished signoff run."""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from braze_measure import psrr, table  # noqa: E402

CORNERS = ("tt", "slow", "fast")
RELTOL = 1e-5  # the psrr deck's


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def corner_tables(run, bench, name):
    """(corner, columns) of a bench's table at each corner that has one."""
    for corner in CORNERS:
        path = run / "spec" / bench / corner / name
        if path.is_file():
            yield corner, table.read(path)
        else:
            print(f"no {bench} table at {corner}, left out of the plot")


def vref_temperature(run, out):
    fig, axes = figure("VREF, code held from 27 C (tc bench, extracted)", "temperature (C)", "VREF (V)")
    for corner, columns in corner_tables(run, "tc", "tc.txt"):
        axes.plot(columns["temp"], table.column(columns, "v(vref)"), marker="o", markersize=3, label=corner)
    axes.legend(fontsize=8)
    save(fig, out / "vref_temperature.png")


def model_vref(run, out):
    """VREF of the model and of the transistors with code +5 held, from the model bench's tables."""
    fig, axes = figure("VREF, code +5 held: transistors (dots) and model (lines)", "temperature (C)", "VREF (V)")
    for corner, columns in corner_tables(run, "model", "model.txt"):
        line, = axes.plot(columns["temp"], columns["model_vref"], label=corner)
        axes.plot(columns["temp"], columns["transistor_vref"], linestyle="none", marker="o", markersize=3,
                  color=line.get_color())
    axes.legend(fontsize=8)
    save(fig, out / "model_vref.png")


def model_psrr(path):
    """Frequency and PSRR columns of the model's PSRR record."""
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("freq_hz "))
    rows = [line.split() for line in lines[start + 1:] if line.strip()]
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


def supply_rejection(run, out, model=None):
    fig, axes = figure("Supply rejection, vdda to vref (psrr bench, extracted)", "frequency (Hz)", "PSRR (dB)")
    freqs = psrr.grid()
    for corner in CORNERS:
        step = psrr.Step(table.read(run / "spec" / "psrr" / corner / "psrr.txt"))
        points = psrr.readings(step, "vref", "vdda", freqs, RELTOL)[1:]
        line, = axes.semilogx([freq for freq, _, floor in points if not floor],
                              [db for _, db, floor in points if not floor], label=corner)
        # floors are the least rejection that the run proves
        axes.semilogx([freq for freq, _, floor in points if floor], [db for _, db, floor in points if floor],
                      linestyle="none", marker="^", markersize=3, color=line.get_color())
    if model is not None:
        freqs, rejection = model_psrr(model)
        axes.semilogx(freqs, rejection, color="black", linewidth=0.8, linestyle="--", label="model, tt")
        axes.set_xlim(1e2, 1e8)
        axes.set_ylim(30, 110)
    axes.legend(fontsize=8, title="triangles: floors", title_fontsize=7)
    save(fig, out / "psrr.png")


def power_up(run, out):
    columns = table.read(run / "spec" / "top" / "tt" / "top.txt")
    time_us = [value * 1e6 for value in columns["time"]]
    high = max(table.column(columns, "ready")) / 2
    bits = [[level > high for level in table.column(columns, f"code{bit}")] for bit in range(6)]
    code = [(-1 if bits[5][index] else 1) * sum(bits[bit][index] << bit for bit in range(5))
            for index in range(len(time_us))]
    fig, (axes, logic) = plt.subplots(2, 1, figsize=(5.0, 4.2), dpi=100, sharex=True,
                                      gridspec_kw={"height_ratios": [2, 1]})
    axes.set_title("Power-up and calibration at tt, 1 us ramp (top bench, extracted)", fontsize=10)
    axes.plot(time_us, table.column(columns, "vref"), label="vref")
    axes.set_ylabel("VREF (V)")
    axes.set_ylim(0.0, 0.8)
    axes.grid(True, alpha=0.3)
    logic.step(time_us, code, where="post", label="code")
    logic.set_ylabel("code")
    logic.set_xlabel("time (us)")
    logic.grid(True, alpha=0.3)
    levels = logic.twinx()
    levels.plot(time_us, table.column(columns, "hold"), color="tab:green", linewidth=0.8, label="hold")
    levels.plot(time_us, table.column(columns, "ready"), color="tab:red", linewidth=0.8, label="ready")
    levels.set_ylabel("hold, ready (V)")
    levels.legend(fontsize=7, loc="center right")
    save(fig, out / "power_up.png")


def offsets(run, out):
    """Raw and trimmed offset of every mismatch sample, from the run's values.csv."""
    found = {"offset_raw": {}, "offset_trimmed": {}}
    with (run / "spec" / "values.csv").open(newline="") as handle:
        for line in csv.DictReader(handle):
            if line["row"] in found:
                found[line["row"]][line["where"]] = float(line["value"])
    fig, axes = figure("Offset before and after calibration (top bench, extracted)",
                       "mismatch sample", "offset (mV)")
    for corner, marker in (("slow", "o"), ("fast", "s")):
        samples = sorted((int(where.split()[-1]), where) for where in found["offset_raw"] if where.startswith(corner))
        if not samples:
            print(f"no raw offsets at {corner}, left out of the plot")
            continue
        numbers = [number for number, _ in samples]
        axes.plot(numbers, [found["offset_raw"][where] for _, where in samples], marker=marker,
                  linestyle="none", label=f"{corner}, raw")
        axes.plot(numbers, [found["offset_trimmed"].get(where, float("nan")) for _, where in samples],
                  marker=marker, linestyle="none", fillstyle="none", label=f"{corner}, trimmed")
    axes.axhline(0.0, color="black", linewidth=0.5)
    axes.legend(fontsize=7)
    save(fig, out / "offsets.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of signoff run (its --out)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "img")
    parser.add_argument("--model-psrr", type=Path, help="psrr_record.txt of make model-psrr")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    vref_temperature(args.run, args.out)
    model_vref(args.run, args.out)
    supply_rejection(args.run, args.out, args.model_psrr)
    power_up(args.run, args.out)
    offsets(args.run, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
