"""Supply rejection of the reference against frequency, from small-signal runs of its blocks.

vref = H_ref vreg + H_dir vdda and vreg = H_pre vdda, each transfer taken at the operating point
of a settled power-up and described by its poles and residues, so PSRR(f) = -20 log10 |H_pre H_ref + H_dir|.
"""
import json
import math
import re
import subprocess
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SETTLE_UNTIL = 50e-6
FREQ_LOW, FREQ_HIGH, PER_DECADE = 0.1, 1e9, 20
FIT_TOLERANCE = 0.01  # largest relative error of a fitted transfer
VREF_WINDOW = (0.55, 0.65)
MACRO_PORTS = "vdda vddd 0 en hold short cal rst s h m0 m1 m2 m3 m4 vref cmp ok por"
MODEL_BLOCKS = ("prereg", "reference", "direct")


class SimulationError(RuntimeError):
    pass


# NGSPICE RUNS

def simulate(folder, name, text, timeout=1500):
    """Runs one deck in folder and returns its output; any error or a stopped run raises."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    output = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?mi)^(error|.*simulation interrupted|.*timestep too small)", output):
        raise SimulationError(f"{name}: ngspice failed, see {Path(folder) / name}.log")
    return output


def plain_operating_point(name, output):
    """A deck whose op fell back to a transient, or found none, gives no sound small-signal figure."""
    if re.search(r"(?i)transient op|optran|no convergence|op failed|gmin stepping failed|source stepping failed", output):
        raise SimulationError(f"{name}: the operating point was not a plain solve, see {name}.log")
    return output


def copy_macro(folder):
    """The analog section's SPICE, plus a copy that brings vreg out as a port so that a source can hold it."""
    text = (ROOT / "spice" / "braze_analog.sp").read_text()
    (Path(folder) / "braze_analog.sp").write_text(text)
    header = ".subckt braze_analog vdda vddd vss en hold short cal rst s h m0 m1 m2 m3 m4 vref cmp ok por"
    if text.count(header) != 1:
        raise SimulationError("the braze_analog header is not found once in spice/braze_analog.sp")
    opened = text.replace(header, header.replace("braze_analog ", "braze_analog_vreg ") + " vreg")
    # the copy keeps braze_ref from the original, so only the outer subcircuit is renamed
    opened = opened[:opened.index(".ends") + len(".ends")] + "\n"
    (Path(folder) / "braze_analog_vreg.sp").write_text(opened)


def values(output):
    """Every 'name = number' line that a deck printed."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output):
        found[name.lower()] = float(number)
    return found


def read_raw(path):
    """The last point of every real vector in an ascii raw file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no raw file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points")))
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        data = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{path}: not an ascii raw file ({error})") from None
    if points < 1:
        raise SimulationError(f"{path}: no points")
    words = " ".join(lines[data:]).split()
    per_point = count + 1
    if len(words) < points * per_point:
        raise SimulationError(f"{path}: {len(words)} values for {points} points of {count} vectors")
    last = words[(points - 1) * per_point:points * per_point]
    return {name.lower(): float(word) for name, word in zip(names, last[1:])}


# SETTLED OPERATING POINT

def circuit(levels="braze_code5_levels", steady=False):
    """The analog section in normal mode with its logic levels from kit drivers, as the psrr bench runs it;
    steady supplies for an operating point, or a power-up."""
    return "\n".join([
        "vsupply vdda_source 0 dc {vdd} ac 0" if steady else "vsupply vdda_source 0 pwl(0 0 1u 0 2u {vdd})",
        "rsupply vdda_source vdda 2",
        "vlogic vddd_source 0 dc {vddd}" if steady else "vlogic vddd_source 0 pwl(0 0 0.5u {vddd})",
        "rlogic vddd_source vddd 2",
        "ren vddd en 1k",
        f"xlevels vddd 0 hold short cal rst s h m0 m1 m2 m3 m4 {levels}",
        f"xanalog {MACRO_PORTS} braze_analog",
        "cload vref 0 1p",
    ])


def includes(header, netlist, *more):
    return "\n".join([f".include {header}", f".include {netlist}", f".include {STDCELLS}",
                      f".include {ROOT}/benches/drivers.sp", *[f".include {name}" for name in more]])


def settle(folder, header, netlist):
    """Node voltages at the end of a power-up transient, which later decks take as .nodeset values."""
    text = "\n".join([
        "* settled power-up for the operating point",
        includes(header, netlist, "braze_analog.sp"),
        circuit(),
        ".options method=gear reltol=1e-5 gmin=1e-11 klu",
        ".control",
        "save all",
        f"tran 20n {SETTLE_UNTIL} {SETTLE_UNTIL - 0.5e-6}",
        "set filetype=ascii",
        "write settle.raw",
        ".endc", ".end", ""])
    simulate(folder, "settle", text)
    return settled_voltages(Path(folder) / "settle.raw")


