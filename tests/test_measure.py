# ----------------------------------------------------------------------------
# test_measure.py : waveform, noise and loop figures on known signals
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from riegel import measure
from tests.rawfile import macro_summary, write_summary

PERIOD = 100e-6


def uneven_time(stop, points, breakpoints=(), seed=1):
    """Sorted sample times of uneven spacing that hold every breakpoint."""
    rng = np.random.default_rng(seed)
    inner = np.sort(rng.uniform(0, stop, points))
    return np.unique(np.concatenate(([0.0, stop], inner, breakpoints)))


def square(t, period, high, low, edge=1e-6):
    """Trapezoid wave, high in the first half of each period."""
    phase = np.mod(t, period)
    corners = [0, edge, period / 2, period / 2 + edge, period]
    return np.interp(phase, corners, [low, high, high, low, low])


def square_breakpoints(stop, period, edge=1e-6):
    starts = np.arange(0, stop, period)
    return np.concatenate([starts, starts + edge, starts + period / 2, starts + period / 2 + edge])


# ----------------------------------------------------------------------------
# Period averages
# ----------------------------------------------------------------------------
def test_period_average_ramp_exact_at_window_ends():
    # samples nowhere near the window ends, so the ends must be interpolated
    t = np.array([0.0, 0.12, 0.31, 0.6, 1.0])
    assert measure.period_average(t, t, 0.1, 0.15, 0.55) == pytest.approx(0.35, rel=1e-12)
    # 0.58 still holds four whole periods, so the tail is left out
    assert measure.period_average(t, t, 0.1, 0.15, 0.58) == pytest.approx(0.35, rel=1e-12)
    assert measure.period_average(t, 3 - 2 * t, 0.1, 0.15, 0.58) == pytest.approx(2.3, rel=1e-12)


def test_period_average_repeated_time_points():
    t = np.array([0.0, 0.1, 0.1, 0.3, 0.4, 0.4])
    v = np.array([0.0, 1.0, 1.0, 3.0, 4.0, 4.0])
    assert measure.period_average(t, v, 0.2, 0.0, 0.4) == pytest.approx(2.0, rel=1e-12)
    assert measure.period_series(t, v, 0.2, 0.0, 0.4)[1][1] == pytest.approx(3.0, rel=1e-12)


def test_period_average_square_wave():
    stop = 1e-3
    t = uneven_time(stop, 3000, square_breakpoints(stop, PERIOD))
    v = square(t, PERIOD, 0.9, -0.3) + 0.2
    assert measure.period_average(t, v, PERIOD, 0.0, stop) == pytest.approx(0.5, abs=1e-9)
    # a half period more would pull the mean to the high level
    assert measure.period_average(t, v, PERIOD, 0.0, 0.55e-3) == pytest.approx(0.5, abs=1e-9)


def test_period_series_ramp():
    t = np.linspace(0, 1.0, 7)
    series = measure.period_series(t, 2 * t, 0.25, 0.1, 0.95)
    assert [start for start, _ in series] == pytest.approx([0.1, 0.35, 0.6])
    assert [mean for _, mean in series] == pytest.approx([0.45, 0.95, 1.45])


def test_folded_pp_averages_over_periods():
    stop = 1e-3
    t = uneven_time(stop, 3000, np.concatenate([square_breakpoints(stop, PERIOD),
                                                square_breakpoints(stop, 2 * PERIOD)]))
    base = square(t, PERIOD, 0.7, -0.3)
    assert measure.folded_pp(t, base, PERIOD, 0.0, stop) == pytest.approx(1.0, rel=1e-6)
    # a component at twice the period cancels over an even number of periods
    slow = square(t, 2 * PERIOD, 0.5, -0.5)
    assert measure.folded_pp(t, base + slow, PERIOD, 0.0, stop) == pytest.approx(1.0, rel=1e-6)
    assert measure.folded_pp(t, 0.3 * np.ones_like(t), PERIOD, 0.0, stop) == pytest.approx(0, abs=1e-12)


# Ripple of +-2.5 mV with a triangular spike of 5 mV after each edge, of the
# edge's sign. The spike starts 0.1 us after the edge, peaks 0.1 us later and
# ends 1 us after its start, so the folded peak-to-peak is 15 mV.
SPIKE_LEVEL  = 2.5e-3
SPIKE_HEIGHT = 5e-3
SPIKE_TIMES  = (0.1e-6, 0.2e-6, 1.1e-6)
SPIKE_PP     = 2 * (SPIKE_LEVEL + SPIKE_HEIGHT)


def spiked_ripple(t, period=PERIOD):
    phase = np.mod(t, period)
    half = period / 2
    start, peak, end = SPIKE_TIMES
    corners = [0, start, peak, end]
    spike = (np.interp(phase, corners, [0, 0, SPIKE_HEIGHT, 0], right=0)
             - np.interp(phase - half, corners, [0, 0, SPIKE_HEIGHT, 0], left=0, right=0))
    return square(t, period, SPIKE_LEVEL, -SPIKE_LEVEL, edge=10e-9) + spike


