import math
import re

from braze_measure import table

from .core import UNITS_R1, UNITS_R2, CoreParameters
from .curves import Curve, CurveError
from .trim import BITS, Transfer

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class BlockRunError(ValueError):
    pass


def read_figures(text):
    """Every 'name = number' line of an ngspice log; a value that is no finite number fails."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        name, word = found.groups()
        try:
            value = float(word)
        except ValueError:
            raise BlockRunError(f"{name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise BlockRunError(f"{name} = {word} is not finite")
        figures[name.lower()] = value
    return figures


def figure(figures, name):
    try:
        return figures[name.lower()]
    except KeyError:
        raise BlockRunError(f"the block run printed no {name}") from None


def read_table(path):
    try:
        return table.read(path)
    except table.TableError as error:
        raise BlockRunError(str(error)) from None


def _column(columns, name):
    try:
        return table.column(columns, name)
    except table.TableError as error:
        raise BlockRunError(str(error)) from None


def _curve(xs, ys, what):
    try:
        return Curve(tuple(xs), tuple(ys))
    except CurveError as error:
        raise BlockRunError(f"{what}: {error}") from None


# CORE

def core_parameters(network, divided, drop):
    """CoreParameters from the core's two sweeps with the mirrors off.

    network: x, y and vref on one swept source, so R2 carries nothing; i(vay) is one npn13G2
    unit (Q2), i(var) is R3. divided: the same sweep with vref held drop below x and y, so
    i(vay) and i(vax) gain the R2 currents. R1 is its unit count times the R2 strip, as every
    strip has one length.
    """
    sweep = _column(network, "v-sweep")
    unit = _column(network, "i(vay)")
    r3 = _column(network, "i(var)")
    if min(unit) <= 0 or min(r3) <= 0:
        raise BlockRunError("a branch current of the core's network sweep is not positive")
    unit_log = _curve(sweep, [math.log(current) for current in unit], "npn13G2 unit")
    r3_current = _curve(sweep, r3, "R3")

    branch = _column(network, "i(vax)")
    if min(branch) <= 0:
        raise BlockRunError("the R1 and Q1 branch current of the core's network sweep is not positive")
    q1_log = _curve(sweep, [math.log(current) for current in branch], "R1 and Q1 branch")

    # both sweeps step the same voltages, so R2 comes from differences at equal bias
    levels = _column(divided, "v-sweep")
    if len(levels) != len(sweep) or any(abs(a - b) > 1e-9 for a, b in zip(levels, sweep)):
        raise BlockRunError("the R2 sweep does not step the network sweep's voltages")
    r2a, r2b = [], []
    for level, plain_x, plain_y, with_x, with_y in zip(levels, branch, unit, _column(divided, "i(vax)"),
                                                       _column(divided, "i(vay)")):
        if with_x <= plain_x or with_y <= plain_y:
            raise BlockRunError(f"R2 carries no current at {level:.4g} V")
        r2a.append(drop / (with_x - plain_x))
        r2b.append(drop / (with_y - plain_y))
    r2a_curve = _curve(levels, r2a, "R2A")
    r2b_curve = _curve(levels, r2b, "R2B")
    strip = (sum(r2a) + sum(r2b)) / (2 * len(levels) * UNITS_R2)
    return CoreParameters(unit_log=unit_log, r1=UNITS_R1 * strip, r2a=r2a_curve, r2b=r2b_curve,
                          r3_current=r3_current), q1_log


def emitter_ratio_seen(parameters, q1_log, vx):
    """Q1's size in npn13G2 units as the R1 and Q1 branch's own sweep shows it at vx."""
    current = math.exp(q1_log(vx))
    return current / math.exp(parameters.unit_log(vx - current * parameters.r1))


# MIRRORS

PORTS = {"x": "i(vax)", "y": "i(vay)", "ref": "i(var)"}  # sources that hold the core's ports

def mirror_ratios(columns, network, current, span=0.05):
    """M1 / M2, (M3 + M4) / M2 and the mirror gate at an M2 current, from a sweep of vg with
    x, y and vref held. network holds the port currents with the mirrors off at the same voltages.

    The ratios are taken as slopes over +-span of the current. In the sweep at tt the port
    currents sat a constant few nA off the operating points at the same bias, which a plain
    quotient reads as a mirror error."""
    gate = _column(columns, "v-sweep")
    legs = {port: [value - network[port] for value in _column(columns, source)] for port, source in PORTS.items()}
    # vg falls as the current rises, so the tables are turned to a rising M2 current
    order = sorted(range(len(gate)), key=lambda k: legs["y"][k])
    rising = [legs["y"][k] for k in order]
    low, high = current * (1 - span), current * (1 + span)
    if rising[0] >= low or rising[-1] <= high:
        raise BlockRunError(f"the vg sweep does not reach an M2 current of {current:.4g} A")
    ratios = {}
    for port in ("x", "ref"):
        leg = _curve(rising, [legs[port][k] for k in order], f"mirror to {port}")
        ratios[port] = (leg(high) - leg(low)) / (high - low)
    vg = _curve(rising, [gate[k] for k in order], "mirror gate")(current)
    return ratios["x"], ratios["ref"], vg


# TRIM

def trim_transfer(figures, temp):
    """Transfer from the amplifier runs' offsets vos_T_LABEL, in volts."""
    def vos(label):
        return figure(figures, f"vos_{temp}_{label}")
    zero = vos("c0")
    bits = tuple(vos(f"m{bit}") - zero for bit in range(BITS))
    return Transfer(zero=zero, bits=bits, half=vos("h") - zero, full_positive=vos("p31"), full_negative=vos("n31"))
