# ----------------------------------------------------------------------------
# test_results.py : results tables of the datasheet
# ----------------------------------------------------------------------------
import importlib.util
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