def spiked_breakpoints(stop, period=PERIOD):
    starts = np.arange(0, stop, period / 2)
    return np.concatenate([starts + offset for offset in (0.0, 10e-9) + SPIKE_TIMES])


def uniform_fold_pp(t, v, period, t_start, t_stop, points):
    """The fold that the ripple row used to make, on a fixed phase grid."""
    count = math.floor((t_stop - t_start) / period + 1e-6)
    grid = t_start + period * np.arange(count)[:, None] + np.arange(points)[None, :] * (period / points)
    folded = np.interp(grid, t, v).mean(axis=0)
    return folded.max() - folded.min()


def test_folded_pp_keeps_a_1us_spike():
    stop = 1e-3
    t = uneven_time(stop, 3000, spiked_breakpoints(stop))
    v = spiked_ripple(t) + 0.2
    assert measure.folded_pp(t, v, PERIOD, 0.0, stop) == pytest.approx(SPIKE_PP, rel=1e-9)
    assert measure.folded_pp(t, -v, PERIOD, 0.0, stop) == pytest.approx(SPIKE_PP, rel=1e-9)
    phase, folded = measure.fold(t, v, PERIOD, 0.0, stop)
    assert phase[np.argmax(folded)] == pytest.approx(SPIKE_TIMES[1], abs=1e-12)
    assert phase[np.argmin(folded)] == pytest.approx(PERIOD / 2 + SPIKE_TIMES[1], abs=1e-12)
    # 200 points a period step over the peak, and the fold converges to the
    # same figure as its grid doubles
    assert uniform_fold_pp(t, v, PERIOD, 0.0, stop, 200) == pytest.approx(11.67e-3, abs=0.01e-3)
    errors = [abs(uniform_fold_pp(t, v, PERIOD, 0.0, stop, 200 * 2 ** k) - SPIKE_PP) for k in range(9)]
    assert errors[-1] < 1e-3 * SPIKE_PP
    assert all(later <= earlier + 1e-12 for earlier, later in zip(errors[::2], errors[2::2]))


def test_folded_pp_on_simulator_steps():
    # Steps of 1 us between edges and of 10 ns for 2 us after each edge, each
    # period's fine steps shifted by its own fraction of a step, none on the peak
    rng = np.random.default_rng(2)
    stop, fine = 1e-3, 10e-9
    edges = np.arange(0, stop, PERIOD / 2)
    points = [np.arange(0, stop, 1e-6)]
    for edge in edges:
        points.append(edge + rng.uniform(0.1, 0.9) * fine + np.arange(0, 2e-6, fine))
    t = np.unique(np.concatenate(points + [edges, edges + 10e-9, [stop]]))
    t = t[t <= stop]
    v = spiked_ripple(t)
    # a 10 ns step can cut at most 1 % off the peak of this spike
    assert measure.folded_pp(t, v, PERIOD, 0.0, stop) == pytest.approx(SPIKE_PP, rel=0.01)
    assert uniform_fold_pp(t, v, PERIOD, 0.0, stop, 200) < 0.8 * SPIKE_PP


def test_fold_window():
    # a ramp folded over two periods from 0.25 is its mean at each phase
    t = np.linspace(0, 3.0, 13)
    phase, folded = measure.fold(t, t, 1.0, 0.25, 2.5)
    assert phase == pytest.approx([0.0, 0.25, 0.5, 0.75])
    assert folded == pytest.approx(0.25 + 0.5 + phase)


@pytest.mark.parametrize("function", [measure.period_average, measure.period_series, measure.folded_pp,
                                      measure.fold])
@pytest.mark.parametrize("t, v, window, message", [
    ([0, 1, 2, 3], [0, 1, 2, 3], (0.0, 0.9), "no whole period"),
    ([0, 1, 2, 3], [0, 1, 2, 3], (-1.0, 2.0), "outside the data"),
    ([0, 1, 2, 3], [0, 1, 2, 3], (1.0, 4.5), "outside the data"),
    ([0, 1, 2, 3], [0, 1, 2, 3], (2.0, 1.0), "empty"),
    ([0, 2, 1, 3], [0, 1, 2, 3], (0.0, 3.0), "not monotonic"),
    ([0, 1, 2, 3], [0, 1, 2], (0.0, 3.0), "has 3"),
    ([0.0], [0.0], (0.0, 3.0), "at least 2"),
    (None, [0, 1], (0.0, 1.0), "missing"),
    ([0, 1, 2, 3], ["0", "1", "2", "3"], (0.0, 3.0), "not numbers"),
    ([0, 1, 2, 3], [0, 1, math.nan, 3], (0.0, 3.0), "not finite"),
])
def test_waveform_garbled(function, t, v, window, message):
    with pytest.raises(ValueError, match=message):
        function(t, v, 1.0, *window)


@pytest.mark.parametrize("period", [0.0, -1.0, math.nan, None, "1"])
def test_period_garbled(period):
    with pytest.raises(ValueError, match="period"):
        measure.period_average([0, 1, 2], [0, 1, 2], period, 0.0, 2.0)