def settled_voltages(path):
    """Node voltages of the last point of a raw file, for .nodeset values, with vref in its window."""
    voltages = {name[2:-1] if name.startswith("v(") else name: value
                for name, value in read_raw(path).items()
                if "#" not in name and not name.startswith("i(") and name != "time"}
    if "vref" not in voltages or not VREF_WINDOW[0] <= voltages["vref"] <= VREF_WINDOW[1]:
        raise SimulationError(f"{path} has no settled state with vref in {VREF_WINDOW}: {voltages.get('vref')}")
    return voltages


def nodesets(voltages, rename=None):
    rename = rename or {}
    lines = []
    for node, value in sorted(voltages.items()):
        node = rename.get(node, node)
        if node not in ("0", "gnd"):
            lines.append(f".nodeset v({node})={value:.9g}")
    return "\n".join(lines)


def operating_point_check(found, voltages, nodes=("vref", "xanalog.vreg", "xanalog.vg")):
    """The plain operating point must be the settled state; a move over 1 mV means that it found another."""
    moves = {}
    for node in nodes:
        key = "op_" + node.replace(".", "_")
        if key not in found:
            raise SimulationError(f"the operating point of {node} was not printed")
        moves[node] = found[key] - voltages[node]
    if max(abs(move) for move in moves.values()) > 1e-3:
        raise SimulationError(f"the plain operating point left the settled state: {moves}")
    return moves


def print_op(nodes):
    lines = []
    for node in nodes:
        name = "op_" + node.replace(".", "_")
        lines += [f"let {name} = v({node})", f'echo "{name} = $&{name}"']
    return lines


# BLOCK RUNS

def transfer_table(path):
    """Frequency and complex columns written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no table")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = rows[0]
    try:
        data = numpy.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 10 or not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path}: garbled table")
    columns = {"frequency": data[:, 0]}
    index = 1
    while index < len(names):
        if index + 1 < len(names) and names[index + 1] == names[index]:
            columns[names[index]] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[names[index]] = data[:, index]
            index += 1
    columns["frequency"] = numpy.real(columns["frequency"])
    return columns


def pinned_deck(title, header, netlist, voltages, control):
    """The analog section with vreg brought out and tied, through a 1 TH inductor, to a source at its
    settled value. The inductor is open to AC, so the pre-regulator runs its own loop, and altered to
    1 fH it holds vreg for the reference's own runs, at the same operating point. The pin's current
    shows how far that point is from the closed loop's own."""
    held = dict(voltages)
    held["vreg"] = held.pop("xanalog.vreg")
    return "\n".join([
        f"* {title}",
        includes(header, netlist, "braze_analog.sp", "braze_analog_vreg.sp"),
        circuit(steady=True).replace(
            f"xanalog {MACRO_PORTS} braze_analog", f"xanalog {MACRO_PORTS} vreg braze_analog_vreg"),
        f"vpin pin 0 dc {held['vreg']:.9g} ac 0",
        "lpin pin vreg 1e12",
        nodesets(held),
        # KLU cannot place the .nodeset conductances, and it breaks .noise. At slow 0 C the plain solve
        # met a NaN in npn13G2 with gmin=1e-11 and finished with the 1 TOhm shunts of the top bench.
        ".options method=gear reltol=1e-5 rshunt=1e12",
        ".control",
        "op",
        *print_op(("vref", "vreg", "xanalog.vg", "xanalog.xref.x", "xanalog.xref.y", "vdda")),
        "let pin_current = i(vpin)",
        'echo "op_pin_current = $&pin_current"',
        "let supply_current = i(vsupply)",
        'echo "op_supply_current = $&supply_current"',
        *control,
        ".endc", ".end", ""]), held


def settled_point(found, voltages):
    """The pinned point must be the settled state, with next to no current through the pin."""
    moves = operating_point_check(found, voltages, nodes=("vref", "vreg", "xanalog.vg"))
    if "op_pin_current" not in found or "op_supply_current" not in found:
        raise SimulationError("the pin and supply currents were not printed")
    share = abs(found["op_pin_current"] / found["op_supply_current"])
    if share > 0.01:
        raise SimulationError(f"the pin carries {share:.1%} of the supply current, so the point is not the closed loop's")
    return {"vref": found["op_vref"], "vreg": found["op_vreg"], "vg": found["op_xanalog_vg"],
            "x": found["op_xanalog_xref_x"], "y": found["op_xanalog_xref_y"], "vdda": found["op_vdda"],
            "supply_current": -found["op_supply_current"], "pin_share": share,
            "settled_moves": moves}


