"""Hold static noise margin from the two inverter curves of one cell."""

import math
import os
import sys

import numpy as np

# forced node must track its source this closely (V)
FORCE_TOLERANCE = 1e-3
MINIMUM_POINTS = 20
CURVE_Q = "snm_force_q.txt"
CURVE_QB = "snm_force_qb.txt"
# curves closer than this along the diagonal meet (V)
TOUCHING = 1e-4


class CurveError(Exception):
    pass


def read_curve(path, forced_column):
    """Read a wrdata file of a sweep (source, v(x1.q), source, v(x1.qb)).

    Returns (forced node, free node) voltages, both as measured.
    """
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CurveError(f"{path}: unreadable ({error})") from error
    if data.shape[1] != 4 or data.shape[0] < MINIMUM_POINTS:
        raise CurveError(f"{path}: expected 4 columns and {MINIMUM_POINTS}+ rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: non-finite values")

    source = data[:, 0]
    q = data[:, 1]
    qb = data[:, 3]
    forced, free = (q, qb) if forced_column == "q" else (qb, q)

    # check the forced node follows its source
    error = np.max(np.abs(forced - source))
    if error > FORCE_TOLERANCE:
        raise CurveError(f"{path}: forced node is {error * 1e3:.3g} mV off its source")
    if np.any(np.diff(forced) <= 0):
        raise CurveError(f"{path}: sweep is not increasing")
    return forced, free


def lobes(curve_a, curve_b, points=4001):
    """Largest square in each lobe of the butterfly (Seevinck's rotation).

    curve_a: (x, y) of the inverter x -> y; curve_b: (y, x) of the inverter y -> x.
    Both are plotted in the (x, y) plane, rotated by 45 degrees, and the gap
    between them along the (1, 1) diagonal is the diagonal of the largest square.
    Returns the sides of the lobes that hold x low and x high, in that order.
    """
    x_a, y_a = curve_a
    y_b, x_b = curve_b

    # rotate: u along (1, -1), w along (1, 1)
    u_a = (x_a - y_a) / math.sqrt(2)
    w_a = (x_a + y_a) / math.sqrt(2)
    u_b = (x_b - y_b) / math.sqrt(2)
    w_b = (x_b + y_b) / math.sqrt(2)

    # order by u; an inverter curve is monotonic along it
    order_a = np.argsort(u_a)
    order_b = np.argsort(u_b)
    u_a, w_a = u_a[order_a], w_a[order_a]
    u_b, w_b = u_b[order_b], w_b[order_b]

    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if high <= low:
        raise CurveError("curves do not overlap")
    grid = np.linspace(low, high, points)
    gap = np.interp(grid, u_a, w_a) - np.interp(grid, u_b, w_b)

    return lobe_sides(gap)


def lobe_sides(gap, touching=TOUCHING):
    """Largest gap of each sign between two meetings of the curves.

    A run of one sign that reaches the end of the overlap open (the curves
    apart there) is not a lobe: that is the monostable case, and its side is 0.
    """
    sign = np.where(gap > touching, 1, np.where(gap < -touching, -1, 0))
    sides = {1: 0.0, -1: 0.0}
    start = 0
    while start < len(sign):
        end = start
        while end + 1 < len(sign) and sign[end + 1] == sign[start]:
            end += 1
        closed = start > 0 and end < len(sign) - 1
        if sign[start] != 0 and closed:
            peak = np.max(np.abs(gap[start:end + 1])) / math.sqrt(2)
            sides[sign[start]] = max(sides[sign[start]], peak)
        start = end + 1
    return sides[1], sides[-1]


def hold_snm(folder):
    """Smaller lobe of the butterfly in volts, from the curves in folder."""
    curve_q = read_curve(os.path.join(folder, CURVE_Q), "q")
    curve_qb = read_curve(os.path.join(folder, CURVE_QB), "qb")
    zero, one = lobes(curve_q, curve_qb)
    return min(zero, one), zero, one


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if len(sys.argv) > 1:
        folder = sys.argv[1]
    try:
        snm, zero, one = hold_snm(folder)
    except CurveError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1
    print(f"snm.py: lobe holding 0 {zero * 1e3:.2f} mV, holding 1 {one * 1e3:.2f} mV", file=sys.stderr)
    print(f"hold_snm_mv = {snm * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
