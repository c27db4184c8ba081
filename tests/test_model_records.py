import math
from pathlib import Path

import numpy
import pytest

from braze_model import noise, psrr, records, ripple

CASES = Path(__file__).resolve().parent / "cases"

# TWO-POLE TRANSFER
GAIN = 0.01
W1, W2 = 2 * math.pi * 1e3, 2 * math.pi * 1e6


def two_pole():
    """GAIN / ((1 + s/W1)(1 + s/W2)) as poles and residues."""
    return {"poles": [[-W1, 0.0], [-W2, 0.0]],
            "residues": [[GAIN * W1 * W2 / (W2 - W1), 0.0], [GAIN * W1 * W2 / (W1 - W2), 0.0]],
            "constant": 0.0}


def flat(value):
    return {"poles": [], "residues": [], "constant": value}


def test_two_pole_transfer_at_known_frequencies():
    block = two_pole()
    values = psrr.block_transfer([0.0, 1e3, 1e6, 1e8], block)
    assert values[0] == pytest.approx(GAIN, rel=1e-12)
    assert abs(values[1]) == pytest.approx(GAIN / math.sqrt(2) / math.sqrt(1 + 1e-6), rel=1e-9)
    assert math.degrees(numpy.angle(values[1])) == pytest.approx(-45 - math.degrees(math.atan(1e-3)), abs=1e-6)
    assert abs(values[2]) == pytest.approx(GAIN / math.sqrt(1 + 1e6) / math.sqrt(2), rel=1e-9)
    assert abs(values[3]) == pytest.approx(GAIN / math.sqrt(1 + 1e10) / math.sqrt(1 + 1e4), rel=1e-9)


def test_complex_pair_stands_for_both_poles():
    # a resonance at 1 MHz with Q = 5, as one upper pole and its residue
    omega, quality = 2 * math.pi * 1e6, 5.0
    pole = complex(-omega / (2 * quality), omega * math.sqrt(1 - 1 / (4 * quality ** 2)))
    residue = omega ** 2 / (pole - pole.conjugate())
    block = {"poles": [[pole.real, pole.imag]], "residues": [[residue.real, residue.imag]], "constant": 0.0}
    values = psrr.block_transfer([0.0, 1e6], block)
    assert values[0] == pytest.approx(1.0, rel=1e-9)
    assert abs(values[1]) == pytest.approx(quality, rel=1e-9)


def test_vector_fit_recovers_the_two_poles():
    frequency = numpy.logspace(-1, 9, 201)
    transfer = psrr.block_transfer(frequency, two_pole())
    poles, residues, constant, error = psrr.fit_adaptive(frequency, transfer)
    assert error < 1e-3
    found = sorted(-pole.real for pole in poles if abs(pole.imag) < 1e-6 * abs(pole))
    assert any(abs(value / W1 - 1) < 1e-3 for value in found)
    assert any(abs(value / W2 - 1) < 1e-3 for value in found)


def test_fit_refuses_a_garbled_transfer():
    frequency = numpy.logspace(0, 6, 61)
    transfer = psrr.block_transfer(frequency, two_pole())
    transfer[10] = numpy.nan
    with pytest.raises(ValueError):
        psrr.vector_fit(frequency, transfer, 4)
    with pytest.raises(ValueError):
        psrr.vector_fit(frequency[:5], transfer[:5], 4)


# COMPOSITION

def test_psrr_adds_the_direct_path_with_its_sign():
    base = {"prereg": flat(0.01), "reference": flat(0.1)}
    assert psrr.psrr_db([1e3], {**base, "direct": flat(0.0)})[0] == pytest.approx(60.0, abs=1e-9)
    assert psrr.psrr_db([1e3], {**base, "direct": flat(0.0005)})[0] == pytest.approx(-20 * math.log10(0.0015), abs=1e-9)
    assert psrr.psrr_db([1e3], {**base, "direct": flat(-0.0005)})[0] == pytest.approx(-20 * math.log10(0.0005), abs=1e-9)


def test_band_minimum_sees_dc_and_the_corner():
    parameters = {"prereg": two_pole(), "reference": flat(1.0), "direct": flat(0.0)}
    assert psrr.band_minimum_db(parameters, 0, 1e4) == pytest.approx(40.0, abs=1e-9)
    above = 40 + 10 * math.log10(1 + 1e4) + 10 * math.log10(1 + 1e-2)
    assert psrr.band_minimum_db(parameters, 1e5, 1e6) == pytest.approx(above, abs=1e-6)


def test_missing_block_raises():
    with pytest.raises(KeyError):
        psrr.psrr_db([1.0], {"prereg": flat(0.01), "reference": flat(0.1)})
    with pytest.raises(KeyError):
        psrr.psrr_db([1.0], {"prereg": {"poles": []}, "reference": flat(0.1), "direct": flat(0.0)})


def test_transfer_table_must_exist(tmp_path):
    with pytest.raises(psrr.SimulationError):
        psrr.transfer_table(tmp_path / "absent.txt")


# RIPPLE

def test_ripple_on_a_flat_rejection():
    parameters = {"prereg": flat(0.01), "reference": flat(0.1), "direct": flat(0.0)}
    spectrum = ((1e3, 0.02, "a"), (1e6, 0.05, "b"))
    result = ripple.ripple(parameters, spectrum)
    assert result["vref"] == pytest.approx([20e-6, 50e-6], rel=1e-9)
    assert result["sum"] == pytest.approx(70e-6, rel=1e-9)
    assert result["rss"] == pytest.approx(math.hypot(20e-6, 50e-6), rel=1e-9)
    with pytest.raises(ValueError):
        ripple.ripple(parameters, ())


