# ==============================================================================
# test_converting.py : thresholds read through synthetic conversions
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from alder import bench, converting
from alder.comparator import LINES
from alder.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"

VDD = 1.2
GAIN = 8.7
REST = 0.33e-3
STEP = 0.5e-9

# ------------------------------------------------------------------------------
# Ideal register
# ------------------------------------------------------------------------------


def test_code_991_decisions():
    trials = converting.ideal_conversion(991)
    assert [trial.bit for trial in trials] == [1, 1, 1, 1, 0, 1, 1, 1, 1, 1]
    assert [trial.code for trial in trials][:5] == [512, 768, 896, 960, 992]
    assert trials[0].residue == pytest.approx(479.5 * converting.LSB)
    assert trials[4].residue == pytest.approx(-0.5 * converting.LSB)
    assert trials[-1].residue == pytest.approx(0.5 * converting.LSB)


def test_code_31_decisions():
    trials = converting.ideal_conversion(31)
    assert [trial.bit for trial in trials] == [0, 0, 0, 0, 0, 1, 1, 1, 1, 1]
    assert trials[0].residue == pytest.approx(-480.5 * converting.LSB)
    assert trials[-1].residue == pytest.approx(0.5 * converting.LSB)


def test_code_512_ends_on_zero():
    assert converting.ideal_conversion(512)[-1].bit == 0


@pytest.mark.parametrize("code", [-1, 1024, 3.5, True])
def test_code_outside_range_fails(code):
    with pytest.raises(ValueError):
        converting.ideal_conversion(code)


@pytest.mark.parametrize("stride", [1, 2, 3, 10])
def test_every_decision_is_read_once_at_its_own_sign(stride):
    cycles = converting.schedule(REST, stride=stride)
    read = {}
    for cycle in cycles:
        if cycle.role not in ("decide", "real"):
            continue
        trial = converting.ideal_conversion(cycle.conversion)[cycle.decision - 1]
        assert cycle.late == pytest.approx(converting.TOP_SHARE * trial.residue)
        if cycle.role == "real":
            assert cycle.probe == cycle.late
            continue
        assert (cycle.probe > REST) == bool(trial.bit)
        assert abs(cycle.probe - REST) == pytest.approx(converting.PROBE)
        read.setdefault(cycle.conversion, []).append(cycle.decision)
    assert {code: sorted(numbers) for code, numbers in read.items()} == \
        {991: list(range(1, 11)), 31: list(range(1, 11))}


@pytest.mark.parametrize("stride", [2, 3])
def test_decisions_before_a_read_one_run_at_their_residue(stride):
    cycles = converting.schedule(REST, stride=stride)
    for number, cycle in enumerate(cycles):
        if cycle.role != "decide":
            continue
        for back in range(1, min(stride, cycle.decision)):
            before = cycles[number - back]
            assert before.role == "real" and before.decision == cycle.decision - back


def conversions(cycles):
    """The schedule's conversions as lists of cycles, each from its first
    tracking cycle."""
    groups = []
    for cycle in cycles:
        if cycle.role == "track" and (not groups or groups[-1][-1].role != "track"):
            groups.append([])
        if groups:
            groups[-1].append(cycle)
    return groups


@pytest.mark.parametrize("stride", [1, 2, 3, 5, 10])
def test_read_copies_end_at_their_last_read_decision(stride):
    copies = conversions(converting.schedule(REST, stride=stride))
    assert len(copies) == 2 * stride
    for copy in copies:
        read = [cycle.decision for cycle in copy if cycle.role == "decide"]
        assert read and copy[-1].role == "decide" and copy[-1].decision == max(read)


@pytest.mark.parametrize("stride", [1, 3, 5])
def test_read_decision_follows_tracking_and_every_earlier_decision(stride):
    cycles = converting.schedule(REST, stride=stride)
    for number, cycle in enumerate(cycles):
        if cycle.role != "decide":
            continue
        first = number - cycle.decision + 1
        before = cycles[first:number]
        assert [(c.conversion, c.decision) for c in before] == \
            [(cycle.conversion, n) for n in range(1, cycle.decision)]
        track = cycles[first - converting.TRACK_CYCLES:first]
        assert all(c.role == "track" and c.probe == c.late == 0.0 for c in track)
        assert cycles[first - converting.TRACK_CYCLES - 1].role != "track"


def test_schedule_length():
    # 6 warm-up and rest cycles, then copies cut after decisions 6 to 10
    assert len(converting.schedule(REST)) == 6 + 2 * (9 + 10 + 11 + 12 + 13)


EXTRACTED = """* alder_comparator, extracted by Magic
.subckt alder_comparator TOPP TOPN LCK COMP VDD VSS
X0 a b c VDD sg13_lv_pmos ad=0.17p w=0.5u l=0.5u
C0 outp VSS 1.5f
.ends
"""


