# ----------------------------------------------------------------------------
# post.py : bench figures from wrdata files for signoff
# ----------------------------------------------------------------------------
"""Post script of the benches, run as `python3 -m riegel.post BENCH [options]`.

It reads the deck's wrdata files from the folder named by SIGNOFF_DIR and
prints each figure as a line `name = number`. Any fault prints a message
on stderr, no figure, and exits with status 1.
"""

import argparse
import math
import os
import sys

import numpy as np

from riegel import measure

PERIOD    = 100e-6    # s, 10 kHz chopper
THRESHOLD = 0.5       # of vdd, logic level of PD and READY
F_SPOT    = 10e3      # Hz, spot noise figure
BAND      = (0.5, 250.0)
LOOPS     = ("dm", "cm", "rrl")
READY_LAG = 2         # periods from HOLD release to READY, N_READY of the sequencer


class PostError(Exception):
    """A bench run that gives no figure."""


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def window(text):
    try:
        start, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected START:STOP, got {text!r}") from None
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise argparse.ArgumentTypeError(f"{text!r} must rise from START to STOP")
    return start, stop


def events(text):
    pairs = [window(part) for part in text.split(",")]
    if not pairs:
        raise argparse.ArgumentTypeError("no event")
    return pairs


def supply():
    try:
        return positive(os.environ["SIGNOFF_VDD"])
    except (KeyError, argparse.ArgumentTypeError):
        return None


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"must be positive: {text!r}")
    return value


def table(name, vectors):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    path = os.path.join(folder, name)
    data = measure.read_table(path)
    for vector in vectors:
        if vector not in data:
            raise PostError(f"{path}: no vector {vector} (found {', '.join(data)})")
    return [data[vector] for vector in vectors]


def complex_phases(stem, vector, phases):
    """Frequency and complex vector of each phase's file STEM_PHASE.txt."""
    for phase in phases:
        name = f"{stem}_{phase}.txt"
        freq, values = table(name, ("frequency", vector))
        if values.dtype.kind != "c":
            raise PostError(f"{name}: vector {vector} is real, the ac result is complex")
        yield freq, values


def real(name, values):
    if values.dtype.kind == "c":
        raise PostError(f"vector {name} is complex, a real one is expected")
    return values


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def gain(args):
    time, vin, vout = table("gain.txt", ("time", "vin", "vout"))
    vin, vout = real("vin", vin), real("vout", vout)
    out_high = measure.period_average(time, vout, args.period, *args.high)
    out_low  = measure.period_average(time, vout, args.period, *args.low)
    in_high  = measure.period_average(time, vin, args.period, *args.high)
    in_low   = measure.period_average(time, vin, args.period, *args.low)
    return [("gain_db",      measure.gain_db(out_high, out_low, in_high, in_low)),
            ("vout_high_mv", out_high * 1e3),
            ("vout_low_mv",  out_low * 1e3)]


def chop(args):
    time, vout = table("chop.txt", ("time", "vout"))
    vout   = real("vout", vout)
    mean   = measure.period_average(time, vout, args.period, *args.window)
    ripple = measure.folded_pp(time, vout, args.period, *args.window)
    return [("offset_uv",   abs(mean) / args.gain * 1e6),
            ("ripple_mvpp", ripple * 1e3)]


def wake(args):
    time, vout, ready, pd, vpin, iin = table("wake.txt", ("time", "vout", "ready", "pd", "vpin", "iin"))
    level = THRESHOLD * args.vdd
    t_pd_fall = measure.falling_crossing(time, real("pd", pd), level)
    if t_pd_fall is None:
        raise PostError(f"pd never falls below {level:g} V")
    t_wake = measure.wake_time(time, real("vout", vout), real("ready", ready), args.period,
                               t_pd_fall, args.tolerance, level)
    start, stop = args.settled if args.settled else (time[-1] - 5 * args.period, time[-1])
    voltage = measure.period_average(time, real("vpin", vpin), args.period, start, stop)
    current = measure.period_average(time, real("iin", iin), args.period, start, stop)
    if voltage * current <= 0:
        raise PostError(f"input current {current:.4g} A does not follow input voltage {voltage:.4g} V")
    return [("t_wake_ms", t_wake * 1e3),
            ("zin_mohm",  voltage / current / 1e6)]


def rrl_overshoot(args):
    """Ripple envelope overshoot after HOLD release, which lies READY_LAG periods before READY."""
    time, vout, ready, pd = table("wake.txt", ("time", "vout", "ready", "pd"))
    level = THRESHOLD * args.vdd
    t_pd_fall = measure.falling_crossing(time, real("pd", pd), level)
    t_ready = None if t_pd_fall is None else measure.rising_crossing(time, real("ready", ready), level, t_pd_fall)
    if t_ready is None:
        raise PostError(f"READY never rises through {level:g} V after PD falls")
    t_release = t_ready - READY_LAG * args.period
    return [("rrl_overshoot_pct",
             measure.ripple_overshoot(time, real("vout", vout), args.period, t_release))]


def wake_and_rrl(args):
    """Wake figures, then the RRL overshoot, which is reported and left out if it gives none."""
    figures = wake(args)
    try:
        figures += rrl_overshoot(args)
    except (PostError, ValueError) as error:
        print(f"post wake: no rrl_overshoot_pct: {error}", file=sys.stderr)
    return figures


