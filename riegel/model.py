# ----------------------------------------------------------------------------
# model.py : model bench, block runs, fit and model runs
# ----------------------------------------------------------------------------
"""Command of the model bench, run as `python3 -m riegel.model`.

It simulates blocks of the macro at the corner that signoff names, fits the
parameters of the real-number model model/riegel.sv, runs the model in
Icarus and prints its figures as lines `name = number`. At the typical
corner it also simulates the transistors' gain. Any fault prints a message
on stderr, no figure, and exits with status 1.
"""

import math
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from riegel import measure
from riegel.spice import SpiceError, environment, ngspice, write_deck
from riegel.transient import run_transient

ROOT    = Path(__file__).resolve().parent.parent
PERIOD  = 100e-6            # s, 10 kHz chopper
HIGH    = (1.0e-3, 1.4e-3)  # s, +1 mV window, as the gain bench
LOW     = (1.7e-3, 2.1e-3)  # s, -1 mV window
GAIN_STOP = 2.1e-3          # s, end of both gain runs
# The model's gain rises by about 0.03 dB from a step of 0.5 us to its
# limit, so the gain runs at two finer steps and must agree to CONVERGED.
GAIN_STEPS = (0.25e-6, 0.125e-6)
CONVERGED  = 0.01           # dB
TYPICAL = "tt"

# common-mode rejection at 50 Hz
MAINS          = 50.0       # Hz
MAINS_FROM     = 20e-3      # s, start of the fitted window
MAINS_CYCLES   = 2
MAINS_STOP     = MAINS_FROM + MAINS_CYCLES / MAINS
DM_AMPLITUDE   = 1e-3       # V, differential 50 Hz input
CM_AMPLITUDE   = 10e-3      # V, common-mode 50 Hz input
ELECTRODE_MISMATCH = 0.2    # P against N, on R and C alike
MISMATCH_SIGMAS    = 3.0    # capacitor spread, P against N

# fit ranges
# The held noise falls faster than 1/f below a few kHz, but only the band
# around the odd chopper harmonics reaches the chopped baseband.
NOISE_BAND   = (5e3, 100e3)     # Hz, white plus 1/f
# The pseudo-resistors' channel is distributed, so their admittance is R
# at the high-pass corner and adds capacitance below a few kHz. Cp is
# taken at the chopper frequency and R near the corner.
CP_F         = 10e3             # Hz, capacitance at GP
RPSEUDO_F    = 1.0              # Hz, resistance at GP
OPEN_LOOP_F  = 1.0              # Hz, OTA gain in the loop
LOAD_BAND    = (1e5, 3e6)       # Hz, output load from the output impedance

# Blocks of the whole macro, leaf cells as signoff lists them
CELLS = ["chop_in", "capnet", "chop_fb", "pfl", "ota", "cmfb", "rrl", "bias", "power", "clkgen", "seq"]

MODEL_SOURCES = ["model/riegel.sv", "model/electrode.sv", "model/model_tb.sv", "rtl/seq.sv"]
PARAMETER_FILE = "model_parameters.svh"
FALLBACK = "Transient op started"


class ModelError(SpiceError):
    """A run or a fit that gives no figure."""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
class Clock:
    """Wall and CPU seconds of each part, children included."""

    def __init__(self):
        self.parts = []

    def run(self, name, function, *args):
        wall = time.monotonic()
        own = time.process_time()
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = function(*args)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (time.process_time() - own + after.ru_utime - children.ru_utime
               + after.ru_stime - children.ru_stime)
        self.parts.append((name, time.monotonic() - wall, cpu))
        return result

    def write(self, path):
        with open(path, "w", encoding="ascii") as handle:
            handle.write("part wall_s cpu_s\n")
            for name, wall, cpu in self.parts:
                handle.write(f"{name} {wall:.1f} {cpu:.1f}\n")