def test_deck_covers_every_cycle_at_a_2_ns_step():
    cycles = converting.schedule(REST)
    lines = {line: 0 for line in LINES}
    text = converting.deck("* slow", EXTRACTED, "/root", VDD, 0, lines, cycles, "run.data")
    tran = [line for line in text.splitlines() if line.startswith("tran ")]
    assert tran == [f"tran 2e-09 {len(cycles) * bench.PERIOD:.10g} 0 2e-09"]


def test_clock_at_the_converter_rate():
    points = converting.clock_points(3, VDD)
    falls = [t for (t, v), (_, after) in zip(points, points[1:]) if v == VDD and after == 0.0]
    rises = [t for (t, v), (_, after) in zip(points, points[1:]) if v == 0.0 and after == VDD]
    assert falls == pytest.approx([bench.PERIOD * (n + 0.5) for n in range(3)])
    assert rises == pytest.approx([bench.PERIOD * (n + 1) for n in range(2)])
    assert points[0] == (0.0, VDD)
    edges = [later[0] - earlier[0] for earlier, later in zip(points, points[1:])
             if earlier[1] != later[1]]
    assert edges == pytest.approx([bench.EDGE_TIME] * 5)


def test_probe_spans_the_high_phase_and_the_hold():
    cycles = converting.schedule(REST)
    times, values = zip(*converting.input_points(cycles))
    for number, cycle in enumerate(cycles):
        if cycle.role != "decide":
            continue
        start = number * bench.PERIOD
        fall = start + bench.PERIOD / 2
        for moment in (start + 2e-9, fall, fall + converting.HOLD - 1e-9):
            assert np.interp(moment, times, values) == pytest.approx(cycle.probe)
        after = fall + converting.HOLD + 2e-9
        assert np.interp(after, times, values) == pytest.approx(cycle.late)


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def synthetic(cycles, planted, gain=GAIN, rest=REST):
    """Time, LCK, plate differential and preamp output of a comparator whose
    threshold is REST plus PLANTED[(conversion, decision)] through that cycle,
    and whose output is GAIN times the input above the threshold."""
    period = bench.PERIOD
    time = np.arange(0, len(cycles) * period, STEP)
    clock = converting.clock_points(len(cycles), VDD)
    lck = np.interp(time, *zip(*clock))
    vin = np.interp(time, *zip(*converting.input_points(cycles)))
    threshold = np.full_like(time, rest)
    for number, cycle in enumerate(cycles):
        shift = planted.get((cycle.conversion, cycle.decision), 0.0) \
            if cycle.role == "decide" else 0.0
        inside = (time >= number * period) & (time < (number + 1) * period)
        threshold[inside] += shift
    return time, lck, vin, gain * (vin - threshold)


PLANTED = {(991, 5): 2.2e-3, (991, 2): -0.7e-3, (31, 1): -1.5e-3, (31, 10): 0.05e-3}


@pytest.mark.parametrize("stride", [1, 3])
def test_planted_shifts_read_back(stride):
    cycles = converting.schedule(REST, stride=stride)
    reading = converting.read(*synthetic(cycles, PLANTED), VDD, cycles)
    assert reading.gain == pytest.approx(GAIN, rel=1e-4)
    assert reading.rest == pytest.approx(REST, abs=1e-7)
    assert sorted(reading.shifts) == [31, 991]
    for code, values in reading.shifts.items():
        for decision, value in enumerate(values, start=1):
            assert value == pytest.approx(PLANTED.get((code, decision), 0.0), abs=2e-6)


def test_worst_is_the_largest_magnitude_with_its_sign():
    cycles = converting.schedule(REST)
    reading = converting.read(*synthetic(cycles, PLANTED), VDD, cycles)
    shift, code, decision = converting.worst(reading.shifts)
    assert (code, decision) == (991, 5)
    assert shift == pytest.approx(2.2e-3, abs=2e-6)


@pytest.mark.parametrize("first, second", [(0.3e-3, -0.5e-3), (-0.5e-3, 0.3e-3)])
def test_worst_in_either_order(first, second):
    shifts = {991: [0.0] * 9 + [first], 31: [second] + [0.0] * 9}
    assert converting.worst(shifts)[0] == -0.5e-3


def test_negative_shift_reads_negative():
    cycles = converting.schedule(REST)
    reading = converting.read(*synthetic(cycles, {(31, 3): -2.0e-3}), VDD, cycles)
    assert reading.shifts[31][2] == pytest.approx(-2.0e-3, abs=2e-6)
    assert converting.worst(reading.shifts)[0] == pytest.approx(-2.0e-3, abs=2e-6)