# ----------------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------------
def test_gain_db():
    assert measure.gain_db(0.042, -0.038, 1e-3, -1e-3) == pytest.approx(20 * math.log10(40))
    assert measure.gain_db(-0.038, 0.042, -1e-3, 1e-3) == pytest.approx(20 * math.log10(40))
    assert measure.gain_db(0.02, 0.0, 1e-3, 0.0) == pytest.approx(26.0206, abs=1e-4)


@pytest.mark.parametrize("values, message", [
    ((0.04, -0.04, 1e-3, 1e-3), "input step is zero"),
    ((-0.04, 0.04, 1e-3, -1e-3), "against the input"),
    ((0.04, 0.04, 1e-3, -1e-3), "does not move"),
    ((None, 0.04, 1e-3, -1e-3), "must be a number"),
    ((0.04, "x", 1e-3, -1e-3), "must be a number"),
    ((0.04, 0.0, math.inf, -1e-3), "finite"),
])
def test_gain_db_garbled(values, message):
    with pytest.raises(ValueError, match=message):
        measure.gain_db(*values)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------
def wake_signals(t_ready, t_settle, stop=3e-3, step=10e-3):
    """READY rising at t_ready and an output that settles at t_settle."""
    breaks = [t_ready - 1e-6, t_ready + 1e-6, t_settle - 10e-6, t_settle]
    t = uneven_time(stop, 20000, np.concatenate([breaks, square_breakpoints(stop, PERIOD)]))
    ready = np.interp(t, [0, t_ready - 1e-6, t_ready + 1e-6, stop], [0, 0, 1.2, 1.2])
    offset = np.interp(t, [0, t_settle - 10e-6, t_settle, stop], [step, step, 0, 0])
    ripple = square(t, PERIOD, 0.05, -0.05)
    drift = 0.5e-3 * t / stop
    return t, 0.45 + offset + ripple + drift, ready


@pytest.mark.parametrize("t_ready, t_settle, expected", [
    (1.0e-3, 1.5e-3, 1.4e-3),
    (2.0e-3, 1.5e-3, 1.9e-3),
])
def test_wake_time(t_ready, t_settle, expected):
    t, vout, ready = wake_signals(t_ready, t_settle)
    wake = measure.wake_time(t, vout, ready, PERIOD, 0.1e-3, 1e-3, 0.6, 1e-4)
    assert wake == pytest.approx(expected, abs=1e-9)


def test_wake_time_drift():
    # The signal drifts 0.17 V/s of its own, so the first means of the last
    # five periods lie 0.4 ms from the last: +0.3 V/s gives 0.187 mV and
    # -0.6 V/s gives 0.173 mV.
    t, vout, ready = wake_signals(1.0e-3, 1.5e-3)
    rising = vout + 0.3 * t
    falling = vout - 0.6 * t
    assert measure.wake_time(t, rising, ready, PERIOD, 0.1e-3, 1e-3, 0.6, 2e-4) == pytest.approx(1.4e-3, abs=1e-9)
    with pytest.raises(ValueError, match="0.187 mV over its last 5 periods"):
        measure.wake_time(t, rising, ready, PERIOD, 0.1e-3, 1e-3, 0.6, 1e-4)
    with pytest.raises(ValueError, match="0.173 mV"):
        measure.wake_time(t, falling, ready, PERIOD, 0.1e-3, 1e-3, 0.6, 1e-4)


def test_wake_time_ignores_ready_before_pd():
    t, vout, ready = wake_signals(1.0e-3, 1.5e-3)
    early = np.where(t < 0.05e-3, 1.2, ready)
    assert measure.wake_time(t, vout, early, PERIOD, 0.1e-3, 1e-3, 0.6, 1e-4) == pytest.approx(1.4e-3, abs=1e-9)


def test_wake_time_garbled():
    t, vout, ready = wake_signals(1.0e-3, 1.5e-3)
    with pytest.raises(ValueError, match="READY never rises"):
        measure.wake_time(t, vout, np.zeros_like(t), PERIOD, 0.1e-3, 1e-3, 0.6, 1e-4)
    with pytest.raises(ValueError, match="never settles"):
        measure.wake_time(t, vout + 100 * t, ready, PERIOD, 0.1e-3, 1e-3, 0.6, 1.0)
    with pytest.raises(ValueError, match="still moves"):
        measure.wake_time(t, vout + 100 * t, ready, PERIOD, 0.1e-3, 1e-3, 0.6, 1e-4)
    with pytest.raises(ValueError, match="positive"):
        measure.wake_time(t, vout, ready, PERIOD, 0.1e-3, 1e-3, 0.6, 0.0)
    late_t, late_vout, late_ready = wake_signals(2.85e-3, 1.5e-3)
    with pytest.raises(ValueError, match="fewer than three"):
        measure.wake_time(late_t, late_vout, late_ready, PERIOD, 0.1e-3, 1e-3, 0.6, 1e-4)
    with pytest.raises(ValueError, match="outside the data"):
        measure.wake_time(t, vout, ready, PERIOD, 5e-3, 1e-3, 0.6, 1e-4)
    with pytest.raises(ValueError, match="has"):
        measure.wake_time(t, vout[:-1], ready, PERIOD, 0.1e-3, 1e-3, 0.6, 1e-4)


