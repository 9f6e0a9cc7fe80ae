# ----------------------------------------------------------------------------
# test_results.py : results tables of the datasheet
# ----------------------------------------------------------------------------
import importlib.util
import os
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "results"

spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

ROWS = [
    {"name": "gain", "about": "Gain", "figure": "gain.gain_db", "min": 31.5, "max": 32.5, "unit": "dB"},
    {"name": "offset", "about": "Offset", "figure": "chop.offset_uv", "max": 20, "unit": "uV",
     "samples": 3, "corners": ["tt"]},
    {"name": "model_gain", "about": "Model", "figure": "model.gain_error_db", "max": 0.2,
     "corners": ["tt"]},
]


def lines(listed=()):
    figures = results.values(CASES / "spec", ROWS)
    return {line[0]: line for line in results.table_rows(ROWS, figures, set(listed))}


def test_missed_corner_and_range():
    gain = lines()["Gain (gain)"]
    assert gain[1] == "31.5 to 32.5 dB"
    assert gain[2:5] == ["32.16", "32.12", "32.61"]
    assert gain[5] == "transistors, core extracted"
    assert gain[6] == "missed"


def test_missing_samples_are_not_met():
    offset = lines()["Offset (offset)"]
    assert offset[2:5] == ["3.5 to 7, 1 of 3 none", "", ""]
    assert offset[6] == "not measured"


def test_model_row_and_pending():
    model = lines({"model_gain"})["Model (model_gain)"]
    assert model[5] == "model"
    assert model[6] == "pending"
    assert lines()["Model (model_gain)"][6] == "met"


@pytest.mark.parametrize("bench", ["bad", "twice"])
def test_garbled_figures_fail(bench):
    row = [{"name": "level", "figure": f"{bench}.level", "max": 1}]
    with pytest.raises(results.ResultsError):
        results.values(CASES / "spec", row)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.values(tmp_path / "none", ROWS)


def test_markers_required():
    with pytest.raises(results.ResultsError):
        results.replace_between("no markers\n", ".. results begin", ".. results end", ["x"])
    text = "a\n.. results begin\nold\n.. results end\nb"
    assert results.replace_between(text, ".. results begin", ".. results end", ["new"]) == \
        "a\n.. results begin\n\nnew\n\n.. results end\nb"


def run_folder(root, bench, run, start, stop, attempts=None):
    folder = root / bench / run
    folder.mkdir(parents=True)
    first, last = folder / "run.log.cmd", folder / "run.log"
    first.write_text("")
    last.write_text("")
    if attempts is not None:
        summary = folder / "transient.txt"
        summary.write_text("attempt step_limit_s stop_s result cpu_s wall_s\n" + "1 0 0.002 stopped 1 1\n" * attempts)
        os_stamp(summary, start)
    os_stamp(first, start)
    os_stamp(last, stop)


def os_stamp(path, stamp):
    os.utime(path, (stamp, stamp))


def test_run_times_span_each_folder(tmp_path):
    run_folder(tmp_path, "chop", "tt_sample_1", 1000.0, 1300.0, attempts=2)
    run_folder(tmp_path, "chop", "tt_sample_2", 1000.0, 1120.0, attempts=1)
    run_folder(tmp_path, "stab", "tt", 50.0, 110.0)
    times = results.run_times(tmp_path)
    assert times == {"chop": (2, 420.0, 1), "stab": (1, 60.0, 0)}
    table = results.render_times(times)
    assert table[2] == "| chop | 2 | 1 | 7.0 |"
    assert table[-1] == "| all | 3 | 1 | 8.0 |"


def test_run_times_need_runs(tmp_path):
    with pytest.raises(results.ResultsError):
        results.run_times(tmp_path)
    (tmp_path / "chop" / "tt").mkdir(parents=True)
    with pytest.raises(results.ResultsError):
        results.run_times(tmp_path)


def test_three_sigma_is_judged_at_each_corner():
    # tt mean 10, sd 1 gives 13; ff_hot mean 18, sd 0.5 gives 19.5; pooled
    # over both corners the spread alone would reach beyond 20
    row = {"name": "ripple_3sigma", "figure": "chop.ripple_mvpp", "max": 20, "samples": 3,
           "statistic": "3sigma", "corners": ["tt", "ff_hot"]}
    figures = {"ripple_3sigma": {"tt": [9.0, 10.0, 11.0], "ff_hot": [17.5, 18.0, 18.5]}}
    assert results.three_sigma([9.0, 10.0, 11.0]) == pytest.approx([13.0])
    line = results.table_rows([row], figures, set())[0]
    assert line[-1] == "met"
    figures["ripple_3sigma"]["ff_hot"] = [17.0, 18.0, 19.0]
    assert results.table_rows([row], figures, set())[0][-1] == "missed"
