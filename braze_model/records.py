"""Long records of the model: the supply rejection's table and the calibration yield."""
import math
import re
from pathlib import Path

import numpy

from . import core, psrr, trim

RECORD_LOW, RECORD_HIGH, RECORD_PER_DECADE = 1.0, 100e6, 10


def psrr_record(parameters):
    """PSRR from 1 Hz to 100 MHz from the model, with the whole section's own AC run beside it."""
    grid = numpy.logspace(math.log10(RECORD_LOW), math.log10(RECORD_HIGH),
                          int(round(RECORD_PER_DECADE * math.log10(RECORD_HIGH / RECORD_LOW))) + 1)
    model = psrr.psrr_db(grid, parameters)
    check_frequency = numpy.asarray(parameters["check"]["frequency"])
    check_db = numpy.asarray(parameters["check"]["whole_db"])
    whole = numpy.interp(numpy.log10(grid), numpy.log10(check_frequency), check_db)
    prereg = -20 * numpy.log10(numpy.abs(psrr.block_transfer(grid, parameters["prereg"])))
    reference = -20 * numpy.log10(numpy.abs(psrr.block_transfer(grid, parameters["reference"])))
    direct = -20 * numpy.log10(numpy.abs(psrr.block_transfer(grid, parameters["direct"])))
    lines = [f"PSRR of VREF from vdda, model, corner {parameters['corner']}",
             "Blocks: pre-regulator vdda to vreg, reference vreg to vref, direct vdda to vref with vreg held,",
             "each an AC run at a plain operating point from .nodeset values of a settled power-up (schematic).",
             f"Operating point: vref {parameters['operating_point']['vref']:.6f} V, vreg {parameters['operating_point']['vreg']:.6f} V",
             "",
             "freq_hz psrr_model_db psrr_ac_db prereg_db reference_db direct_db"]
    for index, frequency in enumerate(grid):
        lines.append(f"{frequency:.4g} {model[index]:.2f} {whole[index]:.2f} {prereg[index]:.2f} "
                     f"{reference[index]:.2f} {direct[index]:.2f}")
    figures = {
        "psrr_10k_db": psrr.band_minimum_db(parameters, 0, 10e3),
        "psrr_1m_db": float(psrr.psrr_db([1e6], parameters)[0]),
        "psrr_100m_db": float(psrr.psrr_db([100e6], parameters)[0]),
        "psrr_min_db": float(numpy.min(model)),
        "model_vs_ac_db": float(numpy.max(numpy.abs(model - whole))),
        "fit_error_pct": 100 * max(parameters[block]["fit_error"] for block in psrr.MODEL_BLOCKS),
    }
    return lines, figures


# CALIBRATION YIELD

SAMPLES = 2000
SEED = 20
OFFSET_LIMIT = 1e-3  # the specification's residual offset after trim
VREF_SPREAD_LIMIT = 0.018  # half the width of the vref_corners window, 0.582 to 0.618 V
NPN_AREA_SIGMA = 0.10  # the kit's npn13G2 area spread, each instance
SIGMA_VTH_N, SIGMA_VTH_P = 7e-3, 4.5e-3  # times um, over sqrt(W L)
COMPARATOR_SIGMA = 0.1e-3 / 3  # the comparator budget's 0.1 mV decision offset taken as three sigma
PAIR_AREA = 2 * 10 * 2  # each side of the input pair: two 10 um x 2 um fingers
LOAD_AREA = 2 * 5 * 4  # each side of the load mirror: two 5 um x 4 um fingers
MIRROR_AREA = 2 * 4 * 8  # M1 and M2 of the core: two 4 um x 8 um fingers each
TRIM_UNIT_AREA = 1.5 * 10
BIT_UNITS = (1, 2, 4, 8, 16)
RESISTOR_LENGTHS = {"r1": 70.8271e-6, "r2": 959.6121e-6, "r3": 319.6869e-6}  # rppd, 0.5 um wide
SPREAD_INSTANCES = 100
DEVICES = {
    "pair": "n.xanalog.xref.xamp.xmipa.nsg13_hv_pmos",
    "load": "n.xanalog.xref.xamp.xmlaa.nsg13_hv_nmos",
    "mirror": "n.xanalog.xref.xcore.xm1a.nsg13_hv_pmos",
    "unit": "n.xanalog.xref.xtrim.xmu0_1.nsg13_hv_nmos",
}


