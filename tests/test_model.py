import math
from pathlib import Path

import pytest

from braze_model import blocks, core, trim
from braze_model.curves import Curve, CurveError, root

CASES = Path(__file__).resolve().parent / "cases"
VT27 = core.thermal_voltage(27.0)


# CORE EQUATION

def test_division_halves_when_r2_is_four_r3():
    assert core.division(400e3, 100e3) == pytest.approx(0.5, rel=1e-12)


def test_first_order_vref_round_numbers():
    # R2 / 2R1 = 5 and K_R = 1/2, so VREF = (0.7 + 5 V_T ln 8 + 5.75 Vos) / 2
    vref = core.first_order_vref(0.7, 40e3, 400e3, 100e3, 27.0, vos=1e-3)
    assert vref == pytest.approx(0.5 * (0.7 + 5 * VT27 * math.log(8) + 5.75e-3), rel=1e-12)
    assert core.offset_gain(40e3, 400e3, 100e3) == pytest.approx(2.875, rel=1e-12)


def test_first_order_vref_sign_of_offset():
    low = core.first_order_vref(0.7, 40e3, 400e3, 100e3, 27.0, vos=-1e-3)
    high = core.first_order_vref(0.7, 40e3, 400e3, 100e3, 27.0, vos=1e-3)
    assert high - low == pytest.approx(2 * 2.875e-3, rel=1e-9)


def test_thermal_voltage():
    assert core.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


def ideal_core(r1=36e3, r2=500e3, r3=165e3, saturation=1e-16, temp_c=27.0):
    """A core with ideal diodes and linear resistors, whose solution is the first-order equation."""
    vt = core.thermal_voltage(temp_c)
    volts = [0.40 + 0.005 * k for k in range(81)]
    unit_log = Curve(tuple(volts), tuple(math.log(saturation) + v / vt for v in volts))
    flat = Curve((0.3, 0.9), (r2, r2))
    r3_current = Curve((0.3, 0.9), (0.3 / r3, 0.9 / r3))
    return core.CoreParameters(unit_log=unit_log, r1=r1, r2a=flat, r2b=flat, r3_current=r3_current)


def test_solved_core_meets_first_order_equation():
    # I_Q = V_T ln 8 / R1 in both npn13G2, and V_EB2 follows from the ideal diode at that current
    current = VT27 * math.log(8) / 36e3
    v_eb2 = VT27 * math.log(current / 1e-16)
    expected = core.first_order_vref(v_eb2, 36e3, 500e3, 165e3, 27.0)
    assert expected == pytest.approx(0.55728, abs=1e-5)
    assert core.solve(ideal_core()).vref == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("vos", [2e-3, -2e-3])
def test_solved_core_with_offset(vos):
    # with an offset the npn13G2 currents part, so the equation holds with ln(8 I_Q2 / I_Q1) for ln 8
    state = core.solve(ideal_core(), vos)
    assert state.vx - state.vy == pytest.approx(vos, abs=1e-12)
    ratio = 8 * state.i_q2 / state.i_q1
    expected = core.first_order_vref(state.vy, 36e3, 500e3, 165e3, 27.0, vos, ratio=ratio)
    assert state.vref == pytest.approx(expected, abs=1e-6)
    assert (ratio > 8) == (vos > 0)


def test_solved_core_ptat_current():
    state = core.solve(ideal_core())
    assert state.i_q2 == pytest.approx(VT27 * math.log(8) / 36e3, rel=1e-5)


def test_solved_core_mirror_ratio_moves_vref():
    base = ideal_core()
    more = core.CoreParameters(base.unit_log, base.r1, base.r2a, base.r2b, base.r3_current, mirror_ref=2.02)
    assert core.solve(more).vref > core.solve(base).vref


def test_offset_slope_exceeds_first_order():
    # V_EB2 and the npn13G2 current ratio both rise with the offset, which the first-order gain leaves out
    slope = core.vref_slope_vos(ideal_core())
    first_order = core.offset_gain(36e3, 500e3, 165e3)
    assert first_order == pytest.approx(4.378, abs=1e-3)
    assert first_order < slope < 1.15 * first_order


# CURVES