def block_runs(folder, header, netlist, environment, voltages=None):
    """Settled power-up, then three AC runs at one plain operating point: the whole section from vdda,
    the reference from vreg with vreg held, and vdda with vreg held. Returns the model's parameters.
    voltages, a settled state of the same section at the same corner, stands in for the power-up."""
    folder = Path(folder)
    copy_macro(folder)
    if voltages is None:
        voltages = settle(folder, header, netlist)
    sweep = f"ac dec {PER_DECADE} {FREQ_LOW} {FREQ_HIGH}"
    control = [
        "save vdda vreg vref",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=12",

        # WHOLE SECTION FROM VDDA
        "alter @vsupply[acmag] = 1",
        sweep,
        "let vreg_vdda = v(vreg) / v(vdda)",
        "let vref_vdda = v(vref) / v(vdda)",
        "wrdata whole.txt vreg_vdda vref_vdda",

        # REFERENCE FROM VREG, VREG HELD
        "alter lpin = 1e-15",
        "alter @vsupply[acmag] = 0",
        "alter @vpin[acmag] = 1",
        sweep,
        "let vref_vreg = v(vref) / v(vreg)",
        "wrdata held_vreg.txt vref_vreg",

        # VDDA WITH VREG HELD
        "alter @vpin[acmag] = 0",
        "alter @vsupply[acmag] = 1",
        sweep,
        "let vref_held = v(vref) / v(vdda)",
        "let vreg_held = v(vreg) / v(vdda)",
        "wrdata held_vdda.txt vref_held vreg_held",
    ]
    deck, held = pinned_deck("supply transfers of the analog section", header, netlist, voltages, control)
    found = values(plain_operating_point("blocks", simulate(folder, "blocks", deck)))
    point = settled_point(found, held)

    whole = transfer_table(folder / "whole.txt")
    from_vreg = transfer_table(folder / "held_vreg.txt")
    from_vdda = transfer_table(folder / "held_vdda.txt")
    frequency = whole["frequency"]
    for table in (from_vreg, from_vdda):
        if len(table["frequency"]) != len(frequency) or not numpy.allclose(table["frequency"], frequency):
            raise SimulationError("the block runs do not share one frequency grid")
    reference = from_vreg["vref_vreg"]
    # the held vreg still moves a little at the top of the band, so its share is taken out
    direct = from_vdda["vref_held"] - reference * from_vdda["vreg_held"]
    measured = {"prereg": whole["vreg_vdda"], "reference": reference, "direct": direct}

    parameters = {"corner": environment.get("SIGNOFF_CORNER", ""), "operating_point": point}
    for block, transfer in measured.items():
        poles, residues, constant, error = fit_adaptive(frequency, transfer)
        parameters[block] = {"poles": [[pole.real, pole.imag] for pole in poles],
                             "residues": [[residue.real, residue.imag] for residue in residues],
                             "constant": constant, "fit_error": error}
    parameters["check"] = {"frequency": frequency.tolist(),
                           "whole_db": (-20 * numpy.log10(numpy.abs(whole["vref_vdda"]))).tolist()}
    (folder / "psrr_parameters.json").write_text(json.dumps(parameters, indent=1))
    return parameters


# RATIONAL FIT

