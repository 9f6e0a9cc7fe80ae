# ----------------------------------------------------------------------------
# plots.py : generates the datasheet's PNG plots in doc/
# ----------------------------------------------------------------------------
"""Plots of a finished sign-off run, run as `python3 doc/plots.py RUN [RUN ...]`.

Each RUN is a folder that holds spec/BENCH/CORNER[_sample_N]/, as
`signoff run` writes build/signoff/riegel/ and `signoff sim` writes
build/signoff/riegel.sim.BENCH/. A bench is read from the first RUN that
holds it. The PNG files go to --out. A missing or garbled file stops the
script with a message and status 1, except the transistors' held-phase
.ac of the model bench, without which the gain plot shows the model alone
and says so.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from riegel import measure  # noqa: E402

PERIOD      = 100e-6              # s, 10 kHz chopper
CHOP_WINDOW = (1.2e-3, 2.0e-3)    # s, as the chop bench's post script
NOISE_LIMIT = 80e-9               # V/rtHz at 10 kHz
NOISE_SPOT  = 10e3                # Hz
CORNERS     = ("tt", "ss_cold", "ff_hot")
SAMPLES     = 6
TYPICAL     = "tt"
MODEL_FILE  = "model/riegel.sv"
PARAMETERS  = ("model_parameters.svh", "model_gain/model_parameters.svh")
MODEL_SWEEP = (-3, 6)             # decades of Hz, model curve

WIDTH_IN    = 9.0                 # in, 900 px at DPI
HEIGHT_IN   = 5.0
DPI         = 100

MODEL_NAMES = ("CIN", "CFB", "CP", "CPF", "CLOAD", "A0", "GM", "RPSEUDO")
PARAMETER   = re.compile(r"parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)")
DEFPARAM    = re.compile(r"^\s*defparam\s+\w+\.(\w+)\s*=\s*([-+0-9.eE]+)\s*;", re.MULTILINE)

OUTPUTS = {
    "noise":  "noise_density.png",
    "wake":   "wake_up.png",
    "ripple": "ripple.png",
    "gain":   "gain_response.png",
}


class PlotError(Exception):
    """A run folder or file that gives no plot."""


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
def bench_folder(runs, bench, corner):
    """Folder of one bench and corner in the first run that holds it."""
    for run in runs:
        folder = Path(run) / "spec" / bench / corner
        if folder.is_dir():
            return folder
    raise PlotError(f"no run folder spec/{bench}/{corner} under {', '.join(map(str, runs))}")


def table(folder, name, vectors):
    path = Path(folder) / name
    try:
        data = measure.read_table(str(path))
    except ValueError as error:
        raise PlotError(str(error)) from None
    for vector in vectors:
        if vector not in data:
            raise PlotError(f"{path}: no vector {vector} (found {', '.join(data)})")
    return [data[vector] for vector in vectors]


def real_table(folder, name, vectors):
    columns = table(folder, name, vectors)
    for vector, values in zip(vectors, columns):
        if values.dtype.kind == "c":
            raise PlotError(f"{Path(folder) / name}: vector {vector} is complex, a real one is expected")
    return columns


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def read_noise(folder):
    """Frequency and input noise density of both held phases, V/rtHz."""
    phases = {}
    for phase in (1, 2):
        name = f"noise_phase{phase}.txt"
        freq, density = real_table(folder, name, ("frequency", "inoise"))
        try:
            measure.density_at(freq, density, NOISE_SPOT)
        except ValueError as error:
            raise PlotError(f"{Path(folder) / name}: {error}") from None
        phases[phase] = (freq, density)
    return phases


def read_wake(folder):
    """Time, differential output, READY and PD of the wake bench."""
    return real_table(folder, "wake.txt", ("time", "vout", "ready", "pd"))


def wake_events(time, pd, ready):
    """PD fall and READY rise in s, both at half of PD's high level."""
    level = 0.5 * float(np.max(pd))
    if level <= 0:
        raise PlotError("PD never goes high, no logic level to judge READY by")
    try:
        t_pd_fall = measure.falling_crossing(time, pd, level)
        t_ready = None if t_pd_fall is None else measure.rising_crossing(time, ready, level, t_pd_fall)
    except ValueError as error:
        raise PlotError(f"wake.txt: {error}") from None
    if t_pd_fall is None:
        raise PlotError(f"wake.txt: PD never falls through {level:g} V")
    if t_ready is None:
        raise PlotError(f"wake.txt: READY never rises through {level:g} V after PD falls")
    return t_pd_fall, t_ready


def read_chop(folder):
    """Time and differential output of the chop bench."""
    return real_table(folder, "chop.txt", ("time", "vout"))


