# ==============================================================================
# adc_trim.py : offset trim through the ADC's ports, as a tester runs it
# ==============================================================================
# The trim runs at Vd = +LSB/2, where the first trial's threshold lies, and
# keeps the code whose 511/512 boundary is nearer to it.
#
# DOUT[9] is the first trial's decision, which slice 9 holds from the next
# edge to the end of the conversion, and the output register copies it (the
# logic bench checks that copy for all 1024 codes). Each decision is therefore
# a whole-ADC run from reset that stops a few nanoseconds after that edge and
# reads slice 9's line, with slice 8's line high to show that the second
# trial has begun. The same sample's bare comparator is trimmed first, as the
# adc bench does, for comparison.
#
# Each decision also reads the top plates just before the latch edge of that
# first trial. At the port boundary of a code they hold the converter's own
# comparator at its trip point, so the step between the bracketing codes can
# be taken at the comparator's pins with the converter's mismatch draws. The
# bare comparator's deck draws other values (design notes, section 3.5), and
# its step is printed beside it.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import adc as whole                                            # noqa: E402
from alder import adc, bench, blocks, ngspice, trim             # noqa: E402
from alder.comparator import trim_comparator                    # noqa: E402
from alder.converting import TOP_SHARE                          # noqa: E402

PORT_RESOLUTION = 20e-6    # bisection bracket at the ports (V), a hundredth of an LSB
PORT_NEAR = 0.15e-3        # first half-width around a boundary guessed from the step (V)
READ_AFTER = 3e-9          # read slice 9 this long after the decision edge (s)


# ------------------------------------------------------------------------------
# One decision through the ports
# ------------------------------------------------------------------------------

class PortDecisions:
    """decide(code, vd) -> DOUT[9] of the first conversion of VD with TRIM at
    CODE, from one batch run of the whole ADC. Each run starts from the
    converter's operating point, as a part that has been powered for a while:
    from 0 V the trim's bias node would still be settling at the first
    decision (design notes, section 3.8)."""

    START = "each decision starts from the converter's operating point (bias settled)"

    def __init__(self, header, netlist, vdd, vref):
        self.header, self.netlist = header, netlist
        self.vdd, self.vref = vdd, vref
        decision_edge = whole.FIRST_SAMPLE_EDGE + 1
        self.read_at = whole.edge_time(decision_edge) + READ_AFTER
        self.plates_at = (whole.edge_time(whole.FIRST_SAMPLE_EDGE) + bench.PERIOD / 2
                          - whole.DECISION_LEAD)
        self.stop = self.read_at + 2e-9
        self.runs = 0
        self.plates = {}

    def decide(self, code, vd):
        inputs = (f"DC {bench.INPUT_CM + vd / 2:.9f}", f"DC {bench.INPUT_CM - vd / 2:.9f}")
        control = (f"meas tran msb_level find v(b9_l) at={self.read_at:.9e}\n"
                   f"meas tran trial_level find v(b8_l) at={self.read_at:.9e}\n"
                   "let plates = v(xadc.topn) - v(xadc.topp)\n"
                   f"meas tran plate_difference find plates at={self.plates_at:.9e}")
        text = whole.deck(self.header, self.netlist, self.vdd, self.vref, code, self.stop,
                          inputs=inputs, control=control, title="one DC input from reset",
                          traces=("clk", "rst_n", "sample_l", "b9_l", "b8_l",
                                  "xadc.topp", "xadc.topn"),
                          from_op=True)
        log = ngspice.run(text, "port_decision")
        levels = ngspice.figures(log, ("msb_level", "trial_level", "plate_difference"))
        self.runs += 1
        if adc.rail_share(levels["trial_level"], self.vdd) != 1:
            raise ngspice.SimulationError(
                f"slice 8 reads {levels['trial_level']:.3f} V at {self.read_at * 1e9:.1f} ns: "
                "the second trial has not begun")
        decision = adc.rail_share(levels["msb_level"], self.vdd)
        if decision is None:
            raise ngspice.SimulationError(
                f"slice 9 reads {levels['msb_level']:.3f} V at code {code}, "
                f"{vd * 1e3:.4f} mV: not settled")
        self.plates.setdefault(code, {})[vd] = (decision, levels["plate_difference"])
        return decision


# ------------------------------------------------------------------------------
# Step between the bracketing codes
# ------------------------------------------------------------------------------

