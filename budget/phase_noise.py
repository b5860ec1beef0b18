"""Ring phase-noise budget."""
import math
import numbers

import numpy as np

from budget.loop import BudgetError, transfer

K_BOLTZMANN = 1.380649e-23


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise BudgetError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise BudgetError(f"{name} = {value} is not finite")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise BudgetError(f"{name} = {value} must be above zero")
    return value


# Cycle-to-cycle correlation model, after "Phase noise of two-stage cross-coupled pair
# unsaturated ring oscillators, and their use in a second-order sigma-delta time-to-digital
# converter", section 3.4.2 and Appendix A

def theta(ss, sc, a, vbk):
    """Quarter-to-quarter correlation (equation 3.21); raises where the model does not apply."""
    ss, sc, a, vbk = (_finite(name, value) for name, value in (("Ss", ss), ("Sc", sc), ("A", a), ("Vbk", vbk)))
    if vbk <= 0 or a <= vbk:
        raise BudgetError(f"need 0 < Vbk < A, got Vbk = {vbk}, A = {a}")
    denominator = sc * vbk - 1 + ss * (a - vbk)
    if denominator == 0:
        raise BudgetError("equation 3.21 has a zero denominator at this point")
    value = -(ss * ((a - vbk) / 2 - vbk) + 1 + sc * vbk) / denominator

    # Refuse |theta| >= 1: the quarter periods would not form a stationary process
    if not -1 < value < 1:
        raise BudgetError(f"theta = {value:.4g} is outside (-1, 1): the correlation model does not apply")
    return value


def sigma_epsilon(segments):
    """Quarter-period noise: every segment (b, mu, sigma) adds b*sigma^2/mu^3 (equation 3.22, Appendix A).

    b is the segment's voltage span (V), mu its average slew rate (V/s) and sigma the
    noise density of the slew rate there (V/s per root Hz).
    """
    if len(segments) == 0:
        raise BudgetError("no segments")
    total = 0.0
    for b, mu, sigma in segments:
        b, mu, sigma = _positive("b", b), _positive("mu", abs(_finite("mu", mu))), _finite("sigma", sigma)
        if sigma < 0:
            raise BudgetError(f"sigma = {sigma} is negative")
        total += b * sigma ** 2 / mu ** 3
    return math.sqrt(total)


def lorentzian_dbc(f_offset, f0, sigma_eps, theta_value):
    """Phase noise (dBc/Hz) of equations 3.24 and 3.25 at the offsets f_offset (Hz).

    The cosine takes the offset as a fraction of a cycle in radians (2 pi f/f0), the
    reading that reproduces the thesis's worked example of section 4.1.
    """
    f0 = _positive("f0", f0)
    sigma_eps = _positive("sigma_eps", sigma_eps)
    theta_value = _finite("theta", theta_value)
    if not -1 < theta_value < 1:
        raise BudgetError(f"theta = {theta_value:.4g} is outside (-1, 1): the correlation model does not apply")
    f_offset = np.asarray(f_offset, float)
    if np.any(~np.isfinite(f_offset)) or np.any(f_offset <= 0):
        raise BudgetError("offsets must be finite and above zero")

    # Use expm1 so that 1 - r^2 keeps its digits when r is within 1e-9 of one
    exponent = -4 * sigma_eps ** 2 * f0 ** 2 / (2 * (1 - theta_value) ** 2)
    r = math.exp(exponent)
    one_minus_r2 = -math.expm1(2 * exponent)
    denominator = f0 * ((1 - r) ** 2 + 2 * r * (1 - np.cos(2 * math.pi * f_offset / f0)))
    return 10 * np.log10(one_minus_r2 / denominator)


# Impulse sensitivity, after Hajimiri and Lee, "A general theory of phase noise in
# electrical oscillators", IEEE Journal of Solid-State Circuits, 1998, section III

def isf_dbc(f_offset, white, flicker=()):
    """L(f) = 10 log10( sum_i Gamma_rms,i^2 i_n,i^2/df / (2 q_max^2 (2 pi f)^2) ), plus flicker.

    white: pairs (g_rms, i2) with g_rms = Gamma_rms/q_max in rad/C (what charge kicks
    measure) and i2 the white noise current density (A^2/Hz). flicker: pairs
    (g_dc, i2_of_f) with g_dc = Gamma_dc/q_max and i2_of_f a function of the offset,
    which up-convert through the ISF's mean in the same way.
    """
    f_offset = np.asarray(f_offset, float)
    if np.any(~np.isfinite(f_offset)) or np.any(f_offset <= 0):
        raise BudgetError("offsets must be finite and above zero")
    if len(white) == 0:
        raise BudgetError("no white noise sources")
    total = np.zeros_like(f_offset)
    for g_rms, i2 in white:
        total = total + _finite("g_rms", g_rms) ** 2 * _positive("i2", i2)
    for g_dc, i2_of_f in flicker:
        i2 = np.asarray(i2_of_f(f_offset), float)
        if np.any(i2 < 0) or np.any(~np.isfinite(i2)):
            raise BudgetError("a flicker density that is negative or not finite")
        total = total + _finite("g_dc", g_dc) ** 2 * i2
    return 10 * np.log10(total / (2 * (2 * math.pi * f_offset) ** 2))


