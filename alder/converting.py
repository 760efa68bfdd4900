# ==============================================================================
# converting.py : comparator threshold at every decision of a conversion
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from alder import bench
from alder.blocks import read_table
from alder.comparator import LINES, SOLVER, TOP_CAP, TOP_RES, at_condition, comparator_levels
from alder.ngspice import SimulationError

# ------------------------------------------------------------------------------
# Conversion and bench timing
# ------------------------------------------------------------------------------

BITS            = 10
LSB             = 2.0 / 2 ** BITS      # V, differential
TOP_SHARE       = 0.953                # k = Cs / (Cs + Cp), design review V3
CONVERSIONS     = (991, 31)            # read, in this order
WARM_CYCLES     = 2
REST_SIGNS      = (1, -1, 1, -1)
TRACK_CYCLES    = 3
STRIDE          = 5                    # copies of each conversion, every STRIDE-th decision read

# At slow, a 2 ns step read every shift within 6.5 uV of a 1 ns step, with
# 40 % fewer time points.
MAX_STEP        = 2e-9                 # largest time step of the transient (s)

HOLD            = 20e-9                # probe level held after a falling edge (s)
PROBE           = 1e-3                 # probe level either side of the rest threshold (V)
READ_BEFORE     = 1e-9                 # preamp output read this long before the LCK crossing (s)
DRIFT_SPAN      = 5e-9                 # drift of the reading over this span ahead of it (s)
INPUT_TOLERANCE = 0.1 * PROBE          # plate differential at a reading against the schedule
TRACK_TOLERANCE = 0.01e-3              # spread of the threshold entering the read conversions (V)
EDGE_TOLERANCE  = 0.05                 # share of a period an edge may sit from its place

# ------------------------------------------------------------------------------
# Ideal register
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Trial:
    code: int          # register contents under trial
    residue: float     # Vd - DAC(code), V
    bit: int           # decision, 1 keeps the trial bit


def ideal_conversion(code):
    """The ten trials of the ideal SAR at CODE's centre, Vd = (code - 511) LSB.
    A trial keeps its bit when Vd lies above (trial - 511.5) LSB, which is the
    converter's transfer code = 511 + round(Vd / LSB)."""
    if isinstance(code, bool) or int(code) != code or not 0 <= code < 2 ** BITS:
        raise ValueError(f"code {code!r} is outside 0 to {2 ** BITS - 1}")
    volts = (code - 511) * LSB
    result, trials = 0, []
    for bit in range(BITS - 1, -1, -1):
        trial = result | 1 << bit
        residue = volts - (trial - 511.5) * LSB
        keep = int(residue > 0)
        if keep:
            result = trial
        trials.append(Trial(trial, residue, keep))
    if result != code:
        raise ValueError(f"the ideal register ends at {result}, not {code}")
    return trials


# ------------------------------------------------------------------------------
# Schedule of one transient
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Cycle:
    role: str                    # warm, rest, track, real or decide
    probe: float                 # TOPN - TOPP from the rising LCK edge (V)
    late: float                  # from HOLD after the falling edge
    conversion: int = None       # code of a conversion's cycle
    decision: int = None         # 1 for the MSB trial


def _conversion_cycles(code, rest, probed=()):
    """Tracking, then the conversion of CODE, with the decisions numbered in
    PROBED read and the others run at their residue in both phases. A
    conversion with decisions to read ends at the last of them."""
    cycles = [Cycle("track", 0.0, 0.0, code) for _ in range(TRACK_CYCLES)]
    last = max(probed, default=BITS)
    for number, trial in enumerate(ideal_conversion(code)[:last], start=1):
        level = TOP_SHARE * trial.residue
        if number in probed:
            probe = rest + (PROBE if trial.bit else -PROBE)
            cycles.append(Cycle("decide", probe, level, code, number))
        else:
            cycles.append(Cycle("real", level, level, code, number))
    return cycles


def schedule(rest, conversions=CONVERSIONS, stride=STRIDE):
    """Cycles of one transient around a rest threshold REST (V): warm-up and
    rest cycles at REST +- PROBE, then STRIDE copies of each read
    conversion, the signs alternating. Copy k reads decisions k + 1,
    k + 1 + STRIDE and so on, and ends at the last of them.

    A read decision's plates sit at the probe level of its own sign from its
    rising LCK edge to HOLD after its falling edge, and at its residue for the
    rest of the evaluation. It is the decision of a code whose residue there
    lies near the threshold. Every other decision runs at its residue
    throughout, so the STRIDE - 1 decisions before a read one keep their
    whole history. The decisions after a copy's last read one are left out,
    and no conversion runs ahead of the first copy, because the tracking
    cycles ahead of each conversion clear the preamp's memory of what came
    before them (read checks this)."""
    cycles = [Cycle("warm", rest + PROBE, rest + PROBE) for _ in range(WARM_CYCLES)]
    cycles += [Cycle("rest", rest + sign * PROBE, rest + sign * PROBE) for sign in REST_SIGNS]
    for copy in range(stride):
        probed = [number for number in range(1, BITS + 1) if (number - 1) % stride == copy]
        for code in conversions:
            cycles += _conversion_cycles(code, rest, probed)
    return cycles