# NOISE

def test_white_noise_integral():
    frequency = numpy.logspace(0, 5, 51)
    density = numpy.full(frequency.shape, 10e-9)
    assert noise.rms(frequency, density, 10, 1e5) == pytest.approx(10e-9 * math.sqrt(1e5 - 10), rel=1e-9)


def test_flicker_noise_integral():
    frequency = numpy.logspace(-1, 5, 61)
    density = 100e-9 / numpy.sqrt(frequency)
    assert noise.power_law_integral(frequency, density, 0.1, 10) == pytest.approx(1e-14 * math.log(100), rel=1e-9)
    assert noise.density_at(frequency, density, 10) == pytest.approx(100e-9 / math.sqrt(10), rel=1e-9)


def test_noise_refuses_bad_spectra():
    frequency = numpy.logspace(0, 5, 51)
    density = numpy.full(frequency.shape, 10e-9)
    with pytest.raises(ValueError):
        noise.rms(frequency, density, 0.1, 10)
    density[3] = -1e-9
    with pytest.raises(ValueError):
        noise.rms(frequency, density, 10, 1e4)
    with pytest.raises(psrr.SimulationError):
        noise.read_spectrum(CASES / "records_garbled_noise.txt")
    with pytest.raises(psrr.SimulationError):
        noise.read_spectrum(CASES / "records_absent.txt")


def test_thermal_density_of_ten_kilohm():
    assert noise.thermal_density(10e3, 27) == pytest.approx(12.87e-9, rel=1e-3)


# CALIBRATION YIELD

LSB = 0.3e-3


def test_search_rounds_to_the_nearest_code_in_both_signs():
    transfer = records.trim_of(numpy.ones(33), LSB, 0.5)
    assert records.calibrate_sample(transfer, 1.26e-3) == (-4, pytest.approx(0.06e-3, abs=1e-12))
    assert records.calibrate_sample(transfer, -1.26e-3) == (4, pytest.approx(-0.06e-3, abs=1e-12))
    assert records.calibrate_sample(transfer, 1.38e-3)[0] == -5


def test_quantisation_bound_is_half_an_lsb():
    transfer = records.trim_of(numpy.ones(33), LSB, 0.5)
    worst = max(abs(records.calibrate_sample(transfer, raw)[1]) for raw in numpy.linspace(-9.2e-3, 9.2e-3, 737))
    assert worst <= LSB / 2 + 1e-12
    assert worst > 0.45 * LSB
    code, left = records.calibrate_sample(transfer, 12e-3)
    assert code == -31 and left == pytest.approx(12e-3 - 31 * LSB, abs=1e-12)


def synthetic_yield_parameters(unit_slope):
    return {"corner": "test", "temperature": 27.0, "operating_point": {"y": 0.676},
            "gm_over_id": {"pair": 12.0, "load": 10.0, "mirror": 5.0, "unit": unit_slope},
            "gm_load_over_pair": 0.87, "lsb": LSB, "half": 0.5, "systematic_offset": -1e-3,
            "resistors": {"r1": (36e3, 0.003), "r2": (500e3, 0.001), "r3": (166e3, 0.002)}}


def test_yield_with_ideal_units_holds_the_bound():
    result = records.run_yield(synthetic_yield_parameters(0.0), count=300, seed=3)
    bound = LSB / 2 + 5 * records.COMPARATOR_SIGMA
    assert numpy.max(numpy.abs(result["residual"])) <= bound
    assert numpy.all(numpy.abs(result["dnl"]) < 1e-9)
    # raw offset sigma: pair and load of the kit's figures
    expected = math.sqrt(2 * (4.5e-3 / math.sqrt(40)) ** 2 + 2 * (7e-3 / math.sqrt(40) * 0.87) ** 2)
    assert numpy.std(result["raw"]) == pytest.approx(expected, rel=0.15)
    assert numpy.mean(result["raw"]) == pytest.approx(-1e-3, abs=0.3e-3)
    # the trim does not reach the npn13G2 spread, so VREF keeps most of it
    assert numpy.std(result["vref_trimmed"]) > 5e-3


def test_yield_is_reproducible_and_sees_unit_mismatch():
    first = records.run_yield(synthetic_yield_parameters(20.0), count=100, seed=4)
    again = records.run_yield(synthetic_yield_parameters(20.0), count=100, seed=4)
    assert numpy.array_equal(first["residual"], again["residual"])
    assert numpy.std(first["dnl"]) > 0.05


def test_yield_refuses_a_negative_step():
    parameters = synthetic_yield_parameters(0.0)
    parameters["lsb"] = -LSB
    with pytest.raises(ValueError):
        records.run_yield(parameters, count=10)


def test_mismatch_library_swaps_only_mos_and_resistors():
    text = records.mismatch_library(CASES / "records_header.spice")
    assert "cornerMOShv.lib mos_tt_mismatch" in text
    assert "cornerRES.lib res_typ_mismatch" in text
    assert "cornerMOSlv.lib mos_tt\n" in text
    assert "hbt_typ_mismatch" not in text
