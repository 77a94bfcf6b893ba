# ==============================================================================
# corefit.py -- fits of the core and window models
# ==============================================================================

import math

import numpy as np

FREQ = 25e6
OMEGA = 2 * math.pi * FREQ

THETA = np.linspace(0.0, 2 * np.pi, 721)[:-1]
COSINE = np.cos(THETA)
SINE = np.sin(THETA)


# ------------------------------------------------------------------------------
# Core law and its describing function
# ------------------------------------------------------------------------------
# i = isat tanh(gm vin / isat) tanh((headroom + vout) / knee), sunk at XOUT,
# with vin and vout the swings of XIN and XOUT about their DC levels. The
# first factor is the bias current's limit, the second the NMOS leaving
# saturation as XOUT's trough nears VSS. headroom = None leaves the tanh alone.

def describing(x):
    """Fundamental of tanh(x sin) over x, normalised to 1 at small x."""
    x = np.atleast_1d(np.asarray(x, dtype=float))
    small = np.abs(x) < 1e-6
    safe = np.where(small, 1.0, x)
    value = (np.tanh(np.outer(safe, SINE)) @ SINE) * 2 / THETA.size / safe
    return np.where(small, 1.0, value)


def core_gain(gm, isat, amplitude, swing=None, headroom=None, knee=None):
    """In-phase transconductance of the law, fundamental current over XIN
    amplitude, for XIN = A cos and XOUT's swing the phasor `swing` (complex,
    same phase reference), one value per amplitude."""
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    if np.any(amplitude <= 0) or not np.all(np.isfinite(amplitude)):
        raise ValueError("XIN amplitudes must be finite and positive")
    if not (gm > 0 and isat > 0):
        raise ValueError("gm and isat must be positive")
    current = isat * np.tanh(np.outer(gm * amplitude / isat, COSINE))
    if headroom is not None:
        if swing is None or not (knee > 0):
            raise ValueError("the headroom term needs the swing and a positive knee")
        swing = np.atleast_1d(np.asarray(swing, dtype=complex))
        if swing.shape != amplitude.shape:
            raise ValueError("one XOUT swing is needed for each amplitude")
        vout = np.real(np.outer(swing, np.exp(1j * THETA)))
        current = current * np.tanh((headroom + vout) / knee)
    return (current @ COSINE) * 2 / THETA.size / amplitude


# ------------------------------------------------------------------------------
# Least-squares fit of the saturation
# ------------------------------------------------------------------------------

