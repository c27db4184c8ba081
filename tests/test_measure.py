import math
from pathlib import Path

import pytest

from braze_measure import offset, psrr, run, settle, table, tc

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return table.read(CASES / name)


# BOX-METHOD TC

@pytest.mark.parametrize("name", ["tc_rising.txt", "tc_falling.txt"])
def test_tc_slope_either_sign(name):
    columns = case(name)
    assert tc.box_tc_ppm(columns["temp-sweep"], columns["v(vref)"]) == pytest.approx(50.0, abs=0.01)


def test_tc_bowl_uses_inner_extreme():
    columns = case("tc_bowl.txt")
    # top 0.6 V at 50 C, bottom at 110 C: 0.6 - 1e-7 * 3600
    spread = 1e-7 * 60 ** 2
    mean = sum(columns["v(vref)"]) / len(columns["v(vref)"])
    assert tc.box_tc_ppm(columns["temp-sweep"], columns["v(vref)"]) == pytest.approx(spread / (mean * 110) * 1e6, rel=1e-9)


def test_tc_needs_whole_range():
    columns = case("tc_short.txt")
    with pytest.raises(ValueError, match="does not cover"):
        tc.box_tc_ppm(columns["temp-sweep"], columns["v(vref)"])


def test_tc_rejects_unsorted_and_short_input():
    with pytest.raises(ValueError):
        tc.box_tc_ppm([0, 110, 55], [0.6, 0.6, 0.6])
    with pytest.raises(ValueError):
        tc.box_tc_ppm([0, 110], [0.6, 0.6])


def test_tc_interpolates_at_27c():
    columns = case("tc_rising.txt")
    assert tc.at(columns["temp-sweep"], columns["v(vref)"], 27.0) == pytest.approx(0.6 * (1 + 50e-6 * (27 - 55)), rel=1e-9)


def test_tc_command_line(capsys):
    assert tc.main([str(CASES / "tc_rising.txt")]) == 0
    assert "tc_ppm = 50.0000" in capsys.readouterr().out
    assert tc.main([str(CASES / "garbled.txt")]) == 1
    assert tc.main([str(CASES / "no_such_table.txt")]) == 1


# SUPPLY REJECTION

def test_psrr_worst_at_dc():
    figures = psrr.figures(case("psrr_falling.txt"), 1e-5)
    assert figures["psrr_db"] == pytest.approx((70.0, False), abs=0.01)
    assert figures["psrr_prereg_db"] == pytest.approx((40.0, False), abs=0.01)
    assert figures["psrr_core_db"] == pytest.approx((30.0, False), abs=0.01)
    assert figures["vref_op_v"] == pytest.approx((0.6, False), abs=1e-9)


def test_psrr_worst_at_top_of_band():
    figures = psrr.figures(case("psrr_rising.txt"), 1e-5)
    assert figures["psrr_dc_db"] == pytest.approx((70.0, False), abs=0.01)
    assert figures["psrr_db"] == pytest.approx((70 - 10 * math.log10((1 + (10 / 3) ** 2) / (1 + 1e-4)), False), abs=0.01)


def test_psrr_spectrum_at_one_megahertz():
    step = psrr.Step(case("psrr_falling.txt"))
    points = psrr.readings(step, "vreg", "vdda", psrr.grid(), 1e-5)
    assert psrr.at(points, 1e6) == pytest.approx((40 + 10 * math.log10(2), False), abs=0.02)
    rising = psrr.readings(psrr.Step(case("psrr_rising.txt")), "vref", "vdda", psrr.grid(), 1e-5)
    expected = 70 - 10 * math.log10((1 + (1e6 / 3e3) ** 2) / 2)
    assert psrr.at(rising, 1e6) == pytest.approx((expected, False), abs=0.02)


def test_psrr_small_move_gives_floor():
    # 0.3 V over ten tolerances of 1e-5 x 0.6 V + 1 uV
    figures = psrr.figures(case("psrr_falling.txt"), 1e-5)
    assert figures["psrr_1mhz_db"] == pytest.approx((20 * math.log10(0.3 / 70e-6), True), abs=0.01)
    # a looser tolerance lowers the floor under the reading itself
    assert psrr.figures(case("psrr_falling.txt"), 1e-4)["psrr_db"][1] is True


def test_psrr_needs_settled_window():
    with pytest.raises(ValueError, match="not settled"):
        psrr.figures(case("psrr_unsettled.txt"), 1e-5)


def test_psrr_command_line(capsys):
    assert psrr.main([str(CASES / "psrr_falling.txt"), "--reltol", "1e-5"]) == 0
    out = capsys.readouterr().out
    assert "psrr_db = 70.000" in out
    assert "psrr_1mhz_db is a floor" in out
    assert psrr.main([str(CASES / "psrr_unsettled.txt"), "--reltol", "1e-5"]) == 1
    assert psrr.main([str(CASES / "garbled.txt"), "--reltol", "1e-5"]) == 1
    assert psrr.main([str(CASES / "top_negative.txt"), "--reltol", "1e-5"]) == 1

