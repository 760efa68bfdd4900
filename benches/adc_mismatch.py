# ==============================================================================
# adc_mismatch.py : port trim, then six levels, on one mismatch draw
# ==============================================================================
# The trim runs through the ports as in adc_trim.py. The conversion deck then
# holds the same devices in the same order as the trim's decision decks, so it
# draws the same mismatch. It converts the six levels and two inputs just
# either side of the 511/512 boundary that the trim found, which read 511 and
# 512 only if the draw is the same.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import adc as whole                                            # noqa: E402
import adc_trim                                                # noqa: E402
from alder import adc, ngspice, trim                           # noqa: E402

BOUNDARY_STEP = 60e-6      # either side of the found boundary, three bisection brackets (V)


def main():
    vdd = float(ngspice.signoff_env("SIGNOFF_VDD"))
    vref = float(ngspice.signoff_env("SIGNOFF_VREF"))
    header, netlist = ngspice.header_and_netlist()
    if not whole.LIBRARY.is_file():
        raise ngspice.SimulationError(f"missing {whole.LIBRARY}; run make first")
    half_lsb = adc.lsb(vref) / 2

    # trim through the ports
    ports = adc_trim.PortDecisions(header, netlist, vdd, vref)
    result = trim.trim(ports.decide, input_offset=half_lsb, resolution=adc_trim.PORT_RESOLUTION)
    boundary = half_lsb + result.residuals[result.code]

    # six levels and the boundary, kept code
    levels = whole.six_levels(vref) + [boundary - BOUNDARY_STEP, boundary + BOUNDARY_STEP]
    points_p, points_n = whole.input_schedule(levels)
    stop = whole.edge_time(whole.sample_edge(len(levels)) + 1)
    ngspice.run(whole.deck(header, netlist, vdd, vref, result.code, stop,
                           inputs=(whole.pwl(points_p), whole.pwl(points_n)),
                           title="six levels and the trim boundary"), "adc")
    converted = whole.evaluate(whole.read_table(ngspice.run_dir() / "adc.dat"), vdd, vref, levels)
    if converted["margin"].max() > whole.SETTLED_RAIL:
        raise ngspice.SimulationError(f"COMP at {converted['margin'].max() * 100:.1f} % "
                                      "from a rail at a register edge")

    codes = [int(code) for code in converted["codes"]]
    print("adc_mismatch: figures are from the schematic (transistor-level analog "
          "blocks, register co-simulated), one mismatch sample")
    print(f"port_trim_code = {result.code}")
    print(f"port_offset_mv = {abs(result.residuals[result.code]) * 1e3:.4f}")
    print(f"boundary_mv = {boundary * 1e3:.4f}")
    errors = []
    for want, got in zip(converted["ideal"][1:7], codes[1:7]):
        print(f"code_{want} = {got}")
        errors.append(abs(got - want))
    print(f"code_error_lsb = {max(errors)}")
    print(f"below_boundary_code = {codes[7]}")
    print(f"above_boundary_code = {codes[8]}")
    same_draw = codes[7] == 511 and codes[8] == 512
    print(f"same_draw = {int(same_draw)}")
    print(f"port_decisions = {ports.runs}")
    print(f"adc_mismatch: {adc_trim.PortDecisions.START}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, adc.MeasurementError, trim.TrimError) as error:
        print(f"adc_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
