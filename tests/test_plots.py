# ----------------------------------------------------------------------------
# test_plots.py : readers and drawing of doc/plots.py
# ----------------------------------------------------------------------------
import importlib.util
import math
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from riegel import measure

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
RUN   = CASES / "run"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def copy_run(tmp_path):
    target = tmp_path / "run"
    shutil.copytree(RUN, target)
    return target


def png_width(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">I", header[16:20])[0]


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def test_noise_reader():
    phases = plots.read_noise(plots.bench_folder([RUN], "noise", "tt"))
    expected = 50e-9 * math.sqrt(1 + 1e3 / 10e3)
    assert measure.density_at(*phases[1], 10e3) == pytest.approx(expected, rel=1e-6)
    assert measure.density_at(*phases[2], 10e3) == pytest.approx(1.2 * expected, rel=1e-6)


def test_wake_events():
    time, vout, ready, pd = plots.read_wake(plots.bench_folder([RUN], "wake", "tt"))
    t_pd_fall, t_ready = plots.wake_events(time, pd, ready)
    assert t_pd_fall == pytest.approx(50e-6, abs=1e-9)
    assert t_ready == pytest.approx(850e-6, abs=1e-9)


def test_fold_keeps_the_spike():
    time, vout = plots.read_chop(plots.bench_folder([RUN], "chop", "tt_sample_1"))
    phase, folded = plots.fold(time, vout, 100e-6, 1.2e-3, 2.0e-3)
    assert folded.max() - folded.min() == pytest.approx(10e-3, rel=1e-6)
    assert phase[np.argmax(folded)] == pytest.approx(25.25e-6, abs=1e-9)
    # the ripple row folds on the same points and keeps the spike's peak
    assert measure.folded_pp(time, vout, 100e-6, 1.2e-3, 2.0e-3) == pytest.approx(10e-3, rel=1e-6)


def test_fold_of_second_sample():
    time, vout = plots.read_chop(plots.bench_folder([RUN], "chop", "tt_sample_2"))
    phase, folded = plots.fold(time, vout, 100e-6, 1.2e-3, 2.0e-3)
    assert folded.max() - folded.min() == pytest.approx(8e-3, rel=1e-6)


def test_ac_reader():
    freq, vout = plots.read_ac(plots.bench_folder([RUN], "model", "tt"))
    assert abs(vout[0]) == pytest.approx(40, rel=1e-5)
    assert np.interp(50e3, freq, np.abs(vout)) == pytest.approx(40 / math.sqrt(2), rel=0.02)


def test_model_gain():
    folder = plots.bench_folder([RUN], "model", "tt")
    params = plots.model_parameters(folder / plots.PARAMETERS[1])
    beta = 250e-15 / (10e-12 + 250e-15 + 0.5e-12)
    midband = 20 * math.log10(40 / (1 + 1 / (beta * 1e4)))
    high_pass = 1 / (2 * math.pi * 1e9 * 250e-15 * 1e4)
    loop = beta * 50e-6 / (2 * math.pi * (2e-12 + 250e-15 + 250e-15 * (1 - beta)))
    freq = np.logspace(-3, 6, 181)
    peak, f_low, f_high = plots.band_edges(freq, plots.model_gain(params, freq))
    assert peak == pytest.approx(midband, abs=0.01)
    assert f_low == pytest.approx(high_pass, rel=0.02)
    assert f_high == pytest.approx(loop, rel=0.02)


def test_model_defaults_from_source(tmp_path):
    source = tmp_path / "riegel.sv"
    source.write_text("module riegel_model #(\n"
                      + "".join(f"    parameter real {name:<8s} = {value:g},  // unit\n"
                                for name, value in (("CIN", 10e-12), ("CFB", 250e-15), ("CP", 0.5e-12),
                                                    ("CPF", 250e-15), ("CLOAD", 2e-12), ("A0", 1e4),
                                                    ("GM", 50e-6), ("RPSEUDO", 1e9)))
                      + "    parameter int SEED = 1\n) ();\nendmodule\n")
    assert plots.model_parameters(source)["CFB"] == pytest.approx(250e-15)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
def test_missing_noise_phase_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "noise" / "tt" / "noise_phase2.txt").unlink()
    with pytest.raises(plots.PlotError, match="noise_phase2.txt: no such file"):
        plots.read_noise(plots.bench_folder([run], "noise", "tt"))


def test_missing_bench_fails():
    with pytest.raises(plots.PlotError, match="spec/stab/tt"):
        plots.bench_folder([RUN], "stab", "tt")


def test_garbled_chop_fails(tmp_path):
    run = copy_run(tmp_path)
    path = run / "spec" / "chop" / "tt_sample_1" / "chop.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-03", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="unparsable"):
        plots.read_chop(path.parent)


def test_short_chop_fails(tmp_path):
    time, vout = plots.read_chop(plots.bench_folder([RUN], "chop", "tt_sample_1"))
    early = time < 1.5e-3
    with pytest.raises(plots.PlotError, match="outside the data"):
        plots.fold(time[early], vout[early], 100e-6, 1.2e-3, 2.0e-3)


def test_wake_without_ready_fails():
    time, vout, ready, pd = plots.read_wake(plots.bench_folder([RUN], "wake", "tt"))
    with pytest.raises(plots.PlotError, match="READY never rises"):
        plots.wake_events(time, pd, np.zeros_like(ready))


def test_real_ac_fails(tmp_path):
    path = tmp_path / "held_ac.txt"
    path.write_text(" frequency       vout           \n 1.0e+00  4.0e+01 \n 1.0e+01  4.0e+01 \n")
    with pytest.raises(plots.PlotError, match="real"):
        plots.read_ac(tmp_path)


def test_parameter_missing_fails(tmp_path):
    path = tmp_path / "model_parameters.svh"
    path.write_text("defparam dut.CIN = 1e-11;\ndefparam dut.CFB = 2.5e-13;\n")
    with pytest.raises(plots.PlotError, match="no value for"):
        plots.model_parameters(path)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
def test_main_draws_each_plot(tmp_path):
    out = tmp_path / "doc"
    assert plots.main([str(RUN), "--out", str(out), "--samples", "2"]) == 0
    for name in plots.OUTPUTS.values():
        path = out / name
        assert 800 <= png_width(path) <= 1000
        assert path.stat().st_size < 150e3


def test_main_fails_on_missing_sample(tmp_path, capsys):
    out = tmp_path / "doc"
    assert plots.main([str(RUN), "--out", str(out), "--only", "ripple"]) == 1
    assert "tt_sample_3" in capsys.readouterr().err
    assert not (out / plots.OUTPUTS["ripple"]).exists()


def test_gain_without_transistors(tmp_path, capsys):
    run = copy_run(tmp_path)
    (run / "spec" / "model" / "tt" / "held_ac.txt").unlink()
    out = tmp_path / "doc"
    assert plots.main([str(run), "--out", str(out), "--only", "gain"]) == 0
    assert "model alone" in capsys.readouterr().err
    assert (out / plots.OUTPUTS["gain"]).is_file()
