"""Charge-pump loop gain."""
import math

import numpy as np

N_MIN, N_MAX = 10, 16


class BudgetError(ValueError):
    """An input the budget cannot use, or a figure it cannot find."""


def _positive(name, value, allow_zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BudgetError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value):
        raise BudgetError(f"{name} = {value} is not finite")
    if value < 0 or (value == 0 and not allow_zero):
        raise BudgetError(f"{name} = {value} must be {'at least' if allow_zero else 'above'} zero")
    return value


def check(kpd, icp, r, c1, c2, kvco_hz_per_v, n, fref):
    """Return the parameters as floats, or raise BudgetError."""
    kpd = _positive("kpd", kpd)
    icp = _positive("icp", icp)
    r = _positive("r", r)
    c1 = _positive("c1", c1)
    c2 = _positive("c2", c2, allow_zero=True)
    fref = _positive("fref", fref)
    try:
        kvco = float(kvco_hz_per_v)
    except (TypeError, ValueError):
        raise BudgetError(f"kvco = {kvco_hz_per_v!r} is not a number") from None
    if not math.isfinite(kvco) or kvco == 0:
        raise BudgetError(f"kvco = {kvco} must be finite and nonzero")
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or not N_MIN <= n <= N_MAX:
        raise BudgetError(f"n = {n!r} must be an integer from {N_MIN} to {N_MAX}")
    return kpd, icp, r, c1, c2, kvco, int(n), fref


def impedance(s, r, c1, c2):
    """Filter impedance: R in series with C1, C2 in shunt (the vdd return is a small-signal ground)."""
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def transfer(f, kpd, icp, r, c1, c2, kvco_hz_per_v, n, fref, delay=True):
    """Closed-loop reference-to-output N*G/(1+G) and open-loop G at the frequencies f (Hz).

    Kvco < 0 is matched by the pump's inverted polarity, so the loop is negative
    feedback with the magnitude of Kvco. delay=False drops the sampling delay (the
    textbook loop).
    """
    kpd, icp, r, c1, c2, kvco, n, fref = check(kpd, icp, r, c1, c2, kvco_hz_per_v, n, fref)
    f = np.asarray(f, float)
    if np.any(f <= 0):
        raise BudgetError("frequencies must be above zero")
    s = 2j * math.pi * f

    # Open loop with the pump's half-period sampling delay
    g = kpd * icp / (2 * math.pi) * impedance(s, r, c1, c2) * 2 * math.pi * abs(kvco) / s / n
    if delay:
        g = g * np.exp(-s / (2 * fref))

    h = n * g / (1 + g)
    return h, g


def _refine(func, low, high, steps=60):
    """Bisect on log f for the sign change of func between low and high."""
    f_low = func(low)
    for _ in range(steps):
        mid = math.sqrt(low * high)
        if (func(mid) > 0) == (f_low > 0):
            low = mid
        else:
            high = mid
    return math.sqrt(low * high)


def figures(kpd, icp, r, c1, c2, kvco_hz_per_v, n, fref, delay=True):
    """Closed-loop -3 dB bandwidth, crossover and phase margin, sampling delay included."""
    params = check(kpd, icp, r, c1, c2, kvco_hz_per_v, n, fref)
    kpd, icp, r, c1, c2, kvco, n, fref = params
    f_top = fref / 2

    # Scan a fine log grid up to half the reference
    grid = np.logspace(math.log10(fref) - 7, math.log10(f_top), 4000)
    h, g = transfer(grid, *params, delay=delay)
    level = 1 / math.sqrt(2)

    # Find the last frequency where |H| still holds -3 dB
    above = np.abs(h) / n >= level
    if above[-1]:
        raise BudgetError(f"|H| is still within 3 dB at fref/2 = {f_top:.4g} Hz: the loop is too fast to budget")
    if not above[0]:
        raise BudgetError("|H| is below -3 dB at the bottom of the grid")
    last = np.nonzero(above)[0][-1]

    def closed(f):
        return abs(transfer(np.array([f]), *params, delay=delay)[0][0]) / n - level

    bw = _refine(closed, grid[last], grid[last + 1])

    # Find the crossover, where |G| falls through 1 (|G| falls monotonically)
    magnitude = np.abs(g)
    if magnitude[0] < 1 or magnitude[-1] > 1:
        raise BudgetError("no crossover of |G| = 1 below fref/2")
    cross = np.nonzero(magnitude >= 1)[0][-1]

    def open_loop(f):
        return abs(transfer(np.array([f]), *params, delay=delay)[1][0]) - 1

    fc = _refine(open_loop, grid[cross], grid[cross + 1])

    # Take the phase from its terms so that no branch cut can wrap it
    w = 2 * math.pi * fc
    tau_zero = r * c1
    tau_pole = r * c1 * c2 / (c1 + c2)
    pm = math.atan(w * tau_zero) - math.atan(w * tau_pole) - (w / (2 * fref) if delay else 0.0)
    return {"bw_hz": bw, "fc_hz": fc, "pm_deg": math.degrees(pm)}


def plan_loop(n, s_per_v=-0.6, iu=1.5e-6, kpd=1.10, r=13.5e3, c1=47e-12, c2=1.9e-12, fref=50e6):
    """Design loop values at divide ratio n, Kvco = s*N*fref."""
    return {"kpd": kpd, "icp": n * iu, "r": r, "c1": c1, "c2": c2,
            "kvco_hz_per_v": s_per_v * n * fref, "n": n, "fref": fref}


if __name__ == "__main__":
    for n in range(N_MIN, N_MAX + 1):
        result = figures(**plan_loop(n))
        print(f"N = {n}: bw = {result['bw_hz'] / 1e6:.3f} MHz, fc = {result['fc_hz'] / 1e6:.3f} MHz, "
              f"pm = {result['pm_deg']:.1f} deg")