def test_crossings():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.rising_crossing(t, v, 0.25, -1.0) == pytest.approx(0.25)
    assert measure.rising_crossing(t, v, 0.25, 1.0) == pytest.approx(2.25)
    assert measure.falling_crossing(t, v, 0.25, -1.0) == pytest.approx(1.75)
    assert measure.falling_crossing(t, v, 0.25) == pytest.approx(1.75)
    assert measure.falling_crossing(t, v, 0.25, 3.9) is None


# ----------------------------------------------------------------------------
# Ripple envelope after release
# ----------------------------------------------------------------------------
RELEASE = 0.8e-3


def ripple_wave(amplitudes, drift=0.0, stop=3.0e-3, release=RELEASE):
    """Square ripple released at release, peak-to-peak amplitudes[k] in period k.

    The output holds at zero before release and then steps to 0.2 V plus a
    drift (V/s). Amplitudes past the end of the list are taken as the last one.
    """
    edge = 1e-9
    edges = release + PERIOD / 2 * np.arange(round((stop - release) / (PERIOD / 2)) + 1)
    t = uneven_time(stop, 20000, np.concatenate([edges - edge, edges, edges + edge]))
    index = np.clip(np.floor((t - release) / PERIOD + 1e-6).astype(int), 0, len(amplitudes) - 1)
    amplitude = np.asarray(amplitudes)[index]
    ripple = square(t - release, PERIOD, 0.5, -0.5, edge) * amplitude
    signal = 0.2 + drift * (t - release)
    return t, np.where(t >= release, signal + ripple, 0.0)


# Pairs of equal periods keep the first of each pair exact, because the
# envelope of period k also reads the first half of period k + 1.
DAMPED = [10e-3, 10e-3, -2e-3, -2e-3, 0.0]


def test_ripple_envelope_square():
    t, v = ripple_wave([4e-3], drift=3.0)
    envelope = measure.ripple_envelope(t, v, PERIOD, RELEASE, 2.0e-3)
    assert [start for start, _ in envelope] == pytest.approx(RELEASE + PERIOD * np.arange(12))
    # the drift of 0.3 mV a period cancels
    assert [value for _, value in envelope] == pytest.approx([4e-3] * 12, abs=2e-5)
    t, v = ripple_wave([-4e-3])
    assert measure.ripple_envelope(t, v, PERIOD, RELEASE, 2.0e-3)[3][1] == pytest.approx(-4e-3, abs=2e-5)


@pytest.mark.parametrize("amplitudes, expected", [
    (DAMPED, 20.0),
    ([-a for a in DAMPED], 20.0),
    ([a + 1e-3 for a in DAMPED], 20.0),
    ([10e-3, 10e-3, 5e-3, 5e-3, 2e-3, 2e-3, 0.0], 0.0),
    ([10e-3, 10e-3, -2e-3, -2e-3, 0.0, 0.0, -3e-3, -3e-3, 0.0], 30.0),
    ([10e-3, 10e-3, -3e-3, -3e-3, 0.0, 0.0, -2e-3, -2e-3, 0.0], 30.0),
    # the step is taken at the envelope's peak, not at its first period
    ([5e-3, 5e-3, 10e-3, 10e-3, -2e-3, -2e-3, 0.0], 20.0),
])
def test_ripple_overshoot(amplitudes, expected):
    t, v = ripple_wave(amplitudes)
    assert measure.ripple_overshoot(t, v, PERIOD, RELEASE, skip=0) == pytest.approx(expected, abs=0.1)


def test_ripple_overshoot_drift_and_skip():
    t, v = ripple_wave([30e-3] + DAMPED, drift=3.0)
    assert measure.ripple_overshoot(t, v, PERIOD, RELEASE, skip=2) == pytest.approx(20.0, abs=0.5)
    # without the skip the first period, (3 x 30 + 10) / 4 mV, sets the step
    assert measure.ripple_overshoot(t, v, PERIOD, RELEASE, skip=0) == pytest.approx(8.0, abs=0.5)
    # half a period in, the envelope turns sign and its peak is -15 mV
    assert measure.ripple_overshoot(t, v, PERIOD, RELEASE, skip=1) == pytest.approx(100 * 2 / 15, abs=0.5)