def printed(text, names, source):
    """Values of `name = number` lines that ngspice's print wrote."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise ModelError(f"{source}: no value of {name}")
        try:
            value = float(found[-1])
        except ValueError:
            raise ModelError(f"{source}: {name} = {found[-1]!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{source}: {name} is not finite")
        values[name] = value
    return values


def table(folder, name, vectors):
    path = Path(folder) / name
    data = measure.read_table(str(path))
    for vector in vectors:
        if vector not in data:
            raise ModelError(f"{path}: no vector {vector} (found {', '.join(data)})")
    return [data[vector] for vector in vectors]


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
def _at(freq, values, f):
    """Complex value of a sweep at f, interpolated in log frequency."""
    freq = np.asarray(freq, dtype=float)
    if not (freq[0] <= f <= freq[-1]):
        raise ValueError(f"{f:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    x = np.log(freq)
    return complex(np.interp(math.log(f), x, np.real(values)) + 1j * np.interp(math.log(f), x, np.imag(values)))


def capacitances(values):
    """Model capacitances from the capnet deck's printed values."""
    for name in ("c_in", "c_fb", "c_ap", "c_gp", "c_inp", "c_pf"):
        if name not in values:
            raise ValueError(f"capacitance {name} is missing")
        if not values[name] > 0:
            raise ValueError(f"capacitance {name} = {values[name]:g} F, a positive value is expected")
    result = {"CIN":        values["c_in"],
              "CFB":        values["c_fb"],
              "CPF":        values["c_pf"],
              "CBOTTOM":    values["c_ap"] - values["c_in"],
              "CWIRE":      values["c_inp"] - values["c_pf"],
              "CP_CAPNET":  values["c_gp"] - values["c_in"] - values["c_fb"]}
    for name, value in result.items():
        if not value > 0:
            raise ValueError(f"{name} comes out at {value:g} F, the capacitances are not consistent")
    return result


def input_node(freq, vg, va, vf, cin, cfb, f):
    """Parasitic capacitance and resistance at GP from the charge balance of
    the input node in the closed loop: the currents through Cin and Cfb flow
    into Cp and the pseudo-resistor, I = vg (1/R + j w Cp)."""
    w = 2 * math.pi * f
    vg, va, vf = (_at(freq, values, f) for values in (vg, va, vf))
    if vg == 0:
        raise ValueError("GP does not move")
    admittance = 1j * w * (cin * (va - vg) + cfb * (vf - vg)) / vg
    if admittance.real <= 0 or admittance.imag <= 0:
        raise ValueError(f"input-node admittance {admittance:.4g} S is not a resistor and a capacitor")
    return admittance.imag / w, 1 / admittance.real


def open_loop_gain(freq, vout, vg, f):
    """Magnitude of the OTA's gain inside the loop at f."""
    ratio = _at(freq, vout, f) / _at(freq, vg, f)
    return abs(ratio)


def output_load(freq, vout, band):
    """Capacitance on each output from the differential output impedance
    for 1 A, mean over the band, where Z = 2 / (j w C)."""
    freq = np.asarray(freq, dtype=float)
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 2:
        raise ValueError(f"fewer than two points in {band[0]:g} to {band[1]:g} Hz")
    admittance = 1 / np.asarray(vout)[inside]
    load = 2 * admittance.imag / (2 * math.pi * freq[inside])
    if np.any(load <= 0):
        raise ValueError("output admittance is not capacitive in the band")
    return float(np.mean(load))