def nelder_mead(cost, start, scale, iterations=400):
    """Minimum of cost near start, by the downhill simplex."""
    start = np.asarray(start, dtype=float)
    points = [start] + [start + step * np.eye(start.size)[k]
                        for k, step in enumerate(scale)]
    values = [cost(p) for p in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[k] for k in order]
        values = [values[k] for k in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            grown = cost(expanded)
            points[-1], values[-1] = ((expanded, grown) if grown < value
                                      else (reflected, value))
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            shrunk = cost(contracted)
            if shrunk < values[-1]:
                points[-1], values[-1] = contracted, shrunk
            else:
                points = [points[0] + 0.5 * (p - points[0]) for p in points]
                values = [cost(p) for p in points]
    best = int(np.argmin(values))
    return points[best], values[best]


def relative_error(fitted, measured):
    measured = np.asarray(measured, dtype=float)
    return (np.asarray(fitted) - measured) / measured


def rms_pct(error):
    return float(100 * np.sqrt(np.mean(np.square(error))))


def fit_saturation(sweeps, headroom=True):
    """Least-squares fit of the law to the core's measured in-phase
    transconductance. sweeps maps each code to a dict with gm (small-signal),
    amplitude (XIN), gain (measured) and swing (XOUT phasors). isat is fitted
    at each code; headroom = h0 + h1 code and knee are shared by every code.
    Returns the parameters and each code's rms error in percent."""
    codes = sorted(sweeps)
    if not codes:
        raise ValueError("no sweeps to fit")
    for code in codes:
        sweep = sweeps[code]
        if len(sweep["amplitude"]) < 3:
            raise ValueError(f"code {code}: fewer than three windows to fit")
        if len(sweep["gain"]) != len(sweep["amplitude"]) or len(sweep["swing"]) != len(sweep["amplitude"]):
            raise ValueError(f"code {code}: amplitude, gain and swing differ in length")
        if np.any(np.asarray(sweep["gain"]) <= 0):
            raise ValueError(f"code {code}: a measured transconductance is not positive")

    def isat_alone(code):
        sweep = sweeps[code]
        low, high = math.log(1e-7), math.log(1e-1)
        for _ in range(60):
            middle = 0.5 * (low + high)
            mean_gain = np.mean(core_gain(sweep["gm"], math.exp(middle),
                                          sweep["amplitude"]) / sweep["gain"])
            if mean_gain < 1:
                low = middle
            else:
                high = middle
        return math.exp(0.5 * (low + high))

    first = {code: isat_alone(code) for code in codes}
    if not headroom:
        def tanh_cost(log_isat, code):
            sweep = sweeps[code]
            return np.sum(relative_error(core_gain(sweep["gm"], math.exp(log_isat[0]),
                                                   sweep["amplitude"]), sweep["gain"]) ** 2)
        isat = {code: math.exp(nelder_mead(lambda p, c=code: tanh_cost(p, c),
                                           [math.log(first[code])], [0.2])[0][0])
                for code in codes}
        params = {"isat": isat, "headroom": None, "knee": None}
    else:
        def unpack(p):
            isat = {code: math.exp(p[k]) for k, code in enumerate(codes)}
            return isat, p[len(codes)], p[len(codes) + 1], math.exp(p[len(codes) + 2])

        def cost(p):
            isat, h0, h1, knee = unpack(p)
            total = 0.0
            for code in codes:
                sweep = sweeps[code]
                total += np.sum(relative_error(core_gain(
                    sweep["gm"], isat[code], sweep["amplitude"], sweep["swing"],
                    h0 + h1 * code, knee), sweep["gain"]) ** 2)
            return total

        start = [math.log(1.5 * first[c]) for c in codes] + [0.4, 0.003, math.log(0.1)]
        scale = [0.3] * len(codes) + [0.1, 0.002, 0.5]
        best, _ = nelder_mead(cost, start, scale, iterations=600)
        best, _ = nelder_mead(cost, best, [s / 4 for s in scale], iterations=600)
        isat, h0, h1, knee = unpack(best)
        params = {"isat": isat, "headroom": (h0, h1), "knee": knee}

    params["error_pct"] = {code: rms_pct(relative_error(
        law_gain(params, code, sweeps[code]["gm"], sweeps[code]["amplitude"],
                 sweeps[code]["swing"]), sweeps[code]["gain"])) for code in codes}
    return params


def law_gain(params, code, gm, amplitude, swing):
    """core_gain with the fitted parameters at one code."""
    isat = params["isat"][code] if isinstance(params["isat"], dict) else params["isat"]
    if params["headroom"] is None:
        return core_gain(gm, isat, amplitude)
    h0, h1 = params["headroom"]
    return core_gain(gm, isat, amplitude, swing, h0 + h1 * code, params["knee"])


# ------------------------------------------------------------------------------
# The law in the calibrated bench's network
# ------------------------------------------------------------------------------

def network(y, gain_at, amplitude, shunt_y, iterations=40):
    """Negative resistance between the pins and the XOUT phasor over XIN, at
    an XIN amplitude, for the linear two-port y (transconductance left out)
    closed by the law. gain_at(amplitude, swing) gives the in-phase
    transconductance; the XOUT swing that it needs is found by iteration."""
    ratio = None
    for _ in range(iterations):
        swing = None if ratio is None else ratio * amplitude
        gain = float(gain_at(amplitude, swing))
        closed = y.copy()
        closed[1, 0] = y[1, 0] + gain
        v = np.linalg.solve(closed + shunt_y, np.array([1.0, -1.0]))
        new = complex(v[1] / v[0])
        if ratio is not None and abs(new - ratio) < 1e-9 * abs(new):
            ratio = new
            break
        ratio = new if ratio is None else 0.5 * (ratio + new)
    return -float(np.real(v[0] - v[1])), ratio


def geometric_bisection(below, low, high, steps):
    """Narrow [low, high] on a log scale to where below(x) turns false."""
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if below(middle):
            low = middle
        else:
            high = middle
    return low, high


def crossing(resistance_at, esr, low=1e-3, high=5.0):
    """XIN amplitude where the negative resistance falls to the ESR: 0 when
    it is below from the start, inf when it never gets there."""
    if resistance_at(low) < esr:
        return 0.0
    if resistance_at(high) > esr:
        return math.inf
    low, _ = geometric_bisection(lambda a: resistance_at(a) > esr, low, high, 50)
    return low


# ------------------------------------------------------------------------------
# Window model: envelope, peak follower and comparator filter
# ------------------------------------------------------------------------------

SOFT = 1e-3      # follower turn-on softness (V), as in the window model
TSENSE = 0.1e-6  # envelope filter, each of two poles (s)


def softplus(x, soft=SOFT):
    return x + soft * math.log1p(math.exp(-x / soft)) if x > 0 else soft * math.log1p(math.exp(x / soft))


def held_level(amplitude, tattack, droop, soft=SOFT):
    """The follower's held level on a steady envelope (volts peak): below it
    by the excess whose charge current balances the droop."""
    if not (tattack > 0 and droop > 0):
        raise ValueError("tattack and droop must be positive")
    ratio = droop * tattack / soft
    excess = soft * (ratio + math.log(-math.expm1(-ratio))) if ratio > 30 else soft * math.log(math.expm1(ratio))
    return amplitude - excess


def follower(before, after, span, tattack, droop, tfilter, tsense=TSENSE):
    """The window model's held level and filtered peak-to-peak after the XOUT
    amplitude steps from `before` to `after` (volts peak) at time zero, from
    a settled start: a two-pole mean-square envelope, a follower that charges
    with tattack and droops at `droop` volts a second, and the comparator's
    input filter."""
    for name, value in (("tattack", tattack), ("tfilter", tfilter), ("tsense", tsense)):
        if not value > 0:
            raise ValueError(f"{name} must be positive")
    if not (before > 0 and after > 0 and span > 0 and droop > 0):
        raise ValueError("amplitudes, span and droop must be positive")
    step = min(tsense, tattack, tfilter) / 20
    sense = -math.expm1(-step / tsense)
    smooth = -math.expm1(-step / tfilter)
    count = int(math.ceil(span / step))
    times = np.arange(count) * step
    held = np.empty(count)
    sensed = np.empty(count)
    first = second = 0.5 * before ** 2
    target = 0.5 * after ** 2
    level = held_level(before, tattack, droop)
    pp = 2 * level
    for k in range(count):
        first += (target - first) * sense
        second += (first - second) * sense
        envelope = math.sqrt(2 * second)
        level += step * (softplus(envelope - level) / tattack
                         - droop * math.tanh(level / SOFT))
        pp += (2 * level - pp) * smooth
        held[k] = level
        sensed[k] = pp
    return times, held, sensed


def _first_crossing(t, x, level, start, rising):
    after = t >= start
    t, x = t[after], x[after]
    hit = np.nonzero(x >= level)[0] if rising else np.nonzero(x <= level)[0]
    if hit.size == 0 or hit[0] == 0:
        return None
    k = hit[0]
    return float(t[k - 1] + (level - x[k - 1]) / (x[k] - x[k - 1]) * (t[k] - t[k - 1]))


def window_fit(t, vpk, flag, levels, t_up, t_down, fall):
    """Attack, droop and comparator filter of the window model from the
    detector's hold node (vpk) and AMP_LO (flag) on an envelope step up at
    t_up and back down at t_down. levels holds the settled (XOUT peak, VPK)
    pairs before the step up ("low") and before the step down ("high"); fall
    is AMP_LO's static fall in Vpp."""
    t = np.asarray(t, dtype=float)
    vpk = np.asarray(vpk, dtype=float)
    flag = np.asarray(flag, dtype=bool)
    if not (t.size == vpk.size == flag.size) or t.size < 2:
        raise ValueError("time, VPK and flag must be equal, non-trivial series")
    (peak_low, vpk_low), (peak_high, vpk_high) = levels["low"], levels["high"]
    swing = vpk_high - vpk_low
    if not (peak_high > peak_low > 0 and swing > 0):
        raise ValueError("the step does not raise XOUT and VPK")
    gain = swing / (peak_high - peak_low)

    # attack: VPK's 63 % point after the step up
    rise = _first_crossing(t, vpk, vpk_low + 0.632 * swing, t_up, True)
    # droop: VPK's slope from 20 to 70 % of the way down
    upper = _first_crossing(t, vpk, vpk_high - 0.2 * swing, t_down, False)
    lower = _first_crossing(t, vpk, vpk_high - 0.7 * swing, t_down, False)
    falls = np.nonzero(flag[:-1] & ~flag[1:] & (t[1:] > t_down))[0]
    if rise is None or upper is None or lower is None or lower <= upper:
        raise ValueError("VPK does not settle across the steps")
    if falls.size == 0:
        raise ValueError("AMP_LO does not fall after the step down")
    attack = rise - t_up
    droop = 0.5 * swing / (lower - upper) / gain
    delay = float(t[falls[0] + 1]) - t_down

    def held_rise(tattack):
        start = held_level(peak_low, tattack, droop)
        end = held_level(peak_high, tattack, droop)
        times, held, _ = follower(peak_low, peak_high, 4 * attack + 10 * TSENSE,
                                  tattack, droop, 1e-6)
        time = _first_crossing(times, held, start + 0.632 * (end - start), 0.0, True)
        return math.inf if time is None else time

    # The envelope filter alone takes about two of its poles, so an attack
    # seen faster than that gets the floor.
    tattack = geometric_bisection(lambda tau: held_rise(tau) < attack,
                                  1e-9, 1e-4, 30)[0]
    referred = 2 * held_level(fall / 2, tattack, droop)

    def flag_fall(tfilter):
        times, _, sensed = follower(peak_high, peak_low, 2 * delay + 10 * TSENSE,
                                    tattack, droop, tfilter)
        time = _first_crossing(times, sensed, referred, 0.0, False)
        return math.inf if time is None else time

    tfilter = geometric_bisection(lambda tau: flag_fall(tau) < delay,
                                  1e-9, 1e-4, 30)[0]
    return {"gain": gain, "attack_s": attack, "tattack": tattack,
            "droop": droop, "lo_delay_s": delay, "tfilter": tfilter}