def test_ripple_overshoot_garbled():
    t, v = ripple_wave(DAMPED)
    with pytest.raises(ValueError, match="below"):
        measure.ripple_overshoot(t, v, PERIOD, RELEASE, floor=20e-3)
    flat_t, flat_v = ripple_wave([1e-3])
    with pytest.raises(ValueError, match="below"):
        measure.ripple_overshoot(flat_t, flat_v, PERIOD, RELEASE)
    with pytest.raises(ValueError, match="outside the data"):
        measure.ripple_overshoot(t, v, PERIOD, 5e-3)
    with pytest.raises(ValueError, match="at least"):
        measure.ripple_overshoot(t, v, PERIOD, 2.6e-3, skip=0)
    with pytest.raises(ValueError, match="skip"):
        measure.ripple_overshoot(t, v, PERIOD, RELEASE, skip=-1)
    with pytest.raises(ValueError, match="settled_periods"):
        measure.ripple_overshoot(t, v, PERIOD, RELEASE, settled_periods=0)
    with pytest.raises(ValueError, match="period"):
        measure.ripple_overshoot(t, v, 0.0, RELEASE)
    with pytest.raises(ValueError, match="not finite"):
        measure.ripple_overshoot(t, np.where(t > 1e-3, math.nan, v), PERIOD, RELEASE)
    with pytest.raises(ValueError, match="has"):
        measure.ripple_overshoot(t, v[:-1], PERIOD, RELEASE)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
FREQ = np.geomspace(0.1, 1e6, 71)
ODD_SUM_9 = 1 + 1 / 9 + 1 / 25 + 1 / 49 + 1 / 81


def test_fold_noise_flat():
    density = 60e-9 * np.ones_like(FREQ)
    band = 250 - 0.5
    expected = math.sqrt(2 * (2 / math.pi) ** 2 * ODD_SUM_9 * (60e-9) ** 2 * band)
    assert measure.fold_noise(FREQ, density, 1e4, 0.5, 250) == pytest.approx(expected, rel=1e-6)
    first = math.sqrt(2 * (2 / math.pi) ** 2 * (60e-9) ** 2 * band)
    assert measure.fold_noise(FREQ, density, 1e4, 0.5, 250, harmonics=1) == pytest.approx(first, rel=1e-6)


def test_fold_noise_flicker():
    # S = K / f, so each harmonic integrates to K ln((k fc + f) / (k fc - f))
    k_flicker = 1e-12
    density = np.sqrt(k_flicker / FREQ)
    f_chop, f_low, f_high = 1e4, 0.5, 250.0
    power = 0.0
    for k in (1, 3, 5, 7, 9):
        centre = k * f_chop
        power += (2 / (k * math.pi)) ** 2 * k_flicker * (
            math.log((centre + f_high) / (centre - f_high)) - math.log((centre + f_low) / (centre - f_low)))
    rms = measure.fold_noise(FREQ, density, f_chop, f_low, f_high)
    assert rms == pytest.approx(math.sqrt(power), rel=1e-4)


def test_density_at():
    density = np.sqrt(1e-12 / FREQ)
    assert measure.density_at(FREQ, density, 3e3) == pytest.approx(math.sqrt(1e-12 / 3e3), rel=1e-9)
    assert measure.density_at(FREQ, density, 1e6) == pytest.approx(1e-9, rel=1e-9)


def test_noise_garbled():
    density = 60e-9 * np.ones_like(FREQ)
    short = FREQ[FREQ <= 5e4]
    with pytest.raises(ValueError, match="outside the density grid"):
        measure.fold_noise(short, 60e-9 * np.ones_like(short), 1e4, 0.5, 250)
    with pytest.raises(ValueError, match="outside the density grid"):
        measure.density_at(FREQ, density, 2e6)
    with pytest.raises(ValueError, match="positive"):
        measure.fold_noise(FREQ, np.zeros_like(FREQ), 1e4, 0.5, 250)
    with pytest.raises(ValueError, match="strictly rising"):
        measure.fold_noise(FREQ[::-1], density, 1e4, 0.5, 250)
    with pytest.raises(ValueError, match="empty"):
        measure.fold_noise(FREQ, density, 1e4, 250, 0.5)
    with pytest.raises(ValueError, match="below the chopper"):
        measure.fold_noise(FREQ, density, 1e4, 0.5, 2e4)
    with pytest.raises(ValueError, match="harmonics"):
        measure.fold_noise(FREQ, density, 1e4, 0.5, 250, harmonics=0)


# ----------------------------------------------------------------------------
# Loop stability
# ----------------------------------------------------------------------------
LOOP_FREQ = np.geomspace(1.0, 1e8, 561)


def two_pole(f, gain, pole1, pole2):
    s = 1j * f
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_two_poles():
    # second pole at the crossover: |T| = 1 needs A = sqrt(2) sqrt(1 + (fc / p1)^2)
    pole1, crossover = 10.0, 1e5
    gain = math.sqrt(2) * math.sqrt(1 + (crossover / pole1) ** 2)
    expected = 180 - math.degrees(math.atan(crossover / pole1)) - 45
    loop = two_pole(LOOP_FREQ, gain, pole1, crossover)
    assert measure.phase_margin(LOOP_FREQ, loop) == pytest.approx(expected, abs=0.1)
    # lowest frequency 1 Hz, a tenth of the first pole
    at_lowest = gain / math.sqrt(1 + 0.1 ** 2)
    assert measure.dc_gain_db(LOOP_FREQ, loop) == pytest.approx(20 * math.log10(at_lowest), abs=1e-6)


