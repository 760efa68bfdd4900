# ==============================================================================
# sample_step.py : held error after a step, transistors against the model
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alder import adc, blocks, model, ngspice                  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "sample_step.sp"

START = 0.9375                                   # code 991's input (V)
FINALS = {"full": -0.9375, "half": -0.46875, "zero": 0.0}
FIGURES = ("side_p_error_mv", "side_n_error_mv", "held_error_mv", "loop_tau_p_ns",
           "loop_tau_n_ns")
PARAMETER = re.compile(r"^\.param\s+vd_final\s*=.*$", re.M)


def deck(header, netlist, final):
    """The sampling-step deck with the corner's header and cells, stepping
    to FINAL."""
    title, body = DECK.read_text().split("\n", 1)
    if not PARAMETER.search(body):
        raise ngspice.SimulationError(f"{DECK.name} sets no vd_final")
    body = PARAMETER.sub(f".param vd_final = {final}", body)
    body = body.replace(".include spice/", f".include {ROOT}/spice/")
    return "\n".join([title, header, netlist, body])


def model_errors(header, netlist, vdd, temp, vref):
    """The model's held error for each final input (mV), with the DAC's
    parameters from this run. The comparator plays no part in tracking, so
    its fields are zero."""
    dac = blocks.measure_dac(header, netlist, ROOT, vdd, temp, vref)
    parameters = blocks.Parameters(vdd=vdd, temp=temp, vref=vref, **dac,
                                   preamp_noise_mv=0.0, latch_noise_mv=0.0, preamp_gain=1.0,
                                   trim_shifts_mv={}, trim_code=0, offset_mv=0.0,
                                   netlist_kind="none")
    converter = model.Model(parameters)
    errors = {}
    for name, final in FINALS.items():
        vinp, vinn = model.levels([START, final])
        codes, _ = converter.convert(vinp, vinn)
        if codes[0] != 991:
            raise model.ModelError(f"the model converts {START} V to {codes[0]}, not 991")
        held = converter.held_error(vinp[:, -1], vinn[:, -1])
        errors[name] = held[1] * 1e3
    return parameters, errors


def main():
    vdd = float(ngspice.signoff_env("SIGNOFF_VDD"))
    temp = float(ngspice.signoff_env("SIGNOFF_TEMP"))
    vref = float(ngspice.signoff_env("SIGNOFF_VREF"))
    header, netlist = ngspice.header_and_netlist()

    transistors = {}
    for name, final in FINALS.items():
        log = ngspice.run(deck(header, netlist, final), f"sample_step_{name}")
        transistors[name] = ngspice.figures(log, FIGURES)
    parameters, predicted = model_errors(header, netlist, vdd, temp, vref)

    print("sample_step: held errors from the schematic DAC sides, against the model's "
          "tracking term with parameters from block simulations of this run")
    for line in blocks.describe(parameters, dac_only=True):
        print(f"parameter {line}")
    for name, final in FINALS.items():
        print(f"sample_step: step from {START} V to {final} V")
        for figure in FIGURES:
            print(f"{figure}_{name} = {transistors[name][figure]:.6g}")
        print(f"model_held_error_mv_{name} = {predicted[name]:.6g}")
    difference = model.largest_difference(
        [predicted[name] for name in FINALS], [transistors[name]["held_error_mv"] for name in FINALS])
    worst = max(abs(transistors[name]["held_error_mv"]) for name in FINALS)
    print(f"held_error_mv = {worst:.6g}")
    print(f"held_error_lsb = {worst / (adc.lsb(vref) * 1e3):.6g}")
    print(f"model_difference_mv = {difference:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, model.ModelError) as error:
        print(f"sample_step: {error}", file=sys.stderr)
        sys.exit(1)
