# ----------------------------------------------------------------------------
# measure.py : figures from ngspice waveforms and sweeps
# ----------------------------------------------------------------------------
"""Period averages, gain, wake-up time, noise and loop stability.

Every function checks its input and raises ValueError with a message that
names the fault, so that a bench never prints a figure from a garbled run.
Times are in seconds, voltages in volts, frequencies in hertz.
"""

import math
import os
import re

import numpy as np

WINDOW_SLACK  = 1e-6    # of a period, for window ends that meet the last sample
PHASE_DIGITS  = 12      # decimals of a phase in s, 1 ps, in fold
DRIFT_PERIODS = 5       # last periods that must hold still in wake_time
NOISE_POINTS  = 2001    # log grid of the folded-noise integral
SHARE_CLOSURE = 0.01    # of output noise power, device sum against total


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def _scalar(name, value, positive=False):
    if isinstance(value, (bool, np.bool_, str, bytes)) or value is None:
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number:g}")
    return number


def _vector(name, values, dtype=float):
    if values is None:
        raise ValueError(f"{name} is missing")
    kinds = "iufc" if dtype is complex else "iuf"
    try:
        array = np.asarray(values)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not an array of numbers") from None
    if array.dtype.kind not in kinds:
        raise ValueError(f"{name} holds {array.dtype} values, not numbers of kind {dtype.__name__}")
    array = array.astype(dtype)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < 2:
        raise ValueError(f"{name} has {array.size} points, at least 2 are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _waveform(t, v, v_name="v"):
    """Time and value arrays of equal length, time never decreasing."""
    t = _vector("t", t)
    v = _vector(v_name, v)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points but {v_name} has {v.size}")
    if np.any(np.diff(t) < 0):
        raise ValueError("t is not monotonic")
    if t[-1] <= t[0]:
        raise ValueError("t spans no time")
    return t, v


def _sweep(freq, values, name, dtype=float):
    """Frequency and value arrays of equal length, frequency positive and rising."""
    freq = _vector("freq", freq)
    values = _vector(name, values, dtype)
    if freq.size != values.size:
        raise ValueError(f"freq has {freq.size} points but {name} has {values.size}")
    if freq[0] <= 0:
        raise ValueError(f"freq must be positive, starts at {freq[0]:g}")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq is not strictly rising")
    return freq, values


def _periods(t, period, t_start, t_stop):
    """Whole periods that fit in [t_start, t_stop] and inside the data."""
    period = _scalar("period", period, positive=True)
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    slack = WINDOW_SLACK * period
    if t_stop <= t_start:
        raise ValueError(f"window [{t_start:g}, {t_stop:g}] is empty")
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise ValueError(
            f"window [{t_start:g}, {t_stop:g}] s lies outside the data [{t[0]:g}, {t[-1]:g}] s")
    count = math.floor((t_stop - t_start) / period + WINDOW_SLACK)
    if count < 1:
        raise ValueError(
            f"window [{t_start:g}, {t_stop:g}] s holds no whole period of {period:g} s")
    return period, max(t_start, t[0]), count


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------
def _integral_to(t, v, x):
    """Trapezoid integral of v from t[0] to each x, exact for piecewise-linear v."""
    x = np.clip(np.asarray(x, dtype=float), t[0], t[-1])
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    index = np.searchsorted(t, x, side="right") - 1
    index = np.clip(index, 0, t.size - 2)
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    step = x - t0
    # ngspice can repeat a time point, so a zero-width step adds nothing
    width = np.where(t1 > t0, t1 - t0, 1.0)
    v_x = v0 + (v1 - v0) * step / width
    return cumulative[index] + step * (v0 + v_x) / 2


def _window_means(t, v, starts, period):
    return (_integral_to(t, v, starts + period) - _integral_to(t, v, starts)) / period


# ----------------------------------------------------------------------------
# Waveform figures
# ----------------------------------------------------------------------------
def period_average(t, v, period, t_start, t_stop):
    """Mean of v over the most whole periods that fit from t_start to t_stop."""
    t, v = _waveform(t, v)
    period, t_start, count = _periods(t, period, t_start, t_stop)
    span = count * period
    return float(_window_means(t, v, np.array([t_start]), span)[0])


def period_series(t, v, period, t_start, t_stop):
    """One-period means as a list of (start time, mean)."""
    t, v = _waveform(t, v)
    period, t_start, count = _periods(t, period, t_start, t_stop)
    starts = t_start + period * np.arange(count)
    means = _window_means(t, v, starts, period)
    return [(float(s), float(m)) for s, m in zip(starts, means)]


def fold(t, v, period, t_start, t_stop):
    """Mean of v over whole periods at each phase, on the simulator's own points.

    The phase grid is the union of the phases of every time point in the
    window, so that a spike which each period resolves keeps its peak,
    whatever step the simulator takes between edges. Each period is
    interpolated on that grid and the periods are averaged. Returns the
    phases in s and the folded values.
    """
    t, v = _waveform(t, v)
    period, t_start, count = _periods(t, period, t_start, t_stop)
    inside = (t >= t_start) & (t <= t_start + count * period)
    # Phases are rounded to 1 ps, so that one time point seen from two
    # periods does not enter the grid twice.
    phase = np.unique(np.round(np.concatenate(([0.0], np.mod(t[inside] - t_start, period))),
                               PHASE_DIGITS))
    folded = np.zeros_like(phase)
    for start in t_start + period * np.arange(count):
        folded += np.interp(start + phase, t, v)
    return phase, folded / count


def folded_pp(t, v, period, t_start, t_stop):
    """Peak-to-peak of v folded over whole periods on its own time points."""
    _, folded = fold(t, v, period, t_start, t_stop)
    return float(folded.max() - folded.min())


def gain_db(out_high, out_low, in_high, in_low):
    """20 log10 of the output step over the input step."""
    out_high = _scalar("out_high", out_high)
    out_low = _scalar("out_low", out_low)
    in_high = _scalar("in_high", in_high)
    in_low = _scalar("in_low", in_low)
    step_in = in_high - in_low
    if step_in == 0:
        raise ValueError("input step is zero, the gain is undefined")
    ratio = (out_high - out_low) / step_in
    if ratio == 0:
        raise ValueError("output does not move with the input")
    if ratio < 0:
        raise ValueError(f"output moves against the input (ratio {ratio:.4g})")
    return 20 * math.log10(ratio)


def rising_crossing(t, v, threshold, after=None):
    """First time after 'after' where v crosses threshold upward, or None."""
    return _crossing(t, v, threshold, after, rising=True)


def falling_crossing(t, v, threshold, after=None):
    """First time after 'after' where v crosses threshold downward, or None."""
    return _crossing(t, v, threshold, after, rising=False)


def _crossing(t, v, threshold, after, rising):
    t, v = _waveform(t, v)
    threshold = _scalar("threshold", threshold)
    after = -math.inf if after is None else _scalar("after", after)
    sign = 1.0 if rising else -1.0
    below = sign * (v - threshold) < 0
    edges = np.nonzero(below[:-1] & ~below[1:])[0]
    for i in edges:
        t0, t1 = t[i], t[i + 1]
        v0, v1 = v[i], v[i + 1]
        at = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        if at > after:
            return float(at)
    return None


def wake_time(t, v_out, ready, period, t_pd_fall, tolerance, threshold, drift):
    """Time from PD falling until READY is high and the output has settled.

    The settled level is the mean of the last two periods, so the output must
    stay within drift over its last five periods, or the run is too short to
    tell and the figure fails.
    """
    t, v_out = _waveform(t, v_out, "v_out")
    t, ready = _waveform(t, ready, "ready")
    period = _scalar("period", period, positive=True)
    t_pd_fall = _scalar("t_pd_fall", t_pd_fall)
    tolerance = _scalar("tolerance", tolerance, positive=True)
    threshold = _scalar("threshold", threshold)
    drift = _scalar("drift", drift, positive=True)
    if not t[0] <= t_pd_fall < t[-1]:
        raise ValueError(f"t_pd_fall {t_pd_fall:g} s lies outside the data [{t[0]:g}, {t[-1]:g}] s")
    t_ready = rising_crossing(t, ready, threshold, t_pd_fall)
    if t_ready is None:
        raise ValueError(f"READY never rises through {threshold:g} V after PD falls")
    if math.floor((t[-1] - t_ready) / period + WINDOW_SLACK) < 3:
        raise ValueError("fewer than three whole periods follow READY")
    series = period_series(t, v_out, period, t_pd_fall, t[-1])
    means = np.array([mean for _, mean in series])
    tail = means[-DRIFT_PERIODS:]
    if len(tail) < DRIFT_PERIODS:
        raise ValueError(f"fewer than {DRIFT_PERIODS} whole periods follow PD falling")
    if tail.max() - tail.min() > drift:
        raise ValueError(f"output still moves {(tail.max() - tail.min()) * 1e3:.3g} mV over its last "
                         f"{DRIFT_PERIODS} periods, more than {drift * 1e3:g} mV")
    final = means[-2:].mean()
    outside = np.nonzero(np.abs(means - final) > tolerance)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= len(series) - 1:
        raise ValueError(f"output never settles within {tolerance:g} V")
    t_settled = series[first][0]
    return max(t_ready, t_settled) - t_pd_fall


def ripple_envelope(t, v, period, t_start, t_stop):
    """Signed peak-to-peak of the chopper ripple, one value a period.

    Each period from t_start holds a first and a second half, whose means
    are m1 and m2. The envelope is (m1 - 2 m2 + m1 of the next period) / 2,
    which gives the peak-to-peak of a square ripple with its sign (positive
    when the first half is high) and cancels a linear drift of the output.
    Returns a list of (start time, envelope).
    """
    t, v = _waveform(t, v)
    period, t_start, count = _periods(t, period, t_start, t_stop)
    half = period / 2
    # the last period needs the first half of the one after it
    count = min(count, math.floor((t[-1] - t_start) / period - 0.5 + WINDOW_SLACK))
    if count < 1:
        raise ValueError(f"no whole period and half from {t_start:g} s to the end of the data")
    starts = t_start + period * np.arange(count)
    first = _window_means(t, v, starts, half)
    second = _window_means(t, v, starts + half, half)
    following = _window_means(t, v, starts + period, half)
    envelope = (first - 2 * second + following) / 2
    return [(float(s), float(e)) for s, e in zip(starts, envelope)]


def ripple_overshoot(t, v, period, t_release, skip=1, settled_periods=4, floor=1e-3):
    """Overshoot of the ripple envelope after HOLD release, percent.

    The envelope is ripple_envelope from t_release + skip half periods to the
    end of the data. Its settled value is the mean of the last settled_periods
    values, and its step is the value farthest from the settled one. The
    overshoot is the largest excursion past the settled value after that,
    on the far side, in percent of the step. The default skip of half a
    period leaves out the output's own step at release. An odd skip only
    turns the envelope's sign. A step smaller than floor (V) defines no
    overshoot.
    """
    t, v = _waveform(t, v)
    period = _scalar("period", period, positive=True)
    t_release = _scalar("t_release", t_release)
    if isinstance(skip, bool) or not isinstance(skip, int) or skip < 0:
        raise ValueError(f"skip must be a whole number of half periods, got {skip!r}")
    if isinstance(settled_periods, bool) or not isinstance(settled_periods, int) or settled_periods < 1:
        raise ValueError(f"settled_periods must be a positive integer, got {settled_periods!r}")
    floor = _scalar("floor", floor, positive=True)
    if not t[0] <= t_release < t[-1]:
        raise ValueError(f"t_release {t_release:g} s lies outside the data [{t[0]:g}, {t[-1]:g}] s")
    series = ripple_envelope(t, v, period, t_release + skip * period / 2, t[-1])
    envelope = np.array([value for _, value in series])
    if envelope.size < settled_periods + 2:
        raise ValueError(
            f"{envelope.size} periods follow the release, at least {settled_periods + 2} are needed")
    deviation = envelope - envelope[-settled_periods:].mean()
    peak = int(np.argmax(np.abs(deviation)))
    step = deviation[peak]
    if abs(step) < floor:
        raise ValueError(
            f"ripple envelope steps by {abs(step) * 1e3:.3g} mV after release, "
            f"below the {floor * 1e3:g} mV that defines an overshoot")
    beyond = -deviation[peak:] * math.copysign(1.0, step)
    return max(0.0, float(beyond.max()) / abs(step) * 100)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def _log_interp(freq, density, f):
    """Density at f by log-log interpolation, failing outside the grid."""
    f = np.asarray(f, dtype=float)
    low, high = freq[0] * (1 - 1e-9), freq[-1] * (1 + 1e-9)
    if np.any(f < low) or np.any(f > high):
        bad = f[(f < low) | (f > high)]
        raise ValueError(
            f"frequency {bad.flat[0]:g} Hz lies outside the density grid [{freq[0]:g}, {freq[-1]:g}] Hz")
    f = np.clip(f, freq[0], freq[-1])
    return np.exp(np.interp(np.log(f), np.log(freq), np.log(density)))


def _density(freq, density):
    freq, density = _sweep(freq, density, "density")
    if np.any(density <= 0):
        raise ValueError("density must be positive for log-log interpolation")
    return freq, density


def density_at(freq, density, f):
    """Noise density at f, log-log interpolated on the given grid."""
    freq, density = _density(freq, density)
    f = _scalar("f", f, positive=True)
    return float(_log_interp(freq, density, f))


def fold_noise(freq, density, f_chop, f_low, f_high, harmonics=9):
    """RMS input noise from f_low to f_high after chopping, volts.

    S_base(f) = sum over odd k up to harmonics of (2 / (k pi))^2
    [S(k f_chop - f) + S(k f_chop + f)], with S the squared density.
    """
    freq, density = _density(freq, density)
    f_chop = _scalar("f_chop", f_chop, positive=True)
    f_low = _scalar("f_low", f_low, positive=True)
    f_high = _scalar("f_high", f_high, positive=True)
    if isinstance(harmonics, bool) or not isinstance(harmonics, int) or harmonics < 1:
        raise ValueError(f"harmonics must be a positive integer, got {harmonics!r}")
    if f_high <= f_low:
        raise ValueError(f"band [{f_low:g}, {f_high:g}] Hz is empty")
    if f_high >= f_chop:
        raise ValueError(f"band edge {f_high:g} Hz must lie below the chopper {f_chop:g} Hz")
    f = np.geomspace(f_low, f_high, NOISE_POINTS)
    folded = np.zeros_like(f)
    for k in range(1, harmonics + 1, 2):
        weight = (2 / (k * math.pi)) ** 2
        folded += weight * (_log_interp(freq, density, k * f_chop - f) ** 2
                            + _log_interp(freq, density, k * f_chop + f) ** 2)
    power = np.sum(np.diff(f) * (folded[1:] + folded[:-1]) / 2)
    return math.sqrt(power)


def _device_totals(names):
    """Names of the per-device totals among ngspice's onoise_ vectors.

    A device's generators are named after the device with a suffix, as
    onoise_X_flicker beside onoise_X, so a name that extends another by
    '_' is a generator and is left out.
    """
    devices = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = []
    for name in sorted(devices):
        cuts = [index for index, char in enumerate(name) if char == "_" and index > len("onoise")]
        if not any(name[:index] in devices for index in cuts):
            totals.append(name)
    return totals


def noise_shares(names, values, groups):
    """Share of the output noise power of each device group, and the input density.

    names and values come from one noise summary point (read_noise_summary).
    groups is a list of (group, regular expression) searched in order on the
    device name without its onoise_ prefix; a device that matches none
    falls in 'other'. The device totals must add up to onoise_spectrum
    within SHARE_CLOSURE, or no share is given.
    """
    if names is None or values is None:
        raise ValueError("noise summary is missing")
    if len(names) != len(values):
        raise ValueError(f"{len(names)} names but {len(values)} values")
    data = {}
    for name, value in zip(names, values):
        data.setdefault(name, _scalar(name, value))
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in data:
            raise ValueError(f"noise summary holds no {name}")
    total = data["onoise_spectrum"] ** 2
    if total <= 0:
        raise ValueError("total output noise is zero")
    if data["inoise_spectrum"] <= 0:
        raise ValueError("input noise density is not positive")
    if not groups:
        raise ValueError("no device groups given")
    patterns = []
    for group, pattern in groups:
        if group == "other" or any(group == known for known, _ in patterns):
            raise ValueError(f"group {group!r} is named twice or reserved")
        patterns.append((group, re.compile(pattern)))
    power = {group: 0.0 for group, _ in patterns}
    power["other"] = 0.0
    totals = _device_totals(data)
    if not totals:
        raise ValueError("noise summary holds no device contribution")
    for name in totals:
        device = name[len("onoise_"):]
        group = next((group for group, pattern in patterns if pattern.search(device)), "other")
        power[group] += data[name] ** 2
    closure = sum(power.values()) / total
    if abs(closure - 1) > SHARE_CLOSURE:
        raise ValueError(f"device contributions add up to {closure:.4f} of the output noise power")
    return {group: part / total for group, part in power.items()}, data["inoise_spectrum"]


# ----------------------------------------------------------------------------
# Loop stability
# ----------------------------------------------------------------------------
def _loop(freq, gain_complex):
    freq, gain = _sweep(freq, gain_complex, "gain_complex", complex)
    if np.any(gain == 0):
        raise ValueError("loop gain is zero at some frequency")
    return freq, gain


def dc_gain_db(freq, gain_complex):
    """Loop gain magnitude at the lowest frequency, dB."""
    freq, gain = _loop(freq, gain_complex)
    return 20 * math.log10(abs(gain[0]))


def _positive_real(freq, gain):
    if gain[0].real <= 0:
        raise ValueError(
            f"loop gain at {freq[0]:g} Hz is not positive real (phase "
            f"{math.degrees(np.angle(gain[0])):.1f} deg); check the probe sign or start the sweep lower")


def _worst_margin(freq, magnitude, phase):
    """Smallest 180 + phase in degrees over the falling unity crossings of magnitude."""
    level = np.log(magnitude)
    above = level > 0
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if crossings.size == 0:
        raise ValueError(f"loop gain never falls through unity up to {freq[-1]:g} Hz")
    margins = []
    for i in crossings:
        share = level[i] / (level[i] - level[i + 1])
        margins.append(180 + phase[i] + share * (phase[i + 1] - phase[i]))
    return float(min(margins))


def phase_margin(freq, gain_complex):
    """Worst phase margin over the falling unity-gain crossings of a loop gain, degrees.

    The loop gain of a negative-feedback loop has a positive real part at low
    frequency, so its phase is unwrapped from there. A loop that is AC coupled
    (a pseudo-resistor bias) starts below unity and rises first; only the
    crossings where the gain falls through unity carry a margin.
    """
    freq, gain = _loop(freq, gain_complex)
    _positive_real(freq, gain)
    return _worst_margin(freq, np.abs(gain), np.degrees(np.unwrap(np.angle(gain))))


def sense_margin(freq, gain_complex, sense_complex, f_sense):
    """Phase margin of a loop gain with its sense transfer taken at f_sense, degrees.

    The loop is T(f) = gain(f) |sense(f_sense)| / sense(f). A chopped loop
    demodulates what it senses at the chopping frequency, so that transfer
    enters its baseband loop as a gain without phase. Below the sense corner
    T of an integrating loop lies near -90 deg, on either side, so T has no
    positive real end to unwrap its phase from. The phase of gain is
    therefore unwrapped from the lowest frequency, where gain must be
    positive real as in phase_margin, and the phase of sense from f_sense,
    where sense must have a positive real part. Magnitude and phase at
    f_sense are interpolated in log f on the grid, which must hold f_sense.
    """
    freq, gain = _loop(freq, gain_complex)
    freq, sense = _sweep(freq, sense_complex, "sense_complex", complex)
    f_sense = _scalar("f_sense", f_sense, positive=True)
    magnitude = np.abs(sense)
    if np.any(magnitude == 0):
        raise ValueError("sense transfer is zero at some frequency")
    _positive_real(freq, gain)
    at_sense = float(_log_interp(freq, magnitude, f_sense))
    sense_phase = np.unwrap(np.angle(sense))
    phase_at = float(np.interp(math.log(f_sense), np.log(freq), sense_phase))
    turns = round(phase_at / (2 * math.pi))
    sense_phase = sense_phase - turns * 2 * math.pi
    phase_at -= turns * 2 * math.pi
    if abs(phase_at) >= math.pi / 2:
        raise ValueError(f"sense transfer at {f_sense:g} Hz has phase {math.degrees(phase_at):.1f} deg, "
                         "not a positive real part; check the sense sign")
    phase = np.degrees(np.unwrap(np.angle(gain)) - sense_phase)
    return _worst_margin(freq, np.abs(gain) * at_sense / magnitude, phase)


def worst(values, sense):
    """Smallest ('min') or largest ('max') of the values."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', got {sense!r}")
    if values is None:
        raise ValueError("values are missing")
    numbers = [_scalar("value", value) for value in values]
    if not numbers:
        raise ValueError("no values to pick the worst from")
    return min(numbers) if sense == "min" else max(numbers)


# ----------------------------------------------------------------------------
# ngspice wrdata tables
# ----------------------------------------------------------------------------
def read_table(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    The first line names the columns. A complex vector fills two columns,
    real then imaginary, both under its name, and comes back complex.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise ValueError(f"{path}: file is empty")
    header = lines[0][1]
    columns = []
    index = 0
    while index < len(header):
        name = header[index]
        width = 2 if index + 1 < len(header) and header[index + 1] == name else 1
        if any(name == known for known, _ in columns):
            raise ValueError(f"{path}: vector {name} is named twice in the header")
        try:
            float(name)
        except ValueError:
            pass
        else:
            raise ValueError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
        columns.append((name, width))
        index += width
    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(header):
            raise ValueError(
                f"{path}:{number}: row has {len(tokens)} numbers, the header names {len(header)} columns")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsable number in {' '.join(tokens)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: value that is not finite")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows)
    table = {}
    column = 0
    for name, width in columns:
        if width == 2:
            table[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            table[name] = data[:, column]
        column += width
    return table


# ----------------------------------------------------------------------------
# ngspice ASCII raw files
# ----------------------------------------------------------------------------
def read_noise_summary(path):
    """Names and values of a one-point ASCII raw file written by 'write'.

    Names may hold spaces and may repeat (ngspice names two flicker
    generators alike), so both come back as lists in file order.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = handle.read().splitlines()
    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, text = line.partition(":")
        header[key.strip()] = text.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: not an ngspice raw file (no variable or point count)") from None
    if header.get("Flags", "").split()[:1] != ["real"]:
        raise ValueError(f"{path}: flags {header.get('Flags')!r}, a real noise plot is expected")
    if points != 1:
        raise ValueError(f"{path}: {points} points, one summary point is expected")
    if "Variables:" not in lines or "Values:" not in lines:
        raise ValueError(f"{path}: no Variables or Values section (is filetype ascii?)")
    start = lines.index("Variables:") + 1
    names = []
    for offset, line in enumerate(lines[start:start + count]):
        fields = line.split("\t")
        if len(fields) < 4 or fields[1].strip() != str(offset) or not fields[2]:
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2])
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variables listed, {count} announced")
    start = lines.index("Values:") + 1
    values = []
    for line in lines[start:start + count]:
        tokens = line.split()
        if not tokens:
            break
        try:
            values.append(float(tokens[-1]))
        except ValueError:
            raise ValueError(f"{path}: unparsable value {line!r}") from None
    if len(values) != count:
        raise ValueError(f"{path}: {len(values)} values for {count} variables")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{path}: value that is not finite")
    return names, values


