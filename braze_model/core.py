import math
from dataclasses import dataclass

from .curves import Curve, CurveError, root

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EMITTER_RATIO = 8  # Q1 is eight npn13G2 units, Q2 one
UNITS_R1 = 4  # rppd strips of one length in each resistor
UNITS_R2 = 54
UNITS_R3 = 18


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def division(r2, r3):
    """K_R = 4 R3 / (R2 + 4 R3)."""
    return 4 * r3 / (r2 + 4 * r3)


def first_order_vref(v_eb2, r1, r2, r3, temp_c, vos=0.0, ratio=EMITTER_RATIO):
    """VREF = K_R [V_EB2 + (R2 / 2R1) V_T ln N + (R2 / 2R1 + 3/4) Vos], with N the emitter ratio."""
    gain = r2 / (2 * r1)
    return division(r2, r3) * (v_eb2 + gain * thermal_voltage(temp_c) * math.log(ratio) + (gain + 0.75) * vos)


def offset_gain(r1, r2, r3):
    """dVREF / dVos of the first-order equation."""
    return division(r2, r3) * (r2 / (2 * r1) + 0.75)


@dataclass(frozen=True)
class CoreParameters:
    """One temperature of the core, from its block runs.

    unit_log is ln of one npn13G2 unit's diode current against its voltage, r2a and r2b are
    resistances against the x and y voltage, and r3_current is R3's current against vref.
    The mirror ratios are M1 / M2 and (M3 + M4) / M2.
    """
    unit_log: Curve
    r1: float
    r2a: Curve
    r2b: Curve
    r3_current: Curve
    mirror_x: float = 1.0
    mirror_ref: float = 2.0
    emitter_ratio: int = EMITTER_RATIO

    def __post_init__(self):
        object.__setattr__(self, "unit_inverse", self.unit_log.inverse())


@dataclass(frozen=True)
class CoreState:
    vref: float
    vx: float
    vy: float
    i_mirror: float  # current of M2
    i_q1: float
    i_q2: float


def unit_voltage(parameters, current):
    return parameters.unit_inverse(math.log(current))


def q1_current(parameters, vx):
    """Current of the R1 and Q1 branch at a voltage vx, with Q1 as emitter_ratio units."""
    inverse = parameters.unit_inverse
    ratio = parameters.emitter_ratio
    low = math.exp(parameters.unit_log.ys[0]) * ratio
    high = math.exp(parameters.unit_log.ys[-1]) * ratio
    return root(lambda current: inverse(math.log(current / ratio)) + current * parameters.r1 - vx,
                low, high, tolerance=1e-13)


def _state(parameters, vos, i_q2):
    vy = unit_voltage(parameters, i_q2)
    vx = vy + vos
    i_q1 = q1_current(parameters, vx)
    ga, gb = 1 / parameters.r2a(vx), 1 / parameters.r2b(vy)

    # y fixes the mirror current for a given vref, and the vref node's sum fixes vref
    def mirror(vref):
        return i_q2 + gb * (vy - vref)

    def vref_sum(vref):
        return (parameters.mirror_ref * mirror(vref) + ga * (vx - vref) + gb * (vy - vref)
                - parameters.r3_current(vref))

    sweep = parameters.r3_current.xs
    vref = root(vref_sum, sweep[0], sweep[-1], tolerance=1e-14)
    i_mirror = mirror(vref)
    residual = parameters.mirror_x * i_mirror - i_q1 - ga * (vx - vref)
    return CoreState(vref, vx, vy, i_mirror, i_q1, i_q2), residual


def solve(parameters, vos=0.0, points=80):
    """The core's operating point with V(x) = V(y) + vos, on the real npn13G2 curves.

    The npn current is scanned on a log grid for the one change of sign of the vref node's
    current sum, then bisected. The zero-current state lies outside the swept curves.
    """
    low = math.exp(parameters.unit_log.ys[0])
    high = math.exp(parameters.unit_log.ys[-1])
    grid = [low * (high / low) ** (k / (points - 1)) for k in range(points)]
    sums = []
    for current in grid:
        try:
            sums.append((current, _state(parameters, vos, current)[1]))
        except (CurveError, ZeroDivisionError):
            continue
    changes = [(a, b) for (a, fa), (b, fb) in zip(sums, sums[1:]) if (fa > 0) != (fb > 0)]
    if len(changes) != 1:
        raise CurveError(f"the core has {len(changes)} operating points inside the swept npn13G2 range, not one")
    current = root(lambda i: _state(parameters, vos, i)[1], *changes[0], tolerance=1e-13)
    return _state(parameters, vos, current)[0]


def vref_slope_vos(parameters, vos=0.0, step=1e-4):
    """dVREF / dVos of the solved core, by central difference."""
    return (solve(parameters, vos + step).vref - solve(parameters, vos - step).vref) / (2 * step)