def test_curve_reproduces_a_line_and_refuses_extrapolation():
    line = Curve((0.0, 1.0, 2.0, 3.0), (1.0, 3.0, 5.0, 7.0))
    assert line(1.25) == pytest.approx(3.5, rel=1e-12)
    assert line.inverse()(6.0) == pytest.approx(2.5, rel=1e-12)
    with pytest.raises(CurveError):
        line(3.5)


def test_curve_rejects_garbled_tables():
    with pytest.raises(CurveError):
        Curve((0.0, 1.0, 1.0), (0.0, 1.0, 2.0))
    with pytest.raises(CurveError):
        Curve((0.0, 1.0), (0.0, float("nan")))


def test_root_needs_a_sign_change():
    assert root(lambda x: x * x - 2, 0.0, 2.0) == pytest.approx(math.sqrt(2), rel=1e-12)
    with pytest.raises(CurveError):
        root(lambda x: x * x + 1, -1.0, 1.0)


# TRIM

def ideal_transfer(step=0.3e-3, zero=0.0):
    return trim.Transfer(zero=zero, bits=tuple(step * (1 << bit) for bit in range(trim.BITS)), half=step / 2,
                         full_positive=zero + 31 * step, full_negative=zero - 31 * step)


def test_transfer_step_dnl_and_half():
    transfer = ideal_transfer()
    assert transfer.step == pytest.approx(0.3e-3, rel=1e-12)
    assert transfer.dnl_msb() == pytest.approx(0.0, abs=1e-12)
    assert transfer.half_lsb() == pytest.approx(0.5, rel=1e-12)
    assert transfer.offset(1, 5) == pytest.approx(-1.5e-3, rel=1e-12)
    assert transfer.offset(0, 5, 1) == pytest.approx(1.65e-3, rel=1e-12)


def test_transfer_msb_dnl():
    bits = (0.3e-3, 0.6e-3, 1.2e-3, 2.4e-3, 4.8e-3 + 0.15e-3)
    transfer = trim.Transfer(zero=0.0, bits=bits, half=0.15e-3, full_positive=sum(bits), full_negative=-sum(bits))
    # +15 to +16 is 0.45 mV against an end-to-end step of 9.45 mV / 31
    assert transfer.step == pytest.approx(9.45e-3 / 31, rel=1e-12)
    assert transfer.dnl_msb() == pytest.approx(0.45e-3 / transfer.step - 1, rel=1e-9)
    assert transfer.dnl_msb() == pytest.approx(0.476, abs=1e-3)


@pytest.mark.parametrize("raw, code", [(1.0e-3, -3), (1.1e-3, -4), (-1.0e-3, 3), (-1.1e-3, 4), (0.1e-3, 0),
                                       (-0.1e-3, 0), (9.0e-3, -30), (-9.0e-3, 30), (12e-3, -31), (-12e-3, 31)])
def test_calibration_rounds_to_nearest_code(raw, code):
    # 1.0 mV is 3.33 LSB and 1.1 mV is 3.67 LSB, so the half-LSB trial rounds the second up
    found, residual = trim.calibrate(ideal_transfer(), raw)
    assert found == code
    if abs(code) < 31:
        assert abs(residual) <= 0.15e-3 + 1e-12


def test_calibration_with_falling_trim():
    # a trim whose positive codes lower the offset finds codes of the other sign
    transfer = ideal_transfer(step=-0.3e-3)
    assert trim.calibrate(transfer, 1.0e-3)[0] == 3
    assert trim.calibrate(transfer, -1.1e-3)[0] == -4


def test_search_follows_the_logic_order():
    seen = []

    def residual(s, m, h):
        seen.append((s, m, h))
        return 2.2 - (m + 0.5 * h) if s else 1.0

    assert trim.search(residual) == (1, 2)
    assert seen == [(0, 0, 0), (1, 16, 0), (1, 8, 0), (1, 4, 0), (1, 2, 0), (1, 3, 0), (1, 2, 1)]


def test_transfer_rejects_wrong_bit_count_and_range():
    with pytest.raises(ValueError):
        trim.Transfer(zero=0.0, bits=(1e-3,) * 4, half=0.5e-3, full_positive=31e-3, full_negative=-31e-3)
    with pytest.raises(ValueError):
        ideal_transfer().offset(0, 32)


# BLOCK-RUN READERS

