"""Writes the datasheet's electrical table and the README's results table from the values.csv
files of a finished `signoff run`, so that no figure in either is typed in."""
import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
README_START = "<!-- results: written by doc/tables.py from the run's values.csv -->"
README_END = "<!-- end of results -->"

EXTRACTED = "transistors, core and amplifier extracted"
MODEL = "model against transistors"
LOGIC = "RTL in Icarus"
FLOW = "OpenROAD flow"

# ROWS
# configuration, row, parameter, condition, source
ROWS = (
    ("braze", "vref_typ", "VREF after calibration", "whole macro, tt", EXTRACTED),
    ("braze", "vref_corners", "VREF after calibration", "whole macro, every corner", EXTRACTED),
    ("braze", "offset_trimmed", "Residual offset after calibration", "10 mismatch samples", EXTRACTED),
    ("braze", "offset_raw", "Amplifier offset before calibration", "same samples", EXTRACTED),
    ("braze", "tc_box", "Temperature coefficient, box method", "0 to 110 C, code held from 27 C", EXTRACTED),
    ("braze", "tc_typ", "Temperature coefficient at typical", "same sweep", EXTRACTED),
    ("braze", "psrr_10k", "Supply rejection, DC to 10 kHz", "0.3 V step on vdda, code +5 held", EXTRACTED),
    ("braze", "psrr_1m", "Supply rejection at 1 MHz", "same step", EXTRACTED),
    ("braze", "psrr_vref_op", "VREF before the supply step", "code +5 held", EXTRACTED),
    ("braze", "pm_amp", "Phase margin, amplifier loop", "return ratio against vreg", EXTRACTED),
    ("braze", "pm_prereg", "Phase margin, pre-regulator loop", "", EXTRACTED),
    ("braze", "startup", "Start-up, vdda at 3.0 V to VREF within 0.5% with ready", "en high, 2 MHz clock", EXTRACTED),
    ("braze", "idd", "Supply current, clock stopped", "3.3 V, 27 C", EXTRACTED),
    ("braze", "model_vref", "Model against transistors, VREF over 0 to 110 C", "code held", MODEL),
    ("braze", "logic_bench", "Failed checks of the logic testbench", "", LOGIC),
    ("braze", "logic_reset", "Outputs unknown after reset", "en high from time zero", LOGIC),
    ("braze", "flow_routed", "Router DRC violations of braze_cal", "sg13g2_stdcell, 2 MHz", FLOW),
    ("braze", "flow_setup_slow", "Setup slack of braze_cal", "slow_1p08V_125C, 5% derate", FLOW),
    ("braze", "flow_hold_slow", "Hold slack of braze_cal", "slow_1p08V_125C, 5% derate", FLOW),
    ("braze", "flow_setup_fast", "Setup slack of braze_cal", "fast_1p32V_m40C, 5% derate", FLOW),
    ("braze", "flow_hold_fast", "Hold slack of braze_cal", "fast_1p32V_m40C, 5% derate", FLOW),
    ("braze_core", "core_vref", "VREF of the core alone", "ideal 2.4 V vreg and amplifier", "core extracted"),
    ("braze_amp", "amp_offset", "Input offset of the amplifier alone", "no mismatch", "amplifier extracted"),
)

DECIMALS = {"V": 4, "mV": 3, "ns": 2, "": 0}


class TableError(Exception):
    pass


def limits(configuration):
    """Every [[spec]] row of a configuration and of the files that it includes."""
    path = ROOT / "signoff" / f"{configuration}.toml"
    found = {}
    while path:
        data = tomllib.loads(path.read_text())
        for spec in data.get("spec", []):
            found[spec["name"]] = spec
        path = ROOT / data["include"] if "include" in data else None
    return found


def read_values(folder):
    """Rows of one configuration's values.csv: row -> [(where, value, unit)]."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing")
    values = defaultdict(list)
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError as error:
                raise TableError(f"{path}: {line['row']} at {line['where']} is not a number") from error
            values[line["row"]].append((line["where"], value, line["unit"]))
    return values


def split_where(where):
    """'slow sample 3' -> ('slow', ''), 'tt tramp=1u' -> ('tt', 'tramp=1u')."""
    words = where.split()
    if not words or words[0] not in CORNERS:
        raise TableError(f"'{where}' names no corner")
    rest = [word for word in words[1:] if word != "sample" and not word.isdigit()]
    return words[0], " ".join(rest)


def is_floor(folder, spec, where):
    """True when the bench's own post step said that the figure is a floor that the run proves."""
    bench, name = spec["figure"].split(".", 1)
    post = folder / "spec" / bench / where.replace(" ", "_") / "post.log"
    return post.is_file() and re.search(rf"(?m)^{re.escape(name)} is a floor", post.read_text()) is not None


