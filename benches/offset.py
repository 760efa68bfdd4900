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
from alder.comparator import HOLD, Comparator, decode_all      # noqa: E402
from alder.trim import (CODES, NEAR, TrimError, trim, trim_range,  # noqa: E402
                        trip_point)

MEMORY_INPUT = 3e-3        # first evaluation of the memory check, either sign (V)
MEMORY_RESET = 192e-9      # reset phase of the memory check, as in the ADC (s)
MEMORY_STEP = 0.5e-9       # largest transient step of the memory check (s)
RESOLUTION = 20e-6         # bisection bracket, a 75th of the trimmed-offset limit (V)
HELD_BRACKET = 0.5e-3      # first half-width around the 27 C residual at the corner (V)
FAR_BRACKET = 0.15e-3      # first half-width around a trip guessed from two or more codes away (V)
MEMORY_RESOLUTION = 5e-6   # bisection bracket of the memory check, nominal only (V)


# ------------------------------------------------------------------------------
# Trip points from the DC shifts
# ------------------------------------------------------------------------------

def guessed_trip(decide, code, trips, shifts):
    """Trip point of CODE, bisected around the nearest code's trip in TRIPS
    {code: V} plus the DC shift between the two (SHIFTS in mV)."""
    nearest = min(trips, key=lambda known: (abs(known - code), known))
    guess = trips[nearest] + (shifts[code] - shifts[nearest]) * 1e-3
    half_width = NEAR if abs(code - nearest) == 1 else FAR_BRACKET
    trip, _ = trip_point(decide, code, guess, RESOLUTION, half_width)
    return trip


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
    balance = {code: shift * 1e-3 for code, shift in shifts.items()}
    result = trim(comparator.decide, resolution=RESOLUTION, shifts=balance)
    low, high = result.bracket

    # untrimmed offset at mid-scale, trim condition
    # The clocked step between neighbours follows the DC one within about
    # 0.01 mV, so each further trip point is bisected in a narrow bracket
    # about its nearest known neighbour's, the nearer middle code first.
    trips = dict(result.residuals)
    centre = (CODES // 2 - 1, CODES // 2)
    for code in sorted(centre, key=lambda code: min(abs(code - known) for known in trips)):
        if code not in trips:
            trips[code] = guessed_trip(comparator.decide, code, trips, shifts)
    middle = [trips[code] for code in centre]
    untrimmed = sum(middle) / 2

    # clocked end codes, trim condition
    # The span and step rows read the DC sweep with the latch in reset, where
    # the units' capacitance on the preamp outputs does nothing. In a clocked
    # decision the latch edge moves both outputs together, and an unequal
    # load turns part of that into a differential, so the end codes are
    # bisected too, on nominal devices only.
    nominal = "_mismatch" not in header
    ends = {}
    if nominal:
        for code in (0, CODES - 1):
            ends[code] = guessed_trip(comparator.decide, code, trips, shifts)

    # held code at the corner
    comparator.condition(vdd, temp)
    held = result.residuals[result.code]
    trimmed, _ = trip_point(comparator.decide, result.code, held, RESOLUTION, HELD_BRACKET)

    # trip after a 0 and after a 1
    # The preamp outputs take tens of ns to recover from the latch kickback,
    # so this check uses the ADC's own 192 ns reset phase. Every other
    # decision is the first evaluation after an operating point, with no
    # earlier evaluation to recover from. The loading that it looks for is
    # systematic, and its long runs would double a sample's time, so it runs
    # on nominal devices.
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
    print(f"Each decision reads the one evaluation {HOLD * 1e9:g} ns after an operating point in "
          "reset with the plates at its input, the memory check the second after a "
          f"{MEMORY_RESET * 1e9:g} ns reset")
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