def test_phase_margin_past_minus_180():
    # three equal poles, crossing where each pole gives 70 degrees
    pole = 1e3
    ratio = math.tan(math.radians(70))
    gain = (1 + ratio ** 2) ** 1.5
    loop = gain / (1 + 1j * LOOP_FREQ / pole) ** 3
    assert measure.phase_margin(LOOP_FREQ, loop) == pytest.approx(-30.0, abs=0.2)


def piecewise_loop(levels_db, phases_deg):
    """Loop gain linear in log f between decades 1 Hz to 10 kHz."""
    freq = np.geomspace(1.0, 1e4, 401)
    corners = np.log10(np.geomspace(1.0, 1e4, len(levels_db)))
    level = np.interp(np.log10(freq), corners, levels_db)
    phase = np.interp(np.log10(freq), corners, phases_deg)
    return freq, 10 ** (level / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, expected", [
    ([0, -60, -60, -150, -150], 30.0),
    ([0, -150, -150, -60, -60], 30.0),
    ([0, -80, -160, -40, -40], 60.0),
])
def test_phase_margin_worst_crossing(phases, expected):
    # |T| crosses unity three times, in the middle of the last three decades
    freq, loop = piecewise_loop([40, 20, -20, 20, -20], phases)
    assert measure.phase_margin(freq, loop) == pytest.approx(expected, abs=1e-6)


def test_phase_margin_ac_coupled():
    # zero at DC with a pole at fz: the gain rises through unity near 3 Hz, then falls at fc
    fz, p1, p2, fc = 1e3, 100.0, 1e5, 3e4
    def shape(f):
        s = 1j * f
        return (s / fz) / ((1 + s / fz) * (1 + s / p1) * (1 + s / p2))
    gain = 1 / abs(shape(fc))
    expected = 270 - sum(math.degrees(math.atan(fc / corner)) for corner in (fz, p1, p2))
    loop = gain * shape(LOOP_FREQ)
    assert abs(loop[0]) < 1
    assert measure.phase_margin(LOOP_FREQ, loop) == pytest.approx(expected, abs=0.1)


def test_phase_margin_garbled():
    with pytest.raises(ValueError, match="never falls"):
        measure.phase_margin(LOOP_FREQ, two_pole(LOOP_FREQ, 0.5, 10, 1e5))
    with pytest.raises(ValueError, match="never falls"):
        measure.phase_margin(LOOP_FREQ, two_pole(LOOP_FREQ, 1e20, 10, 1e5))
    with pytest.raises(ValueError, match="positive real"):
        measure.phase_margin(LOOP_FREQ, -two_pole(LOOP_FREQ, 1e4, 10, 1e5))
    with pytest.raises(ValueError, match="strictly rising"):
        measure.phase_margin(LOOP_FREQ[::-1], two_pole(LOOP_FREQ, 1e4, 10, 1e5))
    with pytest.raises(ValueError, match="has"):
        measure.phase_margin(LOOP_FREQ, two_pole(LOOP_FREQ[1:], 1e4, 10, 1e5))
    with pytest.raises(ValueError, match="zero"):
        measure.dc_gain_db([1.0, 2.0], [0j, 1 + 0j])


def sense_high_pass(f, corner):
    s = 1j * f / corner
    return s / (1 + s)


def test_sense_margin_cancels_sense_corner():
    # integrator pole at 1 Hz, second pole at the 500 Hz crossover, sense corner at 850 Hz
    pole1, crossover, corner = 1.0, 500.0, 850.0
    gain = math.sqrt(2) * math.sqrt(1 + (crossover / pole1) ** 2)
    wanted = two_pole(LOOP_FREQ, gain, pole1, crossover)
    sense = sense_high_pass(LOOP_FREQ, corner)
    held = wanted * sense / abs(sense_high_pass(1e4, corner))
    with pytest.raises(ValueError, match="never falls"):
        measure.phase_margin(LOOP_FREQ, held)
    expected = 135 - math.degrees(math.atan(crossover / pole1))
    assert measure.sense_margin(LOOP_FREQ, held, sense, 1e4) == pytest.approx(expected, abs=0.1)
    # a sense of any constant gain leaves the loop as it is
    assert measure.sense_margin(LOOP_FREQ, wanted, 0.3 * np.ones(LOOP_FREQ.size), 1e4) == \
        pytest.approx(expected, abs=0.1)


