"""Draws the datasheet's curves from the tables of a finished signoff run."""
import argparse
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


def vref_temperature(run, out):
    fig, axes = figure("VREF, code held from 27 C (tc bench, extracted)", "temperature (C)", "VREF (V)")
    for corner in CORNERS:
        path = run / "spec" / "tc" / corner / "tc.txt"
        if not path.is_file():
            print(f"no tc table at {corner}, left out of the plot")
            continue
        columns = table.read(path)
        axes.plot(columns["temp"], table.column(columns, "v(vref)"), marker="o", markersize=3, label=corner)
    axes.legend(fontsize=8)
    save(fig, out / "vref_temperature.png")


def supply_rejection(run, out):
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
    axes.legend(fontsize=8, title="triangles: floors", title_fontsize=7)
    save(fig, out / "psrr.png")


def power_up(run, out):
    columns = table.read(run / "spec" / "top" / "tt" / "top.txt")
    time_us = [value * 1e6 for value in columns["time"]]
    fig, axes = figure("Power-up and calibration at tt, 1 us ramp (top bench, extracted)", "time (us)", "VREF (V)")
    axes.plot(time_us, table.column(columns, "vref"), label="vref")
    ready = axes.twinx()
    ready.plot(time_us, table.column(columns, "ready"), color="tab:red", linewidth=0.8, label="ready")
    ready.set_ylabel("ready (V)")
    axes.set_ylim(0.0, 0.8)
    save(fig, out / "power_up.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of signoff run (its --out)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "img")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    vref_temperature(args.run, args.out)
    supply_rejection(args.run, args.out)
    power_up(args.run, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
