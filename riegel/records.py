# ----------------------------------------------------------------------------
# records.py : long model records, THD, spectrum and ECG
# ----------------------------------------------------------------------------
"""Records of the real-number model too long for CI, run as
`python3 -m riegel.records RECORD --folder DIR`.

Each record runs model/model_tb.sv with the model's defaults, the fit of
the typical corner, writes one line a chopper period and prints its
figures as lines `name = number`. Any fault prints a message on stderr,
no figure, and exits with status 1.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from riegel import measure, model

PERIOD      = model.PERIOD
SETTLE      = 0.5          # s, high-pass settling before a window, 2 time constants
BAND        = (0.5, 250.0)
SEGMENT     = 4.0          # s, spectrum segment, 0.25 Hz resolution
HARMONICS   = 5
# Coarser steps lower the model's gain, 0.09 dB at 2 us and 0.26 dB at 5 us,
# so the long record refers its noise to the gain at its own step.
LONG_STEP   = 5e-6         # s, model step of the 60 s record
ECG_STEP    = 2e-6         # s, model step of the ECG record
ECG_SOURCE  = model.ROOT / "tests" / "cases" / "ecg.txt"


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def _uniform(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size != v.size or t.size < 8:
        raise ValueError("time and value must be one-dimensional, of equal length, at least 8 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("record holds a value that is not finite")
    step = np.diff(t)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise ValueError("samples are not evenly spaced in rising time")
    return t, v, float(step.mean())


def harmonics(t, v, frequency, t_start, t_stop, count=HARMONICS):
    """Amplitudes of the tone and its harmonics 2 to count over whole cycles
    of [t_start, t_stop], fitted with a cubic baseline."""
    t, v, _ = _uniform(t, v)
    if frequency <= 0 or count < 2:
        raise ValueError("frequency must be positive and count at least 2")
    cycles = math.floor((t_stop - t_start) * frequency + 1e-9)
    if cycles < 1:
        raise ValueError(f"window holds no whole cycle of {frequency:g} Hz")
    inside = (t >= t_start) & (t < t_start + cycles / frequency)
    if inside.sum() < 4 * count + 4:
        raise ValueError("too few samples in the window")
    t, v = t[inside], v[inside]
    x = (t - t.mean()) / (t[-1] - t[0])
    columns = [np.ones_like(t), x, x * x, x * x * x]
    for k in range(1, count + 1):
        w = 2 * math.pi * k * frequency
        columns += [np.sin(w * t), np.cos(w * t)]
    solution, *_ = np.linalg.lstsq(np.stack(columns, axis=1), v, rcond=None)
    pairs = solution[4:].reshape(count, 2)
    return np.hypot(pairs[:, 0], pairs[:, 1])


def thd_pct(amplitudes):
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size < 2 or not amplitudes[0] > 0:
        raise ValueError("THD needs the tone and at least one harmonic")
    return 100 * math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0]


def spectrum(t, v, segment=SEGMENT):
    """One-sided density in V/rtHz by Welch's method, Hann window, half overlap."""
    t, v, step = _uniform(t, v)
    length = int(round(segment / step))
    if length < 8 or length > v.size:
        raise ValueError(f"record of {v.size * step:g} s is shorter than a segment of {segment:g} s")
    window = np.hanning(length)
    starts = range(0, v.size - length + 1, length // 2)
    power = np.zeros(length // 2 + 1)
    for count, start in enumerate(starts, 1):
        piece = v[start:start + length]
        piece = (piece - piece.mean()) * window
        power += np.abs(np.fft.rfft(piece)) ** 2
    power *= 2 * step / (np.sum(window ** 2) * count)
    power[0] /= 2
    freq = np.fft.rfftfreq(length, step)
    return freq, np.sqrt(power)


def band_rms(freq, density, f_low, f_high):
    """Root of the density's power from f_low to f_high."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    inside = (freq >= f_low) & (freq <= f_high)
    if inside.sum() < 2:
        raise ValueError(f"fewer than two spectrum points in {f_low:g} to {f_high:g} Hz")
    power = density[inside] ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(freq[inside]))))


def held_estimate(white, corner, f_chop=10e3):
    """Baseband noise in the band that the chopper folds from the model's
    held density W^2 (1 + fc / f), as the noise bench estimates it."""
    freq = np.logspace(0, 6, 6001)
    density = white * np.sqrt(1 + corner / freq)
    return measure.fold_noise(freq, density, f_chop, *BAND)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(folder, name, case, stop, amplitude=None, frequency=None, step=None, source=None, noise=True):
    """Runs the model with its defaults and returns the averaged record."""
    params = {} if noise else {"NOISE_WHITE": 0.0}
    bench = {} if step is None else {"STEP": step}
    extra = []
    if frequency is not None:
        extra.append(f"+frequency={frequency:.9g}")
    if source is not None:
        if not Path(source).is_file():
            raise model.ModelError(f"{source}: no such source file")
        extra.append(f"+source={source}")
    record = model.run_model(folder, name, case, params, bench, stop, amplitude, extra + ["+average=1"])
    data = measure.read_table(str(record))
    for vector in ("time", "vin", "vout"):
        if vector not in data:
            raise model.ModelError(f"{record}: no vector {vector}")
    if data["time"][-1] < stop - PERIOD:
        raise model.ModelError(f"{record}: the run ends at {data['time'][-1]:g} s, before {stop:g} s")
    return data


def sine(args):
    figures = []
    stop = SETTLE + 2 / args.frequency
    for label, amplitude in (("1mv", 1e-3), ("5mv", 5e-3)):
        data = run(args.folder, f"sine_{label}", "sine", stop, amplitude, args.frequency, noise=False)
        amplitudes = harmonics(data["time"], data["vout"], args.frequency, SETTLE, stop)
        figures += [(f"gain_{label}_db", 20 * math.log10(amplitudes[0] / amplitude)),
                    (f"thd_{label}_pct", thd_pct(amplitudes))]
    return figures


def step_gain(folder, step):
    """Gain of the +1 mV, -1 mV steps at a model step, from period means."""
    data = run(folder, f"gain_{step * 1e9:.0f}ns", "gain", model.GAIN_STOP, step=step, noise=False)
    t = data["time"]
    high = (t > model.HIGH[0]) & (t < model.HIGH[1])
    low = (t > model.LOW[0]) & (t < model.LOW[1])
    if high.sum() < 2 or low.sum() < 2:
        raise model.ModelError("gain record holds too few periods")
    return (data["vout"][high].mean() - data["vout"][low].mean()) / (data["vin"][high].mean() - data["vin"][low].mean())


def long(args):
    gain = step_gain(args.folder, LONG_STEP)
    data = run(args.folder, "long", "sine", args.stop, 0.0, 10.0, step=LONG_STEP)
    settled = data["time"] >= SETTLE
    freq, density = spectrum(data["time"][settled], data["vout"][settled])
    path = Path(args.folder) / "long_spectrum.txt"
    with open(path, "w", encoding="ascii") as handle:
        handle.write("frequency vout_density vin_density\n")
        for f, d in zip(freq, density):
            handle.write(f"{f:.6g} {d:.6g} {d / gain:.6g}\n")
    return [("vn_int_model_uvrms",     band_rms(freq, density, *BAND) / gain * 1e6),
            ("vn_int_estimate_uvrms",  held_estimate(args.white, args.corner) * 1e6),
            ("vn_10hz_model_nv",       float(np.interp(10.0, freq, density)) / gain * 1e9),
            ("gain_long_step_db",      20 * math.log10(gain))]


def ecg(args):
    source_time, source_value = np.loadtxt(args.source, unpack=True)
    stop = float(source_time[-1])
    data = run(args.folder, "ecg", "file", stop, step=ECG_STEP, source=args.source)
    path = Path(args.folder) / "ecg_output.txt"
    np.savetxt(path, np.stack([data["time"], data["vin"], data["vout"]], axis=1),
               header="time vin vout", comments="", fmt="%.9e")
    settled = data["time"] >= args.settled
    vout = data["vout"][settled]
    vin = data["vin"][settled]
    # R-wave height above the median of the settled output, input side alike
    return [("r_wave_out_mv",  (vout.max() - np.median(vout)) * 1e3),
            ("r_wave_in_mv",   (vin.max() - np.median(vin)) * 1e3),
            ("vout_peak_mv",   np.abs(data["vout"]).max() * 1e3)]


def parser():
    top = argparse.ArgumentParser(prog="python3 -m riegel.records", description=__doc__.splitlines()[0])
    records = top.add_subparsers(dest="record", required=True)
    command = records.add_parser("sine", help="sine at 1 mV and at the 5 mV range limit, gain and THD")
    command.add_argument("--frequency", type=float, default=10.0, help="Hz")
    command.set_defaults(run=sine)
    command = records.add_parser("long", help="record without input, spectrum and integrated noise")
    command.add_argument("--stop", type=float, default=60.0, help="s")
    command.add_argument("--white", type=float, default=36.50e-9, help="held white level, V/rtHz")
    command.add_argument("--corner", type=float, default=14.34e3, help="held 1/f corner, Hz")
    command.set_defaults(run=long)
    command = records.add_parser("ecg", help="synthetic ECG from tests/cases/ecg.txt")
    command.add_argument("--source", default=str(ECG_SOURCE), help="t and vin in two columns")
    command.add_argument("--settled", type=float, default=1.5, help="s, start of the judged part")
    command.set_defaults(run=ecg)
    for command in records.choices.values():
        command.add_argument("--folder", required=True, help="run folder")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    Path(args.folder).mkdir(parents=True, exist_ok=True)
    try:
        figures = args.run(args)
    except (model.ModelError, ValueError, OSError) as error:
        print(f"records {args.record}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"records {args.record}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