def clock_points(count, vdd, period=bench.PERIOD, edge=bench.EDGE_TIME):
    """LCK's PWL points: high (latch reset) for the first half of each
    period, low for the second."""
    points = [(0.0, vdd)]
    for number in range(count):
        fall = number * period + period / 2
        rise = (number + 1) * period
        points += [(fall, vdd), (fall + edge, 0.0), (rise, 0.0)]
        if number < count - 1:
            points.append((rise + edge, vdd))
    return points


def input_points(cycles, period=bench.PERIOD, edge=bench.EDGE_TIME):
    """PWL points of TOPN - TOPP through the cycles."""
    points = [(0.0, cycles[0].probe)]
    level = cycles[0].probe
    for number, cycle in enumerate(cycles):
        start = number * period
        fall = start + period / 2
        for moment, value in ((start, cycle.probe), (fall + HOLD, cycle.late)):
            if value != level:
                points += [(moment, level), (moment + edge, value)]
                level = value
    points.append((len(cycles) * period, level))
    return points


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _pwl(points):
    return "pwl(" + " ".join(f"{t:.10g} {v:.10g}" for t, v in points) + ")"


def deck(header, netlist, root, vdd, temp, lines, cycles, data, step=MAX_STEP):
    """The comparator between two 10.24 pF top plates fed from bench sources
    through TOP_RES, clocked through 50 ohm at the converter's rate, trim
    lines at the levels in LINES ({line: 0 or 1}). The run writes time, LCK,
    the plate differential and the preamp's differential output to DATA."""
    half = [(t, v / 2) for t, v in input_points(cycles)]
    stop = len(cycles) * bench.PERIOD
    text = ["* alder comparator threshold through conversions"] + at_condition(header, vdd, temp)
    text += netlist.splitlines()
    text += comparator_levels(netlist, root)
    text += [
        f"VSUP  vdd  0 dc {vdd}",
        f"VDIFP difp 0 {_pwl(half)}",
        f"VDIFN difn 0 {_pwl([(t, -v) for t, v in half])}",
        f"VCMP  srcp difn dc {bench.VCM}",
        f"VCMN  srcn difp dc {bench.VCM}",
        f"RTOPP srcp topp {TOP_RES}",
        f"RTOPN srcn topn {TOP_RES}",
        f"CTOPP topp 0 {TOP_CAP}",
        f"CTOPN topn 0 {TOP_CAP}",
    ]
    text += [f"V{line} {line} 0 dc {vdd * lines[line]}" for line in LINES]
    text += [
        f"VCLK  csrc 0 {_pwl(clock_points(len(cycles), vdd))}",
        f"RCLK  csrc lck {bench.LOGIC_OHMS}",
        "XDUT topp topn lck " + " ".join(LINES) + " comp vdd 0 alder_comparator",
        "XLOAD compb comp vdd 0 sg13g2_inv_1",
        # The latch can start metastable, so the SR latch is held at COMP = 0
        # through the operating point, and every node has a shunt.
        f".option {SOLVER}",
        f".ic v(comp)=0 v(xdut.xlatch.compb)={vdd}",
        ".control",
        "set numdgt=10",
        "set wr_vecnames",
        "set wr_singlescale",
        "save v(lck) v(topp) v(topn) v(xdut.outp) v(xdut.outn)",
        f"tran {step:.4g} {stop:.10g} 0 {step:.4g}",
        "let lck = v(lck)",
        "let vin = v(topn) - v(topp)",
        "let vout = v(xdut.outp) - v(xdut.outn)",
        f"wrdata {data} lck vin vout",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------


@dataclass
class Reading:
    gain: float                     # preamp, from the rest cycles
    rest: float                     # threshold at rest in the transient (V)
    shifts: dict                    # {conversion: [shift at decisions 1 to 10] (V)}
    drift: float                    # largest input-referred drift over DRIFT_SPAN (V)
    entry: float                    # spread of the threshold entering the read conversions (V)


def falling_edges(time, lck, vdd):
    """Times at which LCK falls through half the supply."""
    half = vdd / 2
    edges = []
    for index in range(1, len(lck)):
        if lck[index - 1] > half >= lck[index]:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = lck[index - 1], lck[index]
            edges.append(t0 + (t1 - t0) * (v0 - half) / (v0 - v1))
    return edges


def _checked(time, lck, vin, vout, vdd):
    columns = {"time": time, "LCK": lck, "plate differential": vin, "preamp output": vout}
    lengths = {len(values) for values in columns.values()}
    if len(lengths) != 1:
        raise SimulationError("the run's waveforms are of unequal length")
    if lengths.pop() < 2:
        raise SimulationError("the run's waveforms are empty")
    if not vdd > 0:
        raise SimulationError(f"supply {vdd} is not positive")
    arrays = {}
    for name, values in columns.items():
        array = np.asarray(values, dtype=float)
        if not np.all(np.isfinite(array)):
            raise SimulationError(f"{name} holds a value that is not finite")
        arrays[name] = array
    if np.any(np.diff(arrays["time"]) <= 0):
        raise SimulationError("time does not increase")
    return arrays.values()


def read(time, lck, vin, vout, vdd, cycles, period=bench.PERIOD):
    """Thresholds at every decision of CYCLES from one run. The preamp output
    is read READ_BEFORE each falling LCK edge. The rest cycles give the gain
    and the rest threshold, and each decision's threshold is its plate
    differential less its output over that gain."""
    time, lck, vin, vout = _checked(time, lck, vin, vout, vdd)
    edges = falling_edges(time, lck, vdd)
    if len(edges) != len(cycles):
        raise SimulationError(f"the run holds {len(edges)} falling LCK edges, "
                              f"the schedule {len(cycles)}")
    for number, edge in enumerate(edges):
        place = number * period + period / 2
        if abs(edge - place) > EDGE_TOLERANCE * period:
            raise SimulationError(f"falling LCK edge {number} lies at {edge * 1e9:.2f} ns, "
                                  f"not near {place * 1e9:.2f} ns")
    moments = np.asarray(edges) - READ_BEFORE
    if moments[0] - DRIFT_SPAN < time[0] or moments[-1] > time[-1]:
        raise SimulationError("the run does not cover every reading")
    inputs = np.interp(moments, time, vin)
    outputs = np.interp(moments, time, vout)
    earlier = np.interp(moments - DRIFT_SPAN, time, vout)
    for number, (cycle, value) in enumerate(zip(cycles, inputs)):
        if cycle.role in ("rest", "track", "decide") and \
                abs(value - cycle.probe) > INPUT_TOLERANCE:
            raise SimulationError(f"cycle {number} reads {value * 1e3:.4f} mV at the plates, "
                                  f"the schedule {cycle.probe * 1e3:.4f} mV")

    rest = [number for number, cycle in enumerate(cycles) if cycle.role == "rest"]
    above = [number for number in rest if cycles[number].probe > _middle(cycles, rest)]
    below = [number for number in rest if number not in above]
    if not above or not below:
        raise SimulationError("the schedule needs rest cycles on both sides of the threshold")
    span = inputs[above].mean() - inputs[below].mean()
    gain = (outputs[above].mean() - outputs[below].mean()) / span
    if not gain > 0:
        raise SimulationError(f"preamp gain {gain:.4g} is not positive")
    thresholds = inputs - outputs / gain
    rest_threshold = thresholds[rest].mean()

    found = {}
    for number, cycle in enumerate(cycles):
        if cycle.role == "decide":
            found.setdefault(cycle.conversion, {}).setdefault(cycle.decision, []).append(
                thresholds[number] - rest_threshold)
    shifts = {}
    for code, decisions in found.items():
        if sorted(decisions) != list(range(1, BITS + 1)) or \
                any(len(values) != 1 for values in decisions.values()):
            count = sum(len(values) for values in decisions.values())
            raise SimulationError(f"conversion {code} reads {count} of {BITS} decisions "
                                  f"({', '.join(str(n) for n in sorted(decisions))})")
        shifts[code] = [decisions[number][0] for number in range(1, BITS + 1)]
    if not shifts:
        raise SimulationError("the schedule holds no decision to read")
    read_cycles = [number for number, cycle in enumerate(cycles) if cycle.role == "decide"]
    drift = max(abs(outputs[number] - earlier[number]) / gain for number in rest + read_cycles)

    # Copies end at their last read decision, so the tracking cycles must give
    # every read conversion the same start, whatever the copy before it ran.
    entering = [thresholds[number] for number in _entries(cycles)]
    entry = max(entering) - min(entering) if entering else 0.0
    if entry > TRACK_TOLERANCE:
        raise SimulationError(f"the threshold at the last tracking cycle spreads "
                              f"{entry * 1e3:.4f} mV over the read conversions")
    return Reading(gain, rest_threshold, shifts, drift, entry)


def _entries(cycles):
    """The last tracking cycle ahead of each conversion that holds a read
    decision."""
    entries, last = [], None
    for number, cycle in enumerate(cycles):
        if cycle.role == "track":
            last = number
        elif cycle.role == "decide" and last is not None and last not in entries:
            entries.append(last)
    return entries


def _middle(cycles, rest):
    levels = [cycles[number].probe for number in rest]
    return (max(levels) + min(levels)) / 2


def worst(shifts):
    """(shift, conversion, decision) of the largest shift in magnitude, the
    first of equal ones."""
    best = None
    for code, values in shifts.items():
        for number, value in enumerate(values, start=1):
            if not math.isfinite(value):
                raise SimulationError(f"conversion {code}, decision {number}: shift is {value}")
            if best is None or abs(value) > abs(best[0]):
                best = (value, code, number)
    if best is None:
        raise SimulationError("no shift to judge")
    return best


def read_data(path):
    """(time, lck, vin, vout) of a run's data file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    table = read_table(path.read_text(), ("time", "lck", "vin", "vout"))
    return table["time"], table["lck"], table["vin"], table["vout"]
