# ==============================================================================
# plot_model.py : model spectrum and linearity at the worst run
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib                                              # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt                                # noqa: E402

from alder import model                                        # noqa: E402

WIDTH, HEIGHT, DPI = 8.0, 5.0, 100
FIGURE = re.compile(r"^(sndr_db|enob|dnl_lsb|inl_lsb) = (\S+)$", re.M)
KIND = re.compile(r"\((extracted layout|schematic) comparator")


class PlotError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_run(folder):
    """Figures, comparator kind, codes and linearity of one model run."""
    log_path = folder / "command.log"
    if not log_path.is_file():
        raise PlotError(f"{folder} holds no command.log")
    text = log_path.read_text()
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    if sorted(figures) != ["dnl_lsb", "enob", "inl_lsb", "sndr_db"]:
        raise PlotError(f"{log_path} lacks a figure: it has {sorted(figures)}")
    kinds = set(KIND.findall(text))
    if len(kinds) != 1:
        raise PlotError(f"{log_path} does not name one comparator netlist")
    codes = np.loadtxt(folder / "model_codes.txt", dtype=int)
    linearity = np.loadtxt(folder / "model_linearity.txt")
    if codes.shape != (model.RECORD,) or linearity.shape != (model.CODES - 2, 3):
        raise PlotError(f"{folder} holds a record or linearity table of the wrong size")
    return {"name": folder.name, "figures": figures, "kind": kinds.pop(),
            "codes": codes, "linearity": linearity}


def worst_run(folders):
    """The run of lowest SNDR."""
    runs = [read_run(folder) for folder in folders]
    if not runs:
        raise PlotError("no model runs to choose from")
    return min(runs, key=lambda run: run["figures"]["sndr_db"])


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_spectrum(run, path):
    power = model.spectrum(run["codes"])
    full_scale = 2 * (model.CODES / 2 * model.RECORD / 2) ** 2
    frequency = np.arange(power.size) * model.SAMPLE_RATE / model.RECORD / 1e3
    level = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axes.plot(frequency[1:], level[1:], color="tab:blue", linewidth=0.7)
    axes.set_xlim(0, frequency[-1])
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"ALDER model spectrum, {run['name'].replace('_', ' ')}, "
                   f"{model.RECORD} points, no window")
    axes.text(0.98, 0.95, f"SNDR {run['figures']['sndr_db']:.2f} dB\n"
              f"ENOB {run['figures']['enob']:.2f} bits", transform=axes.transAxes,
              ha="right", va="top")
    axes.grid(alpha=0.4)
    figure.text(0.99, 0.01, f"signoff sim model, worst SNDR of the runs, {run['kind']} comparator",
                ha="right", va="bottom", fontsize=7, color="grey")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_linearity(run, path):
    code, dnl, inl = run["linearity"].T
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT), dpi=DPI)
    upper.plot(code, dnl, color="tab:blue", linewidth=0.7)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"ALDER model DNL and INL, {run['name'].replace('_', ' ')} "
                    f"(DNL {run['figures']['dnl_lsb']:.3f}, INL {run['figures']['inl_lsb']:.3f} LSB)")
    lower.plot(code, inl, color="tab:red", linewidth=0.7)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, model.CODES - 1)
    for axes in (upper, lower):
        axes.grid(alpha=0.4)
    figure.text(0.99, 0.01, "from the DAC's transition levels, end-point line",
                ha="right", va="bottom", fontsize=7, color="grey")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model's worst spectrum and linearity.")
    parser.add_argument("runs", type=Path, help="folder of the model bench's runs")
    parser.add_argument("spectrum", type=Path)
    parser.add_argument("linearity", type=Path)
    args = parser.parse_args(argv)
    folders = sorted(path for path in args.runs.iterdir() if path.is_dir())
    try:
        run = worst_run(folders)
    except (PlotError, OSError, ValueError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    plot_spectrum(run, args.spectrum)
    plot_linearity(run, args.linearity)
    print(f"plot_model: {run['name']}, SNDR {run['figures']['sndr_db']:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