def mismatch_library(header):
    """The header's kit sections with the mismatch ones in their place."""
    lines = []
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and not words[2].endswith("_mismatch") \
                and any(kind in words[1] for kind in ("cornerRES", "cornerMOShv")):
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        lines.append(line)
    return "\n".join(lines)


def resistor_spread(folder, header):
    """Mean and relative sigma of each of the core's resistors, from SPREAD_INSTANCES copies drawn by the
    kit's own rppd mismatch model, each read by its voltage at 1 uA."""
    rows = []
    for name, length in RESISTOR_LENGTHS.items():
        for index in range(SPREAD_INSTANCES):
            rows += [f"x{name}_{index} {name}_{index} 0 0 rppd w=0.5e-6 l={length:.7g} b=0",
                     f"i{name}_{index} 0 {name}_{index} dc 1u"]
    text = "\n".join(["* rppd mismatch of the core's resistors", mismatch_library(header), *rows,
                      ".control", "op",
                      *[f'print {" ".join(f"v({name}_{index})" for index in range(SPREAD_INSTANCES))}'
                        for name in RESISTOR_LENGTHS],
                      ".endc", ".end", ""])
    output = psrr.simulate(folder, "spread", text)
    found = {node.lower(): float(value) for node, value in re.findall(r"(?m)^v\((\w+)\)\s*=\s*(\S+)\s*$", output)}
    spread = {}
    for name in RESISTOR_LENGTHS:
        resistances = [found.get(f"{name}_{index}") for index in range(SPREAD_INSTANCES)]
        if any(value is None for value in resistances):
            raise psrr.SimulationError(f"the spread run printed too few {name} values")
        resistances = numpy.array(resistances) / 1e-6
        spread[name] = (float(numpy.mean(resistances)), float(numpy.std(resistances, ddof=1) / numpy.mean(resistances)))
    return spread


def yield_block_runs(folder, header, netlist, environment):
    """Device operating points of the settled reference, the trim step with its half step, and the kit's
    resistor mismatch, all at the bench's corner."""
    folder = Path(folder)
    psrr.copy_macro(folder)
    voltages = psrr.settle(folder, header, netlist)
    control = []
    for name, device in DEVICES.items():
        control += [f"let {name}_gm = @{device}[gm]", f'echo "{name}_gm = $&{name}_gm"',
                    f"let {name}_ids = @{device}[ids]", f'echo "{name}_ids = $&{name}_ids"']
    deck, held = psrr.pinned_deck("device operating points of the reference", header, netlist, voltages, control)
    found = psrr.values(psrr.plain_operating_point("devices", psrr.simulate(folder, "devices", deck)))
    point = psrr.settled_point(found, held)
    slopes = {}
    for name in DEVICES:
        if f"{name}_gm" not in found or f"{name}_ids" not in found:
            raise psrr.SimulationError(f"the operating point printed no gm or ids of {name}")
        slopes[name] = abs(found[f"{name}_gm"] / found[f"{name}_ids"])

    step = (psrr.ROOT / "benches" / "blocks" / "trim_step.sp").read_text().splitlines()
    trim_deck = "\n".join([step[0], f".include {header}", f".include {netlist}", *step[1:], ""])
    trim = psrr.values(psrr.simulate(folder, "trim_step", trim_deck))
    for name in ("lsb_mv", "half_lsb", "offset_code0_mv"):
        if name not in trim:
            raise psrr.SimulationError(f"the trim run printed no {name}")

    return {"corner": environment.get("SIGNOFF_CORNER", ""), "temperature": float(environment.get("SIGNOFF_TEMP", "27")),
            "operating_point": point, "gm_over_id": slopes, "gm_load_over_pair": found["load_gm"] / found["pair_gm"],
            "lsb": trim["lsb_mv"] * 1e-3, "half": trim["half_lsb"], "systematic_offset": trim["offset_code0_mv"] * 1e-3,
            "resistors": resistor_spread(folder, header)}


