# ----------------------------------------------------------------------------
# post.py : bench figures from wrdata files for signoff
# ----------------------------------------------------------------------------
"""Post script of the benches, run as `python3 -m riegel.post BENCH [options]`.

It reads the deck's wrdata files from the folder named by SIGNOFF_DIR and
prints each figure as a line `name = number`. Any fault prints a message
on stderr, no figure, and exits with status 1. A figure that stands but
rests on a doubtful run is printed with a note on stderr.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

from riegel import measure

PERIOD    = 100e-6    # s, 10 kHz chopper
THRESHOLD = 0.5       # of vdd, logic level of PD and READY
F_SPOT    = 10e3      # Hz, spot noise figure
BAND      = (0.5, 250.0)
LOOPS     = ("dm", "cm", "rrl")
RUN_LOG   = "run.log"
FALLBACK  = "Transient op started"
DRIFT     = 0.1       # of gp_shift, drift across the window that is noted

# Device groups of the noise table, searched in order on the device path.
# The OTA's devices join their group by their nets (ota_groups), because
# the drawn OTA's extracted devices carry no names. Devices of no group
# count as other.
NOISE_GROUPS = (
    ("input_pair",        None),
    ("fold_sinks",        None),
    ("top_sources",       None),
    ("cascodes",          None),
    ("boosters_and_bias", None),
    ("pseudo_resistors",  r"(^|\.)xcap\.xmr[pn]\."),
    ("rrl",               r"(^|\.)xrrl\."),
    ("switches",          r"(^|\.)(xchin|xchfb)\.x[^.]+\.|(^|\.)(xpfl|xcap)\.xm\d+\."),
)
OTA_CLOCKS = {"ph1", "ph1b", "ph2", "ph2b", "hold"}
CELLS      = "cells.spice"
OTA_DEVICE = re.compile(r"(^|\.)xota\.(x[^.]+)\.")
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


def folder_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def table(name, vectors):
    path = folder_file(name)
    data = measure.read_table(path)
    for vector in vectors:
        if vector not in data:
            raise PostError(f"{path}: no vector {vector} (found {', '.join(data)})")
    return [data[vector] for vector in vectors]


def complex_phases(stem, vectors, phases):
    """Frequency and complex vectors of each phase's file STEM_PHASE.txt."""
    for phase in phases:
        name = f"{stem}_{phase}.txt"
        freq, *values = table(name, ("frequency", *vectors))
        for vector, value in zip(vectors, values):
            if value.dtype.kind != "c":
                raise PostError(f"{name}: vector {vector} is real, the ac result is complex")
        yield freq, *values


def fallbacks(name=RUN_LOG):
    """Operating points that ngspice found only by its transient fallback."""
    path = folder_file(name)
    if not os.path.isfile(path):
        raise PostError(f"{path}: no ngspice log to check the operating points")
    with open(path, encoding="ascii", errors="replace") as handle:
        return sum(line.count(FALLBACK) for line in handle)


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


CHOP_VECTORS = ("time", "vout", "gp", "gn", "vcmi")


def chop(args):
    """Offset and ripple of the output, and the larger shift of the period-averaged
    GP, GN from the period-averaged VCMI, all in the same window. The shift's
    drift is the larger change of either shift from the window's first whole
    period to its last, printed beside it with a note when it is large."""
    data = dict(zip(CHOP_VECTORS, table("chop.txt", CHOP_VECTORS)))
    for vector in CHOP_VECTORS:
        real(vector, data[vector])
    time   = data["time"]
    mean   = measure.period_average(time, data["vout"], args.period, *args.window)
    ripple = measure.folded_pp(time, data["vout"], args.period, *args.window)
    shifts, drifts = [], []
    for vector in ("gp", "gn"):
        offset = data[vector] - data["vcmi"]
        series = measure.period_series(time, offset, args.period, *args.window)
        shifts.append(abs(measure.period_average(time, offset, args.period, *args.window)))
        drifts.append(abs(series[-1][1] - series[0][1]))
    shift, drift = max(shifts), max(drifts)
    if drift > DRIFT * shift:
        print(f"post chop: GP, GN shift from VCMI still moves {drift * 1e3:.3g} mV across the window, "
              f"against {shift * 1e3:.3g} mV averaged", file=sys.stderr)
    return [("offset_uv",   abs(mean) / args.gain * 1e6),
            ("ripple_mvpp", ripple * 1e3),
            ("gp_shift_mv", shift * 1e3),
            ("gp_drift_mv", drift * 1e3)]


