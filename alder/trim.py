# ==============================================================================
# trim.py : comparator offset trim search
# ==============================================================================

import math
from dataclasses import dataclass, field

CODES = 32                 # 5-bit offset-binary trim
RESOLUTION = 5e-6          # bisection stops at this bracket width (V)
BRACKET = 1.5e-3           # first half-width of a bisection around its guess (V)
WIDEST = 40e-3             # a bisection widens its bracket up to this half-width (V)
NEAR = 75e-6               # half-width around a trip guessed from a neighbour's (V)


class TrimError(RuntimeError):
    pass


@dataclass
class TrimResult:
    code: int                          # kept code
    bracket: tuple                     # the two codes around the sign change
    residuals: dict                    # trip point less the input offset, per bracketing code (V)
    sweep: dict = field(default_factory=dict)   # decisions at the input offset, per code
    decisions: int = 0


# ------------------------------------------------------------------------------
# Sign change over the code
# ------------------------------------------------------------------------------

def _checked(decision, code, volts):
    if decision not in (0, 1):
        raise TrimError(f"decision at code {code}, {volts * 1e3:.4f} mV is {decision!r}, not 0 or 1")
    return int(decision)


def sign_change(sweep, codes=CODES):
    """The two adjacent codes of a monotonic sweep {code: 0 or 1} between which
    the decision changes. The sweep may hold only the codes that a walk
    visited, but it must include both end codes."""
    if not isinstance(sweep, dict) or not sweep:
        raise TrimError("the trim sweep is empty")
    for code, decision in sweep.items():
        if not isinstance(code, int) or not 0 <= code < codes:
            raise TrimError(f"the trim sweep holds code {code!r}, outside 0 to {codes - 1}")
        if decision not in (0, 1):
            raise TrimError(f"the trim sweep holds {decision!r} at code {code}, not 0 or 1")
    for end in (0, codes - 1):
        if end not in sweep:
            raise TrimError(f"the trim sweep has no decision at end code {end}")
    if sweep[0] == sweep[codes - 1]:
        raise TrimError(f"the decision is {sweep[0]} at both end codes: the offset lies "
                        "outside the trim range")
    visited = sorted(sweep)
    changes = [(low, high) for low, high in zip(visited, visited[1:])
               if sweep[low] != sweep[high]]
    if len(changes) != 1:
        raise TrimError(f"the trim sweep changes sign {len(changes)} times: "
                        + " ".join(f"{code}:{sweep[code]}" for code in visited))
    low, high = changes[0]
    if high - low != 1:
        raise TrimError(f"the trim sweep leaves a gap between codes {low} and {high}")
    return low, high


def walk_to_sign_change(decide, input_offset=0.0, codes=CODES, start=None):
    """Decisions at the input offset from START (mid-scale unless given)
    towards the sign change. The end codes set the direction, and the walk
    stops at the first code whose decision matches the far end."""
    if start is not None and (not isinstance(start, int) or not 0 <= start < codes):
        raise TrimError(f"the walk cannot start at code {start!r}")
    sweep = {}

    def at(code):
        if code not in sweep:
            sweep[code] = _checked(decide(code, input_offset), code, input_offset)
        return sweep[code]

    first, last = at(0), at(codes - 1)
    if first == last:
        sign_change(sweep, codes)
    middle = codes // 2 if start is None else start
    if at(middle) == last:
        code = middle - 1
        while code > 0 and at(code) == last:
            code -= 1
    else:
        code = middle + 1
        while code < codes - 1 and at(code) == first:
            code += 1
    return sign_change(sweep, codes), sweep


# ------------------------------------------------------------------------------
# Trip point by bisection
# ------------------------------------------------------------------------------

def trip_point(decide, code, guess=0.0, resolution=RESOLUTION, half_width=BRACKET,
               widest=WIDEST):
    """Input at which the decision of CODE changes, by bisection. The bracket
    starts at GUESS +- HALF_WIDTH and is widened until its ends disagree.
    Returns (trip point, decisions used)."""
    if not resolution > 0 or not half_width > 0:
        raise TrimError("bisection resolution and bracket must be positive")
    used = 0
    while True:
        low, high = guess - half_width, guess + half_width
        at_low = _checked(decide(code, low), code, low)
        at_high = _checked(decide(code, high), code, high)
        used += 2
        if at_low != at_high:
            break
        if half_width >= widest:
            raise TrimError(f"code {code} decides {at_low} from {low * 1e3:.3f} to "
                            f"{high * 1e3:.3f} mV: no trip point in reach")
        half_width = min(2 * half_width, widest)
    trip, halvings = _bisect(decide, code, (low, at_low), (high, at_high), resolution)
    return trip, used + halvings


