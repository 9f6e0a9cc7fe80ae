# ----------------------------------------------------------------------------
# test_benches.py : bench decks on stand-in macros with known currents
# ----------------------------------------------------------------------------
"""Each test runs a copy of a bench deck in ngspice with the macro replaced
by a subcircuit of tests/cases/benches whose pin currents are known, and
checks the figures that the deck or its post script gives."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from riegel import measure

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
VDD   = 1.2
VCM   = 0.45

WAKE_WINDOWS = ("--high", "2.0e-3:2.4e-3", "--low", "2.8e-3:3.2e-3")


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def bench_copy(folder, bench, stand_in, common=None):
    """benches/BENCH.sp with the stand-in for the macro, the parameters that
    signoff would set, and no sequencer model, written into folder."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".include $ROOT/ip/riegel.spice", f".include {CASES / stand_in}")
    if common is not None:
        body = body.replace(".include $ROOT/benches/common.sp", f".include {common}")
    body = re.sub(r"^\.model seq_vvp .*$", "", body, flags=re.MULTILINE)
    body = body.replace("$ROOT", str(ROOT))
    header = f".param vdd={VDD}\n.param vcm={VCM}\n.option method=gear reltol=1e-4\n"
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n{header}{body}")
    return deck


def ngspice(deck):
    assert shutil.which("ngspice"), "ngspice is not installed"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(deck.parent))
    (deck.parent / ".spiceinit").write_text("set num_threads=1\n")
    return subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                          capture_output=True, text=True, timeout=300)


def printed(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "riegel.post", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def common_without_pin_sources(folder):
    """benches/common.sp as it was before the 0 V sources, electrode on the pins."""
    text = (ROOT / "benches" / "common.sp").read_text()
    text = re.sub(r"^VIN[PN] .*$", "", text, flags=re.MULTILINE)
    text = text.replace(" ELP ", " INP ").replace(" ELN ", " INN ")
    path = folder / "common_old.sp"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# wake: input impedance
# ----------------------------------------------------------------------------
def test_wake_input_impedance_of_known_load(tmp_path):
    # 80 MOhm from PD falling at 50 us, behind 51 kOhm || 47 nF. In the window
    # the electrode resistors carry only 1 - exp(-2.1 / 2.4) of the current,
    # so a current read from them alone gives about 137 MOhm.
    run = ngspice(bench_copy(tmp_path, "wake", "riegel_zin.spice"))
    assert run.returncode == 0, run.stdout + run.stderr
    result = post(tmp_path, "wake", "--vdd", str(VDD), *WAKE_WINDOWS)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["zin_mohm"] == pytest.approx(80.0, rel=0.005)
    assert values["gain_range_db"] == pytest.approx(20 * math.log10(40), abs=0.01)


def test_wake_mm_input_current_of_known_load(tmp_path):
    # the wake_mm deck writes the same iin, read here before its PD pulse
    run = ngspice(bench_copy(tmp_path, "wake_mm", "riegel_zin.spice"))
    assert run.returncode == 0, run.stdout + run.stderr
    data = measure.read_table(str(tmp_path / "wake.txt"))
    voltage = measure.period_average(data["time"], data["vpin"], 100e-6, 1.5e-3, 2.0e-3)
    current = measure.period_average(data["time"], data["iin"], 100e-6, 1.5e-3, 2.0e-3)
    assert voltage / current == pytest.approx(80e6, rel=0.005)


def test_wake_without_pin_sources_fails(tmp_path):
    deck = bench_copy(tmp_path, "wake", "riegel_zin.spice", common_without_pin_sources(tmp_path))
    ngspice(deck)
    result = post(tmp_path, "wake", "--vdd", str(VDD), *WAKE_WINDOWS)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "wake.txt" in result.stderr


# ----------------------------------------------------------------------------
# supply: every pin
# ----------------------------------------------------------------------------
def pin_currents(pd_high):
    """Mean currents of the stand-in's input pins in A, with PD high or low."""
    return {"vdd": VDD / 1e9,
            "vcm": VCM / (1e9 + 1e3),
            "pd":  VDD / (1e9 + 1e3) if pd_high else 0.0,
            "clk": VDD / 2 / (1e9 + 1e3),
            "inp": VCM / (100e6 + 51e3),
            "inn": VCM / (100e6 + 51e3)}


def test_supply_sums_every_pin(tmp_path):
    run = ngspice(bench_copy(tmp_path, "supply", "riegel_pins.spice"))
    assert run.returncode == 0, run.stdout + run.stderr
    values = printed(run.stdout)
    down, active = pin_currents(True), pin_currents(False)
    # the deck's 1 TOhm from each node to ground adds about 0.1 %
    assert values["i_pd_na"] == pytest.approx(sum(down.values()) * 1e9, rel=5e-3)
    assert values["i_active_ua"] == pytest.approx(sum(active.values()) * 1e6, rel=5e-3)
    for pin in ("vdd", "vcm", "pd", "clk", "inp", "inn"):
        assert values[f"i_pd_{pin}_na"] == pytest.approx(down[pin] * 1e9, rel=5e-3)


def test_supply_short_run_prints_no_figure(tmp_path):
    deck = bench_copy(tmp_path, "supply", "riegel_pins.spice")
    text = deck.read_text()
    assert "tran 0.2u 2.2m\n" in text
    deck.write_text(text.replace("tran 0.2u 2.2m\n", "tran 0.2u 2.1m\n"))
    values = printed(ngspice(deck).stdout)
    assert "i_pd_na" not in values and "i_active_ua" not in values


def test_supply_without_pin_sources_prints_no_figure(tmp_path):
    deck = bench_copy(tmp_path, "supply", "riegel_pins.spice", common_without_pin_sources(tmp_path))
    run = ngspice(deck)
    values = printed(run.stdout)
    assert "i_pd_na" not in values and "i_active_ua" not in values
    assert "no such vector as 'i(vinp)'" in run.stdout + run.stderr
