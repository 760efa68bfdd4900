# ==============================================================================
# test_results_table.py : results table from a small signoff run
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import results_table                                           # noqa: E402
from results_table import TableError, table, worst             # noqa: E402

CASES = ROOT / "tests" / "cases"
RUN = CASES / "results_run"
CONFIG = CASES / "results_config.toml"
NAME = "test run of commit 0000000"


def cells_by_row(text):
    """{row name: [cells]} of the list-table, with the header under 'Row'."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     -") and rows:
            rows[-1].append(line[7:])
    return {cells[0].strip("`"): cells for cells in rows}


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "build" / "signoff" / "results_config"
    shutil.copytree(RUN, copy)
    return copy


def make(run_dir):
    return table(run_dir, CONFIG, NAME, ROOT)


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_every_row_with_its_worst_figure(run):
    rows = cells_by_row(make(run))
    assert rows["Row"] == ["Row", "Conditions", "Limit", "tt", "slow", "fast",
                           "Unit", "Source", "Status"]
    assert rows["offset"][2:] == ["at most 1.5", "0.75 (worst of 3)", "", "1.25 (worst of 3)",
                                  "mV", "extracted", "met"]
    assert rows["span"][2:] == ["at least 10", "10.5", "10.25", "10.75",
                                "mV", "extracted", "met"]
    assert rows["sigma"][2:] == ["at most 3 (stretch)", "0.9 (sigma of 3 samples)", "", "",
                                 "mV", "extracted", "stretch, printed only"]
    assert rows["gain"][2:] == ["at least 57", "", "", "", "dB", "model", "pending"]
    assert rows["failures"][2:] == ["at most 0", "0", "", "", "", "RTL", "met"]
    assert rows["settle"][2:] == ["1 to 5", "5.5", "", "", "ns", "schematic", "failed"]
    assert len(rows) == 7


def test_header_names_its_inputs_and_run(run):
    text = make(run)
    first = " ".join(text.splitlines()[:2])
    assert "tools/results_table.py" in first
    assert "build/signoff/results_config/spec/values.csv" in first
    assert "build/signoff/results_config/report.json" in first
    assert NAME in first
    assert f".. list-table:: Results of the {NAME}" in text


def test_model_note_wins_over_the_netlist_it_names(run):
    with open(run / "spec" / "values.csv", "a") as handle:
        handle.write("gain,tt,58.5,dB,configured\n")
    log = run / "spec" / "model" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("model: figures are from the Python conversion model, with parameters "
                   "from block simulations of this run (extracted layout comparator)\n"
                   "Comparator netlist: extracted layout, 10 transistors, 1.0 fF of capacitance\n"
                   "gain_db = 58.5\n")
    assert cells_by_row(make(run))["gain"][3:8] == ["58.5", "", "", "dB", "model"]


def test_no_report_gives_no_status(run):
    (run / "report.json").unlink()
    text = make(run)
    assert cells_by_row(text)["Row"][-1] == "Source"
    assert "no status" in text


# ------------------------------------------------------------------------------
# Worst over samples, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.2, 0.9, 0.4], [0.9, 0.4, 0.2], [0.4, 0.2, 0.9]])
def test_worst_against_max_is_largest(values):
    entries = [(sample, value, "mV") for sample, value in enumerate(values, start=1)]
    assert worst({"name": "r", "max": 1.5}, entries) == (0.9, 1 + values.index(0.9), 3)


@pytest.mark.parametrize("values", [[10.2, 10.9], [10.9, 10.2]])
def test_worst_against_min_is_smallest(values):
    entries = [(sample, value, "mV") for sample, value in enumerate(values, start=1)]
    assert worst({"name": "r", "min": 10}, entries)[0] == 10.2


@pytest.mark.parametrize("values", [[1.5, 4.8], [4.8, 1.5]])
def test_worst_between_two_bounds_is_nearest_either(values):
    entries = [(None, value, "ns") for value in values]
    assert worst({"name": "r", "min": 1, "max": 5}, entries)[0] == 4.8


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def rewrite(run, old, new):
    path = run / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("row,where,value,unit,netlist", "row,where,value,netlist"),
    ("offset,tt sample 2,0.75,", "offset,tt sample 2,0.75x,"),
    ("offset,tt sample 2,0.75,", "offset,tt sample 2,nan,"),
    ("offset,tt sample 2,", "offset,tt sampel 2,"),
    ("span,slow,", "span,hot,"),
    ("span,slow,", "spam,slow,"),
    ("span,slow,10.25,mV,configured", "span,slow,10.25,mV"),
    ("span,slow,10.25,mV", "span,slow,10.25,uV"),
    ("offset,tt sample 3,0.5", "offset,tt sample 2,0.5"),
])
def test_garbled_values_fail(run, old, new):
    rewrite(run, old, new)
    with pytest.raises(TableError):
        make(run)


def test_missing_values_fail(run):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(TableError, match="missing"):
        make(run)


def test_row_without_a_named_netlist_fails(run):
    (run / "spec" / "logic" / "tt" / "command.log").write_text("failures = 0\n")
    with pytest.raises(TableError, match="failures"):
        make(run)


def test_report_without_a_row_fails(run):
    path = run / "report.json"
    path.write_text(path.read_text().replace('"name": "span"', '"name": "spam"'))
    with pytest.raises(TableError, match="span"):
        make(run)


def test_command_line_fails_without_values(run, tmp_path):
    (run / "spec" / "values.csv").unlink()
    out = tmp_path / "table.rst"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "results_table.py"), str(run),
                             "--config", str(CONFIG), "--run-name", NAME, "--root", str(ROOT),
                             "--out", str(out)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert not out.exists()


def test_command_line_writes_the_table(run, tmp_path):
    out = tmp_path / "table.rst"
    assert results_table.main([str(run), "--config", str(CONFIG), "--run-name", NAME,
                               "--root", str(ROOT), "--out", str(out)]) == 0
    assert "1.25 (worst of 3)" in out.read_text()
