"""Detector-and-pump figures: charge line, trim search, spur and compliance."""

import math

import numpy as np


def _finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


# charge per reference period against the error
def _charge_curve(e, q):
    e = _finite(e, "errors")
    q = _finite(q, "charges")
    if e.size != q.size:
        raise ValueError(f"{e.size} errors against {q.size} charges")
    if e.size < 3 or np.unique(e).size != e.size:
        raise ValueError("at least three distinct errors are needed for the charge curve")
    order = np.argsort(e)
    e, q = e[order], q[order]
    if q[-1] >= q[0]:
        raise ValueError("charge rises with the error over the errors given: a swapped UP and DN")
    return e, q


def charge_slope(e, q):
    """Charge per second of error from the outermost points on each side, where the pump is linear."""
    e, q = _charge_curve(e, q)
    return 0.5 * ((q[1] - q[0]) / (e[1] - e[0]) + (q[-1] - q[-2]) / (e[-1] - e[-2]))


def lock_errors(e, q, extra):
    """Errors where a period's charge plus `extra` (a steady current times the period) is zero.

    More than one means a flat stretch (a dead zone), where the loop may rest anywhere between
    the first and the last.
    """
    e, q = _charge_curve(e, q)
    if not math.isfinite(extra):
        raise ValueError("the added charge is not finite")
    y = q + extra
    found = []
    for index in range(e.size - 1):
        a, b = y[index], y[index + 1]
        if a == 0:
            found.append(e[index])
        elif a * b < 0:
            found.append(e[index] + a * (e[index + 1] - e[index]) / (a - b))
    if y[-1] == 0:
        found.append(e[-1])
    if not found:
        raise ValueError("the loop would lock outside the errors simulated")
    return np.array(found)


def worst_lock_error(e, q, extra):
    errors = lock_errors(e, q, extra)
    return errors[np.argmax(np.abs(errors))]


def lock_error_extended(e, q, extra):
    """(error, extended): worst_lock_error, or where no error simulated gives zero charge, the zero
    of the line through the two outermost points on the side where it lies. Out there the pump is
    linear in the error, as charge_slope takes it."""
    e, q = _charge_curve(e, q)
    y = q + extra
    if np.any(y >= 0) and np.any(y <= 0):
        return worst_lock_error(e, q, extra), False
    # charge falls as the error rises, so a charge above zero everywhere puts the zero past the top
    pair = slice(-2, None) if y[-1] > 0 else slice(0, 2)
    (e0, e1), (y0, y1) = e[pair], y[pair]
    return e0 - y0 * (e1 - e0) / (y1 - y0), True


# SIGN threshold from periods at known errors
def sign_threshold(e, sign):
    """Error where SIGN turns from 0 to 1, midway between the closest pair that straddles it."""
    e = _finite(e, "errors")
    sign = np.asarray(sign)
    if e.size != sign.size:
        raise ValueError(f"{e.size} errors against {sign.size} SIGN samples")
    if not set(np.unique(sign)) <= {0, 1}:
        raise ValueError("SIGN samples must be 0 or 1")
    order = np.argsort(e)
    e, sign = e[order], sign[order]
    if sign[0] != 0 or sign[-1] != 1:
        raise ValueError("SIGN does not go from 0 (FB led) to 1 (REF led) over the errors given")
    flips = np.flatnonzero(sign[:-1] != sign[1:])
    if flips.size != 1:
        raise ValueError(f"SIGN changes {flips.size} times over the errors given, not once")
    index = flips[0]
    return 0.5 * (e[index] + e[index + 1]), e[index + 1] - e[index]


# trim search as the logic runs it
def trim_search(lock_error_of, threshold, code_min=-32, code_max=31, periods=16, sign_of=None, max_steps=200,
                hold_at_end=False):
    """Steps the trim code one LSB per decision until SIGN dithers.

    lock_error_of(code) gives the error where the loop settles with that code. Each decision is
    the majority of SIGN over `periods` reference periods. The logic trims inside LDET's window in
    LOCKED and past it in ACQUIRE once LDET and SIGN have held, so no error stops the search. With
    hold_at_end a search that runs into an end code stops there, as the logic holds it. Returns (code, error, steps): the code where SIGN first reverses, and the
    larger error of the two codes the logic then dithers between.
    """
    if sign_of is None:
        def sign_of(error):
            return 1 if error > threshold else 0
    code, steps, last = 0, 0, None
    while True:
        error = lock_error_of(code)
        if not math.isfinite(error):
            raise ValueError(f"lock error at code {code} is not finite")
        votes = sum(sign_of(error) for _ in range(periods))
        sign = 1 if 2 * votes > periods else 0
        if last is not None and sign != last:
            # the logic dithers between this code and the one before it
            before = lock_error_of(code - step_taken)
            worse = error if abs(error) >= abs(before) else before
            return code, worse, steps
        # REF led (SIGN 1): speed the ring up, so the code goes down
        step = -1 if sign else 1
        if not code_min <= code + step <= code_max:
            if hold_at_end:
                return code, error, steps
            raise ValueError(f"trim code runs out of range at {code}")
        code += step
        step_taken = step
        steps += 1
        last = sign
        if steps >= max_steps:
            raise ValueError("trim search did not settle")


