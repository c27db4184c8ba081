import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "flow"))

import violations  # noqa: E402


# ROUTER VIOLATIONS

def test_violations_read_final_count():
    assert violations.violations(CASES / "route_violations.json") == 3


def test_violations_printed_as_figure(capsys):
    assert violations.main(["violations.py", str(CASES / "route_violations.json")]) == 0
    assert capsys.readouterr().out == "violations = 3\n"


@pytest.mark.parametrize("name", ["route_no_count.json", "route_cut.json", "missing.json"])
def test_violations_refuse_bad_report(name, capsys):
    assert violations.main(["violations.py", str(CASES / name)]) == 1
    assert "violations =" not in capsys.readouterr().out


def test_violations_refuse_negative_count(tmp_path):
    report = tmp_path / "5_2_route.json"
    report.write_text(json.dumps({violations.KEY: -1}))
    with pytest.raises(ValueError):
        violations.violations(report)


# LOGIC BENCH SCRIPT

def logic_copy(tmp_path, bench, reset):
    for path in ("benches/logic.sh", "rtl/braze_cal.sv"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    (tmp_path / "tests/logic").mkdir(parents=True)
    shutil.copy(CASES / bench, tmp_path / "tests/logic/braze_cal_tb.sv")
    shutil.copy(CASES / reset, tmp_path / "tests/logic/braze_cal_reset_tb.sv")
    return subprocess.run(["bash", str(tmp_path / "benches/logic.sh")], capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path / "run")})


def test_logic_prints_both_figures(tmp_path):
    result = logic_copy(tmp_path, "logic_bench_stub.sv", "logic_reset_stub.sv")
    assert result.returncode == 0, result.stderr
    assert "failures = 3\n" in result.stdout
    assert "unknown_outputs = 0\n" in result.stdout


@pytest.mark.parametrize("bench", ["logic_bench_silent.sv", "logic_bench_broken.sv"])
def test_logic_fails_without_figure(tmp_path, bench):
    result = logic_copy(tmp_path, bench, "logic_reset_stub.sv")
    assert result.returncode != 0
    assert "failures =" not in result.stdout
