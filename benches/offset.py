# ==============================================================================
# offset.py : comparator trim, held-code offset and trim range
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alder import ngspice                                      # noqa: E402
from alder.blocks import TRIM_TEMP, TRIM_VDD, trim_sweep        # noqa: E402
from alder.netlist import describe                             # noqa: E402
from alder.comparator import Comparator, decode_all            # noqa: E402
from alder.trim import CODES, TrimError, trim, trim_range, trip_point  # noqa: E402

MEMORY_INPUT = 3e-3        # first evaluation of the memory check, either sign (V)
MEMORY_RESET = 192e-9      # reset phase of the memory check, as in the ADC (s)
MEMORY_STEP = 0.5e-9       # largest transient step of the memory check (s)
RESOLUTION = 20e-6         # bisection bracket, a 75th of the trimmed-offset limit (V)
HELD_BRACKET = 0.5e-3      # first half-width around the 27 C residual at the corner (V)
MEMORY_RESOLUTION = 5e-6   # bisection bracket of the memory check, nominal only (V)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    header, netlist = ngspice.header_and_netlist()
    root = Path.cwd()
    workdir = ngspice.run_dir()
    vdd = float(ngspice.signoff_env("SIGNOFF_VDD"))
    temp = float(ngspice.signoff_env("SIGNOFF_TEMP"))

    decoder = decode_all(root, TRIM_VDD)
    # The shift per code is the preamp-plus-trim balance point from a DC sweep
    # with the latch in reset.
    shifts, _ = trim_sweep(header, netlist, root, decoder, "trim_shift", workdir)
    span, step = trim_range(shifts)
    # The search takes its direction from the end codes, so a swapped trim
    # would pass every row; a higher code must raise the threshold.
    if not shifts[CODES - 1] > shifts[0]:
        raise ngspice.SimulationError(f"the threshold falls from code 0 to code {CODES - 1} "
                                      f"({shifts[0]:.3f} to {shifts[CODES - 1]:.3f} mV): trim polarity swapped")

    os.chdir(workdir)
    comparator = Comparator(header, netlist, root, vdd=TRIM_VDD, temp=TRIM_TEMP, decoder=decoder)
    result = trim(comparator.decide, resolution=RESOLUTION)
    low, high = result.bracket

    # untrimmed offset at mid-scale, trim condition
    # Each middle code's trip point is bisected around a guess from the kept
    # code's residual and the DC shifts, which lies within a few tenths of a
    # millivolt of it.
    middle = []
    for code in (CODES // 2 - 1, CODES // 2):
        if code in result.residuals:
            middle.append(result.residuals[code])
            continue
        guess = result.residuals[result.code] - (shifts[result.code] - shifts[code]) * 1e-3
        middle.append(trip_point(comparator.decide, code, guess, RESOLUTION, HELD_BRACKET)[0])
    untrimmed = sum(middle) / 2

    # clocked end codes, trim condition
    # The span and step rows read the DC sweep with the latch in reset, where
    # the units' capacitance on the preamp outputs does nothing. In a clocked
    # decision the latch edge moves both outputs together, and an unequal
    # load turns part of that into a differential, so the end codes are
    # bisected too. Each takes about 15 decisions, so nominal devices only.
    nominal = "_mismatch" not in header
    ends = {}
    if nominal:
        centre = (shifts[CODES // 2 - 1] + shifts[CODES // 2]) / 2
        for code in (0, CODES - 1):
            guess = untrimmed + (shifts[code] - centre) * 1e-3
            ends[code], _ = trip_point(comparator.decide, code, guess, RESOLUTION, HELD_BRACKET)

    # held code at the corner
    comparator.condition(vdd, temp)
    held = result.residuals[result.code]
    trimmed, _ = trip_point(comparator.decide, result.code, held, RESOLUTION, HELD_BRACKET)

    # trip after a 0 and after a 1
    # The preamp outputs take tens of ns to recover from the latch kickback,
    # so this check uses the ADC's own 192 ns reset phase. The 10 ns reset of
    # the trim decisions is harmless, because both evaluations of a trim run
    # see the same input. The loading that it looks for is systematic, and its
    # long runs would double a sample's time, so it runs on nominal devices.
    after = {}
    if nominal:
        for previous, first in ((0, -MEMORY_INPUT), (1, MEMORY_INPUT)):
            def decide(code, volts, first=first):
                return comparator.decide(code, volts, first=first, reset=MEMORY_RESET,
                                         step=MEMORY_STEP)
            after[previous], _ = trip_point(decide, result.code, trimmed, MEMORY_RESOLUTION,
                                            half_width=0.3e-3)

    print(describe(netlist))
    print("Trim lines from the synthesised decoder's XSPICE gates, simulated at every code in this run")
    print(f"Trim shift per code from a DC sweep of preamp and trim at {TRIM_TEMP} C and {TRIM_VDD} V")
    print(f"kept_code = {result.code}")
    print(f"bracket_low_code = {low}")
    print(f"bracket_high_code = {high}")
    print(f"residual_low_mv = {result.residuals[low] * 1e3:.4f}")
    print(f"residual_high_mv = {result.residuals[high] * 1e3:.4f}")
    print(f"trimmed_mv = {abs(trimmed) * 1e3:.4f}")
    print(f"untrimmed_mv = {untrimmed * 1e3:.4f}")
    print(f"trim_span_mv = {span:.4f}")
    print(f"trim_step_mv = {step:.4f}")
    if nominal:
        clocked_span = min(ends[CODES - 1] - untrimmed, untrimmed - ends[0])
        print(f"clocked_span_mv = {clocked_span * 1e3:.4f}")
        print(f"clocked_middle_step_mv = {(middle[1] - middle[0]) * 1e3:.4f}")
        print(f"trip_code_0_mv = {ends[0] * 1e3:.4f}")
        print(f"trip_code_{CODES - 1}_mv = {ends[CODES - 1] * 1e3:.4f}")
        print(f"trip_after_0_mv = {after[0] * 1e3:.4f}")
        print(f"trip_after_1_mv = {after[1] * 1e3:.4f}")
    else:
        print("Clocked end codes and the trip after a 0 and after a 1: measured on nominal devices only")
    print(f"Decisions simulated: {comparator.runs}, {comparator.retries} of them again "
          "with a quarter of the step")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, TrimError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