def bare_trip_points(comparator, bare, codes):
    """Trip points of the bare comparator at CODES, from its trim where it
    bisected them."""
    trips = {}
    for code in codes:
        if code in bare.residuals:
            trips[code] = bare.residuals[code]
        else:
            trips[code], _ = trim.trip_point(comparator.decide, code)
    return trips


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    vdd = float(ngspice.signoff_env("SIGNOFF_VDD"))
    vref = float(ngspice.signoff_env("SIGNOFF_VREF"))
    temp = float(ngspice.signoff_env("SIGNOFF_TEMP"))
    header, netlist = ngspice.header_and_netlist()
    if not whole.LIBRARY.is_file():
        raise ngspice.SimulationError(f"missing {whole.LIBRARY}; run make first")
    half_lsb = adc.lsb(vref) / 2

    comparator, bare = trim_comparator(header, netlist, whole.ROOT)

    # The bare comparator's step over k sets the bisections' first brackets,
    # which widen where they miss. The walk and the resolution are the
    # tester's.
    low, high = bare.bracket
    expected = (bare.residuals[high] - bare.residuals[low]) / TOP_SHARE
    ports = PortDecisions(header, netlist, vdd, vref)
    result = trim.trim(ports.decide, input_offset=half_lsb, resolution=PORT_RESOLUTION,
                       step=expected, near=PORT_NEAR)
    low, high = result.bracket

    # The bare code's boundary at the ports is read only where the port trim
    # bisected that code. Elsewhere it is estimated from the nearer bracketing
    # code and the port step, because a bisection of its own cost the run
    # about six whole-converter decisions.
    measured = bare.code in result.residuals
    if measured:
        bare_residual = result.residuals[bare.code]
    else:
        nearest = low if abs(bare.code - low) < abs(bare.code - high) else high
        port_step = result.residuals[high] - result.residuals[low]
        bare_residual = result.residuals[nearest] + (bare.code - nearest) * port_step

    # Step at the ports and at the comparator's pins
    port_step, pin_step = trim.bracket_steps(result, ports.plates, half_lsb)
    bare_trips = bare_trip_points(comparator, bare, (low, high))
    bare_step = bare_trips[high] - bare_trips[low]
    parameters = blocks.measure(header, netlist, whole.ROOT, vdd, temp, vref,
                                trim_code=result.code, workdir=ngspice.run_dir())
    gain = trim.array_gain([(parameters.cap_p, parameters.parasitic_p),
                            (parameters.cap_n, parameters.parasitic_n)])
    step_error = trim.step_error_pct(port_step, pin_step, gain)

    print("adc_trim: figures are from the schematic (transistor-level analog "
          "blocks, register co-simulated)")
    print(f"adc_trim: trim through the ports at Vd = +LSB/2 = {half_lsb * 1e3:.4f} mV")
    print(f"bare_trim_code = {bare.code}")
    print(f"bare_residual_mv = {bare.residuals[bare.code] * 1e3:.4f}")
    print(f"port_trim_code = {result.code}")
    print(f"port_bracket_low_code = {low}")
    print(f"port_bracket_high_code = {high}")
    print(f"port_residual_low_mv = {result.residuals[low] * 1e3:.4f}")
    print(f"port_residual_high_mv = {result.residuals[high] * 1e3:.4f}")
    print(f"port_offset_mv = {abs(result.residuals[result.code]) * 1e3:.4f}")
    if measured:
        print(f"bare_code_port_offset_mv = {abs(bare_residual) * 1e3:.4f}")
    else:
        print(f"bare_code_port_offset_estimate_mv = {abs(bare_residual) * 1e3:.4f}")
        print(f"adc_trim: the bare code {bare.code} lies outside the port trim's bracket, so its "
              "port offset is estimated from the nearer bracketing code and the port step, "
              "not bisected")
    print(f"port_step_mv = {port_step * 1e3:.4f}")
    print(f"pin_step_mv = {pin_step * 1e3:.4f}")
    print(f"bare_step_mv = {bare_step * 1e3:.4f}")
    print(f"array_gain = {gain:.5f}")
    print(f"port_step_error_pct = {step_error:.3f}")
    print(f"bare_step_error_pct = {trim.step_error_pct(port_step, bare_step, gain):.3f}")
    print(f"port_decisions = {ports.runs}")
    print(f"adc_trim: the bisections' first brackets lie {PORT_NEAR * 1e3:g} mV about the "
          f"boundaries that the bare step over k = {TOP_SHARE} predicts "
          f"({expected * 1e3:.4f} mV a code)")
    print(f"comparator_decisions = {comparator.runs}")
    print(f"adc_trim: {PortDecisions.START}")
    print("adc_trim: the pin step is TOPN - TOPP of the converter's own comparator "
          f"{whole.DECISION_LEAD * 1e9:.0f} ns before the first trial's latch edge, "
          "interpolated at each bracketing code's port boundary (schematic)")
    print("adc_trim: the bare step is the bare comparator's trip points at the same codes, "
          "from a deck of its own with other mismatch draws (schematic)")
    print(f"adc_trim: the array gain is Cs / (Cs + Cp) of the DAC and comparator block runs "
          f"at this corner ({parameters.netlist_kind} comparator), mean of both sides")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, adc.MeasurementError, trim.TrimError) as error:
        print(f"adc_trim: {error}", file=sys.stderr)
        sys.exit(1)