def spice_cards(lines):
    """SPICE lines with their '+' continuations joined, comments and blanks left out.

    Inline comments start at '$' or ';'. A continuation with nothing before
    it is an error.
    """
    cards = []
    for line in lines:
        text = line.split("$", 1)[0].split(";", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise ValueError(f"continuation line with nothing to continue: {line.strip()!r}")
            cards[-1] += " " + text[1:].strip()
        else:
            cards.append(text)
    return cards


def subckt_devices(path, name):
    """Subcircuit instances of one .subckt in a SPICE file, by lower-case name.

    Each entry is (nets, model), lower case, with parameters dropped. Lines
    continued with '+' are joined and comments are dropped. A file without
    the subcircuit, or a subcircuit without instances, is an error.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        logical = spice_cards(handle)
    devices, found, inside = {}, False, False
    for line in logical:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name.lower()
            if inside and found:
                raise ValueError(f"{path}: subcircuit {name} defined twice")
            found = found or inside
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("x"):
            fields = [word.lower() for word in words[1:] if "=" not in word]
            if len(fields) < 2:
                raise ValueError(f"{path}: garbled instance line {line!r}")
            if key in devices:
                raise ValueError(f"{path}: instance {key} twice in {name}")
            devices[key] = (fields[:-1], fields[-1])
    if not found:
        raise ValueError(f"{path}: no subcircuit {name}")
    if not devices:
        raise ValueError(f"{path}: subcircuit {name} holds no instance")
    return devices
