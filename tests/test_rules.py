import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def write(path, boxes):
    """boxes: (layer name, x1, y1, x2, y2) in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, x1, y1, x2, y2 in boxes:
        layer, datatype = rules.LAYERS[name]
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


# LATCH-UP

def tie_and_nplus(gap):
    # tie from x 0 to 1, the far side of the N+ gap um right of it
    return [
        ("Activ", 0, 0, 1, 1),
        ("pSD", -0.2, -0.2, 1.2, 1.2),
        ("Activ", gap, 0, gap + 1, 1),
    ]


@pytest.mark.parametrize("gap, holds", [(19.99, True), (20.01, False)])
def test_latchup_either_side_of_limit(tmp_path, gap, holds):
    path = write(tmp_path / "lu.gds", tie_and_nplus(gap))
    distance = rules.latchup_distance(rules.Layout(path))
    assert distance == pytest.approx(gap, abs=0.006)
    assert rules.check(path, [], latchup=True) is holds


def test_latchup_ignores_nplus_in_a_well(tmp_path):
    boxes = tie_and_nplus(40) + [("NWell", 35, -1, 45, 2)]
    path = write(tmp_path / "lu_well.gds", boxes)
    assert rules.latchup_distance(rules.Layout(path)) is None


def test_latchup_without_tie_fails(tmp_path):
    path = write(tmp_path / "lu_untied.gds", [("Activ", 0, 0, 1, 1), ("pSD", 5, 5, 6, 6)])
    assert rules.latchup_distance(rules.Layout(path)) == float("inf")
    assert rules.check(path, [], latchup=True) is False


def test_latchup_measures_the_far_part_of_a_long_area(tmp_path):
    boxes = [("Activ", 0, 0, 1, 1), ("pSD", -0.2, -0.2, 1.2, 1.2), ("Activ", 2, 0, 30, 1)]
    path = write(tmp_path / "lu_long.gds", boxes)
    assert rules.latchup_distance(rules.Layout(path)) == pytest.approx(29.0, abs=0.006)


# WIDE-METAL SPACE

NARROW = {"Metal1": 0.2, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal2": 2.0}

RULES = [(name, *rule) for name, rule_list in rules.WIDE_RULES.items() for rule in rule_list]


def pair(name, wide_width, narrow_width, space, length, wide_left):
    # two vertical lines of equal length, the wide one left or right of the narrow one
    widths = (wide_width, narrow_width) if wide_left else (narrow_width, wide_width)
    first = (name, 0, 0, widths[0], length)
    second = (name, widths[0] + space, 0, widths[0] + space + widths[1], length)
    return [first, second]


@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("name, wider, run, value", RULES)
def test_wide_space_either_side_of_rule(tmp_path, name, wider, run, value, wide_left):
    for space, holds in ((value, True), (value - 0.005, False)):
        boxes = pair(name, wider + 0.01, NARROW[name], space, run + 1.0, wide_left)
        path = write(tmp_path / f"{name}.gds", boxes)
        found = rules.wide_space(rules.Layout(path), name, wider, run, value)
        assert found is not None
        assert found[0] == pytest.approx(space, abs=1e-6)
        assert rules.check(path, [name], latchup=False) is holds


@pytest.mark.parametrize("name, wider, run, value", RULES)
def test_wide_space_needs_a_wide_line(tmp_path, name, wider, run, value):
    boxes = pair(name, wider, NARROW[name], value - 0.005, run + 1.0, True)
    path = write(tmp_path / f"{name}.gds", boxes)
    assert rules.wide_space(rules.Layout(path), name, wider, run, value) is None


@pytest.mark.parametrize("name, wider, run, value", RULES)
def test_wide_space_needs_a_long_run(tmp_path, name, wider, run, value):
    boxes = pair(name, wider + 0.01, NARROW[name], value - 0.005, run, True)
    path = write(tmp_path / f"{name}.gds", boxes)
    assert rules.wide_space(rules.Layout(path), name, wider, run, value) is None


# MISSING INPUTS

def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "cannot read" in result.stdout


def test_missing_metal_layer_fails(tmp_path):
    path = write(tmp_path / "m1.gds", [("Metal1", 0, 0, 1, 1)])
    result = run_script(path, "--no-latchup", "--metals", "Metal1", "Metal2")
    assert result.returncode == 2
    assert "Metal2" in result.stdout


def test_missing_activ_layer_fails(tmp_path):
    path = write(tmp_path / "no_activ.gds", [("pSD", 0, 0, 1, 1), ("Metal1", 0, 0, 1, 1)])
    result = run_script(path, "--metals", "Metal1")
    assert result.returncode == 2
    assert "Activ" in result.stdout


def test_clean_pair_passes_from_the_command_line(tmp_path):
    path = write(tmp_path / "clean.gds", tie_and_nplus(5) + pair("Metal1", 0.5, 0.2, 0.3, 3, True))
    result = run_script(path, "--metals", "Metal1")
    assert result.returncode == 0, result.stdout