def test_figures_read_and_garbled_value_fails():
    figures = blocks.read_figures("noise\nvos_27_c0 = -1.25e-06\n  amp_gain = 4.0e4 \n")
    assert figures == {"vos_27_c0": -1.25e-06, "amp_gain": 4.0e4}
    with pytest.raises(blocks.BlockRunError, match="not a number"):
        blocks.read_figures("vos_27_c0 = 1.2.3\n")
    with pytest.raises(blocks.BlockRunError, match="not finite"):
        blocks.read_figures("vos_27_c0 = nan\n")
    with pytest.raises(blocks.BlockRunError, match="printed no"):
        blocks.figure(figures, "vos_27_held")


def test_core_parameters_from_written_sweeps():
    network = blocks.read_table(CASES / "model_network.txt")
    divided = blocks.read_table(CASES / "model_divided.txt")
    parameters, q1 = blocks.core_parameters(network, divided, 0.07)
    assert parameters.r2a(0.65) == pytest.approx(490e3, rel=1e-6)
    assert parameters.r2b(0.65) == pytest.approx(490e3, rel=1e-6)
    assert parameters.r1 == pytest.approx(4 * 490e3 / 54, rel=1e-6)
    assert parameters.r3_current(0.6) == pytest.approx(0.6 / 163e3, rel=1e-9)
    assert blocks.emitter_ratio_seen(parameters, q1, 0.66) == pytest.approx(8.0, rel=1e-4)


@pytest.mark.parametrize("name", ["model_missing.txt", "model_garbled.txt"])
def test_core_parameters_refuse_bad_sweeps(name, tmp_path):
    divided = blocks.read_table(CASES / "model_divided.txt")
    with pytest.raises(blocks.BlockRunError):
        blocks.core_parameters(blocks.read_table(CASES / name), divided, 0.07)


def test_missing_table_fails(tmp_path):
    with pytest.raises(blocks.BlockRunError, match="no such table"):
        blocks.read_table(tmp_path / "network_27.txt")


def test_mirror_ratios_from_a_gate_sweep():
    # M1 = M2 = I and M3 + M4 = 2.02 I, with I falling as vg rises, over network currents
    gates = [1.0 + 0.01 * k for k in range(41)]
    current = [5e-6 * math.exp(-(gate - 1.0) / 0.05) for gate in gates]
    network = {"x": -1e-6, "y": -1.2e-6, "ref": -3e-6}
    # the slopes hold even where the sweep's currents sit a few nA off the network's
    columns = {"v-sweep": gates, "i(vax)": [i + network["x"] + 14e-9 for i in current],
               "i(vay)": [i + network["y"] for i in current], "i(var)": [2.02 * i + network["ref"] for i in current]}
    mirror_x, mirror_ref, gate = blocks.mirror_ratios(columns, network, 1e-6)
    assert mirror_x == pytest.approx(1.0, rel=1e-9)
    assert mirror_ref == pytest.approx(2.02, rel=1e-9)
    assert gate == pytest.approx(1.0 + 0.05 * math.log(5), abs=2e-4)
    with pytest.raises(blocks.BlockRunError, match="does not reach"):
        blocks.mirror_ratios(columns, network, 1e-3)


def test_trim_transfer_from_figures():
    figures = {"vos_27_c0": 0.1e-3, "vos_27_h": 0.25e-3, "vos_27_p31": 9.4e-3, "vos_27_n31": -9.2e-3,
               **{f"vos_27_m{bit}": 0.1e-3 + 0.3e-3 * (1 << bit) for bit in range(5)}}
    transfer = blocks.trim_transfer(figures, 27)
    assert transfer.step == pytest.approx(0.3e-3, rel=1e-9)
    assert transfer.half_lsb() == pytest.approx(0.5, rel=1e-9)
    del figures["vos_27_m3"]
    with pytest.raises(blocks.BlockRunError, match="vos_27_m3"):
        blocks.trim_transfer(figures, 27)


def test_core_parameters_refuse_other_voltages():
    network = blocks.read_table(CASES / "model_network.txt")
    divided = blocks.read_table(CASES / "model_divided.txt")
    divided["v-sweep"] = [level + 0.001 for level in divided["v-sweep"]]
    with pytest.raises(blocks.BlockRunError, match="does not step"):
        blocks.core_parameters(network, divided, 0.07)
