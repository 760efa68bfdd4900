# ==============================================================================
# model.py : SNDR and linearity of the conversion model
# ==============================================================================

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alder import blocks, model, ngspice                       # noqa: E402


def main():
    seed = model.noise_seed()
    workdir = ngspice.run_dir()

    started = time.monotonic()
    parameters = blocks.measure_run()
    measured = time.monotonic() - started

    converter = model.Model(parameters, seed=seed)
    sine = model.sine_figures(converter)
    dnl, inl = model.linearity(converter.thresholds())
    np.savetxt(workdir / "model_codes.txt", sine["codes"], fmt="%d")
    np.savetxt(workdir / "model_linearity.txt", np.column_stack(
        [np.arange(1, model.CODES - 1), dnl, inl[:-1]]), fmt="%d %.6f %.6f",
        header="code dnl_lsb inl_lsb")

    print("model: figures are from the Python conversion model, with parameters "
          f"from block simulations of this run ({parameters.netlist_kind} comparator, "
          "schematic DAC switches, generated array)")
    print("model: comparator noise is the .noise estimate of preamplifier and latch added in rms")
    for line in blocks.describe(parameters):
        print(f"parameter {line}")
    print(f"model: noise seed {seed}, {model.RECORD} points, bin {model.SIGNAL_BIN}, "
          f"{sine['frequency']:.3f} Hz, {model.LEVEL_DBFS:.0f} dBFS, no window")
    print(f"sndr_db = {sine['sndr_db']:.3f}")
    print(f"enob = {sine['enob']:.3f}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"model: block simulations {measured:.1f} s, model "
          f"{time.monotonic() - started - measured:.1f} s, process "
          f"{os.environ.get('SIGNOFF_PROCESS', '?')}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