def draw_samples(parameters, count=SAMPLES, seed=SEED):
    """Mismatch draws of one corner: raw input offset, trim units, comparator, npn areas, mirror, resistors."""
    generator = numpy.random.default_rng(seed)
    slopes = parameters["gm_over_id"]
    sigma_pair = SIGMA_VTH_P / math.sqrt(PAIR_AREA)
    sigma_load = SIGMA_VTH_N / math.sqrt(LOAD_AREA) * parameters["gm_load_over_pair"]
    raw = (parameters["systematic_offset"]
           + sigma_pair * (generator.standard_normal(count) - generator.standard_normal(count))
           + sigma_load * (generator.standard_normal(count) - generator.standard_normal(count)))
    unit_sigma = slopes["unit"] * SIGMA_VTH_N / math.sqrt(TRIM_UNIT_AREA)
    units = 1 + unit_sigma * generator.standard_normal((count, sum(BIT_UNITS) + 2))
    mirror_sigma = slopes["mirror"] * SIGMA_VTH_P / math.sqrt(MIRROR_AREA)
    resistors = {name: mean * (1 + sigma * generator.standard_normal(count))
                 for name, (mean, sigma) in parameters["resistors"].items()}
    return {
        "raw": raw,
        "units": units,
        "comparator": COMPARATOR_SIGMA * generator.standard_normal(count),
        "q1_area": numpy.sum(1 + NPN_AREA_SIGMA * generator.standard_normal((count, core.EMITTER_RATIO)), axis=1),
        "q2_area": 1 + NPN_AREA_SIGMA * generator.standard_normal(count),
        "mirror": 1 + mirror_sigma * (generator.standard_normal(count) - generator.standard_normal(count)),
        "r1": resistors["r1"],
        "r2": 0.5 * (resistors["r2"] + parameters["resistors"]["r2"][0]
                     * (1 + parameters["resistors"]["r2"][1] * generator.standard_normal(count))),
        "r3": resistors["r3"],
    }


def trim_of(units, lsb, half):
    """The trim's transfer for one sample: each bit's weight from its own units, in volts."""
    start = 0
    bits = []
    for count in BIT_UNITS:
        bits.append(lsb * float(numpy.sum(units[start:start + count])))
        start += count
    half_weight = lsb * half * float(numpy.mean(units[start:start + 2]))
    full = sum(bits)
    return trim.Transfer(zero=0.0, bits=tuple(bits), half=half_weight, full_positive=full, full_negative=-full)


def calibrate_sample(transfer, raw, comparator=0.0):
    """The logic's search on one sample, with the comparator's own offset in each decision; returns the code
    and the residual offset, which the comparator's offset does not enter."""
    s, m = trim.search(lambda s, m, h: raw + transfer.offset(s, m, h) + comparator)
    return trim.signed(s, m), raw + transfer.offset(s, m)


def sample_vref(parameters, draws, index, vos, v_eb2, temperature):
    """First-order VREF of one sample; the npn areas move V_EB2 and the emitter ratio, the mirror its current ratio."""
    thermal = core.thermal_voltage(temperature)
    ratio = draws["q1_area"][index] / draws["q2_area"][index] * draws["mirror"][index]
    return core.first_order_vref(v_eb2 - thermal * math.log(draws["q2_area"][index]), draws["r1"][index],
                                 draws["r2"][index], draws["r3"][index], temperature, vos=vos, ratio=ratio)


def run_yield(parameters, count=SAMPLES, seed=SEED):
    draws = draw_samples(parameters, count, seed)
    lsb = parameters["lsb"]
    if lsb <= 0:
        raise ValueError("the trim step must be positive for a code with its sign bit clear")
    v_eb2 = parameters["operating_point"]["y"]
    temperature = parameters["temperature"]
    nominal = core.first_order_vref(v_eb2, *(parameters["resistors"][name][0] for name in ("r1", "r2", "r3")),
                                    temperature)
    codes, residual, raw_vref, trimmed_vref, dnl = [], [], [], [], []
    for index in range(count):
        transfer = trim_of(draws["units"][index], lsb, parameters["half"])
        code, left = calibrate_sample(transfer, draws["raw"][index], draws["comparator"][index])
        codes.append(code)
        residual.append(left)
        dnl.append(transfer.dnl_msb())
        raw_vref.append(sample_vref(parameters, draws, index, draws["raw"][index], v_eb2, temperature))
        trimmed_vref.append(sample_vref(parameters, draws, index, left, v_eb2, temperature))
    return {"raw": draws["raw"], "code": numpy.array(codes), "residual": numpy.array(residual),
            "dnl": numpy.array(dnl), "vref_raw": numpy.array(raw_vref) - nominal,
            "vref_trimmed": numpy.array(trimmed_vref) - nominal, "nominal": nominal, "count": count, "seed": seed}