def start(args):
    time, vcmi, bias_ok = table("start.txt", ("time", "vcmi", "bias_ok"))
    vcmi, bias_ok = real("vcmi", vcmi), real("bias_ok", bias_ok)
    level = THRESHOLD * args.vdd
    worst = 0.0
    for event, settled in args.events:
        final = float(np.interp(settled, time, vcmi))
        if final <= 0:
            raise PostError(f"vcmi is {final:.4g} V at {settled:g} s, the reference is off")
        if float(np.interp(settled, time, bias_ok)) < level:
            raise PostError(f"BIAS_OK is low at {settled:g} s")
        inside = (time >= event) & (time <= settled)
        outside = time[inside][abs(vcmi[inside] - final) > args.band * final]
        t_start = (outside[-1] if outside.size else event) - event
        worst = max(worst, t_start)
    return [("t_start_us", worst * 1e6)]


def stab(args):
    """Margins of each loop; a loop that gives none is reported and left out."""
    loops = [loop.strip() for loop in args.loops.split(",") if loop.strip()]
    unknown = sorted(set(loops) - set(LOOPS))
    if not loops or unknown:
        raise PostError(f"--loops takes names from {', '.join(LOOPS)}, got {args.loops!r}")
    figures, misses = [], []
    for loop in (loop for loop in LOOPS if loop in loops):
        try:
            margins = [measure.phase_margin(freq, loop_gain)
                       for freq, loop_gain in complex_phases(f"stab_{loop}", "t", args.phases)]
            figures.append((f"pm_{loop}_deg", measure.worst(margins, "min")))
        except (PostError, ValueError) as error:
            misses.append(f"{loop}: {error}")
    if args.a0:
        gains = [measure.dc_gain_db(freq, gain) for freq, gain in complex_phases("stab_a0", "a", args.phases)]
        figures.append(("a0_db", measure.worst(gains, "min")))
    if not figures:
        raise PostError("; ".join(misses))
    for miss in misses:
        print(f"post stab: no margin for {miss}", file=sys.stderr)
    return figures


def noise(args):
    spots, sums = [], []
    for phase in args.phases:
        freq, inoise = table(f"noise_{phase}.txt", ("frequency", "inoise"))
        inoise = real("inoise", inoise)
        spots.append(measure.density_at(freq, inoise, F_SPOT))
        sums.append(measure.fold_noise(freq, inoise, args.f_chop, *args.band))
    return [("vn_10k",       measure.worst(spots, "max") * 1e9),
            ("vn_int_uvrms", measure.worst(sums, "max") * 1e6)]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def parser():
    top = argparse.ArgumentParser(prog="python3 -m riegel.post",
                                  description="bench figures from wrdata files in $SIGNOFF_DIR")
    benches = top.add_subparsers(dest="bench", required=True)

    command = benches.add_parser("gain", help="gain.txt: time, vin, vout")
    command.add_argument("--high", type=window, required=True, help="T0:T1 of the high input, s")
    command.add_argument("--low", type=window, required=True, help="T0:T1 of the low input, s")
    command.add_argument("--period", type=positive, default=PERIOD, help="chopper period, s")
    command.set_defaults(run=gain)

    command = benches.add_parser("chop", help="chop.txt: time, vout")
    command.add_argument("--window", type=window, required=True, help="T0:T1, s")
    command.add_argument("--period", type=positive, default=PERIOD, help="chopper period, s")
    command.add_argument("--gain", type=positive, default=40.0, help="linear gain")
    command.set_defaults(run=chop)

    command = benches.add_parser("wake", help="wake.txt: time, vout, ready, pd, vpin, iin")
    command.add_argument("--vdd", type=positive, default=supply(), required=supply() is None,
                         help="supply, V (default SIGNOFF_VDD)")
    command.add_argument("--settled", type=window, help="T0:T1 of the input impedance, s (default last 5 periods)")
    command.add_argument("--period", type=positive, default=PERIOD, help="chopper period, s")
    command.add_argument("--tolerance", type=positive, default=1e-3, help="settling band, V")
    command.set_defaults(run=wake_and_rrl)

    command = benches.add_parser("stab", help="stab_LOOP_PHASE.txt: frequency, complex t")
    command.add_argument("--loops", default=",".join(LOOPS), help="comma list of dm, cm, rrl")
    command.add_argument("--phases", type=lambda text: text.split(","), default=["phase1", "phase2"],
                         help="comma list of file suffixes, worst taken")
    command.add_argument("--a0", action="store_true",
                         help="also stab_a0_PHASE.txt: frequency, complex a (OTA gain)")
    command.set_defaults(run=stab)

    command = benches.add_parser("start", help="start.txt: time, vcmi, bias_ok")
    command.add_argument("--events", type=events, required=True,
                         help="EVENT:SETTLED,... times of each start and of its settled value, s")
    command.add_argument("--vdd", type=positive, default=supply(), required=supply() is None,
                         help="supply, V (default SIGNOFF_VDD)")
    command.add_argument("--band", type=positive, default=0.01, help="settling band, share of final")
    command.set_defaults(run=start)

    command = benches.add_parser("noise", help="noise_PHASE.txt: frequency, inoise")
    command.add_argument("--phases", type=lambda text: text.split(","), default=["phase1", "phase2"],
                         help="comma list of file suffixes, worst taken")
    command.add_argument("--f-chop", type=positive, default=10e3, help="chopper frequency, Hz")
    command.add_argument("--band", type=window, default=BAND, help="F0:F1 of the integral, Hz")
    command.set_defaults(run=noise)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = args.run(args)
    except (PostError, ValueError) as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"post {args.bench}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
