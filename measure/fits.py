"""Fits that turn block simulations into the real-number model's parameters (the architecture, Model).

Each function takes plain lists of numbers and raises FitError (a ValueError) when its input is missing,
garbled or does not have the shape that the fit assumes; no function returns a default in place of a
figure. Used by measure/model_bench.py.

  read_table     the columns of an ngspice 'wrdata' file (wr_singlescale, wr_vecnames)
  polyfit        least-squares polynomial y = c0 + c1 x + ... (held-phase transfer of the CFIA)
  pole_pair      f0 and Q of a response 1 / (1 + s/(Q w0) + s^2/w0^2), from its complex samples
  window_mean    the mean of a sampled waveform over a window (a whole chopper period)
  crossings      the times where a waveform crosses a level, rising or falling
  exp_fit        y = y_end + step * exp(-(t - t0)/tau): the ripple's step and recovery
  odd_step       exp_fit on the swaps' odd part, with no step where its tau search ends at a bound
  gain_line      G(V) = g0 + slope (V - v0) through the chopped gains at two V_clamp levels
  swap_ripple    OUT - VMID after the swaps: the part that changes sign between A -> B and B -> A, and
                 the part that both share
  noise_fit      white + 1/f, S(f) = W + K/f, from a density over the band
"""
import cmath
import math


class FitError(ValueError):
    """The input of a fit is missing, garbled, or not of the form that the fit assumes."""


class TauAtBound(FitError):
    """exp_fit's best time constant lies at an end of its search range: the data hold no decay of that
    range (a FitError like any other, for callers that do not tell it apart)."""


def _finite(values, what):
    values = [float(v) for v in values]
    if not values:
        raise FitError(f"{what} is empty")
    if not all(math.isfinite(v) for v in values):
        raise FitError(f"{what} holds a value that is not finite")
    return values