def test_sense_margin_past_minus_90_at_lowest_frequency():
    # integrator with a pole at 5 Hz and a zero at 50 Hz: -100.2 deg at 1 Hz,
    # where only the held loop is positive real, and 90 + atan(10) - atan(100)
    # deg of margin at the 500 Hz crossover
    def shape(f):
        s = 1j * f
        return (1 + s / 50.0) / (s * (1 + s / 5.0))
    wanted = shape(LOOP_FREQ) / abs(shape(500.0))
    sense = sense_high_pass(LOOP_FREQ, 850.0)
    held = wanted * sense / abs(sense_high_pass(1e4, 850.0))
    assert wanted[0].real < 0 < held[0].real
    expected = 90 + math.degrees(math.atan(10.0) - math.atan(100.0))
    assert measure.sense_margin(LOOP_FREQ, held, sense, 1e4) == pytest.approx(expected, abs=0.1)


def test_sense_margin_between_grid_points():
    # 3 kHz lies between points of the grid, and the sense is taken there
    pole1, crossover, corner = 1.0, 500.0, 850.0
    gain = math.sqrt(2) * math.sqrt(1 + (crossover / pole1) ** 2)
    sense = sense_high_pass(LOOP_FREQ, corner)
    held = two_pole(LOOP_FREQ, gain, pole1, crossover) * sense / abs(sense_high_pass(3e3, corner))
    assert np.min(np.abs(LOOP_FREQ / 3e3 - 1)) > 0.01
    expected = 135 - math.degrees(math.atan(crossover / pole1))
    assert measure.sense_margin(LOOP_FREQ, held, sense, 3e3) == pytest.approx(expected, abs=0.1)
    # at 10 kHz the sense passes more, so the loop crosses later with less margin
    assert measure.sense_margin(LOOP_FREQ, held, sense, 1e4) < expected - 0.5


def test_sense_margin_garbled():
    sense = sense_high_pass(LOOP_FREQ, 850.0)
    loop = two_pole(LOOP_FREQ, 1e3, 1.0, 500.0) * sense
    with pytest.raises(ValueError, match="outside the density grid"):
        measure.sense_margin(LOOP_FREQ, loop, sense, 2e8)
    with pytest.raises(ValueError, match="has"):
        measure.sense_margin(LOOP_FREQ, loop, sense[1:], 1e4)
    with pytest.raises(ValueError, match="sense transfer is zero"):
        measure.sense_margin(LOOP_FREQ, loop, np.where(LOOP_FREQ < 2, 0, sense), 1e4)
    with pytest.raises(ValueError, match="f_sense must be positive"):
        measure.sense_margin(LOOP_FREQ, loop, sense, -1e4)
    with pytest.raises(ValueError, match="sense_complex is missing"):
        measure.sense_margin(LOOP_FREQ, loop, None, 1e4)
    with pytest.raises(ValueError, match="check the sense sign"):
        measure.sense_margin(LOOP_FREQ, loop, -sense, 1e4)
    with pytest.raises(ValueError, match="check the probe sign"):
        measure.sense_margin(LOOP_FREQ, -loop, sense, 1e4)


# ----------------------------------------------------------------------------
# Worst of several
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [2.0, 3.0, 1.0]])
def test_worst(values):
    assert measure.worst(values, "min") == 1.0
    assert measure.worst(values, "max") == 3.0


@pytest.mark.parametrize("values, sense, message", [
    ([], "min", "no values"),
    (None, "min", "missing"),
    ([1.0, math.nan], "max", "finite"),
    ([1.0, 2.0], "low", "sense"),
])
def test_worst_garbled(values, sense, message):
    with pytest.raises(ValueError, match=message):
        measure.worst(values, sense)


# ----------------------------------------------------------------------------
# wrdata tables
# ----------------------------------------------------------------------------
# Three rows of an ac wrdata file as ngspice 45 writes them
AC_TABLE = """\
 frequency       t               t               v(out)         
 1.00000000e+03  9.99960523e-01 -6.28293727e-03  9.99980261e-01 
 3.16227766e+03  9.99605372e-01 -1.98613356e-02  9.99802294e-01 
 1.00000000e+04  9.96067682e-01 -6.25847783e-02  9.98031905e-01 
"""