WAKE_VECTORS = ("time", "vout", "ready", "pd", "vin", "vpin", "iin")


def wake_run(name, args, window=None, pd_after=None):
    """Vectors of one wake file, and its wake-up time in s or the reason
    why none can be judged. The wake-up runs from the first PD fall after
    pd_after and is judged up to the end of window."""
    data = dict(zip(WAKE_VECTORS, table(name, WAKE_VECTORS)))
    for vector in WAKE_VECTORS:
        real(vector, data[vector])
    time = data["time"]
    stop = (window or args.high)[1]
    level = THRESHOLD * args.vdd
    t_pd_fall = measure.falling_crossing(time, data["pd"], level, pd_after)
    if t_pd_fall is None:
        raise PostError(f"{name}: pd never falls below {level:g} V"
                        + ("" if pd_after is None else f" after {pd_after:g} s"))
    if time[-1] < stop:
        raise PostError(f"{name}: the run ends at {time[-1]:g} s, before the wake window ends at {stop:g} s")
    awake = time <= stop
    try:
        return data, measure.wake_time(time[awake], data["vout"][awake], data["ready"][awake], args.period,
                                       t_pd_fall, args.tolerance, level, args.drift)
    except ValueError as error:
        return data, f"{name}: {error}"


def wake(args):
    """Wake-up, input impedance and range-limit figures; a wake-up that cannot
    be judged is reported and left out, so its row fails as not measured."""
    data, t_wake = wake_run("wake.txt", args, pd_after=args.pd_after)
    time, vout, vin = data["time"], data["vout"], data["vin"]
    figures = []
    if isinstance(t_wake, str):
        print(f"post wake: no wake-up time: {t_wake}", file=sys.stderr)
    else:
        figures.append(("t_wake_ms", t_wake * 1e3))
    start, stop = args.settled if args.settled else (args.high[1] - 5 * args.period, args.high[1])
    voltage = measure.period_average(time, data["vpin"], args.period, start, stop)
    current = measure.period_average(time, data["iin"], args.period, start, stop)
    if voltage * current <= 0:
        raise PostError(f"input current {current:.4g} A does not follow input voltage {voltage:.4g} V")
    figures += [("zin_mohm",    voltage / current / 1e6),
                ("glitch_mvpp", measure.folded_pp(time, vout, args.period, *args.high) * 1e3)]
    if args.low:
        out_high = measure.period_average(time, vout, args.period, *args.high)
        out_low  = measure.period_average(time, vout, args.period, *args.low)
        in_high  = measure.period_average(time, vin, args.period, *args.high)
        in_low   = measure.period_average(time, vin, args.period, *args.low)
        figures.append(("gain_range_db", measure.gain_db(out_high, out_low, in_high, in_low)))
    return figures


def wake_pair(args):
    """Wake-up from power-down and again after a PD pulse, the worst of both
    and the second alone, and the RRL's overshoot after the first release."""
    times = []
    for window, pd_after in ((args.high, None), (args.pulse, args.pulse_after)):
        data, t_wake = wake_run("wake.txt", args, window, pd_after)
        if isinstance(t_wake, str):
            raise PostError(t_wake)
        times.append(t_wake)
    figures = [("t_wake_ms",       measure.worst(times, "max") * 1e3),
               ("t_wake_pulse_ms", times[1] * 1e3)]
    try:
        figures.append(("rrl_overshoot_pct", rrl_overshoot(data, args)))
    except (PostError, ValueError) as error:
        print(f"post wake_pair: no rrl_overshoot_pct: {error}", file=sys.stderr)
    return figures


def rrl_overshoot(data, args):
    """Ripple envelope overshoot after HOLD release, which lies READY_LAG
    periods before READY, in the first wake-up up to the end of --high."""
    time = data["time"]
    level = THRESHOLD * args.vdd
    t_pd_fall = measure.falling_crossing(time, data["pd"], level)
    t_ready = None if t_pd_fall is None else measure.rising_crossing(time, data["ready"], level, t_pd_fall)
    if t_ready is None:
        raise PostError(f"READY never rises through {level:g} V after PD falls")
    t_release = t_ready - READY_LAG * args.period
    awake = time <= args.high[1]
    return measure.ripple_overshoot(time[awake], data["vout"][awake], args.period, t_release)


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