def read_table(path, names):
    """{name: [floats]} of the columns named in an ngspice wrdata file written with wr_singlescale and
    wr_vecnames: a header line of names (the scale first), then one row of numbers a point. Every name asked
    for must be there, every row whole and every number finite."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: {error}") from None
    if len(lines) < 2:
        raise FitError(f"{path}: no header and data")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")
    columns = {name: [] for name in header}
    for number, row in enumerate(lines[1:], 2):
        if len(row) != len(header):
            raise FitError(f"{path}: line {number} has {len(row)} fields, the header {len(header)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise FitError(f"{path}: line {number} is not numbers: {' '.join(row)[:80]}") from None
        if not all(math.isfinite(v) for v in values):
            raise FitError(f"{path}: line {number} holds a value that is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    return {name: columns[name] for name in dict.fromkeys([header[0], *names])}


def _solve(matrix, rhs):
    """Solve a small square system by Gaussian elimination with partial pivoting."""
    size = len(rhs)
    rows = [list(map(float, row)) + [float(value)] for row, value in zip(matrix, rhs)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) < 1e-300:
            raise FitError("the fit's equations are singular")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(col + 1, size):
            factor = rows[r][col] / rows[col][col]
            for c in range(col, size + 1):
                rows[r][c] -= factor * rows[col][c]
    out = [0.0] * size
    for r in reversed(range(size)):
        out[r] = (rows[r][size] - sum(rows[r][c] * out[c] for c in range(r + 1, size))) / rows[r][r]
    return out


def _least_squares(basis_rows, values):
    """Coefficients minimising the sum of squares of (row . coefficients - value), by the normal equations
    (the callers scale their bases to order one, so these stay well conditioned)."""
    width = len(basis_rows[0])
    normal = [[sum(row[i] * row[j] for row in basis_rows) for j in range(width)] for i in range(width)]
    right = [sum(row[i] * v for row, v in zip(basis_rows, values)) for i in range(width)]
    return _solve(normal, right)


def polyfit(x, y, degree):
    """[c0, c1, ..., c_degree] of the least-squares polynomial through (x, y). Needs more points than
    coefficients and at least degree + 1 distinct x."""
    x, y = _finite(x, "x"), _finite(y, "y")
    if len(x) != len(y):
        raise FitError(f"{len(x)} x against {len(y)} y")
    if degree < 0 or len(set(x)) <= degree or len(x) <= degree + 1:
        raise FitError(f"{len(x)} points ({len(set(x))} distinct x) cannot fit degree {degree} with a residual")
    scale = max(abs(v) for v in x)
    rows = [[(v / scale) ** k for k in range(degree + 1)] for v in x]
    scaled = _least_squares(rows, y)
    return [c / scale ** k for k, c in enumerate(scaled)]


def polyval(coefficients, x):
    return sum(c * x ** k for k, c in enumerate(coefficients))


def pole_pair(freq, response, reach=1.0, least=4):
    """(f0, Q) of a response R(f) = R0 / (1 + j f/(Q f0) - (f/f0)^2), from complex samples that start at
    frequencies where R is flat (R0 is taken at the lowest frequency).

    1/R normalised is 1 - (w/w0)^2 + j w/(Q w0): its real part gives 1/w0^2 and its imaginary part
    1/(Q w0), each a one-parameter least-squares fit. Only the points where |R0/R - 1| <= reach are used,
    so that poles far above the pair do not enter; at least `least` points must be left."""
    freq = _finite(freq, "frequency")
    if len(freq) != len(response):
        raise FitError(f"{len(freq)} frequencies against {len(response)} response values")
    if any(b <= a for a, b in zip(freq, freq[1:])) or freq[0] <= 0:
        raise FitError("the frequencies must be positive and rising")
    response = [complex(r) for r in response]
    if not all(cmath.isfinite(r) and r != 0 for r in response):
        raise FitError("a response value is zero or not finite")
    ref = response[0]
    inverse = [ref / r for r in response]
    if abs(inverse[1] - 1) > 0.01 * reach:
        raise FitError("the response is not flat at its lowest frequencies")
    used = [(2 * math.pi * f, v) for f, v in zip(freq, inverse) if abs(v - 1) <= reach]
    if len(used) < least:
        raise FitError(f"only {len(used)} points lie within the fit's reach")
    # scale the angular frequencies by the highest used, so the sums stay near one
    top = used[-1][0]
    a = -sum((w / top) ** 2 * (v.real - 1) for w, v in used) / sum((w / top) ** 4 for w, _ in used)
    b = sum((w / top) * v.imag for w, v in used) / sum((w / top) ** 2 for w, _ in used)
    if a <= 0 or b <= 0:
        raise FitError(f"not a damped pole pair (1/w0^2 {a:g}, 1/(Q w0) {b:g} in scaled units)")
    w0 = top / math.sqrt(a)
    return w0 / (2 * math.pi), math.sqrt(a) / b


def window_mean(t, y, start, stop):
    """Mean of y over [start, stop] by the trapezoidal rule, with the ends interpolated; the window must lie
    within the samples."""
    t, y = _finite(t, "time"), _finite(y, "y")
    if len(t) != len(y) or len(t) < 2:
        raise FitError("time and y differ in length or hold fewer than two points")
    if any(b < a for a, b in zip(t, t[1:])):
        raise FitError("the time does not rise")
    if not t[0] <= start < stop <= t[-1]:
        raise FitError(f"the window {start:g} .. {stop:g} s is not within the run {t[0]:g} .. {t[-1]:g} s")
    total = 0.0
    for k in range(len(t) - 1):
        t0, t1 = max(t[k], start), min(t[k + 1], stop)
        if t1 <= t0:
            continue
        span = t[k + 1] - t[k]
        y0 = y[k] + (y[k + 1] - y[k]) * (t0 - t[k]) / span
        y1 = y[k] + (y[k + 1] - y[k]) * (t1 - t[k]) / span
        total += 0.5 * (y0 + y1) * (t1 - t0)
    return total / (stop - start)


def crossings(t, y, level, rising):
    """Times (linearly interpolated) where y crosses level upward (rising=True) or downward."""
    t, y = _finite(t, "time"), _finite(y, "y")
    if len(t) != len(y):
        raise FitError("time and y differ in length")
    found = []
    for k in range(len(t) - 1):
        a, b = y[k] - level, y[k + 1] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            found.append(t[k] + (t[k + 1] - t[k]) * a / (a - b))
    return found


def _exp_sse(t, y, t0, tau):
    """Least-squares y_end and step for a given tau, and the sum of squared residuals."""
    e = [math.exp(-(v - t0) / tau) for v in t]
    n, se, see = len(t), sum(e), sum(v * v for v in e)
    sy, sey = sum(y), sum(a * b for a, b in zip(e, y))
    det = n * see - se * se
    if det <= 0:
        return None
    end = (see * sy - se * sey) / det
    step = (n * sey - se * sy) / det
    sse = sum((yv - end - step * ev) ** 2 for yv, ev in zip(y, e))
    return end, step, sse


def exp_fit(t, y, t0, tau_min, tau_max):
    """(y_end, step, tau) of y = y_end + step * exp(-(t - t0)/tau), least squares, tau searched on a log
    scale between tau_min and tau_max (golden section; y_end and step solved exactly for each tau).
    A best tau at either end of the search is not a time constant of the data, and fails (TauAtBound)."""
    t, y = _finite(t, "time"), _finite(y, "y")
    if len(t) != len(y) or len(t) < 5:
        raise FitError("an exponential fit needs at least five points and as many times as values")
    if any(b <= a for a, b in zip(t, t[1:])):
        raise FitError("the time does not rise")
    if not 0 < tau_min < tau_max:
        raise FitError("the search range of tau is empty")
    if max(y) == min(y):
        raise FitError("the waveform is flat: no step to fit")

    def cost(log_tau):
        found = _exp_sse(t, y, t0, math.exp(log_tau))
        return math.inf if found is None else found[2]

    low, high = math.log(tau_min), math.log(tau_max)
    # a coarse scan first (the cost need not be unimodal over decades), then golden section around the best
    grid = [low + (high - low) * k / 60 for k in range(61)]
    costs = [cost(g) for g in grid]
    best = min(range(len(grid)), key=costs.__getitem__)
    if best in (0, len(grid) - 1):
        raise TauAtBound(f"the best tau lies at the end of its search range ({math.exp(grid[best]):g} s)")
    a, b = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = cost(c), cost(d)
    for _ in range(80):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = cost(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = cost(d)
    tau = math.exp((a + b) / 2)
    end, step, _ = _exp_sse(t, y, t0, tau)
    return end, step, tau


def _resample(t, y, times):
    out, k = [], 0
    for v in times:
        while k < len(t) - 2 and t[k + 1] < v:
            k += 1
        if not t[k] <= v <= t[k + 1]:
            raise FitError(f"{v:g} s is outside the samples")
        span = t[k + 1] - t[k]
        out.append(y[k] if span == 0 else y[k] + (y[k + 1] - y[k]) * (v - t[k]) / span)
    return out


def swap_parts(t, y, swap_ab, swap_ba, skip, length, points=200):
    """(u, odd, even) from u = skip (after the dead time) to u = length, on `points` equal steps:
      odd(u)  = (y(swap_ab + u) - y(swap_ba + u)) / 2: a step at A -> B, the opposite at B -> A;
      even(u) = (y(swap_ab + u) + y(swap_ba + u)) / 2: the part that both swaps share."""
    if not 0 <= skip < length:
        raise FitError("the ripple window is empty")
    grid = [skip + (length - skip) * k / (points - 1) for k in range(points)]
    after_ab = _resample(t, y, [swap_ab + u for u in grid])
    after_ba = _resample(t, y, [swap_ba + u for u in grid])
    odd = [(a - b) / 2 for a, b in zip(after_ab, after_ba)]
    even = [(a + b) / 2 for a, b in zip(after_ab, after_ba)]
    return grid, odd, even


def swap_ripple(t, y, swap_ab, swap_ba, skip, length, points=200, tau_min=None, tau_max=None):
    """The ripple that the model carries after a swap: swap_parts' odd part fitted as
    d_end + step * exp(-u/tau) and its even part as e_end + dip * exp(-u/dip_tau), step and dip extrapolated
    to the swap (u = 0). Returns (step, tau, dip, dip_tau); fails where either part has no decay to fit."""
    grid, odd, even = swap_parts(t, y, swap_ab, swap_ba, skip, length, points)
    low, high = tau_min or (length - skip) / 200, tau_max or 20 * length
    _, step, tau = exp_fit(grid, odd, 0.0, low, high)
    _, dip, dip_tau = exp_fit(grid, even, 0.0, low, high)
    return step, tau, dip, dip_tau


def odd_step(t, odd, tau_min, tau_max):
    """(step, tau, fitted) of the swaps' odd part (swap_parts), fitted as odd_end + step * exp(-u/tau).
    Where the tau search ends at a bound (TauAtBound: the part has no decay to fit, it is within the
    waveform's resolution of nothing) the step is 0, tau is tau_min and fitted is False. Any other FitError
    (a missing, garbled or flat input) is raised: only a fit that ran and found no decay gives no step."""
    try:
        _, step, tau = exp_fit(t, odd, 0.0, tau_min, tau_max)
    except TauAtBound:
        return 0.0, tau_min, False
    return step, tau, True


def gain_line(v_lo, g_lo, v_hi, g_hi):
    """(g0, slope, v0) of the straight line through two gains measured at two V_clamp levels,
    G(V) = g0 + slope * (V - v0), v0 the levels' middle (g0 the two gains' mean)."""
    v_lo, g_lo, v_hi, g_hi = _finite([v_lo, g_lo, v_hi, g_hi], "the gains and their levels")
    if v_hi == v_lo:
        raise FitError(f"both gains are at V_clamp {v_lo:g} V: no slope")
    slope = (g_hi - g_lo) / (v_hi - v_lo)
    return (g_lo + g_hi) / 2, slope, (v_lo + v_hi) / 2


def noise_fit(freq, density, band=(1.0, 1e4), low=(1.0, 10.0)):
    """(W, K) of S(f) = W + K/f, fitted to a density S (A^2/Hz) so that:
      - its integral over the band equals the density's (trapezoidal) integral: W (f2 - f1) + K ln(f2/f1);
      - its mean over the low decade `low` equals the density's mean there (the 1/f part where it shows).
    Two linear equations in W and K. A negative K (the density no higher at low frequency than the
    white level) is reported as such, not clipped: the caller decides."""
    freq, density = _finite(freq, "frequency"), _finite(density, "density")
    if len(freq) != len(density):
        raise FitError("frequency and density differ in length")
    if any(s < 0 for s in density):
        raise FitError("a noise density is negative")

    def integral(lo, hi):
        if freq[0] > lo * (1 + 1e-9) or freq[-1] < hi * (1 - 1e-9):
            raise FitError(f"the density spans {freq[0]:g} to {freq[-1]:g} Hz, not {lo:g} to {hi:g} Hz")
        # ngspice's frequencies end within rounding of the band's (1.0000000001 Hz): the window is the
        # samples' where the two differ by less than that
        lo, hi = max(lo, freq[0]), min(hi, freq[-1])
        return window_mean(freq, density, lo, hi) * (hi - lo)

    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise FitError("the frequencies do not rise")
    f1, f2 = band
    g1, g2 = low
    total, low_part = integral(f1, f2), integral(g1, g2)
    # W (f2 - f1) + K ln(f2/f1) = total;  W (g2 - g1) + K ln(g2/g1) = low_part
    white, flicker = _solve([[f2 - f1, math.log(f2 / f1)], [g2 - g1, math.log(g2 / g1)]], [total, low_part])
    return white, flicker
