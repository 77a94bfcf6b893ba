# ==============================================================================
# measure.py -- waveform measurements for the Nevtal benches
# ==============================================================================

import math
from pathlib import Path

import numpy as np


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _series(t, x, what="signal"):
    if t is None or x is None:
        raise ValueError(f"{what}: time or value array is missing")
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or x.ndim != 1:
        raise ValueError(f"{what}: arrays must be one-dimensional")
    if t.size == 0 or x.size == 0:
        raise ValueError(f"{what}: empty array")
    if t.size != x.size:
        raise ValueError(f"{what}: {t.size} time points but {x.size} values")
    if t.size < 2:
        raise ValueError(f"{what}: fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError(f"{what}: NaN or inf in the data")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError(f"{what}: time is not monotonic")
    return t, x


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and positive, got {value}")
    return value


def _window(t, t_start, t_stop):
    if t_start is None or t_stop is None:
        raise ValueError("window start or stop is missing")
    t_start = float(t_start)
    t_stop = float(t_stop)
    if not (math.isfinite(t_start) and math.isfinite(t_stop)):
        raise ValueError("window start and stop must be finite")
    if t_stop <= t_start:
        raise ValueError(f"empty window: stop {t_stop} <= start {t_start}")

    # Allow a rounding slack at the ends of the record
    slack = 1e-9 * (t[-1] - t[0])
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise ValueError(
            f"window {t_start}..{t_stop} lies outside the data {t[0]}..{t[-1]}")
    return max(t_start, t[0]), min(t_stop, t[-1])


# ------------------------------------------------------------------------------
# ngspice wrdata reader
# ------------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames. A name that heads two adjacent columns (ac data) is read as
    real and imaginary parts."""
    if path is None:
        raise ValueError("wrdata path is missing")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"wrdata file not found: {path}")
    if isinstance(names, str):
        names = [names]
    names = list(names or [])

    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = lines[0].split()
    if _is_number(header[0]):
        raise ValueError(f"{path}: no header line (set wr_vecnames)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, "
                             f"header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsable line {line!r}") from None
    if not rows:
        raise ValueError(f"{path}: header but no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or inf in the data")

    # Column lookup, case-insensitive
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name.lower(), []).append(index)

    result = {"time": data[:, 0]}
    result[header[0].lower()] = data[:, 0]
    for name in names:
        found = columns.get(str(name).lower())
        if not found:
            raise ValueError(f"{path}: no column {name!r} in {header}")
        if len(found) == 2 and found[1] == found[0] + 1:
            result[name] = data[:, found[0]] + 1j * data[:, found[1]]
        elif len(found) == 1:
            result[name] = data[:, found[0]]
        else:
            raise ValueError(f"{path}: column {name!r} is ambiguous")
    return result


# ------------------------------------------------------------------------------
# Amplitude and phase
# ------------------------------------------------------------------------------

def _whole_periods(t, x, freq, t_start, t_stop):
    """Checked series and frequency, and the span of the largest whole number
    of periods from t_start inside the window: t, x, freq, start, end and the
    number of periods."""
    t, x = _series(t, x)
    freq = _positive(freq, "freq")
    t_start, t_stop = _window(t, t_start, t_stop)
    period = 1.0 / freq
    cycles = int(math.floor((t_stop - t_start) / period * (1 + 1e-12)))
    if cycles < 1:
        raise ValueError(f"window of {t_stop - t_start:.4g} s is shorter than "
                         f"one period ({period:.4g} s)")
    return t, x, freq, t_start, t_start + cycles * period, cycles


def fundamental(t, x, freq, t_start, t_stop):
    """Phasor of x at freq (peak amplitude, phase of cos) over the largest
    whole number of periods from t_start."""
    t, x, freq, t_start, t_end, cycles = _whole_periods(t, x, freq, t_start, t_stop)

    # Fine uniform grid: at least 256 points a period and 4 per sample
    inside = np.count_nonzero((t >= t_start) & (t <= t_end))
    points = max(256 * cycles, 4 * inside) + 1
    grid = np.linspace(t_start, t_end, points)
    values = np.interp(grid, t, x)
    product = values * np.exp(-2j * np.pi * freq * grid)
    step = grid[1] - grid[0]
    integral = step * (product.sum() - 0.5 * (product[0] + product[-1]))
    return complex(2.0 * integral / (t_end - t_start))


def harmonics(t, x, freq, t_start, t_stop, count):
    """Mean and phasors of harmonics 1 to count (peak amplitude, phase of cos)
    over the largest whole number of fundamental periods from t_start."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"harmonic count must be a positive integer, got {count!r}")
    t, x, freq, t_start, t_end, cycles = _whole_periods(t, x, freq, t_start, t_stop)

    # Uniform grid, 64 points a period of the highest harmonic
    points = max(64 * count * cycles, 256 * cycles) + 1
    grid = np.linspace(t_start, t_end, points)
    values = np.interp(grid, t, x)
    weights = np.full(points, 1.0)
    weights[0] = weights[-1] = 0.5
    weights /= weights.sum()
    mean = float(np.sum(weights * values))
    phasors = np.array([
        2.0 * np.sum(weights * values * np.exp(-2j * np.pi * k * freq * grid))
        for k in range(1, count + 1)])
    return mean, phasors


def _harmonic_phasors(phasors):
    if phasors is None:
        raise ValueError("harmonic phasors are missing")
    phasors = np.asarray(phasors, dtype=complex)
    if phasors.ndim != 1 or phasors.size == 0:
        raise ValueError("harmonic phasors must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(phasors)):
        raise ValueError("NaN or inf in the harmonic phasors")
    if phasors[0] == 0:
        raise ValueError("the fundamental phasor is zero")
    return phasors


def _one_period(phasors, points=4096):
    phase = np.linspace(0.0, 2 * np.pi, points, endpoint=False)
    orders = np.arange(1, phasors.size + 1)
    return (phasors[None, :] * np.exp(1j * np.outer(phase, orders))).real.sum(axis=1)


def unit_shape(phasors):
    """Harmonic phasors turned so that the fundamental has phase zero and
    scaled so that one period spans exactly 1 peak-to-peak."""
    phasors = _harmonic_phasors(phasors)
    orders = np.arange(1, phasors.size + 1)
    turned = phasors * np.exp(-1j * orders * np.angle(phasors[0]))
    wave = _one_period(turned)
    return turned / (wave.max() - wave.min())


def crest_ratio(phasors):
    """Positive crest above the mean over half the peak-to-peak, for the
    waveform that harmonic phasors describe (1 for a sine)."""
    wave = _one_period(_harmonic_phasors(phasors))
    return float(2 * wave.max() / (wave.max() - wave.min()))


def peak_to_peak(t, x, t_start, t_stop):
    t, x = _series(t, x)
    t_start, t_stop = _window(t, t_start, t_stop)
    inside = x[(t >= t_start) & (t <= t_stop)]
    ends = np.interp([t_start, t_stop], t, x)
    values = np.concatenate([inside, ends])
    return float(values.max() - values.min())


# ------------------------------------------------------------------------------
# Edges, frequency and duty cycle
# ------------------------------------------------------------------------------

def crossings(t, x, level, rising=True):
    """Linearly interpolated times where x crosses level."""
    t, x = _series(t, x)
    level = float(level)
    if not math.isfinite(level):
        raise ValueError("crossing level must be finite")
    before, after = x[:-1], x[1:]
    if rising:
        hit = (before < level) & (after >= level)
    else:
        hit = (before > level) & (after <= level)
    index = np.nonzero(hit)[0]
    if index.size == 0:
        edge = "rising" if rising else "falling"
        raise ValueError(f"no {edge} crossing of {level}")
    fraction = (level - before[index]) / (after[index] - before[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _edges_in(t, x, level, t_start, t_stop, rising):
    try:
        edges = crossings(t, x, level, rising)
    except ValueError:
        return np.array([])
    return edges[(edges >= t_start) & (edges <= t_stop)]


def frequency(t, x, level, t_start, t_stop):
    """Mean frequency over the whole cycles between rising crossings."""
    t, x = _series(t, x)
    t_start, t_stop = _window(t, t_start, t_stop)
    rising = _edges_in(t, x, level, t_start, t_stop, True)
    if rising.size < 2:
        raise ValueError(f"fewer than one whole period in {t_start}..{t_stop} "
                         f"({rising.size} rising crossings of {level})")
    return float((rising.size - 1) / (rising[-1] - rising[0]))


def duty_cycle(t, x, level, t_start, t_stop):
    """High time in percent over whole periods, rising edge to rising edge."""
    t, x = _series(t, x)
    t_start, t_stop = _window(t, t_start, t_stop)
    rising = _edges_in(t, x, level, t_start, t_stop, True)
    falling = _edges_in(t, x, level, t_start, t_stop, False)
    if rising.size < 2:
        raise ValueError(f"fewer than one whole period in {t_start}..{t_stop} "
                         f"({rising.size} rising crossings of {level})")
    high = 0.0
    for first, second in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > first) & (falling < second)]
        if fall.size != 1:
            raise ValueError(f"{fall.size} falling crossings between rising "
                             f"edges at {first} and {second}")
        high += fall[0] - first
    return float(100.0 * high / (rising[-1] - rising[0]))


# ------------------------------------------------------------------------------
# Small-signal and noise figures
# ------------------------------------------------------------------------------

def negative_resistance(v_phasor, i_phasor):
    """-Re(v/i) for i injected into A and out of B, v = V(A) - V(B)."""
    if v_phasor is None or i_phasor is None:
        raise ValueError("voltage or current phasor is missing")
    try:
        v = complex(v_phasor)
        i = complex(i_phasor)
    except (TypeError, ValueError):
        raise ValueError("phasors must be complex numbers") from None
    if not all(math.isfinite(part) for part in (v.real, v.imag, i.real, i.imag)):
        raise ValueError("NaN or inf in a phasor")
    if i == 0:
        raise ValueError("current phasor is zero")
    return float(-(v / i).real)


def _band_power(freq, density_sq, low, high):
    inside = (freq > low) & (freq < high)
    grid = np.concatenate([[low], freq[inside], [high]])
    values = np.interp(grid, freq, density_sq)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def jitter_rms(freq_hz, noise_v_per_rthz, slope_v_per_s, carrier_hz=25e6,
               offset_lo_hz=12e3, offset_hi_hz=20e6):
    """rms jitter in seconds from a noise density over both sidebands, half of
    the power counted as phase."""
    freq, noise = _series(freq_hz, noise_v_per_rthz, "noise spectrum")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("noise spectrum: frequency is not strictly increasing")
    if np.any(noise < 0):
        raise ValueError("noise spectrum: negative density")
    slope = _positive(slope_v_per_s, "slope_v_per_s")
    carrier = _positive(carrier_hz, "carrier_hz")
    offset_lo = _positive(offset_lo_hz, "offset_lo_hz")
    offset_hi = _positive(offset_hi_hz, "offset_hi_hz")
    if not offset_lo < offset_hi < carrier:
        raise ValueError("offsets must satisfy offset_lo < offset_hi < carrier")

    low, high = carrier - offset_hi, carrier + offset_hi
    if freq[0] > low or freq[-1] < high:
        raise ValueError(f"noise spectrum {freq[0]:.4g}..{freq[-1]:.4g} Hz does "
                         f"not cover {low:.4g}..{high:.4g} Hz")
    power = noise ** 2
    total = (_band_power(freq, power, low, carrier - offset_lo)
             + _band_power(freq, power, carrier + offset_lo, high))
    return math.sqrt(0.5 * total) / slope


def sine_slope(vpp, freq):
    """Slope of a sine at its zero crossing, in V/s."""
    return math.pi * _positive(freq, "freq") * _positive(vpp, "vpp")


# ------------------------------------------------------------------------------
# Comparator flags on a rising amplitude ramp
# ------------------------------------------------------------------------------

def _flag_series(amplitude, flag):
    if amplitude is None or flag is None:
        raise ValueError("amplitude or flag array is missing")
    amplitude = np.asarray(amplitude, dtype=float)
    flag = np.asarray(flag)
    if amplitude.ndim != 1 or flag.ndim != 1 or amplitude.size == 0:
        raise ValueError("amplitude and flag must be non-empty one-dimensional arrays")
    if amplitude.size != flag.size:
        raise ValueError(f"{amplitude.size} amplitudes but {flag.size} flags")
    if not np.all(np.isfinite(amplitude)):
        raise ValueError("NaN or inf in the amplitudes")
    if flag.dtype != bool:
        raise ValueError("flags must be booleans")
    return amplitude, flag


def settled(flag):
    """Windows after the flag's last fall, for windows in time order on a
    rising amplitude, where a true flag never falls."""
    _, flag = _flag_series(np.zeros(np.size(flag)), flag)
    falls = np.nonzero(flag[:-1] & ~flag[1:])[0]
    keep = np.ones(flag.size, dtype=bool)
    if falls.size:
        keep[:falls[-1] + 1] = False
    return keep


def rise_level(amplitude, flag):
    """Amplitude at the flag's last rise after it settled, or None."""
    amplitude, flag = _flag_series(amplitude, flag)
    keep = settled(flag)
    amplitude, flag = amplitude[keep], flag[keep]
    rises = np.nonzero(~flag[:-1] & flag[1:])[0]
    if rises.size == 0:
        return None
    k = rises[-1]
    return float(0.5 * (amplitude[k] + amplitude[k + 1]))


def fall_level(amplitude, flag):
    """Amplitude at the flag's first fall, for windows in time order on a
    falling amplitude ramp that starts with the flag high, or None."""
    amplitude, flag = _flag_series(amplitude, flag)
    if not flag[0]:
        return None
    falls = np.nonzero(flag[:-1] & ~flag[1:])[0]
    if falls.size == 0:
        return None
    k = falls[0]
    return float(0.5 * (amplitude[k] + amplitude[k + 1]))


def level_at_fall(t, flag, threshold, t_from, times, levels):
    """Level of a piecewise-linear schedule (times, levels) at the flag's
    first fall through threshold after t_from, or None when the flag does
    not fall there."""
    t, flag = _series(t, flag, "flag")
    threshold = float(threshold)
    t_from = float(t_from)
    if not (math.isfinite(threshold) and math.isfinite(t_from)):
        raise ValueError("threshold and start time must be finite")
    times, levels = _series(times, levels, "schedule")
    if np.any(np.diff(times) <= 0):
        raise ValueError("schedule: times are not strictly increasing")
    if t_from < times[0] or t_from > times[-1] or t_from > t[-1]:
        raise ValueError(f"start time {t_from} lies outside the schedule or the data")
    try:
        edges = crossings(t, flag, threshold, rising=False)
    except ValueError:
        return None
    edges = edges[edges > t_from]
    if edges.size == 0 or edges[0] > times[-1]:
        return None
    return float(np.interp(edges[0], times, levels))


def flag_state(amplitude, flag, keep, level):
    """A flag that rises with the amplitude, read at one amplitude from its
    settled windows: True, False, or None where they disagree or say nothing."""
    amplitude, flag = _flag_series(amplitude, flag)
    _, keep = _flag_series(amplitude, keep)
    level = float(level)
    if not math.isfinite(level):
        raise ValueError("amplitude level must be finite")
    high = np.any(keep & flag & (amplitude <= level))
    low = np.any(keep & ~flag & (amplitude >= level))
    if high == low:
        return None
    return bool(high)