def _bisect(decide, code, one, other, resolution):
    """Halves the bracket between ONE and OTHER, each (input, decision) with
    unequal decisions, until it is RESOLUTION wide. Returns (its middle,
    decisions used)."""
    (low, at_low), (high, _) = one, other
    used = 0
    while abs(high - low) > resolution:
        middle = (low + high) / 2
        decision = _checked(decide(code, middle), code, middle)
        used += 1
        if decision == at_low:
            low = middle
        else:
            high = middle
    return (low + high) / 2, used


def _checked_shifts(shifts, codes):
    if not isinstance(shifts, dict) or set(shifts) != set(range(codes)):
        raise TrimError(f"the DC shifts must cover codes 0 to {codes - 1}")
    for code, value in shifts.items():
        _finite(f"the DC shift of code {code}", value)
    return {code: float(value) for code, value in shifts.items()}


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def trim(decide, input_offset=0.0, codes=CODES, resolution=RESOLUTION, shifts=None,
         near=NEAR, step=None):
    """Trim code for a comparator given as decide(code, volts) -> 0 or 1.

    The sign change of the decision over the code is found at INPUT_OFFSET,
    then the trip point of both bracketing codes is found by bisection and the
    code with the smaller residual (trip point less INPUT_OFFSET) is kept; the
    lower code wins a tie. At the comparator's own pins INPUT_OFFSET is 0.
    Through the ADC's ports the first trial's threshold sits at +LSB/2, so
    there INPUT_OFFSET is +LSB/2 and TRIM is stepped at the 511/512 boundary.

    SHIFTS {code: balance point (V)}, from a DC sweep at decide's own input,
    spends fewer decisions on the same search. The walk starts at the code
    whose balance point lies nearest INPUT_OFFSET. The lower bracketing code
    is bisected between INPUT_OFFSET, where its decision is known, and one DC
    step and NEAR beyond it. The higher code is bisected from the lower one's
    trip point plus the DC step, NEAR either side. A bracket that misses falls
    back to the plain bisection or is widened.

    STEP, the expected shift from one code to the next at decide's input (V),
    sets the same two brackets where no DC sweep is at hand, and the walk
    then starts at mid-scale as without it."""
    if shifts is not None and step is not None:
        raise TrimError("the bisections take the DC shifts or an expected step, not both")
    if shifts is not None:
        shifts = _checked_shifts(shifts, codes)
    if step is not None and _finite("the expected step", step) == 0:
        raise TrimError("the expected step is zero")
    if shifts is not None or step is not None:
        if isinstance(near, bool) or not isinstance(near, (int, float)) or not near > 0:
            raise TrimError(f"the guessed bracket {near!r} is not a positive number")
    calls = [0]

    def counted(code, volts):
        calls[0] += 1
        return decide(code, volts)

    start = None
    if shifts is not None:
        start = min(range(codes), key=lambda code: abs(shifts[code] - input_offset))
    (low, high), sweep = walk_to_sign_change(counted, input_offset, codes, start)

    residuals = {}
    if shifts is None and step is None:
        for code in (low, high):
            trip, _ = trip_point(counted, code, input_offset, resolution)
            residuals[code] = trip - input_offset
    else:
        if shifts is not None:
            step = shifts[high] - shifts[low]
            if step == 0:
                raise TrimError(f"codes {low} and {high} have the same DC shift")
        # The walk has decided the lower code at INPUT_OFFSET, and its trip
        # lies less than a step away on the side away from the higher code's.
        far = input_offset - math.copysign(abs(step) + near, step)
        at_far = _checked(counted(low, far), low, far)
        if at_far == sweep[low]:
            trip, _ = trip_point(counted, low, input_offset, resolution)
        else:
            trip, _ = _bisect(counted, low, (input_offset, sweep[low]), (far, at_far), resolution)
        residuals[low] = trip - input_offset
        trip, _ = trip_point(counted, high, trip + step, resolution, near)
        residuals[high] = trip - input_offset
    kept = low if abs(residuals[low]) <= abs(residuals[high]) else high
    return TrimResult(code=kept, bracket=(low, high), residuals=residuals, sweep=sweep,
                      decisions=calls[0])