def test_read_table(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(AC_TABLE)
    table = measure.read_table(str(path))
    assert list(table) == ["frequency", "t", "v(out)"]
    assert table["frequency"] == pytest.approx([1e3, 3.16227766e3, 1e4])
    assert table["t"].dtype.kind == "c"
    assert table["t"][2] == pytest.approx(9.96067682e-01 - 6.25847783e-02j)
    assert table["v(out)"].dtype.kind == "f"
    assert table["v(out)"][1] == pytest.approx(9.99802294e-01)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time  vout \n", "no data rows"),
    (" time  vout \n 0.0 1.0\n 1.0\n", ":3: row has 1"),
    (" time  vout \n 0.0 1.0\n 1.0 2.0x\n", ":3: unparsable"),
    (" time  vout \n 0.0 1.0\n 1.0 nan\n", ":3: value that is not finite"),
    (" 0.0 1.0\n 1.0 2.0\n", "not vector names"),
    (" time  vout  time \n 0 1 2\n", "named twice"),
])
def test_read_table_garbled(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        measure.read_table(str(path))


def test_read_table_missing(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_table(str(tmp_path / "absent.txt"))


# ----------------------------------------------------------------------------
# Noise groups
# ----------------------------------------------------------------------------
GROUPS = [("input_pair", r"xota\.xmpi[pn]\."), ("pseudo_resistors", r"xcap\.xmr[pn]\."),
          ("rrl", r"xrrl\.")]


def test_noise_summary_round_trip(tmp_path):
    path = tmp_path / "summary.raw"
    write_summary(path, macro_summary())
    names, values = measure.read_noise_summary(path)
    assert names[0] == "frequency" and values[0] == 1e4
    assert names.count("onoise_n.xdut.xota.xmpip.nsg13_lv_pmos_flicker") == 2
    assert "onoise_r.xdut.xrrl.xr5.nr1_body 1/f noise" in names


@pytest.mark.parametrize("pair, pseudo", [(0.5, 0.3), (0.3, 0.5)])
def test_noise_shares(tmp_path, pair, pseudo):
    path = tmp_path / "summary.raw"
    write_summary(path, macro_summary(pair=pair, pseudo=pseudo, rrl=1 - pair - pseudo))
    shares, density = measure.noise_shares(*measure.read_noise_summary(path), GROUPS)
    assert shares["input_pair"] == pytest.approx(pair, rel=1e-9)
    assert shares["pseudo_resistors"] == pytest.approx(pseudo, rel=1e-9)
    assert shares["rrl"] == pytest.approx(1 - pair - pseudo, rel=1e-9)
    assert shares["other"] == pytest.approx(0, abs=1e-12)
    assert density == pytest.approx(60e-9)


def test_noise_shares_other_and_order(tmp_path):
    path = tmp_path / "summary.raw"
    write_summary(path, macro_summary(pair=0.4, pseudo=0.3, rrl=0.2, other=0.1))
    names, values = measure.read_noise_summary(path)
    shares, _ = measure.noise_shares(names, values, GROUPS)
    assert shares["other"] == pytest.approx(0.1)
    # the first matching group takes a device
    shares, _ = measure.noise_shares(names, values, [("all", r"xdut\."), ("rrl", r"xrrl\.")])
    assert shares["all"] == pytest.approx(0.9) and shares["rrl"] == 0


def test_noise_shares_missing_device_fails(tmp_path):
    entries = [entry for entry in macro_summary() if not entry[0].startswith("onoise_n.xdut.xcap.xmrn")]
    path = tmp_path / "summary.raw"
    write_summary(path, entries)
    with pytest.raises(ValueError, match="add up to 0.85"):
        measure.noise_shares(*measure.read_noise_summary(path), GROUPS)


def test_noise_shares_bad_input():
    with pytest.raises(ValueError, match="no onoise_spectrum"):
        measure.noise_shares(["inoise_spectrum"], [1e-9], GROUPS)
    with pytest.raises(ValueError, match="2 names but 1 values"):
        measure.noise_shares(["a", "b"], [1.0], GROUPS)
    with pytest.raises(ValueError, match="reserved"):
        measure.noise_shares(["inoise_spectrum", "onoise_spectrum"], [1e-9, 1e-8], [("other", "x")])


def test_noise_summary_garbled(tmp_path):
    path = tmp_path / "summary.raw"
    with pytest.raises(ValueError, match="no such file"):
        measure.read_noise_summary(path)
    write_summary(path, macro_summary(), points=3)
    with pytest.raises(ValueError, match="one summary point"):
        measure.read_noise_summary(path)
    write_summary(path, macro_summary(), flags="complex")
    with pytest.raises(ValueError, match="real noise plot"):
        measure.read_noise_summary(path)
    write_summary(path, macro_summary())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(ValueError, match="values for"):
        measure.read_noise_summary(path)
    lines[-3] = "\tnan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not finite"):
        measure.read_noise_summary(path)
    path.write_text("frequency inoise\n1 2\n")
    with pytest.raises(ValueError, match="not an ngspice raw file"):
        measure.read_noise_summary(path)


def test_subckt_devices(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt a X Y\nXM1 X Y VSS VSS sg13_lv_nmos w=1u\n+ l=1u\n.ends a\n"
                    ".subckt b X\nXR1 X VSS VSS rppd l=2u ; segment\n.ends b\n")
    assert measure.subckt_devices(str(path), "b") == {"xr1": (["x", "vss", "vss"], "rppd")}
    assert measure.subckt_devices(str(path), "A")["xm1"] == (["x", "y", "vss", "vss"], "sg13_lv_nmos")
    with pytest.raises(ValueError, match="no subcircuit c"):
        measure.subckt_devices(str(path), "c")
    path.write_text(".subckt a X\nXM1 X\n.ends a\n")
    with pytest.raises(ValueError, match="garbled instance line"):
        measure.subckt_devices(str(path), "a")
    path.write_text(".subckt a X\n.ends a\n")
    with pytest.raises(ValueError, match="holds no instance"):
        measure.subckt_devices(str(path), "a")
    with pytest.raises(ValueError, match="no such file"):
        measure.subckt_devices(str(tmp_path / "none.spice"), "a")
