# ==============================================================================
# model_records.py : long model records, SNDR over frequency and code density
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alder import blocks, model, ngspice                       # noqa: E402

FREQUENCY_BINS = (5, 51, 205, 409, 819, 1229, 1637, 2047)
DENSITY_POINTS = 1 << 18
DENSITY_BIN = 4099           # odd, so every phase of the record is distinct
DENSITY_DBFS = 0.3           # overdrives both end codes
PIECE = 8192


def density_codes(converter):
    """Codes of an overdriven coherent sine, converted piece by piece."""
    rng = np.random.default_rng(converter.seed)
    amplitude = converter.values["vref"] * 10 ** (DENSITY_DBFS / 20)
    frequency = DENSITY_BIN * model.SAMPLE_RATE / DENSITY_POINTS
    codes, previous = [], None
    for first in range(0, DENSITY_POINTS, PIECE):
        times = model.tracking_times(PIECE) + first / model.SAMPLE_RATE
        vd = amplitude * np.sin(2 * np.pi * frequency * times)
        piece, _ = converter.convert(model.bench.INPUT_CM + vd / 2,
                                     model.bench.INPUT_CM - vd / 2, previous=previous, rng=rng)
        previous = converter.end
        codes.append(piece)
    return np.concatenate(codes)


def main():
    parameters = blocks.measure_run()
    converter = model.Model(parameters, seed=model.noise_seed())

    print("model_records: figures are from the Python conversion model, with parameters "
          f"from block simulations of this run ({parameters.netlist_kind} comparator)")
    for line in blocks.describe(parameters):
        print(f"parameter {line}")

    # SNDR over input frequency
    for signal_bin in FREQUENCY_BINS:
        figures = model.sine_figures(converter, signal_bin=signal_bin)
        print(f"model_records: bin {signal_bin}, {figures['frequency']:.1f} Hz")
        print(f"sndr_db_bin_{signal_bin} = {figures['sndr_db']:.3f}")

    # Code density of an overdriven sine
    codes = density_codes(converter)
    dnl, inl = model.density_linearity(codes)
    np.savetxt(ngspice.run_dir() / "density.txt", np.column_stack(
        [np.arange(1, model.CODES - 1), dnl, inl[:-1]]), fmt="%d %.5f %.5f",
        header="code dnl_lsb inl_lsb")
    print(f"model_records: code density of {DENSITY_POINTS} conversions, bin {DENSITY_BIN}, "
          f"{DENSITY_DBFS} dBFS, comparator and kT/C noise included")
    print(f"density_dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"density_inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"missing_codes = {int(np.sum(np.bincount(codes, minlength=model.CODES)[1:-1] == 0))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, model.ModelError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
