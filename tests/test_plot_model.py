# ==============================================================================
# test_plot_model.py : choice of the model run to plot
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import plot_model                                              # noqa: E402


def run_folder(base, name, sndr, kind="extracted layout", figures=True):
    folder = base / name
    folder.mkdir()
    lines = [f"model: figures are from the Python conversion model, with parameters from "
             f"block simulations of this run ({kind} comparator, schematic DAC switches)"]
    if figures:
        lines += [f"sndr_db = {sndr}", "enob = 9.8", "dnl_lsb = 0.1", "inl_lsb = 0.1"]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    np.savetxt(folder / "model_codes.txt", np.arange(4096) % 1024, fmt="%d")
    np.savetxt(folder / "model_linearity.txt",
               np.column_stack([np.arange(1, 1023), np.zeros(1022), np.zeros(1022)]))
    return folder


@pytest.mark.parametrize("order", [(60.5, 58.1), (58.1, 60.5)])
def test_lowest_sndr_is_chosen_in_either_order(tmp_path, order):
    folders = [run_folder(tmp_path, f"tt_sample_{k}", sndr) for k, sndr in enumerate(order)]
    run = plot_model.worst_run(folders)
    assert run["figures"]["sndr_db"] == 58.1
    assert run["kind"] == "extracted layout"


def test_run_without_figures_fails(tmp_path):
    folders = [run_folder(tmp_path, "tt", 60.0, figures=False)]
    with pytest.raises(plot_model.PlotError, match="lacks a figure"):
        plot_model.worst_run(folders)


def test_no_runs_fail(tmp_path):
    with pytest.raises(plot_model.PlotError):
        plot_model.worst_run([])
    with pytest.raises(plot_model.PlotError, match="no command.log"):
        plot_model.worst_run([tmp_path])
