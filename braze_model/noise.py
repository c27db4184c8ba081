"""Output noise of VREF from ngspice's .noise at the settled operating point, and its integrals.

The calibrated circuit is clocked only while it calibrates, and ngspice has no periodic noise analysis
and keeps its devices silent in a transient, so every figure here is a .noise estimate of normal mode.
"""
import math
from pathlib import Path

import numpy

from . import psrr

BOLTZMANN = 1.380649e-23
NOISE_LOW, NOISE_HIGH, NOISE_PER_DECADE = 0.1, 1e5, 20
CHECK_CURRENT = 10e-9  # small, so that the strip's own 1/f noise stays out of the check
CHECK_FREQUENCY = 1e5
STRIP = "w=0.5e-6 l=17.3e-6 b=0"  # one unit strip of the core's resistors, about 9 kOhm


def power_law_integral(frequency, density, low, high):
    """Integral of density squared from low to high, each interval taken as a power law in frequency,
    which is exact for white and 1/f noise and for any straight line on a log-log plot."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("need at least two points, as many densities as frequencies")
    if not numpy.all(numpy.diff(frequency) > 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rise strictly")
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density <= 0):
        raise ValueError("a noise density is not finite and positive")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise ValueError(f"the band {low:g} to {high:g} Hz lies outside the spectrum")
    edges = numpy.concatenate([[low], frequency[(frequency > low) & (frequency < high)], [high]])
    power = numpy.exp(numpy.interp(numpy.log(edges), numpy.log(frequency), numpy.log(density ** 2)))
    total = 0.0
    for index in range(len(edges) - 1):
        f1, f2, p1, p2 = edges[index], edges[index + 1], power[index], power[index + 1]
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms(frequency, density, low, high):
    return math.sqrt(power_law_integral(frequency, density, low, high))


def density_at(frequency, density, at):
    """Density at one frequency, interpolated on log-log axes."""
    frequency = numpy.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the spectrum")
    return float(numpy.exp(numpy.interp(math.log(at), numpy.log(frequency), numpy.log(density))))


def thermal_density(resistance, temperature_c):
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * resistance)


def read_spectrum(path):
    """Frequency and density columns of a wrdata table."""
    path = Path(path)
    if not path.is_file():
        raise psrr.SimulationError(f"{path}: no noise table")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        data = numpy.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise psrr.SimulationError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 10:
        raise psrr.SimulationError(f"{path}: garbled noise table")
    if not numpy.all(numpy.isfinite(data)) or numpy.any(data[:, 1] <= 0):
        raise psrr.SimulationError(f"{path}: a density is not finite and positive (a device with negative noise?)")
    return data[:, 0], data[:, 1]


def noise_run(folder, header, netlist, environment):
    """.noise of vref at the pinned operating point of a settled power-up, and one rppd strip alone
    against 4kTR in the same run."""
    folder = Path(folder)
    psrr.copy_macro(folder)
    voltages = psrr.settle(folder, header, netlist)
    temperature = float(environment.get("SIGNOFF_TEMP", "27"))
    control = [
        "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        "let check_resistance = v(rcheck) / " + f"{CHECK_CURRENT:g}",
        'echo "check_resistance = $&check_resistance"',

        # VREF
        "alter @vsupply[acmag] = 1",
        f"noise v(vref) vsupply dec {NOISE_PER_DECADE} {NOISE_LOW} {NOISE_HIGH}",
        "setplot noise1",
        "wrdata vref_noise.txt onoise_spectrum",

        # ONE STRIP ALONE
        f"noise v(rcheck) icheck lin 3 {CHECK_FREQUENCY / 2:g} {CHECK_FREQUENCY:g}",
        "setplot noise3",
        "let strip_density = onoise_spectrum[2]",
        'echo "strip_density = $&strip_density"',
    ]
    deck, held = psrr.pinned_deck("output noise of vref", header, netlist, voltages, control)
    strip = "\n".join([f"xrcheck rcheck 0 0 rppd {STRIP}", f"icheck 0 rcheck dc {CHECK_CURRENT:g} ac 1"])
    deck = deck.replace("\n.options", f"\n{strip}\n.options", 1)
    found = psrr.values(psrr.plain_operating_point("noise", psrr.simulate(folder, "noise", deck)))
    point = psrr.settled_point(found, held)
    for name in ("check_resistance", "strip_density"):
        if name not in found:
            raise psrr.SimulationError(f"the noise run printed no {name}")
    frequency, density = read_spectrum(folder / "vref_noise.txt")
    return {"frequency": frequency, "density": density, "temperature": temperature, "operating_point": point,
            "strip_resistance": found["check_resistance"], "strip_density": found["strip_density"],
            "corner": environment.get("SIGNOFF_CORNER", "")}


def noise_record(run):
    frequency, density = run["frequency"], run["density"]
    thermal = thermal_density(run["strip_resistance"], run["temperature"])
    figures = {
        "noise_10hz_nv": 1e9 * density_at(frequency, density, 10),
        "noise_1khz_nv": 1e9 * density_at(frequency, density, 1e3),
        "noise_100khz_nv": 1e9 * density_at(frequency, density, 1e5),
        "noise_0p1_10hz_uv": 1e6 * rms(frequency, density, 0.1, 10),
        "noise_10hz_100khz_uv": 1e6 * rms(frequency, density, 10, 1e5),
        "strip_noise_ratio": (run["strip_density"] / thermal) ** 2,
    }
    if not 0.8 <= figures["strip_noise_ratio"] <= 1.25:
        raise psrr.SimulationError(f"the rppd strip's noise is {figures['strip_noise_ratio']:.2f} of 4kTR, so the "
                                   "resistors do not make their thermal noise")
    lines = [f"Output noise of VREF, .noise estimate, corner {run['corner']} (schematic)",
             "Normal mode at the operating point of a settled power-up with the code +5 held. The calibration",
             "is clocked and ngspice's devices are silent in a transient, so this is a .noise estimate.",
             f"rppd check: one strip of {run['strip_resistance'] / 1e3:.3f} kOhm gives "
             f"{run['strip_density'] * 1e9:.3f} nV/rtHz at {CHECK_FREQUENCY / 1e3:g} kHz against 4kTR "
             f"{thermal * 1e9:.3f} nV/rtHz",
             f"Integrated: {figures['noise_0p1_10hz_uv']:.3f} uV rms from 0.1 to 10 Hz, "
             f"{figures['noise_10hz_100khz_uv']:.3f} uV rms from 10 Hz to 100 kHz",
             "",
             "freq_hz density_nv_rthz"]
    lines += [f"{value:.4g} {1e9 * level:.2f}" for value, level in zip(frequency, density)]
    return lines, figures