def noise_fit(freq, density, f_low, f_high):
    """White level and 1/f corner of S = W^2 (1 + fc / f), least squares in
    relative error over f_low to f_high; density in V/rtHz."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (freq >= f_low) & (freq <= f_high)
    if inside.sum() < 3:
        raise ValueError(f"fewer than three noise points in {f_low:g} to {f_high:g} Hz")
    power = density[inside] ** 2
    if np.any(power <= 0):
        raise ValueError("noise density is not positive")
    basis = np.stack([np.ones(inside.sum()), 1 / freq[inside]], axis=1) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(inside.sum()), rcond=None)
    if white <= 0 or flicker < 0:
        raise ValueError(f"noise fit gives white {white:.3g} V2/Hz and 1/f {flicker:.3g}, not a white plus 1/f curve")
    return math.sqrt(white), flicker / white


def corner_3db(freq, gain):
    """Upper -3 dB frequency from the largest gain of the sweep."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    peak = int(np.argmax(magnitude))
    level = magnitude[peak] / math.sqrt(2)
    above = np.nonzero(magnitude[peak:] < level)[0]
    if above.size == 0:
        raise ValueError("gain does not fall 3 dB within the sweep")
    k = peak + int(above[0])
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    y0, y1 = magnitude[k - 1], magnitude[k]
    return math.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def held_gain(params, freq):
    """Differential gain of the model's network in phase 1 with the chopper
    held, the same network as model/riegel.sv solves, at each frequency."""
    gm, a0 = params["GM"], params["A0"]
    cin, cfb, cp, cpf = params["CIN"], params["CFB"], params["CP"], params["CPF"]
    cload, rp = params["CLOAD"], params["RPSEUDO"]
    # half circuit in differential voltages, GP and OUTP for a 1 V input
    gains = []
    for f in np.atleast_1d(freq):
        s = 2j * math.pi * f
        # charge at GP and current at OUTP, with FP at -vout and Cpf from INP to OUTP
        matrix = np.array([[s * (cin + cfb + cp) + 1 / rp, s * cfb],
                           [s * cfb - gm,                  s * (cload + cfb + cpf) + gm / a0]])
        drive = np.array([s * cin, s * cpf])
        vg, vout = np.linalg.solve(matrix, drive)
        gains.append(vout)
    return np.array(gains)


def fit_gm(params, f_target):
    """Transconductance that gives the model's held loop the closed-loop
    bandwidth f_target, by bisection in log gm."""
    low, high = 1e-7, 1e-2
    freq = np.logspace(1, 8, 1401)

    def bandwidth(gm):
        return corner_3db(freq, held_gain(dict(params, GM=gm), freq))

    if not bandwidth(low) < f_target < bandwidth(high):
        raise ValueError(f"no transconductance from {low:g} to {high:g} S gives {f_target:g} Hz")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if bandwidth(middle) < f_target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------
def cap_section(header):
    """Library file and section of the capacitor corner in the header."""
    text = Path(header).read_text(encoding="ascii", errors="replace")
    match = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ModelError(f"{header}: no capacitor corner (.lib ...cornerCAP.lib SECTION)")
    return Path(match.group(1)), match.group(2)