def sample_folders(runs, bench, corner, count):
    """Folders CORNER_sample_1 to CORNER_sample_COUNT of one bench."""
    return [bench_folder(runs, bench, f"{corner}_sample_{index}") for index in range(1, count + 1)]


def fold(time, values, period, t_start, t_stop):
    """Phases in s and the mean over whole periods at each, measure.fold."""
    try:
        return measure.fold(time, values, period, t_start, t_stop)
    except ValueError as error:
        raise PlotError(str(error)) from None


def read_ac(folder):
    """Frequency and complex closed-loop gain of the held-phase .ac."""
    freq, vout = table(folder, "held_ac.txt", ("frequency", "vout"))
    if vout.dtype.kind != "c":
        raise PlotError(f"{Path(folder) / 'held_ac.txt'}: vector vout is real, the ac result is complex")
    return freq, vout


def model_parameters(path):
    """Real parameters of the model by name, from the model bench's defparam
    file or from the defaults of model/riegel.sv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    text = path.read_text(encoding="ascii", errors="replace")
    pattern = PARAMETER if path.suffix == ".sv" else DEFPARAM
    params = {name: float(value) for name, value in pattern.findall(text)}
    missing = [name for name in MODEL_NAMES if name not in params]
    if missing:
        raise PlotError(f"{path}: no value for {', '.join(missing)}")
    for name in MODEL_NAMES:
        if not math.isfinite(params[name]) or params[name] <= 0:
            raise PlotError(f"{path}: {name} = {params[name]:g}, a positive value is expected")
    return params


def model_gain(params, freq):
    """Complex differential gain of the model's network with the clock held
    in phase 1, the charge at GP and the current at OUTP solved at each
    frequency as model/riegel.sv solves them in time.

    The pseudo-resistors run from the virtual ground GP to VCMI, so their
    high-pass corner 1 / (2 pi R Cfb) is divided by the OTA's gain A0.
    """
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    cin, cfb, cp, cpf = params["CIN"], params["CFB"], params["CP"], params["CPF"]
    gm, g_out = params["GM"], params["GM"] / params["A0"]
    a11 = s * (cin + cfb + cp) + 1 / params["RPSEUDO"]
    a12 = s * cfb
    a21 = s * cfb - gm
    a22 = s * (params["CLOAD"] + cfb + cpf) + g_out
    return (a11 * s * cpf - a21 * s * cin) / (a11 * a22 - a12 * a21)


def band_edges(freq, gain):
    """Largest gain in dB and the -3 dB frequencies below and above it."""
    freq = np.asarray(freq, dtype=float)
    level = 20 * np.log10(np.abs(gain))
    peak = int(np.argmax(level))
    edges = []
    for part, side in ((slice(peak, None, -1), "below"), (slice(peak, None), "above")):
        f, l = freq[part], level[part]
        index = np.nonzero(l < level[peak] - 3)[0]
        if index.size == 0:
            raise PlotError(f"gain does not fall 3 dB {side} its peak within the sweep")
        k = int(index[0])
        share = (level[peak] - 3 - l[k - 1]) / (l[k] - l[k - 1])
        edges.append(math.exp(math.log(f[k - 1]) + share * (math.log(f[k]) - math.log(f[k - 1]))))
    return float(level[peak]), edges[0], edges[1]


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def figure(rows=1):
    fig, axes = pyplot.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN + 1.5 * (rows - 1)), sharex=True,
                                squeeze=False)
    return fig, [row[0] for row in axes]


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    pyplot.close(fig)
    return path


def plot_noise(runs, corners, path):
    fig, (axis,) = figure()
    styles = {1: "-", 2: "--"}
    for corner in corners:
        phases = read_noise(bench_folder(runs, "noise", corner))
        color = None
        for phase, (freq, density) in phases.items():
            lines = axis.loglog(freq, density * 1e9, styles[phase], color=color,
                                label=f"{corner}, phase {phase}")
            color = lines[0].get_color()
    axis.plot([NOISE_SPOT], [NOISE_LIMIT * 1e9], "kv", markersize=9, label="limit 80 nV/rtHz at 10 kHz")
    axis.axvline(NOISE_SPOT, color="0.6", linewidth=0.8)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input noise density (nV/rtHz)")
    axis.set_title(f"Input-referred noise, held-phase .noise estimate, noise bench, {', '.join(corners)}")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, ncol=2)
    return save(fig, path)


def plot_wake(runs, path):
    time, vout, ready, pd = read_wake(bench_folder(runs, "wake", TYPICAL))
    t_pd_fall, t_ready = wake_events(time, pd, ready)
    try:
        series = measure.period_series(time, vout, PERIOD, t_pd_fall, time[-1])
    except ValueError as error:
        raise PlotError(f"wake.txt: {error}") from None
    fig, (top, bottom) = figure(rows=2)
    top.plot(time * 1e3, vout * 1e3, linewidth=0.4, color="0.55", label="differential output")
    top.plot([(start + PERIOD / 2) * 1e3 for start, _ in series], [mean * 1e3 for _, mean in series],
             "o-", markersize=2.5, linewidth=1.0, color="C0", label="period average")
    bottom.plot(time * 1e3, pd, color="C3", label="PD")
    bottom.plot(time * 1e3, ready, color="C2", label="READY")
    for axis in (top, bottom):
        axis.axvline(t_ready * 1e3, color="C2", linestyle=":", linewidth=1.0)
        axis.grid(True, linewidth=0.3)
    top.annotate(f"READY at {(t_ready - t_pd_fall) * 1e3:.3f} ms after PD falls",
                 xy=(t_ready * 1e3, 0), xytext=(6, 6), textcoords="offset points", fontsize=8)
    top.set_ylabel("Output (mV)")
    top.set_title("Wake-up at +5 mV input, step to +4 mV at 2.4 ms, wake bench, tt")
    top.legend(fontsize=8, loc="lower right")
    bottom.set_ylabel("Level (V)")
    bottom.set_xlabel("Time (ms)")
    bottom.legend(fontsize=8, loc="center right")
    return save(fig, path)


def plot_ripple(runs, samples, path):
    fig, (axis,) = figure()
    for index, folder in enumerate(sample_folders(runs, "chop", TYPICAL, samples), 1):
        time, vout = read_chop(folder)
        phase, folded = fold(time, vout, PERIOD, *CHOP_WINDOW)
        ripple = folded.max() - folded.min()
        axis.plot(phase * 1e6, folded * 1e3, linewidth=0.9,
                  label=f"sample {index}, {ripple * 1e3:.1f} mVpp")
    axis.set_xlabel("Time in the chopper period (us)")
    axis.set_ylabel("Folded output (mV)")
    axis.set_title(f"Output ripple at zero input, chop bench, {TYPICAL}, {samples} mismatch samples, "
                   f"{CHOP_WINDOW[0] * 1e3:g} to {CHOP_WINDOW[1] * 1e3:g} ms folded")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    return save(fig, path)


def plot_gain(runs, path):
    """Gain plot, and whether the transistors' curve was found."""
    fig, (axis,) = figure()
    try:
        folder = bench_folder(runs, "model", TYPICAL)
    except PlotError:
        folder = None
    transistors = folder is not None and (folder / "held_ac.txt").is_file()
    fitted = [folder / name for name in PARAMETERS if folder is not None and (folder / name).is_file()]
    params = model_parameters(fitted[0] if fitted else ROOT / MODEL_FILE)
    if transistors:
        freq, vout = read_ac(folder)
        axis.semilogx(freq, 20 * np.log10(np.abs(vout)), "o", markersize=3, color="C0",
                      label="transistors, held-phase .ac")
    freq = np.logspace(MODEL_SWEEP[0], MODEL_SWEEP[1], 20 * (MODEL_SWEEP[1] - MODEL_SWEEP[0]) + 1)
    gain = model_gain(params, freq)
    peak, f_low, f_high = band_edges(freq, gain)
    axis.semilogx(freq, 20 * np.log10(np.abs(gain)), color="C1",
                  label=f"model, {peak:.2f} dB, -3 dB at {f_low:.2g} Hz and {f_high / 1e3:.3g} kHz")
    source = "fitted by the model bench" if fitted else "defaults of model/riegel.sv"
    title = f"Closed-loop gain, clock held in phase 1, model bench, {TYPICAL}, model {source}"
    if not transistors:
        title += "\nno held-phase .ac in this run, transistor curve missing"
    axis.set_title(title, fontsize=10)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower center")
    save(fig, path)
    return transistors


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG plots of a sign-off run")
    parser.add_argument("runs", nargs="+", type=Path, help="run folders holding spec/BENCH/CORNER")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners of the noise plot")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples of the ripple plot")
    parser.add_argument("--only", nargs="+", choices=sorted(OUTPUTS), default=sorted(OUTPUTS))
    args = parser.parse_args(argv)
    if args.samples < 1:
        parser.error("--samples must be at least 1")

    args.out.mkdir(parents=True, exist_ok=True)
    try:
        for name in args.only:
            path = args.out / OUTPUTS[name]
            if name == "noise":
                plot_noise(args.runs, args.corners, path)
            elif name == "wake":
                plot_wake(args.runs, path)
            elif name == "ripple":
                plot_ripple(args.runs, args.samples, path)
            elif not plot_gain(args.runs, path):
                print(f"plots: {path.name} shows the model alone, no held_ac.txt of the model bench",
                      file=sys.stderr)
            print(f"plots: wrote {path}")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