def trim_range(shifts, codes=CODES):
    """(span, step) of a trim from its threshold shift per code {code: shift}:
    the smaller shift from mid-scale (between the two middle codes) to either
    end code, and the largest shift between adjacent codes."""
    if not isinstance(shifts, dict) or sorted(shifts) != list(range(codes)):
        raise TrimError(f"the trim shifts must cover codes 0 to {codes - 1}")
    if any(not isinstance(value, (int, float)) or not math.isfinite(value)
           for value in shifts.values()):
        raise TrimError("a trim shift is not a finite number")
    middle = (shifts[codes // 2 - 1] + shifts[codes // 2]) / 2
    span = min(abs(shifts[0] - middle), abs(shifts[codes - 1] - middle))
    step = max(abs(shifts[code + 1] - shifts[code]) for code in range(codes - 1))
    return span, step



# ------------------------------------------------------------------------------
# Step through the ports
# ------------------------------------------------------------------------------

def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimError(f"{name} is {value!r}, not a finite number")
    return float(value)


def array_gain(sides):
    """Mean of Cs / (Cs + Cp) over the DAC sides, each given as (unit
    capacitances, top-plate parasitic) in farads. Cs is the whole array,
    the dummy included, as the top plate sees it."""
    if not sides:
        raise TrimError("no DAC side to take the array gain from")
    gains = []
    for caps, parasitic in sides:
        caps = [_finite("an array capacitance", value) for value in caps]
        parasitic = _finite("the top-plate parasitic", parasitic)
        if not caps or min(caps) <= 0 or parasitic < 0:
            raise TrimError("array capacitances must be positive and the parasitic not negative")
        array = sum(caps)
        gains.append(array / (array + parasitic))
    return sum(gains) / len(gains)


def value_at_boundary(points, boundary):
    """A value read with each decision of one code, {input: (decision,
    value)}, interpolated linearly at BOUNDARY between the nearest inputs
    on either side of it, which must decide differently."""
    if not isinstance(points, dict) or not points:
        raise TrimError("no decisions to read the boundary from")
    boundary = _finite("the boundary", boundary)
    below = [volts for volts in points if volts <= boundary]
    above = [volts for volts in points if volts > boundary]
    if not below or not above:
        raise TrimError(f"the decisions do not bracket {boundary * 1e3:.4f} mV")
    low, high = max(below), min(above)
    (low_decision, low_value), (high_decision, high_value) = points[low], points[high]
    if low_decision not in (0, 1) or high_decision not in (0, 1):
        raise TrimError(f"decisions {low_decision!r} and {high_decision!r} are not 0 or 1")
    if low_decision == high_decision:
        raise TrimError(f"inputs {low * 1e3:.4f} and {high * 1e3:.4f} mV both decide "
                        f"{low_decision}, so no boundary lies between them")
    low_value = _finite("the value below the boundary", low_value)
    high_value = _finite("the value above the boundary", high_value)
    share = (boundary - low) / (high - low)
    return low_value + share * (high_value - low_value)


def step_error_pct(port_step, pin_step, gain):
    """100 x |port step / (pin step / gain) - 1|, where the array divides the
    pin step by GAIN on its way to the ports. A pin step of the other sign
    reads more than 100 %."""
    port_step = _finite("the port step", port_step)
    pin_step = _finite("the pin step", pin_step)
    gain = _finite("the array gain", gain)
    if pin_step == 0 or not 0 < gain <= 1:
        raise TrimError(f"pin step {pin_step!r} and array gain {gain!r} cannot divide")
    return 100 * abs(port_step * gain / pin_step - 1)


def bracket_steps(result, plates, input_offset=0.0):
    """(port step, pin step) from the lower bracketing code of RESULT to the
    higher. PLATES {code: {input: (decision, value)}} holds the value read
    at the comparator's pins with each decision of the trim, and the pin
    step is taken between those values at the two codes' boundaries."""
    low, high = result.bracket
    port = result.residuals[high] - result.residuals[low]
    pins = {}
    for code in (low, high):
        if code not in plates:
            raise TrimError(f"no pin values were read at code {code}")
        pins[code] = value_at_boundary(plates[code], input_offset + result.residuals[code])
    return port, pins[high] - pins[low]
