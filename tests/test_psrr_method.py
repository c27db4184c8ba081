import math
import shutil
import subprocess
from pathlib import Path

import pytest

from braze_measure import psrr, table

DECK = Path(__file__).resolve().parent / "cases" / "psrr_method.sp"


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    folder = tmp_path_factory.mktemp("psrr_method")
    shutil.copy(DECK, folder)
    subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, check=True, capture_output=True, timeout=120)
    step = psrr.Step(table.read(folder / "psrr.txt"))
    ac = table.read(folder / "ac.txt")
    return step, ac


def test_step_reading_matches_ac_analysis(readings):
    step, ac = readings
    freqs = [10.0, 1e4, 1e5, 1e6]
    points = psrr.readings(step, "vref", "vdda", psrr.grid(), 1e-5)
    for freq in freqs:
        index = min(range(len(ac["frequency"])), key=lambda k: abs(ac["frequency"][k].real - freq))
        expected = -20 * math.log10(abs(ac["vref_ac"][index]))
        value, floor = psrr.at(points, freq)
        assert not floor
        assert value == pytest.approx(expected, abs=0.05), freq


def test_step_reading_matches_known_answer(readings):
    step, _ = readings
    points = psrr.readings(step, "vref", "vdda", psrr.grid(), 1e-5)
    assert points[0][1] == pytest.approx(40.0, abs=0.01)
    # poles at 100 kHz and 1 MHz
    assert psrr.at(points, 1e6)[0] == pytest.approx(40 + 10 * math.log10(101 * 2), abs=0.05)