def mismatch_sigma(library, section):
    """Relative sigma of cap_cmim for 1 um2, read from the card that the
    _mismatch twin of the section includes: agauss(1, SIGMA) scaled by
    1 / sqrt(area in um2)."""
    text = library.read_text(encoding="ascii", errors="replace")
    twin = re.search(rf"^\.lib\s+{re.escape(section)}_mismatch\s*$(.*?)^\.endl", text,
                     re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not twin:
        raise ModelError(f"{library}: no section {section}_mismatch")
    include = re.search(r"^\.include\s+(\S+)", twin.group(1), re.MULTILINE | re.IGNORECASE)
    if not include:
        raise ModelError(f"{library}: section {section}_mismatch includes no card")
    card = (library.parent / include.group(1)).read_text(encoding="ascii", errors="replace")
    return card_sigma(card)


def card_sigma(card):
    block = re.search(r"\.subckt\s+cap_cmim\b(.*?)\.ends", card, re.IGNORECASE | re.DOTALL)
    if not block:
        raise ValueError("no cap_cmim subcircuit in the card")
    draw = re.search(r"(\w+)\s*=\s*'?\s*agauss\(\s*1\s*,\s*([0-9.eE+-]+)", block.group(1))
    if not draw:
        raise ValueError("cap_cmim draws no agauss(1, SIGMA)")
    name, sigma = draw.group(1), float(draw.group(2))
    if not re.search(rf"scale\s*=\s*'\(1\+\({name}-1\)/sqrt\(l\*w\*1e12\)\)'", block.group(1)):
        raise ValueError(f"cap_cmim does not scale {name} by 1/sqrt(area in um2)")
    if not (0 < sigma < 1):
        raise ValueError(f"sigma {sigma:g} of cap_cmim is not a small positive share")
    return sigma


def drawn_area(netlist, cell, device):
    """Area in um2 of a cap_cmim instance of a cell in the netlist."""
    text = Path(netlist).read_text(encoding="ascii", errors="replace")
    body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not body:
        raise ModelError(f"{netlist}: no subcircuit {cell}")
    card = re.search(rf"^{device}\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u", body.group(1),
                     re.MULTILINE | re.IGNORECASE)
    if not card:
        raise ModelError(f"{netlist}: {cell} holds no cap_cmim {device} with w and l in um")
    return float(card.group(1)) * float(card.group(2))


def pair_spread(sigma, area_um2, sigmas=MISMATCH_SIGMAS):
    """P against N spread of two capacitors of one area, SIGMAS sigma."""
    return sigmas * math.sqrt(2) * sigma / math.sqrt(area_um2)


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def write_parameters(params, folder):
    """The defparam file of the model in the run folder, and a table."""
    lines = ["// model parameters written by riegel/model.py"]
    for name, value in params.items():
        lines.append(f"defparam dut.{name} = {value:.9g};")
    path = Path(folder) / PARAMETER_FILE
    path.write_text("\n".join(lines) + "\n", encoding="ascii")
    return path


def run_model(folder, name, case, params, bench=None, stop=GAIN_STOP, amplitude=None, plusargs=()):
    """Compiles the model bench with the parameters and runs one case, and
    returns the record's path."""
    work = Path(folder).resolve() / name
    work.mkdir(exist_ok=True)
    write_parameters(params, work)
    image = work / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "model_tb", "-DFITTED", f"-I{work}", "-o", str(image)]
    for key, value in (bench or {}).items():
        command.append(f"-Pmodel_tb.{key}={value:.9g}")
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    compiled = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog fails for {name}: {compiled.stderr.strip()}")
    record = work / "record.txt"
    arguments = ["vvp", "-n", str(image), f"+case={case}", f"+record={record}", f"+stop={stop:.9g}"]
    if amplitude is not None:
        arguments.append(f"+amplitude={amplitude:.9g}")
    arguments += list(plusargs)
    simulated = subprocess.run(arguments, cwd=work, capture_output=True, text=True)
    (work / "vvp.log").write_text(simulated.stdout + simulated.stderr, encoding="ascii", errors="replace")
    if simulated.returncode != 0 or "FATAL" in simulated.stdout + simulated.stderr:
        raise ModelError(f"vvp fails for {name}, see {work / 'vvp.log'}")
    return record


def record_vectors(record, stop):
    data = measure.read_table(str(record))
    for vector in ("time", "vin", "vout"):
        if vector not in data:
            raise ModelError(f"{record}: no vector {vector}")
    if data["time"][-1] < stop - 1e-9:
        raise ModelError(f"{record}: the run ends at {data['time'][-1]:g} s, before {stop:g} s")
    return data


def step_gain(time_points, vin, vout):
    """Period-averaged gain of the +1 mV, -1 mV steps, as the gain bench."""
    out_high = measure.period_average(time_points, vout, PERIOD, *HIGH)
    out_low  = measure.period_average(time_points, vout, PERIOD, *LOW)
    in_high  = measure.period_average(time_points, vin, PERIOD, *HIGH)
    in_low   = measure.period_average(time_points, vin, PERIOD, *LOW)
    return measure.gain_db(out_high, out_low, in_high, in_low)


def tone(time_points, values, frequency, t_start, t_stop, period=PERIOD):
    """Complex amplitude of a tone in the period averages of a waveform over
    [t_start, t_stop], fitted with a cubic baseline that takes the slow
    settling of the high-pass and the electrodes."""
    series = measure.period_series(time_points, values, period, t_start, t_stop)
    t = np.array([start + period / 2 for start, _ in series])
    y = np.array([mean for _, mean in series])
    cycles = (t_stop - t_start) * frequency
    if cycles < 1 - 1e-9:
        raise ValueError(f"window of {t_stop - t_start:g} s holds less than one cycle of {frequency:g} Hz")
    x = (t - t.mean()) / (t_stop - t_start)
    w = 2 * math.pi * frequency
    basis = np.stack([np.sin(w * t), np.cos(w * t), np.ones_like(t), x, x * x, x * x * x], axis=1)
    (sine, cosine, *_), *_ = np.linalg.lstsq(basis, y, rcond=None)
    # A period mean of a tone is the tone times sinc(f T).
    average = np.sinc(frequency * period)
    return complex(sine, cosine) / average


