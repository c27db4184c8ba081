"""VREF ripple under a synthetic processor load spectrum on vdda, from the model's PSRR."""
import numpy

from . import psrr

# SYNTHETIC LOAD SPECTRUM
# Peak ripple on vdda for each tone, in volts, with the reason for its place and size. The rail is the
# SoC's shared 3.3 V analog supply, regulated off chip, with the accelerator's logic beside the macro.
LOAD_SPECTRUM = (
    (100.0, 0.010, "slow workload changes against the rail regulator's load regulation"),
    (1e3, 0.020, "accelerator bursts at a 1 ms frame rate"),
    (10e3, 0.020, "tile bursts at 100 us, partly corrected by the rail regulator"),
    (100e3, 0.030, "layer switching near the rail regulator's crossover, where its output impedance peaks"),
    (1e6, 0.050, "package inductance against on-die decoupling, the rail's resonance"),
    (25e6, 0.010, "fundamental of the 25 MHz always-on clock"),
    (50e6, 0.005, "second harmonic of the clock, falling as 1/n for square current pulses"),
    (75e6, 0.0033, "third harmonic of the clock"),
    (100e6, 0.0025, "fourth harmonic of the clock"),
)


def ripple(parameters, spectrum=LOAD_SPECTRUM):
    """Each tone's VREF amplitude, their sum (tones in phase, the worst case) and their root sum square."""
    if not spectrum:
        raise ValueError("the load spectrum is empty")
    frequency = numpy.array([tone[0] for tone in spectrum], dtype=float)
    amplitude = numpy.array([tone[1] for tone in spectrum], dtype=float)
    if numpy.any(frequency <= 0) or numpy.any(amplitude < 0):
        raise ValueError("a tone has a frequency or amplitude out of range")
    gain = numpy.abs(psrr.supply_transfer(frequency, parameters))
    tones = amplitude * gain
    return {"frequency": frequency, "amplitude": amplitude, "psrr_db": -20 * numpy.log10(gain), "vref": tones,
            "sum": float(numpy.sum(tones)), "rss": float(numpy.sqrt(numpy.sum(tones ** 2)))}


def ripple_record(parameters):
    result = ripple(parameters)
    largest = int(numpy.argmax(result["vref"]))
    lines = [f"VREF ripple under a synthetic processor load spectrum on vdda, model, corner {parameters['corner']}",
             "Each tone passes the model's PSRR, whose blocks are AC runs of the schematic at the settled point.",
             "The tones are synthetic: their amplitudes stand for a loaded 3.3 V rail, not for a measured board.",
             "",
             "freq_hz vdda_mv psrr_db vref_uv reason"]
    for index, tone in enumerate(LOAD_SPECTRUM):
        lines.append(f"{tone[0]:.4g} {1e3 * tone[1]:.1f} {result['psrr_db'][index]:.2f} "
                     f"{1e6 * result['vref'][index]:.3f} {tone[2]}")
    lines += ["",
              f"Sum of the tones in phase: {1e6 * result['sum']:.2f} uV peak",
              f"Root sum square: {1e6 * result['rss']:.2f} uV",
              f"Largest tone: {1e6 * result['vref'][largest]:.2f} uV at {result['frequency'][largest]:.4g} Hz"]
    figures = {"ripple_peak_uv": 1e6 * result["sum"], "ripple_rss_uv": 1e6 * result["rss"],
               "ripple_largest_uv": 1e6 * float(result["vref"][largest])}
    return lines, figures