@pytest.mark.parametrize("gain", [4.35, 17.4])
def test_gain_follows_the_output(gain):
    cycles = converting.schedule(REST)
    reading = converting.read(*synthetic(cycles, PLANTED, gain=gain), VDD, cycles)
    assert reading.gain == pytest.approx(gain, rel=1e-4)
    assert reading.shifts[991][4] == pytest.approx(2.2e-3, abs=2e-6)


def test_inverted_output_fails():
    cycles = converting.schedule(REST)
    time, lck, vin, vout = synthetic(cycles, PLANTED)
    with pytest.raises(SimulationError, match="gain"):
        converting.read(time, lck, vin, -vout, VDD, cycles)


def entry_cycles(cycles):
    return [number for number, (cycle, after) in enumerate(zip(cycles, cycles[1:]))
            if cycle.role == "track" and after.role != "track"]


def shift_cycle(time, vout, number, threshold, gain=GAIN):
    inside = (time >= number * bench.PERIOD) & (time < (number + 1) * bench.PERIOD)
    vout = vout.copy()
    vout[inside] -= gain * threshold
    return vout


def test_entry_spread_reads_back():
    cycles = converting.schedule(REST)
    time, lck, vin, vout = synthetic(cycles, PLANTED)
    entries = entry_cycles(cycles)
    assert len(entries) == 10
    vout = shift_cycle(time, vout, entries[4], 6e-6)
    reading = converting.read(time, lck, vin, vout, VDD, cycles)
    assert reading.entry == pytest.approx(6e-6, abs=2e-7)


@pytest.mark.parametrize("first, second", [(6e-6, -6e-6), (-6e-6, 6e-6)])
def test_entry_spread_over_the_tolerance_fails(first, second):
    cycles = converting.schedule(REST)
    time, lck, vin, vout = synthetic(cycles, PLANTED)
    entries = entry_cycles(cycles)
    vout = shift_cycle(time, vout, entries[2], first)
    vout = shift_cycle(time, vout, entries[9], second)
    with pytest.raises(SimulationError, match="tracking"):
        converting.read(time, lck, vin, vout, VDD, cycles)


# ------------------------------------------------------------------------------
# Missing or garbled runs
# ------------------------------------------------------------------------------

def test_run_cut_short_fails():
    cycles = converting.schedule(REST)
    time, lck, vin, vout = synthetic(cycles, PLANTED)
    keep = time < (len(cycles) - 3) * bench.PERIOD
    with pytest.raises(SimulationError, match="falling LCK edges"):
        converting.read(time[keep], lck[keep], vin[keep], vout[keep], VDD, cycles)


def test_conversion_with_nine_decisions_fails():
    cycles = converting.schedule(REST)
    short = cycles[:-1]
    time, lck, vin, vout = synthetic(short, PLANTED)
    with pytest.raises(SimulationError, match="9 of 10"):
        converting.read(time, lck, vin, vout, VDD, short)


def test_nan_fails():
    cycles = converting.schedule(REST)
    time, lck, vin, vout = synthetic(cycles, PLANTED)
    vout[len(vout) // 2] = np.nan
    with pytest.raises(SimulationError, match="not finite"):
        converting.read(time, lck, vin, vout, VDD, cycles)


def test_unequal_lengths_fail():
    cycles = converting.schedule(REST)
    time, lck, vin, vout = synthetic(cycles, PLANTED)
    with pytest.raises(SimulationError, match="unequal"):
        converting.read(time, lck, vin, vout[:-1], VDD, cycles)


def test_plates_off_schedule_fail():
    cycles = converting.schedule(REST)
    time, lck, vin, vout = synthetic(cycles, PLANTED)
    with pytest.raises(SimulationError, match="at the plates"):
        converting.read(time, lck, vin + 0.5e-3, vout, VDD, cycles)


def test_plates_off_zero_while_tracking_fail():
    cycles = converting.schedule(REST)
    time, lck, vin, vout = synthetic(cycles, PLANTED)
    number = entry_cycles(cycles)[5]
    inside = (time >= number * bench.PERIOD) & (time < (number + 1) * bench.PERIOD)
    vin = vin + np.where(inside, 0.5e-3, 0.0)
    with pytest.raises(SimulationError, match=f"cycle {number} reads"):
        converting.read(time, lck, vin, vout, VDD, cycles)


def test_clock_out_of_place_fails():
    cycles = converting.schedule(REST)
    time, lck, vin, vout = synthetic(cycles, PLANTED)
    with pytest.raises(SimulationError, match="LCK edge"):
        converting.read(time + bench.PERIOD / 4, lck, vin, vout, VDD, cycles)


def test_missing_vector_fails():
    with pytest.raises(SimulationError, match="vout"):
        converting.read_data(CASES / "converting_missing.data")


def test_nan_in_data_file_fails():
    with pytest.raises(SimulationError, match="nan"):
        converting.read_data(CASES / "converting_nan.data")


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="wrote no"):
        converting.read_data(tmp_path / "converting_31.data")