def cmrr_db(dm_out, dm_in, cm_out, cm_in):
    """Differential gain over common-mode to differential gain, in dB."""
    for name, value in (("dm_out", dm_out), ("dm_in", dm_in), ("cm_out", cm_out), ("cm_in", cm_in)):
        if not math.isfinite(abs(value)) or abs(value) == 0:
            raise ValueError(f"{name} must be finite and not zero, got {value!r}")
    return 20 * math.log10(abs(dm_out / dm_in) / abs(cm_out / cm_in))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def block_runs(folder, header, netlist, clock):
    """Capacitances and held-phase transfers of the macro at the corner."""
    deck = write_deck("model_capnet.sp", folder, header, netlist)
    text = clock.run("capnet", ngspice, deck, folder)
    caps = capacitances(printed(text, ("c_in", "c_fb", "c_ap", "c_gp", "c_inp", "c_pf"), deck))

    deck = write_deck("model_held.sp", folder, header, netlist)
    text = clock.run("held", ngspice, deck, folder)
    values = printed(text, ("i_active", "v_cmi", "gp_shift"), deck)
    fallbacks = text.count(FALLBACK)
    if fallbacks:
        print(f"model: {fallbacks} held operating points came from ngspice's transient fallback "
              "and may be unsettled; the fit rests on them", file=sys.stderr)
    freq, vout, vg, va, vf = table(folder, "held_ac.txt", ("frequency", "vout", "vg", "va", "vf"))
    zfreq, zout = table(folder, "held_zout.txt", ("frequency", "vout"))
    nfreq, inoise = table(folder, "held_noise.txt", ("frequency", "inoise"))

    params = {"CIN": caps["CIN"], "CFB": caps["CFB"], "CPF": caps["CPF"],
              "CBOTTOM": caps["CBOTTOM"], "CWIRE": caps["CWIRE"]}
    params["CP"], _ = input_node(freq, vg, va, vf, caps["CIN"], caps["CFB"], CP_F)
    _, params["RPSEUDO"] = input_node(freq, vg, va, vf, caps["CIN"], caps["CFB"], RPSEUDO_F)
    params["A0"] = open_loop_gain(freq, vout, vg, OPEN_LOOP_F)
    # The output also carries Cfb in series with Cin and Cp, and Cpf to the
    # input, which the model holds apart from CLOAD.
    series = caps["CFB"] * (caps["CIN"] + params["CP"]) / (caps["CFB"] + caps["CIN"] + params["CP"])
    params["CLOAD"] = output_load(zfreq, zout, LOAD_BAND) - series - caps["CPF"]
    if params["CLOAD"] <= 0:
        raise ModelError(f"output capacitance leaves no load beside Cfb and Cpf ({params['CLOAD']:g} F)")
    params["NOISE_WHITE"], params["NOISE_CORNER"] = noise_fit(nfreq, np.real(inoise), *NOISE_BAND)
    params["VCMI"] = values["v_cmi"]
    params["I_ACTIVE"] = values["i_active"]
    bandwidth = corner_3db(freq, vout)
    params["GM"] = fit_gm(params, bandwidth)
    return params, {"bandwidth_hz": bandwidth, "held_gain_db": 20 * math.log10(abs(_at(freq, vout, 100.0))),
                    "cp_capnet_f": caps["CP_CAPNET"], "gp_shift_v": values["gp_shift"],
                    "op_fallbacks": fallbacks}