def margins(loop, args):
    """Phase margin of each phase; the RRL's with its sense transfer taken at --f-chop."""
    if loop != "rrl":
        return [measure.phase_margin(freq, loop_gain)
                for freq, loop_gain in complex_phases(f"stab_{loop}", ("t",), args.phases)]
    return [measure.sense_margin(freq, loop_gain, sense, args.f_chop)
            for freq, loop_gain, sense in complex_phases("stab_rrl", ("t", "hs"), args.phases)]


def stab(args):
    """Margins of each loop; a loop that gives none is reported and left out."""
    loops = [loop.strip() for loop in args.loops.split(",") if loop.strip()]
    unknown = sorted(set(loops) - set(LOOPS))
    if not loops or unknown:
        raise PostError(f"--loops takes names from {', '.join(LOOPS)}, got {args.loops!r}")
    figures, misses = [], []
    for loop in (loop for loop in LOOPS if loop in loops):
        try:
            figures.append((f"pm_{loop}_deg", measure.worst(margins(loop, args), "min")))
        except (PostError, ValueError) as error:
            misses.append(f"{loop}: {error}")
    if args.a0:
        gains = [measure.dc_gain_db(freq, gain)
                 for freq, gain in complex_phases("stab_a0", ("a",), args.phases)]
        figures.append(("a0_db", measure.worst(gains, "min")))
    if not figures:
        raise PostError("; ".join(misses))
    for miss in misses:
        print(f"post stab: no margin for {miss}", file=sys.stderr)
    return figures


def ota_groups(devices):
    """Noise group of each OTA instance from its nets, drawn or schematic alike."""
    # Magic may name an ELT's inner diffusion either drain or source, so
    # both ends of the channel count.
    folds, outputs, rails = {"xp", "xn"}, {"outp", "outn"}, {"vss", "vdda"}
    sink_sources = set()
    for nets, model in devices.values():
        if model == "sg13_lv_nmos" and len(nets) == 4 and nets[1] not in OTA_CLOCKS | {"gp", "gn"}:
            channel = {nets[0], nets[2]}
            if channel & folds:
                sink_sources |= channel - folds - rails
    # A drawn degeneration resistor comes in segments, so its inner nets
    # join the sink's source until they reach a transistor or a rail.
    mos_nets = {net for nets, model in devices.values() if model in ("sg13_lv_nmos", "sg13_lv_pmos")
                for net in nets}
    resistors = [set(nets) for nets, model in devices.values() if model in ("rppd", "rhigh")]
    grown = True
    while grown:
        grown = False
        for nets in resistors:
            if nets & sink_sources and not nets - rails <= sink_sources:
                added = nets - rails - sink_sources - mos_nets
                grown = grown or bool(added)
                sink_sources |= added
    groups = {}
    for name, (nets, model) in devices.items():
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            if len(nets) != 4:
                raise PostError(f"OTA device {name} has {len(nets)} nets, four are expected")
            channel, gate = {nets[0], nets[2]}, nets[1]
            if gate in OTA_CLOCKS:
                group = "switches"
            elif gate in ("gp", "gn"):
                group = "input_pair"
            elif gate == "vctrl":
                group = "top_sources"
            elif channel & folds:
                group = "fold_sinks"
            elif channel & outputs:
                group = "cascodes"
            else:
                group = "boosters_and_bias"
        else:
            group = "fold_sinks" if sink_sources & set(nets) else "boosters_and_bias"
        groups[name] = group
    return groups


def noise_groups(path):
    """NOISE_GROUPS with the OTA's instances of cells.spice filled in, and those names."""
    try:
        devices = measure.subckt_devices(path, "ota")
    except ValueError as error:
        raise PostError(str(error)) from None
    members = {}
    for name, group in ota_groups(devices).items():
        members.setdefault(group, []).append(name)
    patterns = []
    for group, fixed in NOISE_GROUPS:
        parts = [fixed] if fixed else []
        if group in members:
            names = "|".join(sorted(map(re.escape, members[group])))
            parts.append(rf"(^|\.)xota\.({names})\.")
        patterns.append((group, "|".join(parts) or r"(?!)"))
    return patterns, set(devices)