# OFFSET READBACK

def test_offset_positive_raw():
    figures = offset.readback(case("top_negative.txt"), 0.6)
    assert figures["offset_raw_mv"] == pytest.approx(2.4, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(0.12, abs=1e-6)
    assert figures["code"] == -8
    assert figures["vref_v"] == pytest.approx(0.6)
    assert figures["t_ready_us"] == pytest.approx(30.0, abs=0.1)


def test_offset_ignores_power_up_pulse():
    figures = offset.readback(case("top_power_up_pulse.txt"), 0.6)
    assert figures["t_ready_us"] == pytest.approx(30.0, abs=0.1)
    assert figures["offset_raw_mv"] == pytest.approx(2.4, abs=1e-6)


def test_offset_negative_raw_keeps_sign_and_residual_is_magnitude():
    figures = offset.readback(case("top_positive.txt"), 0.6)
    assert figures["offset_raw_mv"] == pytest.approx(-1.5, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(0.2, abs=1e-6)
    assert figures["code"] == 5


@pytest.mark.parametrize("name, words", [
    ("top_no_ready.txt", "ready never rises"),
    ("top_short_run.txt", "short of"),
    ("top_dead_core.txt", "outside"),
])
def test_offset_refuses_runs_that_did_not_finish(name, words):
    with pytest.raises(ValueError, match=words):
        offset.readback(case(name), 0.6)


def test_code_sign_bit():
    assert offset.code_value([1.2, 0, 0, 0, 1.2, 0], 0.6) == 17
    assert offset.code_value([1.2, 0, 0, 0, 1.2, 1.2], 0.6) == -17
    with pytest.raises(ValueError):
        offset.code_value([0] * 5, 0.6)


def test_offset_command_line(capsys):
    assert offset.main([str(CASES / "top_negative.txt"), "--vddd", "1.2"]) == 0
    assert "code = -8" in capsys.readouterr().out
    assert offset.main([str(CASES / "top_dead_core.txt"), "--vddd", "1.2"]) == 1
    assert offset.main([str(CASES / "garbled.txt"), "--vddd", "1.2"]) == 1


# START-UP TIME

CROSSING = 1e-6 + 1e-6 * 3.0 / 3.3
SETTLED = 2e-6 + 2e-6 * math.log(1 / 0.005)


def test_startup_crossing_is_programmed():
    assert settle.crossing_time(1e-6, 100e-6, 3.0) == pytest.approx(101e-6)
    assert settle.crossing_time(1e-6, 1e-6, 3.3) == pytest.approx(CROSSING)
    with pytest.raises(ValueError):
        settle.crossing_time(0, 1e-6, 2.5)


def test_startup_ready_later_than_settling():
    result, final = settle.startup_us(case("startup_settled.txt"), 0.6, 1e-6, 1e-6, 3.3)
    assert result == pytest.approx((30e-6 - CROSSING) * 1e6, abs=0.11)
    assert final == pytest.approx(0.6, rel=1e-6)


def test_startup_settling_later_than_ready():
    result, _ = settle.startup_us(case("startup_early_ready.txt"), 0.6, 1e-6, 1e-6, 3.3)
    assert result == pytest.approx((SETTLED - CROSSING) * 1e6, abs=0.11)


def test_startup_late_dip_counts():
    result, _ = settle.startup_us(case("startup_late_dip.txt"), 0.6, 1e-6, 1e-6, 3.3)
    assert result == pytest.approx((50.9e-6 - CROSSING) * 1e6, abs=0.11)


def test_startup_command_line(capsys):
    args = ["--vddd", "1.2", "--vdd", "3.3", "--t0", "1e-6", "--tramp", "1e-6"]
    assert settle.main([str(CASES / "startup_settled.txt"), *args]) == 0
    assert "t_ready_us" in capsys.readouterr().out
    assert settle.main([str(CASES / "top_dead_core.txt"), *args]) == 1


# TABLES

def test_table_refuses_ragged_rows(tmp_path):
    path = tmp_path / "ragged.txt"
    path.write_text("time v(a)\n0 1\n1\n")
    with pytest.raises(table.TableError):
        table.read(path)
    path.write_text("time v(a)\n")
    with pytest.raises(table.TableError):
        table.read(path)


# CONDITIONS FROM THE RUN

def test_spice_numbers():
    assert run.number("100u") == pytest.approx(100e-6)
    assert run.number("3.3") == pytest.approx(3.3)
    assert run.number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        run.number("fast")


def test_conditions_from_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_TRAMP", "100u")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run.condition("tramp") == pytest.approx(100e-6)
    assert run.condition("tramp", "1u") == pytest.approx(1e-6)
    assert run.table_path("top.txt") == tmp_path / "top.txt"
    monkeypatch.delenv("SIGNOFF_TRAMP")
    with pytest.raises(ValueError, match="SIGNOFF_TRAMP"):
        run.condition("tramp")