# reference spur
def spur_dbc(f0, t_ref, e_static, overshoot, ripple_v, kappa, points=2048):
    """First harmonic of the timing error over one reference period, as a spur in dBc.

    The ring's own Nth edge drifts from the reference by e_static plus the window overshoot each
    period, linearly between replacements (a sawtooth), and the VCTRL ripple adds a frequency
    error kappa * ripple_v(t). ripple_v holds the control voltage over one period, sampled evenly,
    with its mean removed here. A phase modulation of amplitude beta gives sidebands beta / 2.
    """
    for value, name in ((f0, "f0"), (t_ref, "t_ref"), (kappa, "kappa")):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, got {value!r}")
    if not (math.isfinite(e_static) and math.isfinite(overshoot) and overshoot >= 0):
        raise ValueError("static error and overshoot must be finite, the overshoot not negative")
    ripple = _finite(ripple_v, "ripple")
    t = np.arange(points) * t_ref / points
    ripple = np.interp(t, np.arange(ripple.size) * t_ref / ripple.size, ripple - ripple.mean())

    # timing error: the ramp from the static error plus the integral of the ripple's frequency error
    drift = (abs(e_static) + overshoot) * t / t_ref
    wander = np.cumsum(kappa * ripple) * (t_ref / points)
    wander -= wander[-1] * t / t_ref
    tau = drift + wander
    harmonic = 2 * abs(np.sum(tau * np.exp(-2j * np.pi * t / t_ref))) / points
    beta = 2 * np.pi * f0 * harmonic
    if beta <= 0:
        raise ValueError("no timing error to make a spur from")
    return 20 * math.log10(beta / 2)


def window_overshoot(windows):
    """Worst end margin of the windows closed by both edges, and how far SEL outlasts x3 there.

    Each window is a record as the seldiv bench classifies it: SEL's fall ("fall"), the ring's and
    the reference's edges in the window ("x3", "ref") and x3's fall after the later of the two
    ("x3_fall"), None where the window lacks one. The margin is x3's fall less SEL's, and the
    overshoot is the margin's negative where SEL falls last, zero otherwise.
    """
    closed = [w for w in windows if w["x3"] is not None and w["ref"] is not None and w["x3_fall"] is not None]
    if not closed:
        raise ValueError("no window closed on both the ring's edge and the reference")
    margin = min(w["x3_fall"] - w["fall"] for w in closed)
    if not math.isfinite(margin):
        raise ValueError("a window's end margin is not finite")
    return margin, max(0.0, -margin)


def ripple_wave(charge_event, idle_current, cap, t_ref, t_event, points=2048):
    """Control voltage over one period: a step of the event's charge, then the idle ramp back."""
    if not (cap > 0 and t_ref > 0 and 0 <= t_event < t_ref):
        raise ValueError("ripple needs a positive capacitor and period and an event inside it")
    t = np.arange(points) * t_ref / points
    v = np.where(t >= t_event, charge_event / cap, 0.0) + idle_current * t / cap
    return v


# compliance
def compliance(vctrl, i_up, i_dn, tolerance=0.10):
    """The widest span of VCTRL around the middle where |i_up| and |i_dn| agree within tolerance."""
    vctrl = _finite(vctrl, "vctrl")
    up = np.abs(_finite(i_up, "up currents"))
    dn = np.abs(_finite(i_dn, "down currents"))
    if not (vctrl.size == up.size == dn.size) or vctrl.size < 3:
        raise ValueError("compliance needs three or more matching points")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("vctrl must rise")
    mean = 0.5 * (up + dn)
    good = (mean > 0) & (np.abs(up - dn) <= tolerance * mean)
    middle = int(np.argmin(np.abs(vctrl - 0.5 * (vctrl[0] + vctrl[-1]))))
    if not good[middle]:
        raise ValueError("the currents disagree by more than the tolerance at mid-compliance")
    low = middle
    while low > 0 and good[low - 1]:
        low -= 1
    high = middle
    while high < vctrl.size - 1 and good[high + 1]:
        high += 1
    return vctrl[low], vctrl[high]