def noise(args):
    """Spot and folded noise, worst phase; group shares of the phase with the worst spot."""
    spots, sums, groups = [], [], []
    groups_of_cells, ota_names = noise_groups(folder_file(CELLS))
    for phase in args.phases:
        freq, inoise = table(f"noise_{phase}.txt", ("frequency", "inoise"))
        inoise = real("inoise", inoise)
        spots.append(measure.density_at(freq, inoise, F_SPOT))
        sums.append(measure.fold_noise(freq, inoise, args.f_chop, *args.band))
        path = folder_file(f"noise_groups_{phase}.raw")
        names, values = measure.read_noise_summary(path)
        strangers = sorted({match.group(2) for match in map(OTA_DEVICE.search, names)
                            if match and match.group(2) not in ota_names})
        if strangers:
            raise PostError(f"{path}: OTA devices {', '.join(strangers)} are not in {CELLS}")
        shares, density = measure.noise_shares(names, values, groups_of_cells)
        if abs(density / spots[-1] - 1) > 0.01:
            raise PostError(f"{path}: {density * 1e9:.4g} nV/rtHz at 10 kHz against "
                            f"{spots[-1] * 1e9:.4g} from the sweep, not the same operating point")
        groups.append(shares)
    worst = spots.index(measure.worst(spots, "max"))
    count = fallbacks()
    if count:
        print(f"post noise: {count} operating points were found only by ngspice's transient "
              "fallback and may be unsettled; the figures rest on them", file=sys.stderr)
    figures = [("vn_10k",       spots[worst] * 1e9),
               ("vn_int_uvrms", measure.worst(sums, "max") * 1e6)]
    figures += [(f"share_{group}_pct", share * 100) for group, share in groups[worst].items()]
    figures.append(("op_fallbacks", count))
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def wake_arguments(command):
    command.add_argument("--high", type=window, required=True,
                         help="T0:T1 at the range limit, s; wake-up is judged up to T1")
    command.add_argument("--vdd", type=positive, default=supply(), required=supply() is None,
                         help="supply, V (default SIGNOFF_VDD)")
    command.add_argument("--period", type=positive, default=PERIOD, help="chopper period, s")
    command.add_argument("--tolerance", type=positive, default=1e-3, help="settling band, V")
    command.add_argument("--drift", type=positive, default=1e-4,
                         help="largest move of the output over its last five periods, V")


def parser():
    top = argparse.ArgumentParser(prog="python3 -m riegel.post",
                                  description="bench figures from wrdata files in $SIGNOFF_DIR")
    benches = top.add_subparsers(dest="bench", required=True)

    command = benches.add_parser("gain", help="gain.txt: time, vin, vout")
    command.add_argument("--high", type=window, required=True, help="T0:T1 of the high input, s")
    command.add_argument("--low", type=window, required=True, help="T0:T1 of the low input, s")
    command.add_argument("--period", type=positive, default=PERIOD, help="chopper period, s")
    command.set_defaults(run=gain)

    command = benches.add_parser("chop", help="chop.txt: time, vout, gp, gn, vcmi")
    command.add_argument("--window", type=window, required=True, help="T0:T1, s")
    command.add_argument("--period", type=positive, default=PERIOD, help="chopper period, s")
    command.add_argument("--gain", type=positive, default=40.0, help="linear gain")
    command.set_defaults(run=chop)

    command = benches.add_parser("wake", help="wake.txt: time, vout, ready, pd, vin, vpin, iin")
    wake_arguments(command)
    command.add_argument("--low", type=window, help="T0:T1 after the step down, s (gain_range_db)")
    command.add_argument("--pd-after", type=float, help="judge the first PD fall after this time, s")
    command.add_argument("--settled", type=window,
                         help="T0:T1 of the input impedance, s (default the last 5 periods of --high)")
    command.set_defaults(run=wake)

    command = benches.add_parser("wake_pair", help="wake.txt with a second wake-up after a PD pulse")
    wake_arguments(command)
    command.add_argument("--pulse", type=window, required=True,
                         help="T0:T1 of the second wake-up, s; judged up to T1")
    command.add_argument("--pulse-after", type=float, required=True,
                         help="the second wake-up runs from the first PD fall after this time, s")
    command.set_defaults(run=wake_pair)

    command = benches.add_parser("stab", help="stab_LOOP_PHASE.txt: frequency, complex t (rrl also hs)")
    command.add_argument("--loops", default=",".join(LOOPS), help="comma list of dm, cm, rrl")
    command.add_argument("--phases", type=lambda text: text.split(","), default=["phase1", "phase2"],
                         help="comma list of file suffixes, worst taken")
    command.add_argument("--f-chop", type=positive, default=10e3,
                         help="chopper frequency, Hz, at which the RRL's sense transfer hs is taken")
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

    command = benches.add_parser("noise", help="noise_PHASE.txt: frequency, inoise; noise_groups_PHASE.raw; run.log")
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