def number(value, unit, floor=False):
    text = f"{value:.{DECIMALS.get(unit, 1)}f}"
    return f"at least {text}" if floor else text


def limit_text(spec):
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    text = f"{text} {unit}".strip()
    return f"{text} (stretch)" if spec.get("stretch") else text


def groups(build, configuration, row, spec):
    """One entry for each 'at' condition of a row: (condition, {corner: [(value, floor)]})."""
    folder = build / configuration
    found = defaultdict(lambda: defaultdict(list))
    for where, value, unit in read_values(folder).get(row, []):
        corner, condition = split_where(where)
        found[condition][corner].append((value, is_floor(folder, spec, where)))
    return found


def span(entries, unit):
    if not entries:
        return ""
    low, high = min(entries), max(entries)
    if low[0] == high[0]:
        return number(low[0], unit, low[1])
    return f"{number(low[0], unit, low[1])} to {number(high[0], unit, high[1])}"


def collect(build):
    """Everything both tables need, in the order of ROWS."""
    table = []
    specs = {configuration: limits(configuration) for configuration in {row[0] for row in ROWS}}
    for configuration, row, parameter, condition, source in ROWS:
        spec = specs[configuration].get(row)
        if spec is None:
            raise TableError(f"{configuration} has no row {row}")
        unit = spec.get("unit", "")
        found = groups(build, configuration, row, spec)
        if not found:
            table.append((row, parameter, condition, {}, unit, limit_text(spec), source))
        for extra, corners in sorted(found.items(), key=lambda item: number_key(item[0])):
            extra = re.sub(r"tramp=(\d+)u", r"\1 us ramp", extra)
            where = ", ".join(part for part in (condition, extra) if part)
            table.append((row, parameter, where, corners, unit, limit_text(spec), source))
    return table


def number_key(text):
    match = re.search(r"([0-9.]+)", text)
    return float(match[1]) if match else 0.0


def rst(table, run):
    lines = [
        ".. Written by doc/tables.py from the values.csv files of one signoff run; do not edit.",
        "",
        f"Figures from {run}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    header = ("Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Source")
    lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(header)]
    for row, parameter, condition, corners, unit, limit, source in table:
        every = [entry for corner in CORNERS for entry in corners.get(corner, [])]
        if every:
            low, high = min(every), max(every)
            typical = corners.get("tt", [])
            cells = (parameter, condition, number(low[0], unit, low[1]),
                     span(typical, unit), number(high[0], unit, high[1]), unit, limit, source)
        else:
            cells = (parameter, condition, "", "not measured", "", unit, limit, source)
        lines += [f"   {'*' if index == 0 else ' '} - {cell}".rstrip() for index, cell in enumerate(cells)]
    return "\n".join(lines) + "\n"


def markdown(table, run):
    lines = [
        README_START,
        "",
        f"Figures from {run}.",
        "",
        "| Row | Condition | Limit | tt | slow | fast | Source |",
        "|---|---|---|---|---|---|---|",
    ]
    for row, parameter, condition, corners, unit, limit, source in table:
        cells = [span(corners.get(corner, []), unit) for corner in CORNERS]
        cells = [f"{cell} {unit}".strip() if cell else "" for cell in cells]
        if not corners:
            cells = ["not measured", "", ""]
        lines.append(f"| {row} | {condition} | {limit} | {' | '.join(cells)} | {source} |")
    lines += ["", README_END]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=Path, help="folder holding braze/, braze_core/ and braze_amp/ of a signoff run")
    parser.add_argument("--run", required=True, help="the run, as the tables name it")
    args = parser.parse_args()
    try:
        table = collect(args.build)
        readme = ROOT / "README.md"
        text = readme.read_text()
        if text.count(README_START) != 1 or text.count(README_END) != 1:
            raise TableError("README.md must hold the results markers once each")
        start, end = text.index(README_START), text.index(README_END) + len(README_END)
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    (ROOT / "doc" / "electrical.rst").write_text(rst(table, args.run))
    readme.write_text(text[:start] + markdown(table, args.run) + text[end:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