def yield_record(parameters, count=SAMPLES, seed=SEED):
    result = run_yield(parameters, count, seed)
    residual = numpy.abs(result["residual"])
    passed = residual <= OFFSET_LIMIT
    vref_passed = numpy.abs(result["vref_trimmed"]) <= VREF_SPREAD_LIMIT
    saturated = numpy.abs(result["code"]) == trim.FULL
    resistors = parameters["resistors"]
    lines = [f"Calibration yield, model, corner {parameters['corner']}, {count} samples, seed {seed}",
             "Mismatch from the kit's figures: sigma(Vth) 7 mV um (n) and 4.5 mV um (p) over sqrt(W L), a 10% area",
             "spread for each npn13G2 instance, the rppd spread drawn by the kit's own mismatch model. The gm/ID of",
             "each device, the trim step and the code-zero offset come from block runs of the schematic at this corner.",
             f"Trim step {parameters['lsb'] * 1e3:.4f} mV, half step {parameters['half']:.3f} LSB, code-zero offset "
             f"{parameters['systematic_offset'] * 1e3:.3f} mV, load gm over pair gm {parameters['gm_load_over_pair']:.3f}",
             "gm/ID (1/V): " + ", ".join(f"{name} {value:.2f}" for name, value in parameters["gm_over_id"].items()),
             "rppd: " + ", ".join(f"{name} {mean / 1e3:.2f} kOhm sigma {100 * sigma:.3f}%"
                                  for name, (mean, sigma) in resistors.items()),
             "The comparator's decision offset is drawn with sigma 0.033 mV (its 0.1 mV budget as three sigma).",
             "VREF is the core's first-order equation, centred on its nominal value "
             f"{result['nominal']:.4f} V, so only its spread is a figure.",
             "",
             "quantity mean sigma min max (mV)",
             ]
    for name, values in (("raw_offset", result["raw"]), ("residual_offset", result["residual"]),
                         ("vref_before_trim", result["vref_raw"]), ("vref_after_trim", result["vref_trimmed"])):
        values = 1e3 * values
        lines.append(f"{name} {numpy.mean(values):.3f} {numpy.std(values):.3f} {numpy.min(values):.3f} {numpy.max(values):.3f}")
    lines += ["",
              f"DNL at the major carry (+15 to +16): sigma {numpy.std(result['dnl']):.3f} LSB, "
              f"largest {numpy.max(numpy.abs(result['dnl'])):.3f} LSB",
              f"Codes at full scale: {int(numpy.sum(saturated))} of {count}",
              f"Residual offset within 1 mV: {int(numpy.sum(passed))} of {count}",
              f"VREF within 18 mV of nominal after trim: {int(numpy.sum(vref_passed))} of {count}"]
    figures = {
        "yield_offset_pct": 100 * float(numpy.mean(passed)),
        "yield_vref_pct": 100 * float(numpy.mean(vref_passed)),
        "raw_offset_sigma_mv": 1e3 * float(numpy.std(result["raw"])),
        "residual_offset_max_mv": 1e3 * float(numpy.max(residual)),
        "vref_sigma_raw_mv": 1e3 * float(numpy.std(result["vref_raw"])),
        "vref_sigma_trimmed_mv": 1e3 * float(numpy.std(result["vref_trimmed"])),
        "dnl_msb_sigma_lsb": float(numpy.std(result["dnl"])),
        "saturated_codes": float(numpy.sum(saturated)),
    }
    return lines, figures