def transistor_gain(folder, header, netlist, clock):
    clock.run("transistor_gain", run_transient, "model_gain.sp", folder, header, netlist)
    time_points, vin, vout = table(folder, "model_gain.txt", ("time", "vin", "vout"))
    if time_points[-1] < GAIN_STOP - 1e-9:
        raise ModelError(f"the transistor run stops at {time_points[-1]:g} s, before {GAIN_STOP:g} s")
    return step_gain(time_points, np.real(vin), np.real(vout))


def model_figures(folder, params, header, netlist, clock):
    """Gain and CMRR of the model with the fitted parameters."""
    quiet = dict(params, NOISE_WHITE=0.0)
    gains = []
    for step in GAIN_STEPS:
        name = f"model_gain_{step * 1e9:.0f}ns"
        record = clock.run(name, run_model, folder, name, "gain", quiet, {"STEP": step})
        data = record_vectors(record, GAIN_STOP)
        gains.append(step_gain(data["time"], data["vin"], data["vout"]))
    if abs(gains[1] - gains[0]) > CONVERGED:
        raise ModelError(f"model gain moves {gains[1] - gains[0]:.4f} dB from a step of {GAIN_STEPS[0]:g} s "
                         f"to {GAIN_STEPS[1]:g} s, more than {CONVERGED} dB")
    gain = gains[1]

    library, section = cap_section(header)
    sigma = mismatch_sigma(library, section)
    spread = dict(quiet,
                  CIN_MISMATCH=pair_spread(sigma, drawn_area(netlist, "capnet", "XCINP")),
                  CFB_MISMATCH=-pair_spread(sigma, drawn_area(netlist, "capnet", "XCFBP")))
    bench = {"ELECTRODE_MISMATCH": ELECTRODE_MISMATCH}
    tones = {}
    for case, amplitude in (("dm50", DM_AMPLITUDE), ("cm50", CM_AMPLITUDE), ("dm50", 0.0)):
        name = f"model_{case}_{'zero' if amplitude == 0 else 'tone'}"
        record = clock.run(name, run_model, folder, name, case, spread, bench, MAINS_STOP, amplitude)
        data = record_vectors(record, MAINS_STOP)
        tones[name] = (data["time"], data["vout"])
    zero = tones["model_dm50_zero"][1]
    for name, (time_points, vout) in tones.items():
        if vout.size != zero.size or np.any(time_points != tones["model_dm50_zero"][0]):
            raise ModelError(f"{name}: record does not share the time points of the run without a tone")
    dm = tone(tones["model_dm50_tone"][0], tones["model_dm50_tone"][1] - zero, MAINS, MAINS_FROM, MAINS_STOP)
    cm = tone(tones["model_cm50_tone"][0], tones["model_cm50_tone"][1] - zero, MAINS, MAINS_FROM, MAINS_STOP)
    cmrr = cmrr_db(dm, DM_AMPLITUDE, cm, CM_AMPLITUDE)
    return gain, cmrr, spread


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    clock = Clock()
    try:
        params, notes = block_runs(folder, header, netlist, clock)
        gain, cmrr, spread = model_figures(folder, params, header, netlist, clock)
        figures = [("gain_db", gain)]
        if corner == TYPICAL:
            transistors = transistor_gain(folder, header, netlist, clock)
            figures += [("gain_transistor_db", transistors),
                        ("gain_error_db",      abs(gain - transistors))]
        figures.append(("cmrr_50hz_db", cmrr))
    except (SpiceError, ValueError, OSError) as error:
        clock.write(folder / "model_times.txt")
        print(f"model: {error}", file=sys.stderr)
        return 1
    clock.write(folder / "model_times.txt")
    write_parameters(params, folder)
    with open(folder / "model_fit.txt", "w", encoding="ascii") as handle:
        for name, value in list(params.items()) + list(notes.items()):
            handle.write(f"{name} {value:.6g}\n")
        handle.write(f"CIN_MISMATCH_CMRR {spread['CIN_MISMATCH']:.6g}\n")
        handle.write(f"CFB_MISMATCH_CMRR {spread['CFB_MISMATCH']:.6g}\n")
    for name, value in figures:
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
    for name, wall, cpu in clock.parts:
        print(f"model: {name} took {wall:.1f} s wall, {cpu:.1f} s CPU", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