def isf_from_kicks(phase, shift_rad, charge, points=256):
    """Gamma/q_max on a uniform phase grid from kicks at phases (rad) and their phase shifts.

    Returns (grid, g, g_rms, g_dc) in rad/C.
    """
    phase = np.mod(np.asarray(phase, float), 2 * math.pi)
    shift = np.asarray(shift_rad, float)
    charge = _positive("charge", charge)
    if phase.shape != shift.shape or phase.ndim != 1:
        raise BudgetError("phases and shifts differ in shape")
    if len(phase) < 8:
        raise BudgetError(f"{len(phase)} kicks: at least 8 are needed")
    if np.any(~np.isfinite(shift)) or np.any(~np.isfinite(phase)):
        raise BudgetError("a phase or shift that is not finite")
    order = np.argsort(phase)
    gap = np.max(np.diff(np.concatenate([phase[order], [phase[order][0] + 2 * math.pi]])))
    if gap > math.pi / 2:
        raise BudgetError(f"kicks leave a gap of {math.degrees(gap):.0f} degrees of the cycle")
    grid = np.linspace(0, 2 * math.pi, points, endpoint=False)
    g = np.interp(grid, phase[order], shift[order] / charge, period=2 * math.pi)
    return grid, g, float(np.sqrt(np.mean(g ** 2))), float(np.mean(g))


# Loop shaping of each source

def crystal_dbc(f_offset, floor=-140.0, corner=10e3):
    """Reference profile at 50 MHz: a floor with a 1/f^3 rise below the corner."""
    f_offset = np.asarray(f_offset, float)
    return floor + 10 * np.log10(1 + (corner / f_offset) ** 3)


def shaped(f, loop_params, vco_dbc, currents, resistor_v2, reference_dbc, divider_dbc):
    """Each source's phase noise at the output (dBc/Hz) and the total.

    currents maps a name to a noise current density into the filter (A^2/Hz, averaged
    over a reference period); resistor_v2 is the filter resistor's 4kTR; reference_dbc
    and divider_dbc are at the reference frequency.
    """
    h, g = transfer(f, **loop_params)
    s = 2j * math.pi * np.asarray(f, float)
    r, c1, c2 = loop_params["r"], loop_params["c1"], loop_params["c2"]
    kv = 2 * math.pi * abs(loop_params["kvco_hz_per_v"])
    error = 1 / (1 + g)

    # Pump current into the filter, and the resistor's voltage divided onto vctl
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    to_phase = kv / s * error
    resistor_gain = (c1 / (c1 + c2)) / (1 + s * r * c1 * c2 / (c1 + c2))

    # Take L = S_phi/2 for small phase deviations
    parts = {"vco": np.asarray(vco_dbc, float) + 20 * np.log10(np.abs(error))}
    for name, i2 in currents.items():
        i2 = np.asarray(i2, float)
        if np.any(i2 <= 0) or np.any(~np.isfinite(i2)):
            raise BudgetError(f"noise current of {name} is not a positive number")
        parts[name] = 10 * np.log10(i2 * np.abs(z * to_phase) ** 2 / 2)
    parts["resistor"] = 10 * np.log10(_positive("resistor_v2", resistor_v2) * np.abs(resistor_gain * to_phase) ** 2 / 2)
    parts["reference"] = np.asarray(reference_dbc, float) + 20 * np.log10(np.abs(h))
    parts["divider"] = np.asarray(divider_dbc, float) + 20 * np.log10(np.abs(h))
    total = 10 * np.log10(sum(10 ** (value / 10) for value in parts.values()))
    return parts, total


def jitter_ps(f, dbc, f0):
    """Integrated rms jitter (ps): sqrt(2 * integral of L) / (2 pi f0)."""
    f = np.asarray(f, float)
    dbc = np.asarray(dbc, float)
    if f.shape != dbc.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise BudgetError("offsets must rise and match the phase noise in length")
    if np.any(~np.isfinite(dbc)):
        raise BudgetError("a phase-noise value that is not finite")

    # Integrate on log f, where the spectrum is smooth
    power = 10 ** (dbc / 10) * f
    step = np.diff(np.log(f))
    area = float(np.sum(step * (power[1:] + power[:-1]) / 2))
    return math.sqrt(2 * area) / (2 * math.pi * _positive("f0", f0)) * 1e12