def basis(s, poles):
    """Real partial-fraction columns: one for a real pole, two for each complex pair (upper pole given)."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return numpy.array(columns).T


def starting_poles(frequency, order):
    pairs = max(1, order // 2)
    omegas = 2 * math.pi * numpy.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), pairs)
    return [complex(-omega / 100, omega) for omega in omegas]


def vector_fit(frequency, transfer, order, iterations=20):
    """Poles (upper half only for pairs), residues and constant of a stable rational fit, by vector fitting
    (Gustavsen and Semlyen, "Rational approximation of frequency domain responses by vector fitting",
    Section II), each point weighted by its inverse magnitude so that every decade counts alike."""
    frequency = numpy.asarray(frequency, dtype=float)
    transfer = numpy.asarray(transfer, dtype=complex)
    if frequency.shape != transfer.shape or len(frequency) < 2 * order + 2:
        raise ValueError("too few points for the fit's order")
    if not numpy.all(numpy.isfinite(transfer)) or numpy.any(transfer == 0):
        raise ValueError("the transfer holds a zero or a value that is not finite")
    s = 2j * math.pi * frequency
    weight = 1 / numpy.abs(transfer)
    poles = starting_poles(frequency, order)
    for _ in range(iterations):
        phi = basis(s, poles)
        count = phi.shape[1]
        matrix = numpy.hstack([phi, numpy.ones((len(s), 1)), -transfer[:, None] * phi]) * weight[:, None]
        solution = least_squares(matrix, transfer * weight)
        sigma = solution[count + 1:]
        poles = relocate(poles, sigma)
    residues, constant = residues_for(s, transfer, weight, poles)
    return poles, residues, constant


def least_squares(matrix, target):
    """Real least squares of a complex system, columns scaled to unit norm first."""
    stacked = numpy.vstack([matrix.real, matrix.imag])
    scale = numpy.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1
    solution = numpy.linalg.lstsq(stacked / scale, numpy.concatenate([target.real, target.imag]), rcond=None)[0]
    return solution / scale


def relocate(poles, sigma):
    """Zeros of the weighting function, which become the next poles, flipped into the left half-plane."""
    size = len(sigma)
    system = numpy.zeros((size, size))
    gain = numpy.zeros(size)
    index = 0
    for pole in poles:
        if pole.imag == 0:
            system[index, index] = pole.real
            gain[index] = 1
            index += 1
        else:
            system[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            gain[index] = 2
            index += 2
    zeros = numpy.linalg.eigvals(system - numpy.outer(gain, sigma))
    fresh = []
    for zero in zeros:
        zero = complex(-abs(zero.real) if zero.real != 0 else -1e-3, zero.imag)
        if abs(zero.imag) < 1e-9 * max(1.0, abs(zero)):
            fresh.append(complex(zero.real, 0))
        elif zero.imag > 0:
            fresh.append(zero)
    return fresh


def residues_for(s, transfer, weight, poles):
    phi = basis(s, poles)
    matrix = numpy.hstack([phi, numpy.ones((len(s), 1))]) * weight[:, None]
    solution = least_squares(matrix, transfer * weight)
    residues = []
    index = 0
    for pole in poles:
        if pole.imag == 0:
            residues.append(complex(solution[index], 0))
            index += 1
        else:
            residues.append(complex(solution[index], solution[index + 1]))
            index += 2
    return residues, float(solution[-1])


def fit_adaptive(frequency, transfer, orders=(4, 6, 8, 10, 12, 16, 20)):
    """The lowest order whose relative error stays under FIT_TOLERANCE at every point."""
    best = None
    for order in orders:
        poles, residues, constant = vector_fit(frequency, transfer, order)
        error = float(numpy.max(numpy.abs(rational(frequency, poles, residues, constant) / transfer - 1)))
        if best is None or error < best[3]:
            best = (poles, residues, constant, error)
        if error < FIT_TOLERANCE:
            break
    if best[3] > 10 * FIT_TOLERANCE:
        raise SimulationError(f"no rational fit within {10 * FIT_TOLERANCE:.0%}: best {best[3]:.1%}")
    return best


# PURE FUNCTIONS

def rational(frequency, poles, residues, constant):
    """sum r/(s - p) + d, each complex pole standing for itself and its conjugate."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    total = numpy.full(s.shape, complex(constant))
    for pole, residue in zip(poles, residues):
        pole = pole if isinstance(pole, complex) else complex(*pole)
        residue = residue if isinstance(residue, complex) else complex(*residue)
        if pole.imag == 0:
            total = total + residue.real / (s - pole.real)
        else:
            total = total + residue / (s - pole) + residue.conjugate() / (s - pole.conjugate())
    return total


def block_transfer(frequency, block):
    for key in ("poles", "residues", "constant"):
        if key not in block:
            raise KeyError(f"a block's parameters lack {key}")
    if len(block["poles"]) != len(block["residues"]):
        raise ValueError("a block has as many poles as residues")
    return rational(frequency, block["poles"], block["residues"], block["constant"])


def supply_transfer(frequency, parameters):
    """vref over vdda: through the pre-regulator and the reference, plus the direct path."""
    missing = [name for name in MODEL_BLOCKS if name not in parameters]
    if missing:
        raise KeyError(f"the model lacks {', '.join(missing)}")
    return (block_transfer(frequency, parameters["prereg"]) * block_transfer(frequency, parameters["reference"])
            + block_transfer(frequency, parameters["direct"]))


def psrr_db(frequency, parameters):
    return -20 * numpy.log10(numpy.abs(supply_transfer(frequency, parameters)))


def band_minimum_db(parameters, low, high, per_decade=40):
    """Lowest rejection from low to high (low = 0 includes DC), on a log grid."""
    grid = numpy.logspace(math.log10(max(low, 1e-3)), math.log10(high), int(per_decade * math.log10(high / max(low, 1e-3))) + 1)
    if low == 0:
        grid = numpy.concatenate([[0.0], grid])
    return float(numpy.min(psrr_db(grid, parameters)))
