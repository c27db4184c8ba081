import math
from dataclasses import dataclass


class CurveError(ValueError):
    pass


def _slopes(xs, ys):
    """Fritsch-Carlson slopes, so that a monotonic table stays monotonic between its points."""
    steps = [(y1 - y0) / (x1 - x0) for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:])]
    slopes = [steps[0]] + [0.0] * (len(xs) - 2) + [steps[-1]]
    for k in range(1, len(xs) - 1):
        before, after = steps[k - 1], steps[k]
        if before * after <= 0:
            continue
        w1 = 2 * (xs[k + 1] - xs[k]) + (xs[k] - xs[k - 1])
        w2 = (xs[k + 1] - xs[k]) + 2 * (xs[k] - xs[k - 1])
        slopes[k] = (w1 + w2) / (w1 / before + w2 / after)
    return slopes


@dataclass(frozen=True)
class Curve:
    """A swept table y(x) with monotone cubic interpolation and no extrapolation."""
    xs: tuple
    ys: tuple

    def __post_init__(self):
        if len(self.xs) != len(self.ys) or len(self.xs) < 2:
            raise CurveError("a curve needs at least two points and as many y as x values")
        if not all(math.isfinite(value) for value in self.xs + self.ys):
            raise CurveError("a curve holds a value that is not finite")
        if any(later <= earlier for earlier, later in zip(self.xs, self.xs[1:])):
            raise CurveError("a curve's x values must rise strictly")
        object.__setattr__(self, "_slopes", tuple(_slopes(self.xs, self.ys)))

    def __call__(self, x):
        xs, ys = self.xs, self.ys
        if not xs[0] <= x <= xs[-1]:
            raise CurveError(f"{x:.6g} lies outside the swept range {xs[0]:.6g} to {xs[-1]:.6g}")
        low, high = 0, len(xs) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if xs[middle] <= x:
                low = middle
            else:
                high = middle
        width = xs[high] - xs[low]
        t = (x - xs[low]) / width
        h00 = (1 + 2 * t) * (1 - t) ** 2
        h10 = t * (1 - t) ** 2
        h01 = t * t * (3 - 2 * t)
        h11 = t * t * (t - 1)
        return (h00 * ys[low] + h10 * width * self._slopes[low]
                + h01 * ys[high] + h11 * width * self._slopes[high])

    def inverse(self):
        """x(y) of a curve whose y rises strictly."""
        if any(later <= earlier for earlier, later in zip(self.ys, self.ys[1:])):
            raise CurveError("only a curve that rises strictly has an inverse")
        return Curve(self.ys, self.xs)


def root(function, low, high, tolerance=1e-15, steps=200):
    """Bisection on a bracket whose ends give values of opposite sign."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise CurveError(f"no sign change between {low:.6g} and {high:.6g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if f_middle == 0 or high - low <= tolerance * max(1.0, abs(middle)):
            return middle
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)
